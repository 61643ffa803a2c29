#include "cell_info.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <nlohmann/json.hpp>
#include <optional>
#include <set>
#include <sstream>

#include "function.hpp"
#include "liberty.hpp"

namespace lexadd {

namespace {

std::string required_string(const nlohmann::json& object, const char* key, const std::string& where) {
  if (!object.is_object() || !object.contains(key) || !object[key].is_string()) {
    throw ViewError(where + ": missing or non-string \"" + key + "\"");
  }
  return object[key].get<std::string>();
}

// A list of groups, each of two or more distinct inputs
std::vector<std::vector<std::string>> input_groups(const nlohmann::json& document, const std::string& key,
                                                   const std::vector<std::string>& inputs, const std::string& source) {
  std::vector<std::vector<std::string>> groups;
  if (!document.contains(key)) return groups;
  if (!document[key].is_array()) throw ViewError(source + ": " + key + " is not a list of input groups");
  for (const auto& group : document[key]) {
    if (!group.is_array()) throw ViewError(source + ": " + key + " holds " + group.dump() + ", which is not a list of inputs");
    std::vector<std::string> members;
    for (const auto& name : group) {
      if (!name.is_string()) throw ViewError(source + ": " + key + " names " + name.dump() + ", which is not an input");
      const std::string pin = name.get<std::string>();
      if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end()) {
        throw ViewError(source + ": " + key + " names " + pin + ", which is not an input");
      }
      if (std::find(members.begin(), members.end(), pin) != members.end()) {
        throw ViewError(source + ": " + key + " names " + pin + " twice in one group");
      }
      members.push_back(pin);
    }
    if (members.size() < 2) throw ViewError(source + ": an " + key + " group needs two inputs");
    groups.push_back(members);
  }
  return groups;
}

}  // namespace

CellInfo parse_cell_info(const std::string& text, const std::string& source) {
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error& error) {
    throw ViewError(source + ": " + error.what());
  }

  CellInfo cell;
  cell.name = required_string(document, "cell", source);
  if (!document.contains("ports") || !document["ports"].is_array() || document["ports"].empty()) {
    throw ViewError(source + ": no ports");
  }

  std::set<std::string> names;
  for (const auto& entry : document["ports"]) {
    Port port;
    port.name = required_string(entry, "name", source);
    const std::string where = source + ": port " + port.name;
    port.direction = required_string(entry, "direction", where);
    if (port.direction != "input" && port.direction != "output" && port.direction != "inout") {
      throw ViewError(where + ": direction " + port.direction);
    }
    if (entry.contains("use")) port.use = required_string(entry, "use", where);
    if (port.use != "signal" && port.use != "power" && port.use != "ground") {
      throw ViewError(where + ": use " + port.use);
    }
    if (entry.contains("function")) port.function = required_string(entry, "function", where);
    if (port.direction == "output" && port.function.empty()) throw ViewError(where + ": output without function");
    if (entry.contains("reduced_swing")) port.reduced_swing = entry["reduced_swing"].get<bool>();
    if (!names.insert(port.name).second) throw ViewError(where + ": named twice");
    cell.ports.push_back(port);
  }

  if (document.contains("pass_inputs")) {
    for (const auto& name : document["pass_inputs"]) {
      const std::string pin = name.get<std::string>();
      if (!names.count(pin)) throw ViewError(source + ": pass input " + pin + " is not a port");
      cell.pass_inputs.push_back(pin);
    }
  }

  const std::vector<std::string> inputs = signal_pins(cell, "input");
  cell.entered_by_fall = input_groups(document, "entered_by_fall", inputs, source);
  cell.entered_by_rise = input_groups(document, "entered_by_rise", inputs, source);
  return cell;
}

std::vector<std::string> signal_pins(const CellInfo& cell, const std::string& direction) {
  std::vector<std::string> names;
  for (const Port& port : cell.ports) {
    if (port.use == "signal" && port.direction == direction) names.push_back(port.name);
  }
  return names;
}

CellInfo read_cell_info(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw ViewError("cannot open " + path);
  std::stringstream text;
  text << input.rdbuf();
  return parse_cell_info(text.str(), path);
}

namespace {

std::vector<std::string> related_pins(const TimingGroup& arc) {
  std::istringstream list(arc.related_pin);
  std::vector<std::string> names;
  for (std::string name; list >> name;) names.push_back(name);
  return names;
}

}  // namespace

