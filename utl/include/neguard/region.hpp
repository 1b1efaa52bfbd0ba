// Manhattan regions on Boost.Polygon (shared by the router, the planner and the ring checks) (polygon_90_set_data<long long>), with the few operations the checks need:
// booleans, connected components with their holes, and square-element morphology (erode/dilate/open/close).
#pragma once
#include <boost/polygon/polygon.hpp>

#include <vector>

#include "neguard/geom.hpp"

namespace neguard {

namespace gtl = boost::polygon;
using Unit = long long;  // nm; doubled coordinates must fit too
using Pt = gtl::point_data<Unit>;
using Rect = gtl::rectangle_data<Unit>;
using Poly90 = gtl::polygon_90_data<Unit>;
using PolyH90 = gtl::polygon_90_with_holes_data<Unit>;
using Set90 = gtl::polygon_90_set_data<Unit>;

class Region {
 public:
  Region() : set_(gtl::HORIZONTAL) {}
  explicit Region(const std::vector<Box>& boxes);
  explicit Region(const Set90& s) : set_(s) {}
  explicit Region(const PolyH90& p);

  void add(const Box& b);
  bool empty() const { return set_.empty(); }
  std::vector<Box> boxes() const;  // non-overlapping rectangles
  Box bbox() const;                // empty Box() when empty

  Region operator&(const Region& o) const;
  Region operator|(const Region& o) const;
  Region operator-(const Region& o) const;

  // Minkowski sum / difference with a square of half-side d (d >= 0), i.e. Chebyshev distance d.
  Region dilated(Coord d) const;
  Region eroded(Coord d) const;
  Region opened(Coord d) const { return eroded(d).dilated(d); }
  Region closed(Coord d) const { return dilated(d).eroded(d); }
  Region scaled2() const;  // every coordinate doubled (for exact odd-width openings)

  // Connected components (edge-connected), each with its holes.
  std::vector<PolyH90> components() const;
  const Set90& set() const { return set_; }

 private:
  mutable Set90 set_;
};

Box to_box(const Rect& r);
Rect to_rect(const Box& b);
Box bbox_of(const PolyH90& p);
std::vector<Box> boxes_of(const PolyH90& p);

// The hole of p that strictly encloses (x, y), or nullptr. A point on the hole's edge lies on the ring itself,
// so it is not enclosed.
const Poly90* hole_around(const PolyH90& p, Coord x, Coord y);
// True when (x, y) lies in p's filled area (edges included).
bool covers(const PolyH90& p, Coord x, Coord y);
// Every point of r lies inside hole h (edges included).
bool inside(const Region& r, const Poly90& h);

// Coordinates the checks accept: |c| < 2^31 nm (2.1 mm), so that doubled coordinates, bloats and hole areas
// stay well inside 64 bits.
constexpr Coord kMaxCoord = Coord(1) << 31;

}  // namespace neguard
