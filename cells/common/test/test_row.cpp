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
  EXPECT_TRUE(lexgeom::is_empty(cell.region("hvtp.drawing")));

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

TEST(Row, RefusesCellWithoutSite) {
  const RuleTable rules = kit_rules();
  Cell cell("row", rules);
  EXPECT_THROW(draw_row(cell, RowSpec{0, false, 3}), GeometryError);
}

}  // namespace
}  // namespace lexadd
