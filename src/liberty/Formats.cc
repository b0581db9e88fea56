// The catalogue of Liberty formats and the names that carry each.
#include "liberty/Formats.hh"

namespace aproscal {

const std::vector<LibertyFormat> &libertyFormats() {
  static const std::vector<LibertyFormat> formats = {
      {"nldm", "NLDM",
       {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
        "fall_constraint"},
       "characterize"},
      {"power", "internal power", {"internal_power", "rise_power", "fall_power"},
       "characterize"},
      {"leakage", "leakage power", {"leakage_power", "cell_leakage_power"}, "characterize"},
      {"ccs", "CCS timing",
       {"output_current_rise", "output_current_fall", "receiver_capacitance*"},
       "characterize --ccs"},
      {"driver_waveform", "normalized driver waveform", {"normalized_driver_waveform"},
       "characterize --ccs"},
      {"ccs_noise", "CCS noise",
       {"ccsn_first_stage", "ccsn_last_stage", "dc_current", "output_voltage_rise",
        "output_voltage_fall", "propagated_noise_low", "propagated_noise_high",
        "output_current_high", "output_current_low"},
       ""},
      {"ccs_power", "CCS power",
       {"dynamic_current", "leakage_current", "intrinsic_parasitic", "gate_leakage"}, ""},
      {"lvf_sigma", "LVF sigma", {"ocv_sigma_*"}, "mc"},
      {"lvf_moments", "LVF moments",
       {"ocv_std_dev_*", "ocv_skewness_*", "ocv_mean_shift_*"}, ""},
      {"wire_load", "wire-load models", {"wire_load", "wire_load_selection"}, ""},
  };
  return formats;
}

namespace {

bool matches(const std::string &pattern, const std::string &name) {
  if (!pattern.empty() && pattern.back() == '*')
    return name.compare(0, pattern.size() - 1, pattern, 0, pattern.size() - 1) == 0;
  return name == pattern;
}

}  // namespace

const LibertyFormat *formatOf(const std::string &group) {
  for (const LibertyFormat &f : libertyFormats())
    for (const std::string &g : f.groups)
      if (matches(g, group)) return &f;
  return nullptr;
}

}  // namespace aproscal
