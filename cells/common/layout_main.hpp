#pragma once

#include "lexgeom/cell.hpp"

namespace lexadd {

// Each cell's layout.cpp defines this.
lexgeom::Cell build_cell(const lexgeom::RuleTable& rules);

}  // namespace lexadd
