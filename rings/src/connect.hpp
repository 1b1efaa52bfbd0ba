// Connectivity of the tie regions, Metal1 and Metal2 through Cont and Via1, and the net labels each
// connected group carries. Boost.Graph connected_components over the shape components.
#pragma once
#include <set>
#include <string>
#include <unordered_map>
#include <vector>

#include "neguard/rings.hpp"
#include "neguard/region.hpp"

namespace neguard::rings {

// One connected piece of a layer (or derived layer), with its rectangles for overlap queries.
struct Comp {
  PolyH90 poly;
  std::vector<Box> rects;
  Box bbox;
};
std::vector<Comp> comps_of(const Region& r);

// Uniform-grid bucket index of boxes, each tagged with an owner id.
class BoxIndex {
 public:
  explicit BoxIndex(Coord bucket = 5000) : bucket_(bucket) {}
  void add(const Box& b, int owner);
  void add_comps(const std::vector<Comp>& comps, int first_owner);
  // Owners with a box overlapping q with positive area (touch = false) or touching it (touch = true).
  std::vector<int> query(const Box& q, bool touch) const;

 private:
  long long key(Coord i, Coord j) const {
    return static_cast<long long>((static_cast<unsigned long long>(i) << 32) ^ (static_cast<unsigned long long>(j) & 0xffffffffULL));
  }
  Coord bucket_;
  std::unordered_map<long long, std::vector<int>> cells_;
  std::vector<Box> boxes_;
  std::vector<int> owners_;
};

bool overlaps_area(const Box& a, const Box& b);

// Nodes: ptap components, ntap components, Metal1 components, Metal2 components (in that order).
struct Netlist {
  std::vector<Comp> ptap, ntap, m1, m2;
  std::vector<int> group;                    // node -> connected group
  std::vector<std::set<std::string>> nets;   // group -> labels it carries
  std::vector<int> conts;                    // tie node -> number of Cont on it
  int node_ptap(int i) const { return i; }
  int node_ntap(int i) const { return static_cast<int>(ptap.size()) + i; }
  int node_m1(int i) const { return static_cast<int>(ptap.size() + ntap.size()) + i; }
  int node_m2(int i) const { return static_cast<int>(ptap.size() + ntap.size() + m1.size()) + i; }
  const std::set<std::string>& nets_of(int node) const { return nets[group[node]]; }
};

Netlist connect(const Region& ptap, const Region& ntap, const Layers& layers);

}  // namespace neguard::rings
