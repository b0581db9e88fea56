// The Liberty formats a library engineer asks of a characterizer (NLDM,
// power, leakage, CCS timing, CCS noise, CCS power, LVF sigma, LVF moments,
// the driver waveform, wire-load models), each named by the groups and
// attributes that carry it and by the command that writes it, or none.
// `aproscal coverage` reads a reference library and the libraries a run
// wrote against this catalogue: a format no command writes is not built
// yet, and a format a command claims must be found in what that run wrote.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

struct LibertyFormat {
  std::string id;    // nldm, power, ..., the todo.format.<id> of UNMET.md
  std::string name;  // as the field says it: "NLDM", "CCS noise", ...
  // Group and attribute names that carry the format, as Liberty spells
  // them; a name ending in '*' is a prefix (ocv_sigma_*).
  std::vector<std::string> groups;
  // The command and option that writes it ("characterize --ccs"), or ""
  // when nothing does yet.
  std::string written_by;
};

// Every format, in report order.
const std::vector<LibertyFormat> &libertyFormats();

// The format that a group or attribute name carries, or nullptr (a name of
// no format: pin, timing, index_1, ...).
const LibertyFormat *formatOf(const std::string &group);

}  // namespace aproscal
