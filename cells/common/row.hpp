#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "lexgeom/cell.hpp"

namespace lexadd {

using lexgeom::Box;
using lexgeom::Cell;
using lexgeom::Coord;
using lexgeom::RuleTable;

// ROW TEMPLATE (sky130_fd_sc_hd)
constexpr Coord row_height = 2720;
constexpr Coord site_width = 460;
constexpr Coord rail_width = 480;        // met1, centred on y = 0 and y = row_height
constexpr Coord nwell_bottom = 1305;
constexpr Coord nwell_top = 2910;
constexpr Coord nwell_overhang = 190;    // past both sides of the cell
constexpr Coord nsdm_bottom = -190;
constexpr Coord nsdm_top = 1015;
constexpr Coord npc_bottom = 975;
constexpr Coord npc_top = 1345;
constexpr Coord psdm_bottom = 1355;
constexpr Coord psdm_top = 2910;
constexpr Coord hvtp_bottom = 1250;
constexpr Coord hvtp_top = row_height;

// A cell without hvt pfets still carries hvtp: a band along the top edge,
// centred on it and one hvtp.1 tall, and a column one hvtp.1 wide at each side
// edge down to the kit strip's bottom. The band meets the band or the kit
// strip of the row above wherever that row is cut, and the columns overlap the
// strip of a kit neighbour along its whole height, so the kit's strips never
// meet only at a corner or through a neck. Standard pfet gates keep hvtp.4
// from all of it, above as well as below the rail. No deck checks hvtp.4 in a
// standard cell, so draw_stack does.
std::vector<Box> hvtp_frame(const RuleTable& rules, Coord width);
Coord hvtp_gate_clearance(const RuleTable& rules);    // hvtp.4, drawn hvtp to a standard pfet gate
Coord highest_standard_pfet(const RuleTable& rules);  // top of a standard pfet's diffusion
Coord pfet_edge_clearance(const RuleTable& rules);    // cell edge to a standard pfet gate

struct RowSpec {
  int sites = 1;
  bool hvt_pfets = false;  // hvtp strip over the pfet half, else the hvtp frame
  int first_power_order = 3;  // VGND VNB VPB VPWR follow the inputs
};

// Rails with their li1 and mcon, nwell, implant and npc strips, boundary and
// the VGND, VNB, VPB and VPWR labels.
void draw_row(Cell& cell, const RowSpec& spec);

// DEVICES
enum class Polarity { nfet, pfet };

struct Transistor {
  std::string name;  // as in the schematic, e.g. Tn1
  Polarity polarity = Polarity::nfet;
  Coord width = 0;
  Coord length = 150;
  bool hvt = false;
};

// The kit's model name for a device, refusing sizes that have no model:
// every pfet is 0.42 um or wider, and an nfet under 0.42 um (down to 0.36 um)
// is the standard-cell special_nfet_01v8.
std::string model_name(const Transistor& device);

// DEVICE STACKS
// A diffusion strip read left to right: contact columns and gates. A gate
// column is one transistor of the strip, and two gates may follow each other
// where their shared node needs no contact.
enum class ColumnKind { contact, gate };

struct Column {
  ColumnKind kind = ColumnKind::contact;
  Coord x0 = 0;           // left edge of the cut or of the gate
  Coord from = INT32_MIN; // contact columns: cuts stay within [from, to]
  Coord to = INT32_MAX;
};

struct Stack {
  Polarity polarity = Polarity::nfet;
  Coord y0 = 0, y1 = 0;             // diffusion, so W = y1 - y0
  std::vector<Column> columns;
  std::vector<Transistor> devices;  // one a gate column, in order
};

struct StackShapes {
  Box diffusion;
  std::vector<Box> gates;                  // poly over the diffusion with its endcaps
  std::vector<std::vector<Box>> contacts;  // cuts of each contact column, bottom up
};

// Draws diffusion, gate poly and diffusion contacts, and refuses a stack that
// breaks licon.11, poly.2 or the device sizes of model_name. Pfets need the
// row drawn first: an hvt gate must lie under the row's hvtp and a standard
// gate keep hvtp.4 from it.
StackShapes draw_stack(Cell& cell, const Stack& stack);

// Poly from each n gate's top to the p gate above it, pairing the two lists in
// order, and refuses a pair that does not share its column.
void join_gates(Cell& cell, const std::vector<Box>& n_gates, const std::vector<Box>& p_gates);

// CONTACTS AND WIRES
// Each takes the lower-left corner of the cut.
Box contact_cut(const RuleTable& rules, Coord x0, Coord y0);
void mcon(Cell& cell, Coord x0, Coord y0);

// Poly contact with its poly landing, returning the cut. The licon.8a overlap
// goes on the vertical sides when vertical is true, else on the horizontal ones.
Box poly_contact(Cell& cell, Coord x0, Coord y0, bool vertical);

void li1(Cell& cell, const Box& box);
void met1(Cell& cell, const Box& box);

// li1 over a cut, with the li.5 overlap on the vertical or horizontal sides
Box li1_over_cut(Cell& cell, const Box& cut, bool vertical);

// met1 over an mcon, with the m1.5 overlap on the vertical or horizontal sides
Box met1_over_cut(Cell& cell, const Box& cut, bool vertical);

// An mcon at each cut position on one row (lower-left corners at y0) and one
// met1 track through them, returning the track.
Box met1_track(Cell& cell, const std::vector<Coord>& cut_x0s, Coord y0);

// Least width of a met1 pad of this height that meets met1.6, on the grid
Coord met1_area_width(const RuleTable& rules, Coord height);

// Signal port on li1; the label box is one contact square at (x0, y0).
void signal_port(Cell& cell, const std::string& name, Coord x0, Coord y0,
                 lexgeom::PortDirection direction, int order);

}  // namespace lexadd
