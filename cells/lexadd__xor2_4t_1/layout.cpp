#include "layout_main.hpp"
#include "row.hpp"

namespace lexadd {

using lexgeom::make_box;
using lexgeom::PortDirection;

// The p row is A | gate B | X | gate A | B and the n row is VGND | gate B | mid
// | gate A | X, so each gate column serves one pfet and one nfet. A reaches its
// gate under the poly contacts and B over them, and X crosses both in met1.
Cell build_cell(const RuleTable& rules) {
  Cell cell("lexadd__xor2_4t_1", rules);

  // DEVICES
  const Transistor tp1{"Tp1", Polarity::pfet, 420};
  const Transistor tp2{"Tp2", Polarity::pfet, 420};
  const Transistor tn1{"Tn1", Polarity::nfet, 650};
  const Transistor tn2{"Tn2", Polarity::nfet, 650};
  for (const Transistor& device : {tp1, tp2, tn1, tn2}) model_name(device);

  RowSpec row;
  row.sites = 4;
  row.first_power_order = 3;
  draw_row(cell, row);

  const Coord cut = rules.value("licon.1");
  const Coord gate_length = tn1.length;
  const Coord endcap = rules.value("poly.8");

  // COLUMNS
  const Coord diff_left = 150;
  const Coord left_contact = diff_left + rules.value("licon.5a");  // A above, VGND below
  const Coord gate_b = 560;
  const Coord middle_contact = gate_b + gate_length + rules.value("licon.11");  // X above
  const Coord gate_a = 1040;
  const Coord right_contact = 1430;  // B above, X below
  const Coord diff_right = right_contact + cut + rules.value("licon.5c");

  // DIFFUSION
  const Coord n_bottom = 235;
  const Coord n_top = n_bottom + tn1.width;
  const Coord p_top = 2465;
  const Coord p_bottom = p_top - tp1.width;
  cell.add("diff.drawing", make_box(diff_left, n_bottom, diff_right, n_top));
  cell.add("diff.drawing", make_box(diff_left, p_bottom, diff_right, p_top));

  // GATES AND POLY CONTACTS
  const Coord poly_contact_y = npc_bottom + rules.value("cif.npc.grow");
  for (const Coord gate : {gate_b, gate_a}) {
    cell.add("poly.drawing", make_box(gate, n_bottom - endcap, gate + gate_length, p_top + endcap));
  }
  poly_contact(cell, gate_b + 50, poly_contact_y, true);
  poly_contact(cell, gate_a + 50, poly_contact_y, true);
  const Box contact_b = contact_cut(rules, gate_b + 50, poly_contact_y);
  const Box contact_a = contact_cut(rules, gate_a + 50, poly_contact_y);

  // DIFFUSION CONTACTS
  const Coord p_contact_y = (p_bottom + p_top - cut) / 2;
  diff_contact(cell, left_contact, n_bottom + 60);
  diff_contact(cell, right_contact, 335);
  diff_contact(cell, right_contact, 675);
  diff_contact(cell, left_contact, p_contact_y);
  diff_contact(cell, middle_contact, p_contact_y);
  diff_contact(cell, right_contact, p_contact_y);

  const Coord li = rules.value("li.1");
  const Coord li_overlap = rules.value("li.5");
  const Coord p_li_top = p_contact_y + cut + li_overlap;

  // VGND
  li1(cell, make_box(left_contact, 0, left_contact + li, n_bottom + 60 + cut + li_overlap));

  // A: under the poly contacts to gate A
  const Coord low_track = 715;
  li1(cell, make_box(left_contact, low_track, left_contact + li, p_li_top));
  li1(cell, make_box(left_contact, low_track, contact_a.x1, low_track + li));
  li1(cell, make_box(contact_a.x0, low_track, contact_a.x1, contact_a.y1 + li_overlap));

  // B: over the poly contacts to gate B
  const Coord high_track = 1495;
  li1(cell, make_box(right_contact, high_track, right_contact + li, p_li_top));
  li1(cell, make_box(contact_b.x0 - li_overlap, high_track, right_contact + li, high_track + li));
  li1(cell, make_box(contact_b.x0 - li_overlap, contact_b.y0, contact_b.x0 - li_overlap + li, high_track));
  li1_over_cut(cell, contact_b, false);

  // X: both drains joined in met1
  li1(cell, make_box(middle_contact, p_contact_y - li_overlap, middle_contact + li, p_li_top));
  li1(cell, make_box(right_contact, 255, right_contact + li, 1200));
  mcon(cell, middle_contact, p_contact_y - 40);
  mcon(cell, right_contact, 505);
  const Box upper = met1_over_cut(cell, make_box(middle_contact, p_contact_y - 40, middle_contact + cut, p_contact_y - 40 + cut), false);
  const Box lower = met1_over_cut(cell, make_box(right_contact, 505, right_contact + cut, 505 + cut), false);
  met1(cell, make_box(upper.x0, lower.y0, upper.x1, upper.y1));
  met1(cell, make_box(upper.x0, lower.y0, lower.x1, lower.y1));

  // PORTS
  signal_port(cell, "A", left_contact, poly_contact_y, PortDirection::input, 1);
  signal_port(cell, "B", right_contact, 1775, PortDirection::input, 2);
  signal_port(cell, "X", right_contact, 925, PortDirection::output, 7);
  return cell;
}

}  // namespace lexadd
