#include <gtest/gtest.h>

#include "row.hpp"

namespace lexadd {
namespace {

using lexgeom::GeometryError;

RuleTable kit_rules() { return RuleTable::load(std::string(LEXADD_SOURCE_DIR) + "/rules/sky130A.rules"); }

TEST(Devices, RefusesNarrowPfet) {
  EXPECT_THROW(model_name({"Tp1", Polarity::pfet, 400}), GeometryError);
  EXPECT_THROW(model_name({"Tp1", Polarity::pfet, 415, 150, true}), GeometryError);
  EXPECT_EQ(model_name({"Tp1", Polarity::pfet, 420}), "sky130_fd_pr__pfet_01v8");
  EXPECT_EQ(model_name({"Tp1", Polarity::pfet, 420, 150, true}), "sky130_fd_pr__pfet_01v8_hvt");
}

TEST(Devices, NarrowNfetIsTheSpecialModel) {
  EXPECT_EQ(model_name({"Tn1", Polarity::nfet, 360}), "sky130_fd_pr__special_nfet_01v8");
  EXPECT_EQ(model_name({"Tn1", Polarity::nfet, 415}), "sky130_fd_pr__special_nfet_01v8");
  EXPECT_EQ(model_name({"Tn1", Polarity::nfet, 420}), "sky130_fd_pr__nfet_01v8");
  EXPECT_THROW(model_name({"Tn1", Polarity::nfet, 355}), GeometryError);
  EXPECT_THROW(model_name({"Tn1", Polarity::nfet, 420, 150, true}), GeometryError);
  EXPECT_THROW(model_name({"Tn1", Polarity::nfet, 420, 180}), GeometryError);
}

TEST(Row, TemplateOfFourSites) {
  const RuleTable rules = kit_rules();
  Cell cell("row", rules);
  draw_row(cell, RowSpec{4, false, 3});
  EXPECT_EQ(cell.boundary(), lexgeom::make_box(0, 0, 1840, 2720));
  EXPECT_EQ(lexgeom::extent(cell.region("nwell.drawing")), lexgeom::make_box(-190, 1305, 2030, 2910));
  EXPECT_EQ(lexgeom::extent(cell.region("met1.drawing")), lexgeom::make_box(0, -240, 1840, 2960));
  EXPECT_EQ(lexgeom::rectangles(cell.region("mcon.drawing")).size(), 8u);
  const lexgeom::Region frame = lexgeom::unite(
      lexgeom::unite(lexgeom::region_of(lexgeom::make_box(0, 2530, 1840, 2910)),
                     lexgeom::region_of(lexgeom::make_box(0, 1250, 380, 2910))),
      lexgeom::region_of(lexgeom::make_box(1460, 1250, 1840, 2910)));
  EXPECT_TRUE(lexgeom::is_empty(lexgeom::exclusive(cell.region("hvtp.drawing"), frame)));

  std::vector<std::string> names;
  for (const auto& port : cell.ports_in_order()) names.push_back(port.text);
  EXPECT_EQ(names, (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
}

TEST(Row, HvtStripOnlyWhenAsked) {
  const RuleTable rules = kit_rules();
  Cell cell("row", rules);
  draw_row(cell, RowSpec{2, true, 3});
  EXPECT_EQ(lexgeom::extent(cell.region("hvtp.drawing")), lexgeom::make_box(0, 1250, 920, 2720));
}

TEST(Row, StandardVtCellNeedsRoomForItsHvtpFrame) {
  const RuleTable rules = kit_rules();
  Cell narrow("row", rules);
  EXPECT_THROW(draw_row(narrow, RowSpec{2, false, 3}), GeometryError);
  Cell hvt("row", rules);
  EXPECT_NO_THROW(draw_row(hvt, RowSpec{2, true, 3}));
  Cell three("row", rules);
  EXPECT_NO_THROW(draw_row(three, RowSpec{3, false, 3}));
}

TEST(Wires, Met1TrackSpansItsCutsInEitherOrder) {
  const RuleTable rules = kit_rules();
  Cell forward("track", rules), backward("track", rules);
  EXPECT_EQ(met1_track(forward, {200, 1000}, 500), lexgeom::make_box(140, 470, 1230, 700));
  EXPECT_EQ(met1_track(backward, {1000, 200}, 500), lexgeom::make_box(140, 470, 1230, 700));
  EXPECT_EQ(lexgeom::rectangles(forward.region("mcon.drawing")).size(), 2u);
  EXPECT_THROW(met1_track(forward, {}, 500), GeometryError);
}

TEST(Stacks, JoinGatesDrawsPolyBetweenEachPair) {
  const RuleTable rules = kit_rules();
  Cell cell("join", rules);
  const Box n_left = lexgeom::make_box(300, 100, 450, 700), n_right = lexgeom::make_box(900, 100, 1050, 700);
  const Box p_left = lexgeom::make_box(300, 1500, 450, 2400), p_right = lexgeom::make_box(900, 1400, 1050, 2400);
  join_gates(cell, {n_left, n_right}, {p_left, p_right});
  EXPECT_EQ(lexgeom::rectangles(cell.region("poly.drawing")),
            (std::vector<Box>{lexgeom::make_box(300, 700, 450, 1500), lexgeom::make_box(900, 700, 1050, 1400)}));
}

TEST(Stacks, JoinGatesRefusesPairsOffTheirColumn) {
  const RuleTable rules = kit_rules();
  Cell cell("join", rules);
  const Box n_gate = lexgeom::make_box(300, 100, 450, 700);
  EXPECT_THROW(join_gates(cell, {n_gate}, {}), GeometryError);
  EXPECT_THROW(join_gates(cell, {n_gate}, {lexgeom::make_box(310, 1500, 460, 2400)}), GeometryError);
  EXPECT_THROW(join_gates(cell, {n_gate}, {lexgeom::make_box(300, 1500, 500, 2400)}), GeometryError);
  EXPECT_THROW(join_gates(cell, {n_gate}, {lexgeom::make_box(300, 600, 450, 2400)}), GeometryError);
  EXPECT_TRUE(lexgeom::is_empty(cell.region("poly.drawing")));
}

TEST(Row, RefusesCellWithoutSite) {
  const RuleTable rules = kit_rules();
  Cell cell("row", rules);
  EXPECT_THROW(draw_row(cell, RowSpec{0, false, 3}), GeometryError);
}

}  // namespace
}  // namespace lexadd

namespace lexadd {
namespace {

Stack two_fingers() {
  return Stack{Polarity::nfet, 235, 885,
               {{ColumnKind::contact, 190}, {ColumnKind::gate, 415}, {ColumnKind::contact, 620},
                {ColumnKind::gate, 845}, {ColumnKind::contact, 1050}},
               {{"Ta", Polarity::nfet, 650}, {"Tb", Polarity::nfet, 650}}};
}

TEST(Stacks, DrawsDiffusionGatesAndCuts) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  const StackShapes shapes = draw_stack(cell, two_fingers());
  EXPECT_EQ(shapes.diffusion, lexgeom::make_box(150, 235, 1260, 885));
  ASSERT_EQ(shapes.gates.size(), 2u);
  EXPECT_EQ(shapes.gates[0], lexgeom::make_box(415, 105, 565, 1015));
  ASSERT_EQ(shapes.contacts.size(), 3u);
  ASSERT_EQ(shapes.contacts[1].size(), 2u);
  EXPECT_EQ(shapes.contacts[1][0], lexgeom::make_box(620, 305, 790, 475));
  EXPECT_EQ(shapes.contacts[1][1], lexgeom::make_box(620, 645, 790, 815));
}

TEST(Stacks, RefusesCutTooCloseToGate) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  Stack stack = two_fingers();
  stack.columns[1].x0 = 410;  // 50 nm from the cut, under licon.11
  EXPECT_THROW(draw_stack(cell, stack), GeometryError);
  stack.columns[1].x0 = 415;  // exactly licon.11
  EXPECT_NO_THROW(draw_stack(cell, stack));
}

TEST(Stacks, RefusesGatesCloserThanPolySpacing) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  Stack stack{Polarity::nfet, 235, 885,
              {{ColumnKind::contact, 190}, {ColumnKind::gate, 415}, {ColumnKind::gate, 775},
               {ColumnKind::contact, 980}},
              {{"Ta", Polarity::nfet, 650}, {"Tb", Polarity::nfet, 650}}};
  EXPECT_NO_THROW(draw_stack(cell, stack));  // exactly poly.2 apart
  stack.columns[2].x0 = 770;
  stack.columns[3].x0 = 975;
  EXPECT_THROW(draw_stack(cell, stack), GeometryError);
}

TEST(Stacks, RefusesDeviceThatDoesNotFit) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  Stack stack = two_fingers();
  stack.devices[1].width = 640;
  EXPECT_THROW(draw_stack(cell, stack), GeometryError);
  stack = two_fingers();
  stack.devices.pop_back();
  EXPECT_THROW(draw_stack(cell, stack), GeometryError);
}

