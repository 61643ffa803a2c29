#include "datasheet.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iterator>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "cell_info.hpp"
#include "function.hpp"

namespace lexadd {

namespace {

constexpr double site_width = 0.46;  // unithd, um
constexpr size_t most_inputs = 8;    // rows of the truth table grow as 2^n

// Limits such as 1.8 - 0.1 carry rounding, so a level equal to its limit within 1 nV meets it
constexpr double level_tolerance = 1e-9;  // V

ViewError error_at(const std::string& source, int line, const std::string& what) {
  return ViewError(source + ":" + std::to_string(line) + ": " + what);
}

std::string trimmed(const std::string& text) {
  const size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> found;
  for (std::string word; stream >> word;) found.push_back(word);
  return found;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string base_name(const std::string& path) {
  const size_t slash = path.find_last_of('/');
  return slash == std::string::npos ? path : path.substr(slash + 1);
}

std::optional<double> parse_number(const std::string& text) {
  const std::string item = trimmed(text);
  char* end = nullptr;
  errno = 0;
  const double number = std::strtod(item.c_str(), &end);
  if (item.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(number)) return std::nullopt;
  return number;
}

// NUMBER FORMATS
std::string fixed(double value, int decimals) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  std::string result = text;
  if (result[0] == '-' && result.find_first_not_of("-0.") == std::string::npos) result.erase(0, 1);
  return result;
}

// A margin that rounds to zero keeps the sign of its verdict
std::string signed_millivolts(double volts, bool met) {
  if (std::fabs(volts) < 0.0005) return met ? "+0" : "-0";
  char text[64];
  std::snprintf(text, sizeof text, "%+.0f", volts * 1000);
  return text;
}

std::string shortest(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

// Three significant digits without an exponent
std::string significant(double value) {
  if (value == 0) return "0";
  const int decimals = std::max(0, 2 - static_cast<int>(std::floor(std::log10(std::fabs(value)))));
  return fixed(value, decimals);
}

std::string micrometres(double value) {
  std::string text = fixed(value, 3);
  if (text.back() == '0') text.pop_back();
  return text;
}

std::string count_word(size_t count) {
  static const char* names[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"};
  return count < std::size(names) ? names[count] : std::to_string(count);
}

// A pipe inside a table cell would split the cell
std::string cell_text(const std::string& text) {
  std::string escaped;
  for (char c : text) {
    if (c == '|') escaped += '\\';
    escaped += c;
  }
  return escaped;
}

std::string code(const std::string& text) { return "`" + cell_text(text) + "`"; }

std::string row(const std::vector<std::string>& cells) {
  std::string line = "|";
  for (const std::string& cell : cells) line += " " + cell + " |";
  return line + "\n";
}

std::string table_head(const std::vector<std::string>& names) {
  std::string rule = "|";
  for (size_t i = 0; i < names.size(); ++i) rule += "---|";
  return row(names) + rule + "\n";
}

std::string joined(const std::vector<std::string>& items, const std::string& separator) {
  std::string text;
  for (size_t i = 0; i < items.size(); ++i) text += (i ? separator : "") + items[i];
  return text;
}

std::string listed(const std::vector<std::string>& items) {
  if (items.size() < 2) return joined(items, "");
  return joined(std::vector<std::string>(items.begin(), items.end() - 1), ", ") + " and " + items.back();
}

// CELL.JSON BEYOND THE PORTS
struct Node {
  std::string name;
  std::string function;
  bool output = false;
  bool reduced_swing = false;
  std::string highest_0, lowest_1;  // as stated
  std::vector<std::string> readers;
  std::string reason;
};

struct CellSheet {
  CellInfo info;
  std::string topology, reference, pfet, pfet_reason, kit_nearest;
  std::string range_note, leakage_note;  // optional sentences under the working range table
  std::vector<Node> inner_nodes;
  std::vector<Node> swing_nodes;  // reduced-swing outputs, then reduced-swing inner nodes
};

std::string json_string(const nlohmann::json& object, const char* key, const std::string& where) {
  if (!object.is_object() || !object.contains(key) || !object[key].is_string() || object[key].get<std::string>().empty()) {
    throw ViewError(where + ": missing or empty \"" + key + "\"");
  }
  return object[key].get<std::string>();
}

// An optional key: empty when absent, else a string that is not empty
std::string json_note(const nlohmann::json& object, const char* key, const std::string& where) {
  if (!object.contains(key)) return "";
  return json_string(object, key, where);
}

bool json_flag(const nlohmann::json& object, const char* key, const std::string& where) {
  if (!object.contains(key)) return false;
  if (!object[key].is_boolean()) throw ViewError(where + ": \"" + key + "\" is not true or false");
  return object[key].get<bool>();
}

void read_swing(const nlohmann::json& object, Node& node, const std::string& where) {
  if (!object.contains("swing") || !object["swing"].is_array() || object["swing"].size() != 2 ||
      !object["swing"][0].is_string() || !object["swing"][1].is_string()) {
    throw ViewError(where + ": \"swing\" must be two strings, the highest 0 and the lowest 1");
  }
  node.highest_0 = object["swing"][0].get<std::string>();
  node.lowest_1 = object["swing"][1].get<std::string>();

  // Form checked here, level evaluated at each row's VDD
  swing_level(node.highest_0, 1.8, where);
  swing_level(node.lowest_1, 1.8, where);

  if (!object.contains("readers") || !object["readers"].is_array() || object["readers"].empty()) {
    throw ViewError(where + ": no \"readers\"");
  }
  for (const auto& reader : object["readers"]) {
    if (!reader.is_string()) throw ViewError(where + ": a reader is not a string");
    node.readers.push_back(reader.get<std::string>());
  }
  node.reason = json_string(object, "swing_reason", where);
}

CellSheet read_cell_sheet(const InputFile& file) {
  CellSheet sheet;
  sheet.info = parse_cell_info(file.text, file.path);
  const nlohmann::json document = nlohmann::json::parse(file.text);
  const std::string& source = file.path;
  sheet.topology = json_string(document, "topology", source);
  sheet.reference = json_string(document, "reference", source);
  sheet.pfet = json_string(document, "pfet", source);
  sheet.pfet_reason = json_string(document, "pfet_reason", source);
  sheet.kit_nearest = json_string(document, "kit_nearest", source);
  sheet.range_note = json_note(document, "working_range_note", source);
  sheet.leakage_note = json_note(document, "leakage_note", source);

  const std::vector<std::string> inputs = signal_pins(sheet.info, "input");
  std::map<std::string, bool> probe;
  for (const std::string& input : inputs) probe[input] = false;

  // Reduced-swing outputs
  for (const auto& entry : document.at("ports")) {
    const std::string port_name = entry.at("name").get<std::string>();
    const Port& port = *std::find_if(sheet.info.ports.begin(), sheet.info.ports.end(),
                                     [&](const Port& candidate) { return candidate.name == port_name; });
    if (!port.reduced_swing) continue;
    if (port.direction != "output") throw ViewError(source + ": port " + port.name + " has a reduced swing but is no output");
    Node node{port.name, port.function, true, true, "", "", {}, ""};
    read_swing(entry, node, source + ": port " + port.name);
    sheet.swing_nodes.push_back(node);
  }

  // Inner nodes
  std::vector<Node> reduced_inner;
  if (document.contains("inner_nodes")) {
    if (!document["inner_nodes"].is_array()) throw ViewError(source + ": \"inner_nodes\" is not a list");
    std::set<std::string> names;
    for (const Port& port : sheet.info.ports) names.insert(port.name);
    for (const auto& entry : document["inner_nodes"]) {
      Node node;
      node.name = json_string(entry, "name", source + ": inner node");
      const std::string where = source + ": inner node " + node.name;
      if (!names.insert(node.name).second) throw ViewError(where + ": named twice");
      node.function = json_string(entry, "function", where);
      evaluate_function(node.function, probe, where);
      node.reduced_swing = json_flag(entry, "reduced_swing", where);
      if (node.reduced_swing) {
        read_swing(entry, node, where);
        reduced_inner.push_back(node);
      }
      sheet.inner_nodes.push_back(node);
    }
  }
  sheet.swing_nodes.insert(sheet.swing_nodes.end(), reduced_inner.begin(), reduced_inner.end());
  return sheet;
}

// ARCS
std::string arc_name(const std::string& related_pin, const std::string& output) { return related_pin + " to " + output; }

std::string edge_name(const std::string& related_pin, const std::string& output, const std::string& edge, const std::string& when) {
  return arc_name(related_pin, output) + " " + edge + (when.empty() ? "" : ", when " + when);
}

struct Corner {
  std::string name;
  LibertyLibrary library;
};

std::vector<std::string> edges_of(const LibertyCell& cell) {
  std::vector<std::string> found;
  for (const LibertyPin& pin : cell.outputs) {
    for (const TimingGroup& arc : pin.timing) {
      if (arc.cell_rise) found.push_back(edge_name(arc.related_pin, pin.name, "rise", arc.when));
      if (arc.cell_fall) found.push_back(edge_name(arc.related_pin, pin.name, "fall", arc.when));
    }
  }
  return found;
}

// Liberty and cell.json must agree on pins and functions
void check_pins(const CellSheet& sheet, const LibertyCell& liberty) {
  const std::string& source = liberty.source;
  const std::vector<std::string> inputs = signal_pins(sheet.info, "input");
  const std::vector<std::string> outputs = signal_pins(sheet.info, "output");

  for (const LibertyPin& pin : liberty.inputs) {
    if (std::find(inputs.begin(), inputs.end(), pin.name) == inputs.end()) {
      throw error_at(source, pin.line, "pin " + pin.name + " is not an input in cell.json");
    }
  }
  for (const std::string& input : inputs) {
    const auto pin = std::find_if(liberty.inputs.begin(), liberty.inputs.end(), [&](const LibertyPin& p) { return p.name == input; });
    if (pin == liberty.inputs.end()) throw error_at(source, liberty.line, "cell " + liberty.name + " has no input pin " + input);
    if (!pin->capacitance) throw error_at(source, pin->line, "input " + input + " has no capacitance");
  }

  std::set<std::string> seen;
  for (const LibertyPin& pin : liberty.outputs) {
    const auto port = std::find_if(sheet.info.ports.begin(), sheet.info.ports.end(),
                                   [&](const Port& p) { return p.name == pin.name && p.direction == "output"; });
    if (port == sheet.info.ports.end()) throw error_at(source, pin.line, "output " + pin.name + " is not an output in cell.json");
    if (!seen.insert(pin.name).second) throw error_at(source, pin.line, "output " + pin.name + " given twice");
    if (pin.function.empty()) throw error_at(source, pin.line, "output " + pin.name + " has no function");

    if (truth_table(inputs, {pin.function}, source + ":" + std::to_string(pin.line)) !=
        truth_table(inputs, {port->function}, sheet.info.name + " cell.json")) {
      throw error_at(source, pin.line, "function of " + pin.name + " differs from cell.json's " + port->function);
    }

    std::set<std::string> edges;
    for (const TimingGroup& arc : pin.timing) {
      if (std::find(inputs.begin(), inputs.end(), arc.related_pin) == inputs.end()) {
        throw error_at(source, arc.line, "related_pin " + arc.related_pin + " is not an input in cell.json");
      }
      for (const char* edge : {"rise", "fall"}) {
        if (!(edge[0] == 'r' ? arc.cell_rise : arc.cell_fall)) continue;
        if (!edges.insert(edge_name(arc.related_pin, pin.name, edge, arc.when)).second) {
          throw error_at(source, arc.line, edge_name(arc.related_pin, pin.name, edge, arc.when) + " given twice");
        }
      }
    }
  }
  for (const std::string& output : outputs) {
    if (!seen.count(output)) throw error_at(source, liberty.line, "cell " + liberty.name + " has no output pin " + output);
  }
  if (!liberty.leakage) throw error_at(source, liberty.line, "cell " + liberty.name + " has no cell_leakage_power");
}

// Every table of the typical corner must share one grid, so that one middle point serves them all
const DelayTable& common_grid(const LibertyCell& cell) {
  const DelayTable* first = nullptr;
  const auto compare = [&](const std::optional<DelayTable>& table) {
    if (!table) return;
    if (!first) {
      first = &*table;
    } else if (table->index_1 != first->index_1 || table->index_2 != first->index_2) {
      throw error_at(cell.source, table->line,
                     "table grid differs from the one at line " + std::to_string(first->line) + "; the middle point needs one grid");
    }
  };
  for (const LibertyPin& pin : cell.outputs) {
    for (const TimingGroup& arc : pin.timing) {
      for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) compare(*table);
    }
    for (const PowerGroup& power : pin.internal_power) {
      compare(power.rise_power);
      compare(power.fall_power);
    }
  }
  if (!first) throw error_at(cell.source, cell.line, "cell " + cell.name + " has no table");
  return *first;
}

std::string picoseconds(const std::optional<DelayTable>& table) { return table ? fixed(table->centre() * 1000, 1) : "-"; }

}  // namespace

// PUBLIC PARSERS
std::vector<std::vector<bool>> truth_table(const std::vector<std::string>& inputs, const std::vector<std::string>& functions,
                                           const std::string& source) {
  if (inputs.empty() || inputs.size() > most_inputs) {
    throw ViewError(source + ": " + std::to_string(inputs.size()) + " inputs, a truth table takes one to " +
                    std::to_string(most_inputs));
  }
  std::vector<std::vector<bool>> rows;
  for (size_t code = 0; code < (size_t{1} << inputs.size()); ++code) {
    std::map<std::string, bool> values;
    std::vector<bool> row;
    for (size_t i = 0; i < inputs.size(); ++i) {
      values[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1;
      row.push_back(values[inputs[i]]);
    }
    for (const std::string& function : functions) row.push_back(evaluate_function(function, values, source));
    rows.push_back(row);
  }
  return rows;
}

std::vector<Device> cdl_devices(const std::string& text, const std::string& cell, const std::string& source) {
  // Join continuation lines, keeping each statement's first line number
  std::vector<std::pair<int, std::string>> statements;
  std::istringstream stream(text);
  int number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string content = trimmed(line);
    if (!content.empty() && content[0] == '+') {
      if (statements.empty() || statements.back().second.empty() || statements.back().second[0] == '*') {
        throw error_at(source, number, "continuation without a statement");
      }
      statements.back().second += " " + content.substr(1);
    } else {
      statements.emplace_back(number, content);
    }
  }

  std::vector<Device> devices;
  std::set<std::string> names;
  bool inside = false, found = false;
  std::string group;
  for (const auto& [line, content] : statements) {
    const std::vector<std::string> tokens = words(content);
    if (!inside) {
      if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) {
        if (found) throw error_at(source, line, "subcircuit " + cell + " given twice");
        inside = found = true;
        group.clear();
      }
      continue;
    }

    if (content.empty() || content.rfind("*.", 0) == 0) continue;
    if (content[0] == '*') {
      const std::string comment = trimmed(content.substr(content.find_first_not_of('*') == std::string::npos ? content.size() : content.find_first_not_of('*')));
      if (!comment.empty()) group = comment;
      continue;
    }
    if (lower(tokens[0]) == ".ends") {
      inside = false;
      continue;
    }

    const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(content[0])));
    if (kind != 'X' && kind != 'M') throw error_at(source, line, "cannot parse the line '" + content + "'");
    std::vector<std::string> positional;
    std::map<std::string, std::string> parameters;
    for (const std::string& token : tokens) {
      const size_t equals = token.find('=');
      if (equals == std::string::npos) {
        if (!parameters.empty()) throw error_at(source, line, "'" + token + "' follows the parameters");
        positional.push_back(token);
      } else if (!parameters.emplace(lower(token.substr(0, equals)), token.substr(equals + 1)).second) {
        throw error_at(source, line, "parameter " + token.substr(0, equals) + " given twice");
      }
    }
    if (positional.size() < (kind == 'M' ? 6u : 3u)) throw error_at(source, line, "device " + tokens[0] + " has too few terminals");

