#pragma once

#include <string>

#include "lexgeom/cell.hpp"

namespace lexgeom {

// GDSII stream with fixed timestamps and sorted shapes, so two builds give the same bytes.
std::string gds_bytes(const Cell& cell);

// Magic .mag (magscale 1 2, 5 nm units), with Magic types derived from the GDS layers.
std::string mag_text(const Cell& cell);

struct LefOptions {
  std::string site = "unithd";
  std::string symmetry = "X Y R90";
};

// LEF macro: met1 rails as ABUTMENT power pins, signal pins on li1, other li1 and met1 under OBS.
std::string lef_text(const Cell& cell, const LefOptions& options = {});

void write_file(const std::string& path, const std::string& contents);

}  // namespace lexgeom
