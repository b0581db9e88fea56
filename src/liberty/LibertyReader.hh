// Builds the Library model from a parsed Liberty file, converting every value
// to SI through the file's own units.
#pragma once

#include <set>
#include <string>

#include "liberty/Library.hh"

namespace aproscal {

// Reads a Liberty file. When `cells` is not empty only those cells are kept
// (the header is always read). Throws aproscal::Error naming file and line on
// malformed input or on a cell of `cells` that the file lacks.
Library readLiberty(const std::string &path,
                    const std::set<std::string> &cells = {});

// Same, from text already in memory (tests).
Library readLibertyText(const std::string &text, const std::string &file_name,
                        const std::set<std::string> &cells = {});

}  // namespace aproscal