    Device device;
    device.name = tokens[0].substr(kind == 'X' ? 1 : 0);
    device.group = group;
    device.model = positional.back();
    for (const auto& [key, slot] : {std::pair<const char*, double*>{"w", &device.width}, {"l", &device.length}}) {
      const auto value = parameters.find(key);
      if (value == parameters.end()) throw error_at(source, line, "device " + tokens[0] + " has no " + key + "=");
      const std::optional<double> parsed = parse_number(value->second);
      if (!parsed || *parsed <= 0) throw error_at(source, line, key + std::string("=") + value->second + " is not a length in um");
      *slot = *parsed;
    }
    if (device.name.empty() || !names.insert(device.name).second) throw error_at(source, line, "device " + tokens[0] + " named twice");
    devices.push_back(device);
  }
  if (!found) throw ViewError(source + ": no subcircuit " + cell);
  if (inside) throw ViewError(source + ": subcircuit " + cell + " has no .ENDS");
  if (devices.empty()) throw ViewError(source + ": subcircuit " + cell + " has no device");
  return devices;
}

MacroSize lef_size(const std::string& text, const std::string& macro, const std::string& source) {
  std::istringstream stream(text);
  int number = 0;
  bool inside = false, found = false;
  std::optional<MacroSize> size;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    const std::vector<std::string> tokens = words(line);
    if (tokens.size() == 2 && tokens[0] == "MACRO" && tokens[1] == macro) {
      if (found) throw error_at(source, number, "macro " + macro + " given twice");
      inside = found = true;
    } else if (inside && tokens.size() == 2 && tokens[0] == "END" && tokens[1] == macro) {
      inside = false;
    } else if (inside && !tokens.empty() && tokens[0] == "SIZE") {
      const std::optional<double> width = tokens.size() == 5 ? parse_number(tokens[1]) : std::nullopt;
      const std::optional<double> height = tokens.size() == 5 ? parse_number(tokens[3]) : std::nullopt;
      if (!width || !height || tokens[2] != "BY" || tokens[4] != ";" || *width <= 0 || *height <= 0) {
        throw error_at(source, number, "cannot parse the SIZE line of " + macro);
      }
      if (size) throw error_at(source, number, "macro " + macro + " has two SIZE lines");
      size = MacroSize{*width, *height};
    }
  }
  if (!found) throw ViewError(source + ": no macro " + macro);
  if (inside) throw ViewError(source + ": macro " + macro + " has no END");
  if (!size) throw ViewError(source + ": macro " + macro + " has no SIZE");
  return *size;
}

