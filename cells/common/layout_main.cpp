#include <cstring>
#include <exception>
#include <iostream>
#include <string>

#include "layout_main.hpp"
#include "lexgeom/writers.hpp"

namespace {

int usage(const char* program) {
  std::cerr << "usage: " << program << " --rules FILE --out BUILD_DIR\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::string rules_path;
  std::string out_dir;
  for (int i = 1; i < argc; ++i) {
    if (!std::strcmp(argv[i], "--rules") && i + 1 < argc) {
      rules_path = argv[++i];
    } else if (!std::strcmp(argv[i], "--out") && i + 1 < argc) {
      out_dir = argv[++i];
    } else {
      return usage(argv[0]);
    }
  }
  if (rules_path.empty() || out_dir.empty()) return usage(argv[0]);

  try {
    const lexgeom::RuleTable rules = lexgeom::RuleTable::load(rules_path);
    const lexgeom::Cell cell = lexadd::build_cell(rules);
    const std::string name = cell.name();
    const std::string gds = lexgeom::gds_bytes(cell);
    const std::string mag = lexgeom::mag_text(cell);
    const std::string lef = lexgeom::lef_text(cell);
    lexgeom::write_file(out_dir + "/gds/" + name + ".gds", gds);
    lexgeom::write_file(out_dir + "/mag/" + name + ".mag", mag);
    lexgeom::write_file(out_dir + "/lef/" + name + ".lef", lef);
  } catch (const std::exception& error) {
    std::cerr << argv[0] << ": " << error.what() << "\n";
    return 1;
  }
  return 0;
}
