#include "connect.hpp"

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>

#include <algorithm>

namespace neguard::rings {

std::vector<Comp> comps_of(const Region& r) {
  std::vector<Comp> out;
  for (auto& p : r.components()) {
    Comp c;
    c.rects = boxes_of(p);
    c.bbox = bbox_of(p);
    c.poly = std::move(p);
    out.push_back(std::move(c));
  }
  return out;
}

bool overlaps_area(const Box& a, const Box& b) { return a.overlaps(b); }

static Coord floor_div(Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }

void BoxIndex::add(const Box& b, int owner) {
  int id = static_cast<int>(boxes_.size());
  boxes_.push_back(b);
  owners_.push_back(owner);
  for (Coord i = floor_div(b.x0, bucket_); i <= floor_div(b.x1, bucket_); ++i)
    for (Coord j = floor_div(b.y0, bucket_); j <= floor_div(b.y1, bucket_); ++j) cells_[key(i, j)].push_back(id);
}

void BoxIndex::add_comps(const std::vector<Comp>& comps, int first_owner) {
  for (size_t c = 0; c < comps.size(); ++c)
    for (const auto& b : comps[c].rects) add(b, first_owner + static_cast<int>(c));
}

std::vector<int> BoxIndex::query(const Box& q, bool touch) const {
  std::vector<int> out;
  for (Coord i = floor_div(q.x0, bucket_); i <= floor_div(q.x1, bucket_); ++i)
    for (Coord j = floor_div(q.y0, bucket_); j <= floor_div(q.y1, bucket_); ++j) {
      auto it = cells_.find(key(i, j));
      if (it == cells_.end()) continue;
      for (int id : it->second) {
        const Box& b = boxes_[id];
        if (touch ? b.touches(q) : b.overlaps(q)) out.push_back(owners_[id]);
      }
    }
  std::sort(out.begin(), out.end());
  out.erase(std::unique(out.begin(), out.end()), out.end());
  return out;
}

Netlist connect(const Region& ptap, const Region& ntap, const Layers& layers) {
  Netlist nl;
  nl.ptap = comps_of(ptap);
  nl.ntap = comps_of(ntap);
  nl.m1 = comps_of(Region(layers[Layer::Metal1]));
  nl.m2 = comps_of(Region(layers[Layer::Metal2]));
  const int n = nl.node_m2(static_cast<int>(nl.m2.size()));

  BoxIndex ties, m1, m2;
  ties.add_comps(nl.ptap, nl.node_ptap(0));
  ties.add_comps(nl.ntap, nl.node_ntap(0));
  m1.add_comps(nl.m1, nl.node_m1(0));
  m2.add_comps(nl.m2, nl.node_m2(0));

  using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
  Graph g(n);
  nl.conts.assign(nl.ptap.size() + nl.ntap.size(), 0);
  // A contact joins every tie and Metal1 piece it overlaps (with area, as the kit's LVS connect() does).
  for (const auto& c : Region(layers[Layer::Cont]).boxes()) {
    auto t = ties.query(c, false);
    auto m = m1.query(c, false);
    for (int a : t) ++nl.conts[a];
    std::vector<int> all(t);
    all.insert(all.end(), m.begin(), m.end());
    for (size_t i = 1; i < all.size(); ++i) boost::add_edge(all[0], all[i], g);
  }
  for (const auto& v : Region(layers[Layer::Via1]).boxes()) {
    auto a = m1.query(v, false);
    auto b = m2.query(v, false);
    a.insert(a.end(), b.begin(), b.end());
    for (size_t i = 1; i < a.size(); ++i) boost::add_edge(a[0], a[i], g);
  }
  nl.group.resize(n);
  int groups = n ? boost::connected_components(g, nl.group.data()) : 0;
  nl.nets.resize(groups);
  // A label names the piece of its own layer under its origin (edges count, as in KLayout).
  for (const auto& lb : layers.labels) {
    bool on1 = lb.layer == Layer::Metal1;
    const auto& comps = on1 ? nl.m1 : nl.m2;
    const auto& idx = on1 ? m1 : m2;
    for (int node : idx.query(Box(lb.x, lb.y, lb.x, lb.y), true)) {
      int c = node - (on1 ? nl.node_m1(0) : nl.node_m2(0));
      if (covers(comps[c].poly, lb.x, lb.y)) nl.nets[nl.group[node]].insert(lb.text);
    }
  }
  return nl;
}

}  // namespace neguard::rings