double swing_level(const std::string& stated, double vdd, const std::string& source) {
  std::string compact;
  for (char c : stated) {
    if (!std::isspace(static_cast<unsigned char>(c))) compact += c;
  }
  const auto fail = [&] { return ViewError(source + ": swing \"" + stated + "\" is not a number, K * vdd, vdd - K or vdd"); };
  if (compact == "vdd") return vdd;
  if (compact.rfind("vdd-", 0) == 0) {
    const std::optional<double> offset = parse_number(compact.substr(4));
    if (!offset || compact.size() == 4 || compact[4] == '-' || compact[4] == '+') throw fail();
    return vdd - *offset;
  }
  if (compact.size() > 4 && compact.compare(compact.size() - 4, 4, "*vdd") == 0) {
    const std::optional<double> factor = parse_number(compact.substr(0, compact.size() - 4));
    if (!factor) throw fail();
    return *factor * vdd;
  }
  const std::optional<double> level = parse_number(compact);
  if (!level || compact.find_first_not_of("0123456789.") != std::string::npos) throw fail();
  return *level;
}

std::vector<SwingRow> parse_swing_table(const std::string& text, const std::string& source) {
  static const std::string header =
      "cell\tnode\tcorner\ttemp\tvdd\thighest_0\thighest_0_state\tlowest_1\tlowest_1_state";
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  if (lines.empty() || lines[0] != header) throw error_at(source, 1, "header is not the swing table's");

  std::vector<SwingRow> rows;
  for (size_t index = 1; index < lines.size(); ++index) {
    const int line = static_cast<int>(index + 1);
    std::vector<std::string> fields;
    size_t start = 0;
    while (true) {
      const size_t tab = lines[index].find('\t', start);
      fields.push_back(lines[index].substr(start, tab == std::string::npos ? std::string::npos : tab - start));
      if (tab == std::string::npos) break;
      start = tab + 1;
    }
    if (fields.size() != 9) {
      throw error_at(source, line, "row has " + std::to_string(fields.size()) + " fields, the header 9");
    }
    for (const size_t text_field : {0, 1, 2, 6, 8}) {
      if (trimmed(fields[text_field]).empty()) throw error_at(source, line, "empty field " + std::to_string(text_field + 1));
    }
    const auto value = [&](size_t field) {
      const std::optional<double> parsed = parse_number(fields[field]);
      if (!parsed) throw error_at(source, line, "'" + fields[field] + "' is not a number");
      return *parsed;
    };
    SwingRow row{fields[0], fields[1], fields[2], value(3), value(4), value(5), fields[6], value(7), fields[8], line};
    if (row.vdd <= 0) throw error_at(source, line, "vdd " + fields[4] + " is not positive");
    rows.push_back(row);
  }
  return rows;
}

