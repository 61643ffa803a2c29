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
  RowSpec row;
  row.sites = 4;
  row.first_power_order = 3;
  draw_row(cell, row);

  const Coord cut = rules.value("licon.1");
  const Coord gate_length = tn1.length;

  // COLUMNS
  const Coord left_contact = 190;  // A above, VGND below
  const Coord gate_b = 560;
  const Coord middle_contact = gate_b + gate_length + rules.value("licon.11");  // X above
  const Coord gate_a = 1040;
  const Coord right_contact = 1430;  // B above, X below

  // STACKS
  const Coord n_bottom = 235;
  const Coord p_top = highest_standard_pfet(rules);
  Stack n_row{Polarity::nfet, n_bottom, n_bottom + tn1.width,
              {{ColumnKind::contact, left_contact, 295, 465},
               {ColumnKind::gate, gate_b},
               {ColumnKind::gate, gate_a},
               {ColumnKind::contact, right_contact, 335, 845}},
              {tn2, tn1}};
  Stack p_row{Polarity::pfet, p_top - tp1.width, p_top,
              {{ColumnKind::contact, left_contact},
               {ColumnKind::gate, gate_b},
               {ColumnKind::contact, middle_contact},
               {ColumnKind::gate, gate_a},
               {ColumnKind::contact, right_contact}},
              {tp1, tp2}};
  const StackShapes n_shapes = draw_stack(cell, n_row);
  const StackShapes p_shapes = draw_stack(cell, p_row);

  // GATES AND POLY CONTACTS
  const Coord poly_contact_y = npc_bottom + rules.value("cif.npc.grow");
  join_gates(cell, n_shapes.gates, p_shapes.gates);
  const Coord landing = rules.value("licon.8");
  const Box contact_b = poly_contact(cell, gate_b + landing, poly_contact_y, true);
  const Box contact_a = poly_contact(cell, gate_a + landing, poly_contact_y, true);
  const Coord p_contact_y = p_shapes.contacts.front().front().y0;

  const Coord li = rules.value("li.1");
  const Coord li_overlap = rules.value("li.5");
  const Coord p_li_top = p_contact_y + cut + li_overlap;

  // VGND
  li1(cell, make_box(left_contact, 0, left_contact + li, n_shapes.contacts.front().back().y1 + li_overlap));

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
