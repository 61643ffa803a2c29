#include "row.hpp"

#include <algorithm>

namespace lexadd {

using lexgeom::GeometryError;
using lexgeom::Label;
using lexgeom::make_box;
using lexgeom::PortDirection;
using lexgeom::PortUse;

void draw_row(Cell& cell, const RowSpec& spec) {
  const RuleTable& rules = cell.rules();
  if (spec.sites < 1) throw GeometryError("cell " + cell.name() + ": a row cell needs a site");
  const Coord width = spec.sites * site_width;
  const Coord cut = rules.value("mcon.1");
  const Coord li_half = rules.value("li.1") / 2;

  cell.set_boundary(make_box(0, 0, width, row_height));

  // RAILS
  for (const Coord centre : {Coord{0}, row_height}) {
    cell.add("met1.drawing", make_box(0, centre - rail_width / 2, width, centre + rail_width / 2));
    cell.add("li1.drawing", make_box(0, centre - li_half, width, centre + li_half));
    for (int site = 0; site < spec.sites; ++site) {
      const Coord middle = site * site_width + site_width / 2;
      mcon(cell, middle - cut / 2, centre - cut / 2);
    }
  }

  // WELL AND STRIPS
  cell.add("nwell.drawing", make_box(-nwell_overhang, nwell_bottom, width + nwell_overhang, nwell_top));
  cell.add("nsdm.drawing", make_box(0, nsdm_bottom, width, nsdm_top));
  cell.add("psdm.drawing", make_box(0, psdm_bottom, width, psdm_top));
  cell.add("npc.drawing", make_box(0, npc_bottom, width, npc_top));
  if (spec.hvt_pfets) {
    cell.add("hvtp.drawing", make_box(0, hvtp_bottom, width, hvtp_top));
  } else {
    // Narrower, the two columns would stand closer than hvtp.2 and no pfet fits.
    if (width < 2 * rules.value("hvtp.1") + rules.value("hvtp.2")) {
      throw GeometryError("cell " + cell.name() + ": too narrow for the hvtp frame of a standard-Vt cell");
    }
    for (const Box& part : hvtp_frame(rules, width)) cell.add("hvtp.drawing", part);
  }

  // POWER LABELS
  const Coord label_x0 = site_width / 2 - cut / 2;
  const int order = spec.first_power_order;
  cell.add_label(Label{"VGND", "met1", make_box(0, -rail_width / 2, width, rail_width / 2),
                       PortDirection::inout, PortUse::ground, true, order});
  cell.add_label(Label{"VNB", "pwell", make_box(label_x0, -cut / 2, label_x0 + cut, cut / 2),
                       PortDirection::inout, PortUse::ground, false, order + 1});
  cell.add_label(Label{"VPB", "nwell",
                       make_box(label_x0, row_height - cut / 2, label_x0 + cut, row_height + cut / 2),
                       PortDirection::inout, PortUse::power, false, order + 2});
  cell.add_label(Label{"VPWR", "met1",
                       make_box(0, row_height - rail_width / 2, width, row_height + rail_width / 2),
                       PortDirection::inout, PortUse::power, true, order + 3});
}

std::vector<Box> hvtp_frame(const RuleTable& rules, Coord width) {
  const Coord size = rules.value("hvtp.1");
  const Coord top = row_height + size / 2;
  return {make_box(0, row_height - size / 2, width, top), make_box(0, hvtp_bottom, size, top),
          make_box(width - size, hvtp_bottom, width, top)};
}

Coord hvtp_gate_clearance(const RuleTable& rules) {
  return rules.value("hvtp.4.devices") - rules.value("cif.hvtp.grow");
}

Coord highest_standard_pfet(const RuleTable& rules) {
  return row_height - rules.value("hvtp.1") / 2 - hvtp_gate_clearance(rules);
}

Coord pfet_edge_clearance(const RuleTable& rules) {
  return rules.value("hvtp.1") + hvtp_gate_clearance(rules);
}

std::string model_name(const Transistor& device) {
  const std::string what = "device " + device.name + " (W " + std::to_string(device.width) +
                           " nm, L " + std::to_string(device.length) + " nm)";
  if (device.length != 150) throw GeometryError(what + ": the library draws L = 150 nm only");
  if (device.polarity == Polarity::pfet) {
    if (device.width < 420) throw GeometryError(what + ": no pfet model below 420 nm");
    return device.hvt ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__pfet_01v8";
  }
  if (device.hvt) throw GeometryError(what + ": sky130 has no 1.8 V hvt nfet");
  if (device.width < 360) throw GeometryError(what + ": standard-cell nfets stop at 360 nm");
  return device.width < 420 ? "sky130_fd_pr__special_nfet_01v8" : "sky130_fd_pr__nfet_01v8";
}

Box contact_cut(const RuleTable& rules, Coord x0, Coord y0) {
  const Coord size = rules.value("licon.1");
  return make_box(x0, y0, x0 + size, y0 + size);
}

void mcon(Cell& cell, Coord x0, Coord y0) {
  const Coord size = cell.rules().value("mcon.1");
  cell.add("mcon.drawing", make_box(x0, y0, x0 + size, y0 + size));
}

Box poly_contact(Cell& cell, Coord x0, Coord y0, bool vertical) {
  const RuleTable& rules = cell.rules();
  const Box cut = contact_cut(rules, x0, y0);
  const Coord wide = rules.value("licon.8a");
  const Coord narrow = rules.value("licon.8");
  const Coord dx = vertical ? narrow : wide;
  const Coord dy = vertical ? wide : narrow;
  const Box landing = make_box(cut.x0 - dx, cut.y0 - dy, cut.x1 + dx, cut.y1 + dy);
  cell.add("licon1.drawing", cut);
  cell.add("poly.drawing", landing);
  return cut;
}

void li1(Cell& cell, const Box& box) { cell.add("li1.drawing", box); }

void met1(Cell& cell, const Box& box) { cell.add("met1.drawing", box); }

Box li1_over_cut(Cell& cell, const Box& cut, bool vertical) {
  const Coord overlap = cell.rules().value("li.5");
  const Box box = vertical ? make_box(cut.x0, cut.y0 - overlap, cut.x1, cut.y1 + overlap)
                           : make_box(cut.x0 - overlap, cut.y0, cut.x1 + overlap, cut.y1);
  li1(cell, box);
  return box;
}

Box met1_over_cut(Cell& cell, const Box& cut, bool vertical) {
  const Coord wide = cell.rules().value("met1.5");
  const Coord narrow = cell.rules().value("met1.4");
  const Coord dx = vertical ? narrow : wide;
  const Coord dy = vertical ? wide : narrow;
  const Box box = make_box(cut.x0 - dx, cut.y0 - dy, cut.x1 + dx, cut.y1 + dy);
  met1(cell, box);
  return box;
}

Box met1_track(Cell& cell, const std::vector<Coord>& cut_x0s, Coord y0) {
  if (cut_x0s.empty()) throw GeometryError("cell " + cell.name() + ": a met1 track needs a cut");
  const Coord size = cell.rules().value("mcon.1");
  const Coord wide = cell.rules().value("met1.5");
  const Coord narrow = cell.rules().value("met1.4");
  for (const Coord x0 : cut_x0s) mcon(cell, x0, y0);
  const auto [first, last] = std::minmax_element(cut_x0s.begin(), cut_x0s.end());
  const Box track = make_box(*first - wide, y0 - narrow, *last + size + wide, y0 + size + narrow);
  met1(cell, track);
  return track;
}

Coord met1_area_width(const RuleTable& rules, Coord height) {
  const Coord least = (rules.value("met1.6") + height - 1) / height;
  return (least + lexgeom::grid_nm - 1) / lexgeom::grid_nm * lexgeom::grid_nm;
}

void join_gates(Cell& cell, const std::vector<Box>& n_gates, const std::vector<Box>& p_gates) {
  const std::string what = "cell " + cell.name() + ": ";
  if (n_gates.size() != p_gates.size()) {
    throw GeometryError(what + std::to_string(n_gates.size()) + " n gates against " +
                        std::to_string(p_gates.size()) + " p gates");
  }
  for (size_t i = 0; i < n_gates.size(); ++i) {
    const Box& n_gate = n_gates[i];
    const Box& p_gate = p_gates[i];
    if (n_gate.x0 != p_gate.x0 || n_gate.x1 != p_gate.x1 || p_gate.y0 < n_gate.y1) {
      throw GeometryError(what + "gate pair " + std::to_string(i) + " does not share a column");
    }
    cell.add("poly.drawing", make_box(n_gate.x0, n_gate.y1, n_gate.x1, p_gate.y0));
  }
}

void signal_port(Cell& cell, const std::string& name, Coord x0, Coord y0,
                 PortDirection direction, int order) {
  const Coord size = cell.rules().value("li.1");
  cell.add_label(Label{name, "li1", make_box(x0, y0, x0 + size, y0 + size), direction,
                       PortUse::signal, false, order});
}

StackShapes draw_stack(Cell& cell, const Stack& stack) {
  const RuleTable& rules = cell.rules();
  const std::string what = "cell " + cell.name() + ": stack at y " + std::to_string(stack.y0);
  const Coord cut = rules.value("licon.1");
  const Coord cut_space = rules.value("licon.2");
  const Coord enclosure = rules.value("licon.5a");
  const Coord enclosure_one_way = rules.value("licon.5c");
  const Coord gate_space = rules.value("licon.11");
  const Coord endcap = rules.value("poly.8");
  const Coord width = stack.y1 - stack.y0;

  if (stack.columns.size() < 3 || stack.columns.front().kind != ColumnKind::contact ||
      stack.columns.back().kind != ColumnKind::contact) {
    throw GeometryError(what + ": a stack starts and ends with a contact column around a gate");
  }

  // GATES AND DEVICES
  StackShapes shapes;
  size_t device = 0;
  for (size_t i = 0; i < stack.columns.size(); ++i) {
    const Column& column = stack.columns[i];
    if (column.kind != ColumnKind::gate) continue;
    if (device >= stack.devices.size()) throw GeometryError(what + ": more gates than devices");
    const Transistor& transistor = stack.devices[device++];
    if (transistor.polarity != stack.polarity || transistor.width != width) {
      throw GeometryError(what + ": device " + transistor.name + " does not fit the strip");
    }
    if (transistor.polarity == Polarity::pfet) {
      if (!cell.has_boundary()) {
        throw GeometryError(what + ": device " + transistor.name + " comes before the row and its hvtp");
      }
      const lexgeom::Region gate = lexgeom::region_of(make_box(column.x0, stack.y0, column.x0 + transistor.length, stack.y1));
      const lexgeom::Region& hvtp = cell.region("hvtp.drawing");
      if (transistor.hvt && !lexgeom::is_empty(lexgeom::subtract(gate, hvtp))) {
        throw GeometryError(what + ": hvt device " + transistor.name + " is not under the row's hvtp");
      }
      if (!transistor.hvt &&
          !lexgeom::is_empty(lexgeom::intersect(lexgeom::bloat(gate, hvtp_gate_clearance(rules)), hvtp))) {
        throw GeometryError(what + ": device " + transistor.name + " is closer than hvtp.4 to the row's hvtp");
      }
    }
    model_name(transistor);
    shapes.gates.push_back(make_box(column.x0, stack.y0 - endcap, column.x0 + transistor.length,
                                    stack.y1 + endcap));

    // Neighbours: a cut keeps licon.11 and another gate poly.2
    const Column& left = stack.columns[i - 1];
    const Column& right = stack.columns[i + 1];
    const Coord gate_right = column.x0 + transistor.length;
    if (left.kind == ColumnKind::contact && column.x0 - (left.x0 + cut) < gate_space) {
      throw GeometryError(what + ": device " + transistor.name + " is closer than licon.11 to its left cut");
    }
    if (right.kind == ColumnKind::contact && right.x0 - gate_right < gate_space) {
      throw GeometryError(what + ": device " + transistor.name + " is closer than licon.11 to its right cut");
    }
    if (right.kind == ColumnKind::gate && right.x0 - gate_right < rules.value("poly.2")) {
      throw GeometryError(what + ": device " + transistor.name + " is closer than poly.2 to the next gate");
    }
  }
  if (device != stack.devices.size()) throw GeometryError(what + ": more devices than gates");

  // CONTACTS
  bool left_one_way = false, right_one_way = false;
  for (size_t i = 0; i < stack.columns.size(); ++i) {
    const Column& column = stack.columns[i];
    if (column.kind != ColumnKind::contact) continue;
    const Coord low = std::max(stack.y0 + enclosure, column.from);
    const Coord high = std::min(stack.y1 - enclosure, column.to);
    const int count = (high - low + cut_space) / (cut + cut_space);
    if (count < 1) throw GeometryError(what + ": no room for a cut in column " + std::to_string(i));
    const Coord span = count * cut + (count - 1) * cut_space;
    const Coord start = low + ((high - low - span) / 2) / lexgeom::grid_nm * lexgeom::grid_nm;

    std::vector<Box> cuts;
    for (int k = 0; k < count; ++k) {
      const Coord y = start + k * (cut + cut_space);
      cuts.push_back(make_box(column.x0, y, column.x0 + cut, y + cut));
      cell.add("licon1.drawing", cuts.back());
    }
    const bool short_above_or_below = cuts.front().y0 - stack.y0 < enclosure_one_way ||
                                      stack.y1 - cuts.back().y1 < enclosure_one_way;
    if (i == 0) left_one_way = short_above_or_below;
    if (i + 1 == stack.columns.size()) right_one_way = short_above_or_below;
    shapes.contacts.push_back(cuts);
  }

  // DIFFUSION
  // End cuts short of licon.5c above or below take it on the strip's ends
  // instead. An end cut with licon.11 to its gate already keeps poly.7.
  const Coord left_overlap = left_one_way ? enclosure_one_way : enclosure;
  const Coord right_overlap = right_one_way ? enclosure_one_way : enclosure;
  shapes.diffusion = make_box(stack.columns.front().x0 - left_overlap, stack.y0,
                              stack.columns.back().x0 + cut + right_overlap, stack.y1);
  cell.add("diff.drawing", shapes.diffusion);
  for (const Box& gate : shapes.gates) cell.add("poly.drawing", gate);
  return shapes;
}

}  // namespace lexadd