WorstDelay worst_delay(const LibertyCell& cell) {
  std::optional<WorstDelay> worst;
  for (const LibertyPin& pin : cell.outputs) {
    for (const TimingGroup& arc : pin.timing) {
      for (const auto& [edge, table] : {std::pair<const char*, const std::optional<DelayTable>*>{"rise", &arc.cell_rise},
                                        {"fall", &arc.cell_fall}}) {
        if (!*table) continue;
        const double delay = (*table)->centre();
        if (!worst || delay > worst->delay) worst = WorstDelay{delay, arc.related_pin, pin.name, edge, arc.when};
      }
    }
  }
  if (!worst) throw error_at(cell.source, cell.line, "cell " + cell.name + " has no cell_rise or cell_fall");
  return *worst;
}

double energy_per_addition(const LibertyCell& cell) {
  double total = 0;
  for (const LibertyPin& pin : cell.outputs) {
    if (pin.internal_power.empty()) throw error_at(cell.source, pin.line, "output " + pin.name + " has no internal_power");
    std::set<std::string> related;
    double sum = 0;
    for (const PowerGroup& power : pin.internal_power) {
      if (!power.rise_power || !power.fall_power) {
        throw error_at(cell.source, power.line, "internal_power needs rise_power and fall_power");
      }
      if (!related.insert(power.related_pin).second) {
        throw error_at(cell.source, power.line, "internal_power of " + arc_name(power.related_pin, pin.name) + " given twice");
      }
      sum += (power.rise_power->centre() + power.fall_power->centre()) / 2;
    }
    total += sum / static_cast<double>(pin.internal_power.size());
  }
  return total;
}

