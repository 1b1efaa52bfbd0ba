// Integer geometry in database units (1 dbu = 1 nm), the kit's grid is 5 dbu.
#pragma once
#include <algorithm>
#include <cstdint>
#include <string>

namespace neguard {

using Coord = std::int64_t;
constexpr Coord kDbuPerUm = 1000;
constexpr Coord kMfgGrid = 5;  // ihp-sg13g2 manufacturing grid, 0.005 um

struct Box {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Box() = default;
  Box(Coord a, Coord b, Coord c, Coord d)
      : x0(std::min(a, c)), y0(std::min(b, d)), x1(std::max(a, c)), y1(std::max(b, d)) {}
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Box bloated(Coord d) const { return Box(x0 - d, y0 - d, x1 + d, y1 + d); }
  bool overlaps(const Box& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  bool touches(const Box& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
  bool contains(Coord x, Coord y) const { return x0 <= x && x <= x1 && y0 <= y && y <= y1; }
  Box united(const Box& o) const {
    return Box(std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1));
  }
  bool operator==(const Box& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

// Squared Euclidean distance between two boxes (0 when they touch or overlap); DRC spacing is Euclidean.
inline Coord dist2(const Box& a, const Box& b) {
  Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return dx * dx + dy * dy;
}

// "0.42" -> 420. Throws std::invalid_argument on anything that is not a number or not on the 1 nm grid, and
// std::out_of_range on a number of more than 2^53 nm.
Coord parse_um(const std::string& text);
std::string um(Coord dbu);  // 420 -> "0.42"

}  // namespace neguard
