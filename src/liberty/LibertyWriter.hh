// Formats a Library model as Liberty text. It converts SI to the library's
// units through Units and does nothing else: every value it writes is in
// the model.
#pragma once

#include <ostream>
#include <string>

#include "liberty/Library.hh"

namespace aproscal {

// A number as every Liberty (and header) value is written: "%.10g".
std::string libertyNumber(double v);

void writeLiberty(const Library &lib, std::ostream &out);

// Writes to `path` atomically: a temporary file beside it, then a rename.
// Throws aproscal::Error when the directory cannot be written.
void writeLibertyFile(const Library &lib, const std::string &path);

}  // namespace aproscal
