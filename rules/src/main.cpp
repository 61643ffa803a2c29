#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>

#include "generator.hpp"

namespace {

const char* usage =
    "usage: lexadd-rules [--pdk-root DIR] [--pdk NAME] --out FILE\n"
    "  --pdk-root DIR  kit root (default $PDK_ROOT)\n"
    "  --pdk NAME      kit name (default $PDK)\n"
    "  --out FILE      rule table to write\n";

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value == nullptr ? "" : value;
}

}  // namespace

int main(int argc, char** argv) {
  lexrules::Options options;
  options.pdk_root = environment("PDK_ROOT");
  options.pdk = environment("PDK");
  std::string out;

  for (int index = 1; index < argc; ++index) {
    const std::string argument = argv[index];
    if (argument == "--help" || argument == "-h") {
      std::cout << usage;
      return 0;
    }
    if ((argument == "--pdk-root" || argument == "--pdk" || argument == "--out") && index + 1 < argc) {
      const std::string value = argv[++index];
      if (argument == "--pdk-root") {
        options.pdk_root = value;
      } else if (argument == "--pdk") {
        options.pdk = value;
      } else {
        out = value;
      }
      continue;
    }
    std::cerr << "lexadd-rules: unknown or incomplete argument '" << argument << "'\n" << usage;
    return 2;
  }
  if (out.empty()) {
    std::cerr << "lexadd-rules: --out is required\n" << usage;
    return 2;
  }

  try {
    const std::string table = lexrules::generate(options);
    std::ofstream file(out, std::ios::binary);
    file << table;
    file.close();
    if (!file) {
      std::cerr << "lexadd-rules: cannot write " << out << "\n";
      return 1;
    }
  } catch (const std::exception& error) {
    std::cerr << "lexadd-rules: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