std::string specify_block(const CellInfo& cell, const LibertyCell& liberty) {
  const auto where = [&](int line) { return liberty.source + ":" + std::to_string(line) + ": "; };
  if (liberty.name != cell.name) throw ViewError(liberty.source + ": timing of " + liberty.name + " given for " + cell.name);

  const std::vector<std::string> inputs = signal_pins(cell, "input"), outputs = signal_pins(cell, "output");

  // Liberty and cell.json must name the same pins
  for (const LibertyPin& pin : liberty.outputs) {
    if (std::find(outputs.begin(), outputs.end(), pin.name) == outputs.end()) {
      throw ViewError(where(pin.line) + "output " + pin.name + " is not an output in cell.json");
    }
    for (const TimingGroup& arc : pin.timing) {
      for (const std::string& name : related_pins(arc)) {
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end()) {
          throw ViewError(where(arc.line) + "related_pin " + name + " is not an input in cell.json");
        }
      }
    }
  }

  std::ostringstream out;
  for (const std::string& output : outputs) {
    const auto pin = std::find_if(liberty.outputs.begin(), liberty.outputs.end(),
                                  [&](const LibertyPin& candidate) { return candidate.name == output; });
    if (pin == liberty.outputs.end()) throw ViewError(liberty.source + ": cell " + cell.name + " has no output pin " + output);

    for (const std::string& input : inputs) {
      const TimingGroup* first = nullptr;
      std::optional<double> rise, fall;
      const auto take_worst = [](std::optional<double>& worst, const std::optional<DelayTable>& table) {
        if (table) worst = std::max(worst.value_or(table->centre()), table->centre());
      };
      for (const TimingGroup& arc : pin->timing) {
        const std::vector<std::string> related = related_pins(arc);
        if (std::find(related.begin(), related.end(), input) == related.end()) continue;
        if (!first) first = &arc;
        take_worst(rise, arc.cell_rise);
        take_worst(fall, arc.cell_fall);
      }
      if (!first) continue;
      if (!rise && !fall) throw ViewError(where(first->line) + "no cell_rise or cell_fall for " + input + " to " + output);

      // A pair with only one of the two tables gives that delay to both edges
      char text[64];
      std::snprintf(text, sizeof text, "(%.3f, %.3f)", rise ? *rise : *fall, fall ? *fall : *rise);
      out << "        (" << input << " => " << output << ") = " << text << ";\n";
    }
  }
  if (out.str().empty()) throw ViewError(liberty.source + ": cell " + cell.name + " has no timing arc");
  return "    specify\n" + out.str() + "    endspecify\n";
}

std::string verilog_model(const CellInfo& cell, const std::string& source, const LibertyCell* liberty) {
  std::vector<const Port*> signals, supplies;
  for (const Port& port : cell.ports) (port.use == "signal" ? signals : supplies).push_back(&port);

  std::ostringstream out;
  out << "// Generated by lexadd-views from " << source;
  if (liberty) out << " and " << liberty->source;
  out << "; do not edit.\n";
  out << "`timescale 1ns / 1ps\n`celldefine\n";
  out << "module " << cell.name << " (\n";
  for (size_t i = 0; i < signals.size(); ++i) {
    out << "    " << signals[i]->name << (i + 1 < signals.size() ? ",\n" : "\n");
  }
  if (!supplies.empty()) {
    out << "`ifdef USE_POWER_PINS\n";
    for (const Port* port : supplies) out << "    , " << port->name << "\n";
    out << "`endif\n";
  }
  out << ");\n";

  for (const Port* port : signals) out << "    " << port->direction << " " << port->name << ";\n";
  if (!supplies.empty()) {
    out << "`ifdef USE_POWER_PINS\n";
    for (const Port* port : supplies) out << "    inout " << port->name << ";\n";
    out << "`endif\n";
  }
  out << "\n";
  for (const Port* port : signals) {
    if (port->direction != "output") continue;
    out << "    assign " << port->name << " = " << verilog_expression(port->function, source) << ";\n";
  }
  if (liberty) out << "\n" << specify_block(cell, *liberty);
  out << "endmodule\n`endcelldefine\n";
  return out.str();
}

}  // namespace lexadd
