#include <algorithm>
#include <string>
#include <vector>

#include "layout_main.hpp"
#include "row.hpp"

namespace lexadd {

using lexgeom::make_box;
using lexgeom::PortDirection;

namespace {

// pfet_01v8 or pfet_01v8_hvt, as the CDL
constexpr bool hvt_pfets = true;

// Left edges of the columns of one diffusion row, at the closest pitch the
// rules allow plus any extra room asked for. A break leaves room for end cuts
// that take licon.5c on the strip ends.
class Walker {
 public:
  Walker(const RuleTable& rules, Coord first_cut)
      : x_(first_cut), cut_(rules.value("licon.1")), gate_space_(rules.value("licon.11")),
        poly_space_(rules.value("poly.2")), break_(rules.value("diff/tap.3") + 2 * rules.value("licon.5c")) {}

  Coord contact(Coord extra = 0) {
    if (last_ == Last::gate) x_ += gate_space_;
    x_ += extra;
    const Coord left = x_;
    x_ += cut_;
    last_ = Last::contact;
    return left;
  }

  Coord gate(Coord length, Coord extra = 0) {
    x_ += (last_ == Last::gate ? poly_space_ : gate_space_) + extra;
    const Coord left = x_;
    x_ += length;
    last_ = Last::gate;
    return left;
  }

  void diffusion_break() { x_ += break_; }

