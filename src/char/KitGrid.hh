// The kit-grid library from a refined one: a library characterized with
// --refine k holds the kit's grid points at every k-th index (refineGrid
// keeps them exactly), so the kit-grid library is its every k-th row and
// column under the kit's template, with no second run of the same points.
#pragma once

#include <string>

#include "liberty/Library.hh"

namespace aproscal {

// Every table on a refined template ("<base>_<n1>x<n2>" or "<base>_<n1>",
// as refinedTemplate names them) reduced to every k-th index and put back
// on <base>; the refined templates dropped; tables on the kit's templates
// (timing checks, scalars) kept as they are. Throws aproscal::Error naming
// the cell, pin and table when a refined table's size is not
// (m - 1) * k + 1 for its base template's m points.
Library kitGridSubset(const Library &refined, int k, const std::string &name);

}  // namespace aproscal
