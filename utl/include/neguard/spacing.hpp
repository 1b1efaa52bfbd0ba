// Space-or-notch check of one layer, as the kit's DRC judges "min. space or notch" rules (M1.b, Mn.b, Act.b,
// Gat.b, pSD.b, NW.b, TGO.e): on the merged shapes, whatever net or device they belong to.
#pragma once
#include <string>
#include <vector>

#include "neguard/region.hpp"

namespace neguard {

struct Gap {
  Box where;  // the too-narrow gap (the space between two edges, or the box spanning two corners)
  Coord size = 0;  // its narrowest extent (Euclidean for corners), nm
};

// Gaps narrower than `space` in the merged shapes: between facing edges (of two pieces or a notch of one
// piece), found as what a closing with a square of half-side (space-1)/2 adds between two opposite edges, and
// corner to corner between two separate pieces (Euclidean). A gap of exactly `space` passes; 1 nm less fails.
std::vector<Gap> narrow_gaps(const Region& shapes, Coord space);

// What to add so that the shapes have no facing-edge gap narrower than `space` (the closing's residue): the
// router's notch fill between pieces of one net.
std::vector<Box> notch_fill(const Region& shapes, Coord space);

std::string describe(const Gap& g);  // "0.175 um at (x0, y0)-(x1, y1)"

}  // namespace neguard