 private:
  enum class Last { contact, gate };
  Coord x_;
  Coord cut_, gate_space_, poly_space_, break_;
  Last last_ = Last::contact;
};

}  // namespace

// One diffusion row carries both stages. The gate order is one Euler path of
// the carry and sum networks,
//   nc2 -CIN- coutb -A- nc1 -B- VGND -B- nc2 -A- VGND -A- ns5 -CIN- VGND -CIN- ns4
//   -B- ns3 -A- sumb -coutb- ns5 -B- VGND -sumb- SUM
// and the same with pc and ps nodes and VPWR in the p row, so every gate
// column serves one nfet and the pfet above it. The COUT inverter sits past a
// diffusion break at the right.
Cell build_cell(const RuleTable& rules) {
  Cell cell("lexadd__fa_cmos28_1", rules);

  // DEVICES
  auto nfet = [](const std::string& name, Coord width) { return Transistor{name, Polarity::nfet, width}; };
  auto pfet = [](const std::string& name, Coord width) {
    return Transistor{name, Polarity::pfet, width, 150, hvt_pfets};
  };
  const Coord n_logic = 420, p_logic = 650, n_output = 650, p_output = 1000;

  RowSpec row;
  row.sites = 17;
  row.hvt_pfets = hvt_pfets;
  row.first_power_order = 4;
  draw_row(cell, row);

  const Coord cut = rules.value("licon.1");
  const Coord length = 150;
  const Coord li = rules.value("li.1");
  const Coord li_space = rules.value("li.3");
  const Coord li_overlap = rules.value("li.5");
  const Coord m1_space = rules.value("met1.2");
  const Coord m1_narrow = rules.value("met1.4");
  const Coord endcap = rules.value("poly.8");
  const Coord diff_enclosure = rules.value("licon.5a");

  // HEIGHTS
  // n and p strips keep half of poly.2 between their endcaps and the cell edge
  const Coord n_bottom = rules.value("poly.2") / 2 + endcap;
  const Coord p_top = row_height - rules.value("poly.2") / 2 - endcap;
  const Coord p_bottom = p_top - p_logic;
  const Coord p_output_bottom = nwell_bottom + rules.value("diff/tap.8");

  // li over n contacts clears the VGND rail's li
  const Coord n_cut = li / 2 + li_space + li_overlap;
  const Coord n_li_bottom = n_cut - li_overlap;

  // met1 tracks, bottom up: n nodes, B, CIN and sumb, coutb, p nodes
  const Coord n_track = rail_width / 2 + m1_space;
  const Coord track_height = cut + 2 * m1_narrow;
  const Coord b_track = n_track + track_height + m1_space;
  const Coord c_track = b_track + track_height + m1_space;
  const Coord cb_track = c_track + track_height + m1_space;
  const Coord p_track = row_height - rail_width / 2 - m1_space - track_height;
  const Coord n_li_top = std::max(n_cut + cut + li_overlap, n_track + m1_narrow + cut);

  // Poly contact row, with its li pads, and the A wire in li above it
  const Coord poly_cut = npc_bottom + rules.value("cif.npc.grow");
  const Coord pad_bottom = poly_cut - rules.value("licon.8a");
  const Coord pad_top = poly_cut + cut + rules.value("licon.8a");
  const Coord a_wire = pad_top + li_space;

  // p contacts keep clear of the A wire and of the coutb stubs
  const Coord p_li_bottom = std::max(a_wire + li + li_space, cb_track + m1_narrow + cut + li_space);
  const Coord p_cut = p_li_bottom + li_overlap;
  const Coord p_li_top = p_track + m1_narrow + cut;
  const Coord vpwr_cut = p_top - diff_enclosure - 2 * cut - rules.value("licon.2");  // two cuts
  const Coord out_cut_top = row_height - li / 2 - li_space - li_overlap;

  // COLUMNS
  // Rail columns carry VGND below and VPWR above, node columns nc2 and pc2 or
  // ns5 and ps5. Extra room goes where the poly contact row is tighter than
  // the strip: next to a crossing wire (coutb, sumb, SUM), whose neighbours
  // shift their cuts away by li.3, and behind two gates at poly.2, whose cuts
  // need more than that pitch.
  Walker walk(rules, rules.value("diff/tap.3") / 2 + diff_enclosure);
  const Coord c_node2a = walk.contact();
  const Coord g_cpc = walk.gate(length);
  const Coord c_coutb = walk.contact();
  const Coord g_csa = walk.gate(length);
  const Coord g_csb = walk.gate(length, 185);  // clear of g_csa's shifted cut
  const Coord c_rail1 = walk.contact();
  const Coord g_cpb = walk.gate(length);
  const Coord c_node2b = walk.contact();
  const Coord g_cpa = walk.gate(length);
  const Coord c_rail2 = walk.contact();
  const Coord g_spa = walk.gate(length);
  const Coord c_node5a = walk.contact();
  const Coord g_spc = walk.gate(length);
  const Coord c_rail3 = walk.contact();
  const Coord g_ssc = walk.gate(length);
  const Coord g_ssb = walk.gate(length);
  const Coord g_ssa = walk.gate(length, 120);  // clear of g_ssb's cut
  const Coord c_sumb = walk.contact(185);    // li.3 from g_ssa's pad
  const Coord g_spx = walk.gate(length);
  const Coord c_node5b = walk.contact();
  const Coord g_spb = walk.gate(length, 115);  // clear of g_spx's shifted cut
  // The wider output strip starts poly.4 clear of g_spb's endcap, with the
  // one-way enclosure of the VPWR cuts
  const Coord c_rail4 = walk.contact(80);
  const Coord g_so = walk.gate(length);
  const Coord c_sum = walk.contact(175);  // li.3 from the sumb pad
  walk.diffusion_break();
  const Coord c_rail5 = walk.contact();
  const Coord g_co = walk.gate(length);
  const Coord c_cout = walk.contact();

  // STACKS
  const Coord n_out_cut_top = n_bottom + n_output - diff_enclosure;
  auto n_contact = [&](Coord x) { return Column{ColumnKind::contact, x, n_cut, n_cut + cut}; };
  auto n_output_contact = [&](Coord x) { return Column{ColumnKind::contact, x, n_cut, n_out_cut_top}; };
  auto p_contact = [&](Coord x) { return Column{ColumnKind::contact, x, p_cut, p_cut + cut}; };
  auto p_vpwr = [&](Coord x) { return Column{ColumnKind::contact, x, vpwr_cut, p_top}; };
  auto p_output_contact = [&](Coord x) {
    return Column{ColumnKind::contact, x, p_output_bottom + diff_enclosure, out_cut_top};
  };
  auto gate = [](Coord x) { return Column{ColumnKind::gate, x}; };

  // Both strips share one column order: node contacts, rail contacts (VGND
  // below, VPWR above) and gates, each gate column a named nfet and pfet pair
  auto main_columns = [&](auto node, auto rail) {
    return std::vector<Column>{node(c_node2a), gate(g_cpc), node(c_coutb), gate(g_csa), gate(g_csb),
                               rail(c_rail1), gate(g_cpb), node(c_node2b), gate(g_cpa), rail(c_rail2),
                               gate(g_spa), node(c_node5a), gate(g_spc), rail(c_rail3), gate(g_ssc),
                               gate(g_ssb), gate(g_ssa), node(c_sumb), gate(g_spx), node(c_node5b),
                               gate(g_spb), rail(c_rail4)};
  };
  std::vector<Transistor> n_main_devices, p_main_devices;
  for (const char* name : {"CpC", "CsA", "CsB", "CpB", "CpA", "SpA", "SpC", "SsC", "SsB", "SsA", "SpX", "SpB"}) {
    n_main_devices.push_back(nfet(std::string("Tn") + name, n_logic));
    p_main_devices.push_back(pfet(std::string("Tp") + name, p_logic));
  }
  const Stack n_main{Polarity::nfet, n_bottom, n_bottom + n_logic, main_columns(n_contact, n_contact),
                     n_main_devices};
  const Stack p_main{Polarity::pfet, p_bottom, p_top, main_columns(p_contact, p_vpwr), p_main_devices};

  // The SUM inverter shares the last VGND and VPWR columns, with the same cuts
  const Stack n_sum{Polarity::nfet, n_bottom, n_bottom + n_output,
                    {n_contact(c_rail4), gate(g_so), n_output_contact(c_sum)}, {nfet("TnSo", n_output)}};
  const Stack p_sum{Polarity::pfet, p_top - p_output, p_top,
                    {p_vpwr(c_rail4), gate(g_so), p_output_contact(c_sum)}, {pfet("TpSo", p_output)}};
  const Stack n_cout{Polarity::nfet, n_bottom, n_bottom + n_output,
                     {n_contact(c_rail5), gate(g_co), n_output_contact(c_cout)}, {nfet("TnCo", n_output)}};
  const Stack p_cout{Polarity::pfet, p_top - p_output, p_top,
                     {Column{ColumnKind::contact, c_rail5, p_top - diff_enclosure - cut, p_top}, gate(g_co),
                      p_output_contact(c_cout)},
                     {pfet("TpCo", p_output)}};
  const StackShapes n_main_shapes = draw_stack(cell, n_main);
  const StackShapes p_main_shapes = draw_stack(cell, p_main);
  const StackShapes n_sum_shapes = draw_stack(cell, n_sum);
  const StackShapes p_sum_shapes = draw_stack(cell, p_sum);
  const StackShapes n_cout_shapes = draw_stack(cell, n_cout);
  const StackShapes p_cout_shapes = draw_stack(cell, p_cout);

  // GATE COLUMNS
  std::vector<Box> n_gates = n_main_shapes.gates, p_gates = p_main_shapes.gates;
  n_gates.push_back(n_sum_shapes.gates.front());
  p_gates.push_back(p_sum_shapes.gates.front());
  n_gates.push_back(n_cout_shapes.gates.front());
  p_gates.push_back(p_cout_shapes.gates.front());
  join_gates(cell, n_gates, p_gates);

  // POLY CONTACTS
  // A lone gate takes its cut shifted off the gate centre (in nm) where a
  // crossing wire or a neighbouring cut needs the room. Two gates of one input
  // either side of a rail column share one poly block with its cut over that
  // column. Nothing else can cross the row between them.
  auto lone = [&](Coord gate_x, Coord shift) {
    const Coord x0 = gate_x + length / 2 + shift - cut / 2;
    const Box cut_box = poly_contact(cell, x0, poly_cut, true);
    const Box landing = make_box(std::min(gate_x, cut_box.x0 - rules.value("licon.8")), pad_bottom,
                                 std::max(gate_x + length, cut_box.x1 + rules.value("licon.8")), pad_top);
    cell.add("poly.drawing", landing);
    return li1_over_cut(cell, cut_box, true);
  };
  auto shared = [&](Coord left_gate, Coord right_gate, Coord contact_x) {
    cell.add("poly.drawing", make_box(left_gate, pad_bottom, right_gate + length, pad_top));
    return li1_over_cut(cell, poly_contact(cell, contact_x, poly_cut, true), true);
  };
  const Box pad_cpc = lone(g_cpc, -135);
  const Box pad_csa = lone(g_csa, 125);
  const Box pad_b1 = shared(g_csb, g_cpb, c_rail1);
  const Box pad_a2 = shared(g_cpa, g_spa, c_rail2);
  const Box pad_c2 = shared(g_spc, g_ssc, c_rail3);
  const Box pad_ssb = lone(g_ssb, 60);
  const Box pad_ssa = lone(g_ssa, 60);
  const Box pad_spx = lone(g_spx, 125);
  const Box pad_spb = lone(g_spb, 60);
  const Box pad_so = lone(g_so, 50);
  const Box pad_co = lone(g_co, -135);

  // CONTACT WIRES
  const Coord p_main_li_top = p_cut + cut + li_overlap;
  auto vgnd = [&](Coord x) { li1(cell, make_box(x, 0, x + li, n_li_top)); };
  auto vpwr = [&](Coord x, Coord cut_bottom) {
    li1(cell, make_box(x, cut_bottom - li_overlap, x + li, row_height));
  };
  auto crossing = [&](Coord x, Coord top) { return make_box(x, n_li_bottom, x + li, top); };
  for (const Coord x : {c_rail1, c_rail2, c_rail3, c_rail4, c_rail5}) vgnd(x);
  for (const Coord x : {c_rail1, c_rail2, c_rail3, c_rail4}) vpwr(x, vpwr_cut);
  vpwr(c_rail5, p_top - diff_enclosure - cut);
  const Box coutb_wire = crossing(c_coutb, p_main_li_top);
  const Box sumb_wire = crossing(c_sumb, p_main_li_top);
  const Box sum_wire = crossing(c_sum, out_cut_top + li_overlap);
  const Box cout_wire = crossing(c_cout, out_cut_top + li_overlap);
  for (const Box& wire : {coutb_wire, sumb_wire, sum_wire, cout_wire}) li1(cell, wire);

  // INNER NODES
  // nc2, ns5 and their p twins run on met1 over the strips
  auto node_track = [&](const std::vector<Coord>& xs, bool n_side) {
    const Coord li_bottom = n_side ? n_li_bottom : p_li_bottom;
    const Coord li_top = n_side ? n_li_top : p_li_top;
    for (const Coord x : xs) li1(cell, make_box(x, li_bottom, x + li, li_top));
    met1_track(cell, xs, (n_side ? n_track : p_track) + m1_narrow);
  };
  node_track({c_node2a, c_node2b}, true);
  node_track({c_node5a, c_node5b}, true);
  node_track({c_node2a, c_node2b}, false);
  node_track({c_node5a, c_node5b}, false);

  // INPUT AND INNER WIRES
  // met1 drops: an mcon at height y on each li shape, joined by one track
  auto track = [&](const std::vector<Box>& drops, Coord y) {
    std::vector<Coord> cuts;
    for (const Box& drop : drops) cuts.push_back(drop.x0);
    met1_track(cell, cuts, y);
  };
  auto stub = [&](const Box& pad, Coord y0, Coord y1) {
    li1(cell, make_box(pad.x0, std::min(pad.y0, y0), pad.x1, std::max(pad.y1, y1)));
  };

  // A: li above the poly contact row
  for (const Box& pad : {pad_csa, pad_a2, pad_ssa}) stub(pad, pad.y0, a_wire + li);
  li1(cell, make_box(pad_csa.x0, a_wire, pad_ssa.x1, a_wire + li));

  // B: met1 under the poly contact row
  const Coord b_mcon = b_track + m1_narrow;
  for (const Box& pad : {pad_b1, pad_ssb, pad_spb}) stub(pad, b_mcon, pad.y1);
  track({pad_b1, pad_ssb, pad_spb}, b_mcon);

  // CIN and sumb: met1 straight over the pads
  const Coord c_mcon = c_track + m1_narrow;
  track({pad_cpc, pad_c2}, c_mcon);
  track({sumb_wire, pad_so}, c_mcon);

  // coutb: met1 above the poly contact row
  const Coord cb_mcon = cb_track + m1_narrow;
  for (const Box& pad : {pad_spx, pad_co}) stub(pad, pad.y0, cb_mcon + cut);
  track({coutb_wire, pad_spx, pad_co}, cb_mcon);

  // A's met1 pad, on a widening of its last stub towards the B pad
  // A router has no other way onto A, whose li runs under the CIN, sumb and coutb tracks. coutb
  // narrows to met1.1 over the pad, so that the pad takes the landing of a via to met2
  const Coord a_cut_x = pad_ssb.x1 + li_space;
  li1(cell, make_box(a_cut_x, c_mcon, pad_ssa.x1, c_mcon + cut));
  mcon(cell, a_cut_x, c_mcon);
  const Coord coutb_top = cb_mcon + cut + m1_narrow;
  const Coord coutb_narrow_bottom = coutb_top - rules.value("met1.1");
  const Coord a_pad_bottom = c_mcon - m1_narrow;
  const Coord a_pad_top = coutb_narrow_bottom - m1_space;
  const Coord a_pad_width = std::max(cut + 2 * rules.value("met1.5"), met1_area_width(rules, a_pad_top - a_pad_bottom));
  const Coord a_pad_right = a_cut_x + cut + rules.value("met1.5");
  const Box a_pad = make_box(a_pad_right - a_pad_width, a_pad_bottom, a_pad_right, a_pad_top);
  met1(cell, a_pad);
  cell.remove("met1.drawing", lexgeom::region_of(make_box(a_pad.x0 - m1_space, cb_mcon - m1_narrow, a_pad.x1 + m1_space,
                                                          coutb_narrow_bottom)));

  // PORTS
  signal_port(cell, "A", pad_csa.x0, poly_cut, PortDirection::input, 1);
  signal_port(cell, "B", pad_b1.x0, poly_cut, PortDirection::input, 2);
  signal_port(cell, "CIN", pad_cpc.x0, poly_cut, PortDirection::input, 3);
  signal_port(cell, "COUT", c_cout, poly_cut, PortDirection::output, 8);
  signal_port(cell, "SUM", c_sum, poly_cut, PortDirection::output, 9);
  return cell;
}

}  // namespace lexadd
