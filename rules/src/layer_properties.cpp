#include <regex>

#include "kit_sources.hpp"

namespace lexrules {

namespace {

struct Entry {
  int line = 0;
  std::string name;
  int name_line = 0;
  std::string source;
  int source_line = 0;
};

bool read_pair(const std::string& text, int& layer, int& datatype) {
  const size_t slash = text.find('/');
  long long first = 0;
  long long second = 0;
  if (slash == std::string::npos || !read_count(text.substr(0, slash), first) ||
      !read_count(text.substr(slash + 1), second)) {
    return false;
  }
  layer = static_cast<int>(first);
  datatype = static_cast<int>(second);
  return true;
}

}  // namespace

// Each <properties> entry with a <source> of LAYER/DATATYPE@VIEW and a <name> of
// "NAME - LAYER/DATATYPE". Entries without a source, or with wildcards, are groups.
std::vector<LayerProperty> read_layer_properties(std::istream& input, const std::string& source) {
  static const std::regex name_tag(R"(<name>(.*)</name>)");
  static const std::regex source_tag(R"(<source>(.*)</source>)");

  std::vector<LayerProperty> layers;
  std::vector<Entry> open;
  std::string text;
  int number = 0;

  auto close = [&](const Entry& entry) {
    if (entry.source.empty() || entry.source.find('*') != std::string::npos) {
      return;
    }
    const std::string at = source + ":" + std::to_string(entry.source_line) + ": ";
    const std::string numbers = entry.source.substr(0, entry.source.find('@'));
    LayerProperty layer;
    layer.line = entry.name_line;
    if (!read_pair(numbers, layer.gds_layer, layer.gds_datatype)) {
      throw KitError(at + "garbled source '" + entry.source + "' (expected LAYER/DATATYPE@VIEW)");
    }

    const std::string name_at = source + ":" + std::to_string(entry.name_line) + ": ";
    const size_t dash = entry.name.rfind(" - ");
    if (entry.name.empty() || dash == std::string::npos || dash == 0) {
      throw KitError(name_at + "garbled layer name '" + entry.name + "' (expected 'NAME - LAYER/DATATYPE')");
    }
    int named_layer = 0;
    int named_datatype = 0;
    if (!read_pair(entry.name.substr(dash + 3), named_layer, named_datatype)) {
      throw KitError(name_at + "garbled layer name '" + entry.name + "' (expected 'NAME - LAYER/DATATYPE')");
    }
    if (named_layer != layer.gds_layer || named_datatype != layer.gds_datatype) {
      throw KitError(name_at + "layer name '" + entry.name + "' disagrees with its source " + entry.source);
    }
    layer.name = entry.name.substr(0, dash);
    if (layer.name.find_first_of(" \t") != std::string::npos) {
      throw KitError(name_at + "layer name '" + layer.name + "' contains a space");
    }

    // The kit names several marker layers just "boundary", so a name given twice
    // is kept and refused only when the table asks for it.
    for (const LayerProperty& earlier : layers) {
      if (earlier.name == layer.name && earlier.gds_layer == layer.gds_layer &&
          earlier.gds_datatype == layer.gds_datatype) {
        return;
      }
    }
    layers.push_back(layer);
  };

  while (std::getline(input, text)) {
    ++number;
    if (text.find("<properties>") != std::string::npos) {
      open.push_back({number, "", 0, "", 0});
    }
    std::smatch match;
    if (!open.empty() && std::regex_search(text, match, name_tag)) {
      open.back().name = match[1];
      open.back().name_line = number;
    }
    if (!open.empty() && std::regex_search(text, match, source_tag)) {
      open.back().source = match[1];
      open.back().source_line = number;
    }
    if (text.find("</properties>") != std::string::npos) {
      if (open.empty()) {
        throw KitError(source + ":" + std::to_string(number) + ": </properties> without <properties>");
      }
      close(open.back());
      open.pop_back();
    }
  }
  if (input.bad()) {
    throw KitError("cannot read " + source);
  }
  if (!open.empty()) {
    throw KitError(source + ":" + std::to_string(open.back().line) + ": <properties> has no </properties>");
  }
  if (layers.empty()) {
    throw KitError(source + ": no layers");
  }
  return layers;
}

}  // namespace lexrules
