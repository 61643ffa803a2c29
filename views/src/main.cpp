#include <cstring>
#include <exception>
#include <iostream>

#include "cell_info.hpp"
#include "lexgeom/writers.hpp"

int main(int argc, char** argv) {
  if (argc != 5 || std::strcmp(argv[1], "--verilog") || std::strcmp(argv[3], "--out")) {
    std::cerr << "usage: " << argv[0] << " --verilog cells/CELL/cell.json --out FILE.v\n";
    return 2;
  }
  try {
    const lexadd::CellInfo cell = lexadd::read_cell_info(argv[2]);
    lexgeom::write_file(argv[4], lexadd::verilog_model(cell, argv[2]));
  } catch (const std::exception& error) {
    std::cerr << argv[0] << ": " << error.what() << "\n";
    return 1;
  }
  return 0;
}