TEST(Stacks, RefusesNarrowPfetStrip) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  draw_row(cell, RowSpec{4, false, 3});
  Stack stack{Polarity::pfet, 1950, 2350,
              {{ColumnKind::contact, 375}, {ColumnKind::gate, 600}, {ColumnKind::contact, 805}},
              {{"Tp", Polarity::pfet, 400}}};
  EXPECT_THROW(draw_stack(cell, stack), GeometryError);
  stack.y0 = 1930;
  stack.devices[0].width = 420;
  EXPECT_NO_THROW(draw_stack(cell, stack));
}

Stack pfet_strip(Coord gate, bool hvt, Coord top = 2350) {
  return Stack{Polarity::pfet, top - 420, top,
               {{ColumnKind::contact, gate - 225}, {ColumnKind::gate, gate}, {ColumnKind::contact, gate + 205}},
               {{"Tp", Polarity::pfet, 420, 150, hvt}}};
}

TEST(Stacks, StandardPfetKeepsClearOfTheEdgeHvtp) {
  const RuleTable rules = kit_rules();
  EXPECT_EQ(hvtp_gate_clearance(rules), 180);
  EXPECT_EQ(pfet_edge_clearance(rules), 560);
  Cell cell("stack", rules);
  draw_row(cell, RowSpec{4, false, 3});
  EXPECT_NO_THROW(draw_stack(cell, pfet_strip(560, false)));
  EXPECT_THROW(draw_stack(cell, pfet_strip(555, false)), GeometryError);
  EXPECT_NO_THROW(draw_stack(cell, pfet_strip(1840 - 560 - 150, false)));
  EXPECT_THROW(draw_stack(cell, pfet_strip(1840 - 560 - 145, false)), GeometryError);
  EXPECT_THROW(draw_stack(cell, pfet_strip(600, true)), GeometryError);  // hvt outside the row's hvtp
}

TEST(Stacks, StandardPfetKeepsClearOfTheHvtpBand) {
  const RuleTable rules = kit_rules();
  EXPECT_EQ(highest_standard_pfet(rules), 2350);
  Cell cell("stack", rules);
  draw_row(cell, RowSpec{4, false, 3});
  EXPECT_NO_THROW(draw_stack(cell, pfet_strip(600, false, 2350)));
  EXPECT_THROW(draw_stack(cell, pfet_strip(600, false, 2355)), GeometryError);
}

TEST(Stacks, PfetNeedsTheRowFirst) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  EXPECT_THROW(draw_stack(cell, pfet_strip(600, false)), GeometryError);
}

TEST(Stacks, PfetVtFollowsTheRow) {
  const RuleTable rules = kit_rules();
  Cell cell("stack", rules);
  draw_row(cell, RowSpec{4, true, 3});
  EXPECT_NO_THROW(draw_stack(cell, pfet_strip(600, true, 2485)));
  EXPECT_THROW(draw_stack(cell, pfet_strip(600, false)), GeometryError);
}

}  // namespace
}  // namespace lexadd