InputFile read_input(const std::string& path) {
  std::ifstream input(path, std::ios::binary);
  if (!input) throw ViewError("cannot open " + path);
  std::stringstream text;
  text << input.rdbuf();
  return {path, text.str()};
}

// PAGE
std::string datasheet_page(const DatasheetInputs& inputs) {
  CellSheet sheet;
  try {
    sheet = read_cell_sheet(inputs.cell_json);
  } catch (const nlohmann::json::exception& error) {
    throw ViewError(inputs.cell_json.path + ": " + error.what());
  }
  const std::string& name = sheet.info.name;
  const std::vector<std::string> input_pins = signal_pins(sheet.info, "input");
  const std::vector<std::string> output_pins = signal_pins(sheet.info, "output");
  std::vector<std::string> functions;
  for (const std::string& output : output_pins) {
    functions.push_back(std::find_if(sheet.info.ports.begin(), sheet.info.ports.end(), [&](const Port& p) { return p.name == output; })->function);
  }
  for (const Node& node : sheet.inner_nodes) functions.push_back(node.function);
  const std::vector<std::vector<bool>> truth = truth_table(input_pins, functions, inputs.cell_json.path);

  // CORNERS
  if (inputs.liberty.empty()) throw ViewError("no Liberty given");
  std::vector<Corner> corners;
  for (const InputFile& file : inputs.liberty) {
    LibertyLibrary library = parse_liberty_library(file.text, name, file.path);
    if (library.name.rfind("lexadd__", 0) != 0 || library.name.size() == 8) {
      throw ViewError(file.path + ": library " + library.name + " is not named lexadd__CORNER");
    }
    const std::string corner = library.name.substr(8);
    for (const Corner& other : corners) {
      if (other.name == corner) throw ViewError(file.path + ": corner " + corner + " given twice");
    }
    check_pins(sheet, library.cell);
    corners.push_back({corner, std::move(library)});
  }
  const auto typical_at = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == inputs.typical; });
  if (typical_at == corners.end()) throw ViewError("typical corner " + inputs.typical + " is not among the Liberty given");
  const LibertyLibrary& typical = typical_at->library;
  const DelayTable& grid = common_grid(typical.cell);

  // SCHEMATIC AND SIZE
  const std::vector<Device> devices = cdl_devices(inputs.cdl.text, name, inputs.cdl.path);
  for (const Device& device : devices) {
    if (device.model.find("pfet") != std::string::npos && device.model != sheet.pfet) {
      throw ViewError(inputs.cdl.path + ": device " + device.name + " is a " + device.model + ", cell.json states " + sheet.pfet);
    }
  }
  const MacroSize size = lef_size(inputs.lef.text, name, inputs.lef.path);
  const MacroSize kit_size = lef_size(inputs.kit_lef.text, sheet.kit_nearest, inputs.kit_lef.path);

  // SWING ROWS
  std::vector<SwingRow> swing_rows;
  if (inputs.swing) {
    for (const SwingRow& swing : parse_swing_table(inputs.swing->text, inputs.swing->path)) {
      if (swing.cell != name) continue;
      const bool known = std::any_of(sheet.swing_nodes.begin(), sheet.swing_nodes.end(), [&](const Node& n) { return n.name == swing.node; });
      if (!known) throw error_at(inputs.swing->path, swing.line, "node " + swing.node + " is no reduced-swing node of " + name);
      swing_rows.push_back(swing);
    }
  }
  for (const Node& node : sheet.swing_nodes) {
    if (!inputs.swing) throw ViewError(name + ": node " + node.name + " has a reduced swing, and no swing table is given");
    const bool measured = std::any_of(swing_rows.begin(), swing_rows.end(), [&](const SwingRow& r) { return r.node == node.name; });
    if (!measured) throw ViewError(inputs.swing->path + ": no row for " + name + " node " + node.name);
  }
  const bool uses_swing = !sheet.swing_nodes.empty();

  std::ostringstream out;

  // TITLE
  std::vector<std::string> read = {"cell.json", "the CDL", "the LEF", "the kit LEF",
                                   "the Liberty of " + count_word(corners.size()) + (corners.size() == 1 ? " corner" : " corners")};
  if (uses_swing) read.push_back("the swing bench");
  out << "<!-- Generated by lexadd-views --datasheet from " << listed(read) << "; do not edit. -->\n";
  out << "# " << name << "\n\n";
  out << sheet.topology << ", after " << sheet.reference << ".\n\n";
  out << "![Layout of " << name << "](" << inputs.picture << ")\n\n";
  out << "The picture is rendered by KLayout with `make datasheets` into build/ and is not committed.\n\n";

  // FUNCTION
  out << "## Function\n\n";
  out << table_head({"node", "kind", "function"});
  for (const std::string& output : output_pins) {
    const Port& port = *std::find_if(sheet.info.ports.begin(), sheet.info.ports.end(), [&](const Port& p) { return p.name == output; });
    out << row({output, "output", code(port.function)});
  }
  for (const Node& node : sheet.inner_nodes) out << row({node.name, "inner node", code(node.function)});
  out << "\nThe truth table evaluates each function with " << input_pins.front() << " as the most significant input.\n\n";

  std::vector<std::string> head = input_pins;
  head.insert(head.end(), output_pins.begin(), output_pins.end());
  for (const Node& node : sheet.inner_nodes) head.push_back(node.name + " (inner node)");
  out << table_head(head);
  for (const std::vector<bool>& bits : truth) {
    std::vector<std::string> cells;
    for (bool bit : bits) cells.push_back(bit ? "1" : "0");
    out << row(cells);
  }

  // DEVICES
  out << "\n## Devices\n\n";
  out << "The devices are listed in the order of the subcircuit, each under the last comment above it.\n\n";
  out << table_head({"device", "group", "model", "W (um)", "L (um)"});
  for (const Device& device : devices) {
    out << row({device.name, device.group.empty() ? "-" : cell_text(device.group), device.model, micrometres(device.width),
                micrometres(device.length)});
  }
  out << "\n" << table_head({"pfet", "reason"}) << row({"`" + sheet.pfet + "`", cell_text(sheet.pfet_reason)});

  // PINS
  out << "\n## Pins\n\n";
  head = {"pin", "direction", "function", "pass input"};
  for (const Corner& corner : corners) head.push_back("C at " + corner.name + " (fF)");
  head.push_back("swing");
  out << table_head(head);
  for (const Port& port : sheet.info.ports) {
    if (port.use != "signal") continue;
    const bool pass = std::count(sheet.info.pass_inputs.begin(), sheet.info.pass_inputs.end(), port.name) > 0;
    std::vector<std::string> cells = {port.name, port.direction, port.function.empty() ? "-" : code(port.function), pass ? "yes" : "no"};
    for (const Corner& corner : corners) {
      const auto pin = std::find_if(corner.library.cell.inputs.begin(), corner.library.cell.inputs.end(),
                                    [&](const LibertyPin& p) { return p.name == port.name; });
      cells.push_back(pin == corner.library.cell.inputs.end() ? "-" : fixed(*pin->capacitance * 1000, 2));
    }
    cells.push_back(port.reduced_swing ? "reduced swing" : "-");
    out << row(cells);
  }
  if (!sheet.info.pass_inputs.empty()) {
    out << "\nOn a pass input the capacitance includes charge that goes on to the output, so it depends on the load.\n";
  }

  // SIZE
  out << "\n## Size\n\n";
  out << table_head({"cell", "sites", "width x height (um)", "area (um2)", "share of " + sheet.kit_nearest});
  const double kit_area = kit_size.width * kit_size.height;
  for (const auto& [cell, macro] : {std::pair<std::string, MacroSize>{name, size}, {sheet.kit_nearest, kit_size}}) {
    const double sites = macro.width / site_width;
    if (std::fabs(sites - std::round(sites)) > 1e-6) {
      throw ViewError(cell + ": width " + fixed(macro.width, 3) + " um is not a whole number of " + fixed(site_width, 2) + " um sites");
    }
    const double area = macro.width * macro.height;
    out << row({cell, std::to_string(static_cast<long>(std::lround(sites))), fixed(macro.width, 2) + " x " + fixed(macro.height, 2),
                fixed(area, 2), fixed(area / kit_area * 100, 0) + "%"});
  }

  // TIMING AND ENERGY
  const size_t middle_1 = grid.index_1.size() / 2, middle_2 = grid.index_2.size() / 2;
  out << "\n## Timing and energy at " << inputs.typical << "\n\n";
  out << "Every figure is read at the middle point of the tables, an input slew of " << fixed(grid.index_1[middle_1] * 1000, 1)
      << " ps and a load of " << fixed(grid.index_2[middle_2] * 1000, 2) << " fF. Delays and slews are in ps.\n\n";
  out << table_head({"arc", "when", "sense", "rise delay", "fall delay", "rise slew", "fall slew"});
  for (const LibertyPin& pin : typical.cell.outputs) {
    for (const TimingGroup& arc : pin.timing) {
      out << row({arc_name(arc.related_pin, pin.name), arc.when.empty() ? "-" : code(arc.when),
                  arc.timing_sense.empty() ? "-" : arc.timing_sense, picoseconds(arc.cell_rise), picoseconds(arc.cell_fall),
                  picoseconds(arc.rise_transition), picoseconds(arc.fall_transition)});
    }
  }
  out << "\nInternal energy is in fJ for one transition of the output.\n\n";
  out << table_head({"arc", "rise energy", "fall energy"});
  for (const LibertyPin& pin : typical.cell.outputs) {
    for (const PowerGroup& power : pin.internal_power) {
      out << row({arc_name(power.related_pin, pin.name), power.rise_power ? fixed(power.rise_power->centre() * 1000, 2) : "-",
                  power.fall_power ? fixed(power.fall_power->centre() * 1000, 2) : "-"});
    }
  }

  const WorstDelay worst = worst_delay(typical.cell);
  out << "\n### Derived figures\n\n";
  out << table_head({"figure", "value", "definition"});
  out << row({"worst delay",
              cell_text(fixed(worst.delay * 1000, 1) + " ps, " + edge_name(worst.related_pin, worst.output, worst.edge, worst.when)),
              "largest cell_rise or cell_fall at the middle point over every arc, named by its output edge"});
  out << row({"energy per addition", fixed(energy_per_addition(typical.cell) * 1000, 2) + " fJ",
              "sum over the outputs of the mean over their related pins of (rise energy + fall energy) / 2 at the middle point; "
              "the load's C·VDD² is not in it"});
  out << "\nA table's internal energy is the supplies' energy less leakage and less the load's charge where the supplies "
         "carried it, averaged over the side states that the characteriser ran on its full grid (doc/characterisation.md).\n";
  if (!sheet.info.pass_inputs.empty()) {
    out << "Pass inputs carry part of the output's charge from their drivers, and that energy is in no figure here, so the "
           "supplies' share can be negative.\n";
  }

  // WORKING RANGE
  out << "\n## Working range by corner\n\n";
  out << "Delay tables count cell_rise and cell_fall of every arc. An arc is missing when another corner has it.\n\n";
  std::vector<std::string> every_edge;
  for (const Corner& corner : corners) {
    for (const std::string& edge : edges_of(corner.library.cell)) {
      if (std::find(every_edge.begin(), every_edge.end(), edge) == every_edge.end()) every_edge.push_back(edge);
    }
  }
  out << table_head({"corner", "voltage (V)", "temperature (C)", "delay tables", "leakage (nW)", "arcs"});
  for (const Corner& corner : corners) {
    const std::vector<std::string> present = edges_of(corner.library.cell);
    std::vector<std::string> missing;
    for (const std::string& edge : every_edge) {
      if (std::find(present.begin(), present.end(), edge) == present.end()) missing.push_back(edge);
    }
    const LibertyLibrary& library = corner.library;
    out << row({corner.name, fixed(library.voltage, 2), shortest(library.temperature),
                std::to_string(present.size()), significant(*library.cell.leakage),
                missing.empty() ? "every arc" : cell_text("every arc but " + joined(missing, "; "))});
  }
  if (!sheet.range_note.empty()) out << "\n" << sheet.range_note << "\n";
  if (!sheet.leakage_note.empty()) out << "\n" << sheet.leakage_note << "\n";

  // TABLES
  std::vector<std::string> slews, loads;
  for (double value : grid.index_1) slews.push_back(shortest(value));
  for (double value : grid.index_2) loads.push_back(shortest(value));
  out << "\n## Tables\n\n";
  out << "The tables of " << inputs.typical << " are " << grid.index_1.size() << " slews by " << grid.index_2.size() << " loads.\n\n";
  out << table_head({"index", "quantity", "values"});
  out << row({"index_1", "input slew, " + shortest(typical.slew_lower) + "% to " + shortest(typical.slew_upper) + "% of VDD (ns)",
              joined(slews, ", ")});
  out << row({"index_2", "output load (pF)", joined(loads, ", ")});
  out << "\nThe kit's sky130_fd_sc_hd tables are 7 by 7, and ours are " << grid.index_1.size() << " by " << grid.index_2.size()
      << " to fit the CI budget.\n";

  // STATED SWING
  if (uses_swing) {
    out << "\n## Stated swing\n\n";
    out << "Levels are stated in cell.json and measured by the swing bench (bench/swing), which walks the inputs through every state "
           "and every entry into it and reads the node at the end of each step; signoff's spec rows run the same decks at -40 and "
           "125 C at every corner. A margin is positive when the level is met.\n\n";
    out << table_head({"node", "kind", "highest 0", "lowest 1", "readers", "reason"});
    for (const Node& node : sheet.swing_nodes) {
      out << row({node.name, node.output ? "output" : "inner node", code(node.highest_0), code(node.lowest_1),
                  cell_text(joined(node.readers, ", ")), cell_text(node.reason)});
    }
    out << "\n"
        << table_head({"node", "corner", "temperature (C)", "VDD (V)", "highest 0 (V)", "limit (V)", "margin (mV)", "lowest 1 (V)",
                       "limit (V)", "margin (mV)", "state of the highest 0", "result"});
    for (const SwingRow& swing : swing_rows) {
      const Node& node = *std::find_if(sheet.swing_nodes.begin(), sheet.swing_nodes.end(), [&](const Node& n) { return n.name == swing.node; });
      const double low_limit = swing_level(node.highest_0, swing.vdd, inputs.cell_json.path);
      const double high_limit = swing_level(node.lowest_1, swing.vdd, inputs.cell_json.path);
      const double low_margin = low_limit - swing.highest_0, high_margin = swing.lowest_1 - high_limit;
      const bool low_met = low_margin >= -level_tolerance, high_met = high_margin >= -level_tolerance;
      out << row({swing.node, swing.corner, shortest(swing.temperature), fixed(swing.vdd, 3), fixed(swing.highest_0, 3),
                  fixed(low_limit, 3), signed_millivolts(low_margin, low_met), fixed(swing.lowest_1, 3), fixed(high_limit, 3),
                  signed_millivolts(high_margin, high_met), cell_text(swing.highest_0_state), low_met && high_met ? "met" : "missed"});
    }
  }

  // SOURCES
  out << "\n## Sources\n\n";
  out << "- `cells/" << name << "/cell.json` and `cells/" << name << "/" << base_name(inputs.cdl.path) << "`, hand-written\n";
  out << "- `lef/" << base_name(inputs.lef.path) << "`, written by lexadd-layout (`make cells`)\n";
  for (const InputFile& file : inputs.liberty) {
    out << "- `lib/" << base_name(file.path) << "`, written by lexadd-char on the netlist of `signoff extract` (`make lib`)\n";
  }
  out << "- the kit's " << base_name(inputs.kit_lef.path) << "\n";
  if (uses_swing) out << "- `build/swing/" << base_name(inputs.swing->path) << "`, written by bench/swing (`make swing`)\n";
  out << "\nlef/ and lib/ hold the committed copies, which signoff's rebuilt check holds equal to the built ones.\n";
  return out.str();
}

}  // namespace lexadd
