#include <cstdio>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "liberty.hpp"

namespace {

const char* usage =
    "usage: lexadd-char --cell CELL.json --netlist CELL.spice --lef CELL.lef --limits LIMITS.toml --corner NAME\n"
    "                   --out CELL/CORNER.lib --run FOLDER --max-transients N [--max-step SECONDS] [--wait max]\n"
    "                   [--deck-transients N] [--grid-point SLEW,LOAD [--entry-wait SECONDS]]\n"
    "       lexadd-char --merge --out LIBRARY.lib CELL.lib...\n";

std::string read_text(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw lexchar::CharError("cannot open " + path);
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  const std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::ofstream output(path);
  output << text;
  if (!output) throw lexchar::CharError("cannot write " + path);
}

int merge(const std::vector<std::string>& arguments) {
  std::string out;
  std::vector<std::string> sources, texts;
  for (size_t i = 0; i < arguments.size(); ++i) {
    if (arguments[i] == "--out" && i + 1 < arguments.size()) {
      out = arguments[++i];
    } else {
      sources.push_back(arguments[i]);
      texts.push_back(read_text(arguments[i]));
    }
  }
  if (out.empty() || sources.empty()) throw lexchar::CharError(usage);
  write_text(out, lexchar::merge_liberty(texts, sources));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    if (!arguments.empty() && arguments[0] == "--merge") return merge({arguments.begin() + 1, arguments.end()});

    std::map<std::string, std::string> values;
    for (size_t i = 0; i + 1 < arguments.size(); i += 2) {
      if (arguments[i].rfind("--", 0) != 0) throw lexchar::CharError(usage);
      values[arguments[i].substr(2)] = arguments[i + 1];
    }
    if (arguments.size() % 2) throw lexchar::CharError(usage);
    for (const char* key : {"cell", "netlist", "lef", "limits", "corner", "run", "max-transients"}) {
      if (!values.count(key)) throw lexchar::CharError(std::string("missing --") + key + "\n" + usage);
    }
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw lexchar::CharError("PDK_ROOT is not set");

    const lexchar::CellSpec cell = lexchar::read_cell(values["cell"], values["netlist"], values["lef"]);
    const lexchar::Corner corner = lexchar::find_corner(lexchar::read_corners(values["limits"]), values["corner"]);
    lexchar::Grid grid;
    grid.slews = {0.01e-9, 0.04e-9, 0.15e-9, 0.5e-9, 1.5e-9};
    grid.loads = {0.5e-15, 2e-15, 8e-15, 25e-15, 70e-15};
    lexchar::CharOptions options;
    options.deck.pdk_root = pdk_root;
    options.deck.netlist = std::filesystem::absolute(values["netlist"]).string();
    if (values.count("max-step")) options.deck.max_step = std::stod(values["max-step"]);
    if (values.count("wait")) {
      if (values["wait"] != "max") throw lexchar::CharError("--wait takes max, which runs a wait at the maximum step\n" + std::string(usage));
      options.deck.free_wait = false;
    }
    options.run_folder = values["run"];
    options.max_transients = std::stoi(values["max-transients"]);
    if (values.count("deck-transients")) options.deck_transients = std::stoi(values["deck-transients"]);
    if (options.deck_transients < 1) throw lexchar::CharError("--deck-transients must be at least 1");
    std::filesystem::remove_all(options.run_folder);

    if (values.count("grid-point")) {
      int slew = 0, load = 0;
      if (std::sscanf(values["grid-point"].c_str(), "%d,%d", &slew, &load) != 2) throw lexchar::CharError(usage);
      // One block period between the entry's and the measured edge's mid-supply crossings, as in the tables
      const double wait = values.count("entry-wait") ? std::stod(values["entry-wait"]) : lexchar::entry_wait(grid.slews.at(slew));
      std::printf("input\tedge\tside\tentry\toutput\tdelay_ps\tslew_ps\tstart_v\n");
      int failed = 0;
      for (const lexchar::Measured& measured : lexchar::measure_point(cell, corner, grid, options, slew, load, wait)) {
        for (const lexchar::OutputEdge& edge : measured.outputs) {
          if (!edge.failure.empty()) {
            std::fprintf(stderr, "lexadd-char: %s: input %s %s, side %u, entry %d, output %s: %s\n", measured.deck.c_str(),
                         cell.inputs[measured.transient.input].c_str(), measured.transient.edge == lexchar::Edge::rise ? "rise" : "fall",
                         measured.transient.side, measured.transient.entry, cell.outputs[edge.output].c_str(), edge.failure.c_str());
            ++failed;
            continue;
          }
          std::printf("%s\t%s\t%u\t%d\t%s\t%.3f\t%.3f\t%.5f\n", cell.inputs[measured.transient.input].c_str(),
                      measured.transient.edge == lexchar::Edge::rise ? "rise" : "fall", measured.transient.side,
                      measured.transient.entry, cell.outputs[edge.output].c_str(), edge.delay * 1e12, edge.slew * 1e12,
                      edge.start_level);
        }
      }
      return failed ? 1 : 0;
    }

    if (!values.count("out")) throw lexchar::CharError(std::string("missing --out\n") + usage);
    const lexchar::CellResult result = lexchar::characterise(cell, corner, grid, options);
    const std::string out = values["out"];
    const std::string stem = out.substr(0, out.rfind('.'));
    write_text(out, lexchar::liberty_text(result));
    std::string failed;
    for (const std::string& failure : result.failures) failed += failure + "\n";
    write_text(stem + ".failed", failed);
    char line[256];
    std::snprintf(line, sizeof line, "%s\t%s\t%d\t%.1f\t%zu\t%g\n", cell.name.c_str(), corner.name.c_str(), result.transients,
                  result.cpu_seconds, result.failures.size(), result.small_load_step * 1e12);
    write_text(stem + ".tsv", line);
    for (const std::string& failure : result.failures) std::cerr << "failed arc: " << failure << "\n";
  } catch (const std::exception& error) {
    std::cerr << "lexadd-char: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
