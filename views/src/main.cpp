#include <cstring>
#include <exception>
#include <iostream>
#include <optional>

#include "cell_info.hpp"
#include "lexgeom/writers.hpp"
#include "liberty.hpp"

int main(int argc, char** argv) {
  const bool with_liberty = argc == 7 && !std::strcmp(argv[3], "--liberty");
  const int out = with_liberty ? 5 : 3;
  if ((argc != 5 && !with_liberty) || std::strcmp(argv[1], "--verilog") || std::strcmp(argv[out], "--out")) {
    std::cerr << "usage: " << argv[0] << " --verilog cells/CELL/cell.json [--liberty LIB] --out FILE.v\n";
    return 2;
  }
  try {
    const lexadd::CellInfo cell = lexadd::read_cell_info(argv[2]);
    std::optional<lexadd::LibertyCell> liberty;
    if (with_liberty) liberty = lexadd::read_liberty_cell(argv[4], cell.name);
    lexgeom::write_file(argv[out + 1], lexadd::verilog_model(cell, argv[2], liberty ? &*liberty : nullptr));
  } catch (const std::exception& error) {
    std::cerr << argv[0] << ": " << error.what() << "\n";
    return 1;
  }
  return 0;
}
