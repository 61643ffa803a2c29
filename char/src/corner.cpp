#include "corner.hpp"

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "logic.hpp"

namespace lexchar {

std::vector<Corner> read_corners(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw CharError("cannot open " + path);

  const std::regex table(R"(^\s*\[\[?([A-Za-z_.]+)\]\]?\s*(#.*)?$)");
  const std::regex pair(R"(^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*(#.*)?$)");
  std::vector<Corner> corners;
  std::vector<bool> seen;  // name, process, vdd, temp of the last corner
  bool in_corner = false;
  std::string line;
  int number = 0;

  auto finish = [&]() {
    if (in_corner && !(seen[0] && seen[1] && seen[2] && seen[3])) {
      throw CharError(path + ": corner " + corners.back().name + " lacks name, process, vdd or temp");
    }
  };

  while (std::getline(input, line)) {
    ++number;
    std::smatch match;
    if (std::regex_match(line, match, table)) {
      finish();
      in_corner = line.find("[[corner]]") != std::string::npos;
      if (in_corner) {
        corners.emplace_back();
        seen.assign(4, false);
      }
      continue;
    }
    if (!in_corner || !std::regex_match(line, match, pair)) continue;
    const std::string key = match[1], raw = match[2];
    const std::string where = path + ":" + std::to_string(number);
    auto text = [&]() {
      if (raw.size() < 2 || raw.front() != '"' || raw.back() != '"') throw CharError(where + ": " + key + " is not a string");
      return raw.substr(1, raw.size() - 2);
    };
    auto number_value = [&]() {
      const std::optional<double> value = parse_number(raw);
      if (!value) throw CharError(where + ": " + key + " is not a number");
      return *value;
    };
    Corner& corner = corners.back();
    if (key == "name") corner.name = text(), seen[0] = true;
    if (key == "process") corner.process = text(), seen[1] = true;
    if (key == "vdd") corner.vdd = number_value(), seen[2] = true;
    if (key == "temp") corner.temp = number_value(), seen[3] = true;
    if (key == "res") corner.res = text();
    if (key == "cap") corner.cap = text();
  }
  finish();
  if (corners.empty()) throw CharError(path + ": no [[corner]]");
  return corners;
}

Corner find_corner(const std::vector<Corner>& corners, const std::string& name) {
  for (const Corner& corner : corners) {
    if (corner.name == name) return corner;
  }
  throw CharError("no corner " + name);
}

namespace {

// Cards of one section of the kit's model library, with whole paths; a section it calls is written out in place
void section_cards(const std::filesystem::path& library, const std::string& section, std::ostream& out, int depth) {
  if (depth > 4) throw CharError(library.string() + ": sections call each other too deeply at " + section);
  std::ifstream input(library);
  if (!input) throw CharError("cannot open the model library " + library.string());
  const std::regex start(R"(^\.lib\s+(\S+)\s*$)", std::regex::icase);
  const std::regex end(R"(^\.endl\b.*$)", std::regex::icase);
  const std::regex card(R"(^\.(\w+)\s*(.*?)\s*$)");
  bool inside = false, found = false;
  std::string line;
  int number = 0;
  while (std::getline(input, line)) {
    ++number;
    std::smatch match;
    if (!inside) {
      inside = std::regex_match(line, match, start) && match[1] == section;
      found = found || inside;
      continue;
    }
    if (std::regex_match(line, end)) break;
    if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '*') continue;
    const std::string where = library.string() + ":" + std::to_string(number);
    if (!std::regex_match(line, match, card)) throw CharError(where + ": not a card of a model section");
    const std::string kind = match[1], rest = match[2];
    std::istringstream words(rest);
    std::string file, called;
    words >> file >> called;
    if (file.size() > 1 && (file.front() == '"' || file.front() == '\'')) file = file.substr(1, file.size() - 2);
    if (kind == "param") {
      out << line << "\n";
    } else if (kind == "include" && !file.empty()) {
      out << ".include " << (library.parent_path() / file).lexically_normal().string() << "\n";
    } else if (kind == "lib" && !called.empty()) {
      section_cards(library.parent_path() / file, called, out, depth + 1);
    } else {
      throw CharError(where + ": ." + kind + " is not a card of a model section");
    }
  }
  if (!found) throw CharError(library.string() + ": no section " + section);
}

}  // namespace

// Reading the models through a .lib line costs ngspice about ten CPU-seconds a start, against under one
// second with the section's own files included, so the section is written out
std::string model_header(const Corner& corner, const std::string& pdk_root) {
  std::ostringstream cards;
  section_cards(std::filesystem::path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice", corner.process, cards, 0);
  std::string models = cards.str();

  // The kit pairs its passive corners with typical transistors only, so a slow or fast corner's own
  // resistor and capacitor corners are swapped into the section
  if (corner.res != "typ" || corner.cap != "typ") {
    auto named = [](const std::string& value, const char* typical) { return value == "typ" ? std::string(typical) : value; };
    const std::vector<std::pair<std::string, std::string>> swaps = {
        {"parameters_res_nom", "parameters_res_" + named(corner.res, "nom")},
        {"parameters_cap_nom", "parameters_cap_" + named(corner.cap, "nom")},
        {"res_typical__cap_typical", "res_" + named(corner.res, "typical") + "__cap_" + named(corner.cap, "typical")}};
    for (const auto& [from, to] : swaps) {
      if (models.find(from) == std::string::npos) throw CharError("section " + corner.process + " names no " + from + " to replace");
      for (size_t at = models.find(from); at != std::string::npos; at = models.find(from, at + to.size())) models.replace(at, from.size(), to);
    }
  }
  std::ostringstream out;
  out << models;
  out << ".temp " << corner.temp << "\n";
  out << ".param vdd=" << corner.vdd << "\n";
  return out.str();
}

}  // namespace lexchar
