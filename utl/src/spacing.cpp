#include "neguard/spacing.hpp"

#include <cmath>

namespace neguard {

static Coord close_half(Coord space) { return space > 0 ? (space - 1) / 2 : 0; }

std::vector<Box> notch_fill(const Region& shapes, Coord space) {
  if (space <= 0 || shapes.empty()) return {};
  // The closing fills a gap g exactly when g <= 2h; h = (space-1)/2 keeps a gap of `space` open.
  return (shapes.closed(close_half(space)) - shapes).boxes();
}

std::vector<Gap> narrow_gaps(const Region& shapes, Coord space) {
  std::vector<Gap> out;
  for (const auto& b : notch_fill(shapes, space)) {
    // A facing-edge gap is bounded by the shapes on two opposite sides; what the square closing adds where two
    // pieces only meet corner-wise is judged below, Euclidean, as the DRC judges it.
    auto bounded = [&](const Box& strip) { return !(Region({strip}) & shapes).empty(); };
    const bool lr = bounded(Box(b.x0 - 1, b.y0, b.x0, b.y1)) && bounded(Box(b.x1, b.y0, b.x1 + 1, b.y1));
    const bool tb = bounded(Box(b.x0, b.y0 - 1, b.x1, b.y0)) && bounded(Box(b.x0, b.y1, b.x1, b.y1 + 1));
    if (lr || tb) out.push_back({b, lr ? b.width() : b.height()});
  }
  // Corner to corner between separate pieces: the closing with a square does not see a diagonal gap.
  auto comps = shapes.components();
  std::vector<std::vector<Box>> boxes;
  for (const auto& c : comps) boxes.push_back(boxes_of(c));
  for (size_t i = 0; i < boxes.size(); ++i)
    for (size_t j = i + 1; j < boxes.size(); ++j)
      for (const auto& a : boxes[i])
        for (const auto& b : boxes[j]) {
          Coord d2 = dist2(a, b);
          if (d2 == 0 || d2 >= space * space) continue;
          bool x_overlap = a.x0 < b.x1 && b.x0 < a.x1, y_overlap = a.y0 < b.y1 && b.y0 < a.y1;
          if (x_overlap || y_overlap) continue;  // facing edges: the closing has it already
          Box span(a.x1 <= b.x0 ? a.x1 : b.x1, a.y1 <= b.y0 ? a.y1 : b.y1, a.x1 <= b.x0 ? b.x0 : a.x0,
                   a.y1 <= b.y0 ? b.y0 : a.y0);
          out.push_back({span, static_cast<Coord>(std::floor(std::sqrt(static_cast<double>(d2))))});
        }
  return out;
}

std::string describe(const Gap& g) {
  return um(g.size) + " um at (" + um(g.where.x0) + ", " + um(g.where.y0) + ")-(" + um(g.where.x1) + ", " +
         um(g.where.y1) + ")";
}

}  // namespace neguard
