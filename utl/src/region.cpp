#include "neguard/region.hpp"

#include <algorithm>

namespace neguard {

using namespace boost::polygon::operators;

Box to_box(const Rect& r) {
  return Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r));
}

Rect to_rect(const Box& b) {
  return Rect(b.x0, b.y0, b.x1, b.y1);
}

Region::Region(const std::vector<Box>& boxes) : set_(gtl::HORIZONTAL) {
  for (const auto& b : boxes) add(b);
}

Region::Region(const PolyH90& p) : set_(gtl::HORIZONTAL) { set_.insert(p); }

void Region::add(const Box& b) {
  if (!b.empty()) set_.insert(to_rect(b));
}

std::vector<Box> Region::boxes() const {
  std::vector<Rect> rs;
  set_.get_rectangles(rs);
  std::vector<Box> out;
  out.reserve(rs.size());
  for (const auto& r : rs) out.push_back(to_box(r));
  return out;
}

Box Region::bbox() const {
  Rect r;
  if (!set_.extents(r)) return Box();
  return to_box(r);
}

Region Region::operator&(const Region& o) const {
  Set90 r = set_;
  r &= o.set_;
  return Region(r);
}
Region Region::operator|(const Region& o) const {
  Set90 r = set_;
  r |= o.set_;
  return Region(r);
}
Region Region::operator-(const Region& o) const {
  Set90 r = set_;
  r -= o.set_;
  return Region(r);
}

Region Region::dilated(Coord d) const {
  Set90 r = set_;
  if (d > 0) r.bloat(d, d, d, d);
  r.clean();
  return Region(r);
}

// Erosion by complement: A eroded by d = A minus (complement of A, dilated by d). The frame around A is wide
// enough that its own outer edge never reaches A. Written this way so that it is exactly the Minkowski
// difference with a square, whatever Boost's shrink does at concave corners.
Region Region::eroded(Coord d) const {
  if (d <= 0 || empty()) return *this;
  Box f = bbox().bloated(2 * Coord(d) + 10);
  Region frame;
  frame.add(f);
  Region outside = (frame - *this).dilated(d);
  return *this - outside;
}

Region Region::scaled2() const {
  Region r;
  for (const auto& b : boxes()) r.add(Box(2 * b.x0, 2 * b.y0, 2 * b.x1, 2 * b.y1));
  return r;
}

std::vector<PolyH90> Region::components() const {
  std::vector<PolyH90> out;
  set_.get(out);
  return out;
}

Box bbox_of(const PolyH90& p) {
  Rect r;
  gtl::extents(r, p);
  return to_box(r);
}

std::vector<Box> boxes_of(const PolyH90& p) { return Region(p).boxes(); }

const Poly90* hole_around(const PolyH90& p, Coord x, Coord y) {
  Pt pt(x, y);
  Poly90 outer;
  outer.set_compact(p.begin_compact(), p.end_compact());
  if (!gtl::contains(outer, pt, true)) return nullptr;  // not even inside the outer contour
  for (auto h = p.begin_holes(); h != p.end_holes(); ++h)
    if (gtl::contains(*h, pt, false)) return &*h;
  return nullptr;
}

bool covers(const PolyH90& p, Coord x, Coord y) {
  Pt pt(x, y);
  return gtl::contains(p, pt, true);
}

bool inside(const Region& r, const Poly90& h) {
  Set90 hs(gtl::HORIZONTAL);
  hs.insert(h);
  Set90 rest = r.set();
  rest -= hs;
  return rest.empty();
}

}  // namespace neguard
