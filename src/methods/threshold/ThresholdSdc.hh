// The threshold bench's stated timing conditions against what its decks and
// its OpenSTA scripts use: the capture periods of the decks' launch and
// clock sources against the report's periods, and the POCV script's input
// transition and load against the report's. Pure, but for
// thresholdSdcMismatches, which reads the run's files.
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

// How far a deck's period may lie from the report's, s. The decks print PWL
// times with 9 significant digits (spiceNumber) and end before 100 ns (about
// 20 ns in a sweep): each printed time is off by at most half a unit of its
// 9th digit, 5e-17 s, and so is a 50 % crossing between two of them; a
// period, the difference of two crossings, by at most 1e-16 s. The report
// prints periods with 10 digits (1e-19 s at 1 ns). 1e-15 s leaves a factor
// of ten over that and lies far below any sweep step (about 1 ps).
constexpr double kDeckPeriodTolerance = 1e-15;

// The capture periods of one threshold deck (decks/threshold_chains.sp):
// from each 50 % crossing of the `VL launch` PWL source, rising or falling,
// to the first rising 50 % crossing of the `VC clk` PWL source after it, in
// launch order, s. 50 % is of each source's high level (the supply). Throws
// aproscal::Error naming `deck_name` when a source is absent or its PWL is
// not pairs of plain numbers, or when a launch has no clock edge after it.
std::vector<double> capturePeriods(const std::string &deck_text, const std::string &deck_name);

// One line per stated period that no deck period matches within
// `tolerance_s`, and one per deck period that no stated period matches
// (each names its side and the nearest period of the other). Periods are
// compared as sets: decks of one pass split into chain groups repeat their
// launches.
std::vector<std::string> periodMismatches(const std::vector<double> &stated,
                                          const std::vector<double> &in_decks,
                                          double tolerance_s);

// Every mismatch above for one threshold report (threshold.json, t64.json,
// or a --seeds report, whose runs are checked each): the periods of
// edges[*].points[*].period_s against the decks pass*/*.sp of its
// `work_dir`, and `pocv_input_transition_s` and `pocv_load_f` against
// pocv_rise.tcl and pocv_fall.tcl there when either side has them
// (sdcMismatches, sta/SdcCheck.hh). A
// relative work_dir is taken under `root` (the directory the run was
// started from, the repository root). Reads files: throws aproscal::Error
// when the report states no work_dir or the directory is absent.
std::vector<std::string> thresholdSdcMismatches(const Json &report, const std::string &root);

}  // namespace aproscal
