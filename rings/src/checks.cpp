// The ring and well checks on the flattened, realised layout.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>
#include <map>
#include <optional>

#include "connect.hpp"
#include "neguard/log.hpp"
#include "neguard/rings.hpp"
#include "neguard/region.hpp"

namespace neguard::rings {

namespace {

std::string pt_um(Coord x, Coord y) { return cat("(", um(x), ", ", um(y), ")"); }
std::string box_um(const Box& b) { return cat(pt_um(b.x0, b.y0), "-", pt_um(b.x1, b.y1)); }
std::string size_um(const Box& b) { return cat(um(b.width()), " x ", um(b.height()), " um"); }
std::string join(const std::set<std::string>& s) {
  std::string out;
  for (const auto& x : s) out += (out.empty() ? "" : ", ") + x;
  return out.empty() ? "(none)" : out;
}

Coord hole_area(const Poly90& h) { return static_cast<Coord>(gtl::area(h)); }

// The innermost component of `r` with a hole strictly around (x, y): index into comps and the hole.
struct Enclosure {
  int comp = -1;
  const Poly90* hole = nullptr;
};
Enclosure enclosing(const std::vector<PolyH90>& comps, Coord x, Coord y) {
  Enclosure best;
  for (size_t i = 0; i < comps.size(); ++i) {
    const Poly90* h = hole_around(comps[i], x, y);
    if (h && (!best.hole || hole_area(*h) < hole_area(*best.hole))) best = {static_cast<int>(i), h};
  }
  return best;
}
bool encloses(const Region& r, Coord x, Coord y) { return enclosing(r.components(), x, y).hole != nullptr; }

// The pieces of `added` whose removal from `closed` lets (x, y) out again: where the loop is broken.
std::vector<Box> breaking_pieces(const Region& closed, const Region& added, Coord x, Coord y) {
  std::vector<Box> out;
  for (const auto& p : added.components()) {
    Region piece(p);
    if (!encloses(closed - piece, x, y)) out.push_back(piece.bbox());
  }
  return out;
}

std::string halve(const Box& b) {  // a box measured in doubled coordinates, shown in um
  return box_um(Box(b.x0 / 2, b.y0 / 2, (b.x1 + 1) / 2, (b.y1 + 1) / 2));
}

// Where an open loop is broken: close the tie region with growing square elements until a hole forms
// around the point, then report the bridges whose removal opens it again.
std::string locate_gap(const Region& tie, const Loop& lp) {
  const Coord kMaxR = 4096;  // finds gaps up to ~8 um; wider ones are reported as "no loop"
  Coord lo = 0, hi = -1;
  // Growing by a quarter each step: a gap of g closes from r = g/2 on, and the loop's own hole (size h) fills
  // from r = h/2 on, so the ladder must step finer than h/g (a 0.42 gap in a 2 um loop: 4.5x).
  for (Coord r = 8; r <= kMaxR; r += std::max<Coord>(1, r / 4)) {
    if (encloses(tie.closed(r), lp.px, lp.py)) {
      hi = r;
      break;
    }
    lo = r;
  }
  if (hi < 0) {
    if (tie.empty()) return cat("there is no ", kind_name(lp.kind), " at all");
    Box nb = tie.bbox();
    return cat("no ", kind_name(lp.kind), " shape comes near to closing around it (", kind_name(lp.kind),
               " spans ", box_um(nb), ")");
  }
  while (hi - lo > 1) {
    Coord mid = (lo + hi) / 2;
    (encloses(tie.closed(mid), lp.px, lp.py) ? hi : lo) = mid;
  }
  Region closed = tie.closed(hi);
  auto comps = closed.components();
  Enclosure e = enclosing(comps, lp.px, lp.py);
  Region k(comps[e.comp]);
  auto gaps = breaking_pieces(k, k - tie, lp.px, lp.py);
  if (gaps.empty()) return cat("it closes only when gaps up to ", um(2 * hi), " um are bridged");
  std::string s;
  for (size_t i = 0; i < gaps.size() && i < 4; ++i)
    s += cat(i ? "; " : "", "gap at ", box_um(gaps[i]), " (", size_um(gaps[i]), ")");
  if (gaps.size() > 4) s += cat("; and ", gaps.size() - 4, " more");
  return s;
}

}  // namespace

Report check(const Layers& L, const Declarations& decl, const Options& opt) {
  Report rep;
  auto problem = [&](int id, std::string msg) { rep.problems.push_back({id, std::move(msg)}); };
  if (opt.nw_b1 <= 0) error(kTool, 20, "NW.b1 is not set (read it from the kit's rule values)");
  if (decl.cell != L.top) {  // nothing else would mean anything
    problem(kDeclCellMismatch, cat("the declarations are for cell '", decl.cell, "' but the export is of '", L.top,
                                   "'"));
    return rep;
  }

  Region activ(L[Layer::Activ]), psd(L[Layer::pSD]), nwell(L[Layer::NWell]), gat(L[Layer::GatPoly]);
  // Tie regions as the kit's LVS derives them (general_derivations.lvs: ptap, ntap), gates cut out.
  Region ptap = (activ & psd) - nwell - gat;
  Region ntap = ((activ - psd) & nwell) - gat;
  Netlist nl = connect(ptap, ntap, L);

  // --- loops: closed, wide enough, tied -------------------------------------------------------------
  std::vector<std::pair<const Loop*, Poly90>> holes;  // closed loops with the hole around their point
  std::vector<PolyH90> pcomps, ncomps;
  for (const auto& c : nl.ptap) pcomps.push_back(c.poly);
  for (const auto& c : nl.ntap) ncomps.push_back(c.poly);
  for (const auto& lp : decl.loops) {
    ++rep.loops_checked;
    bool p = lp.kind == TapKind::ptap;
    const Region& tie = p ? ptap : ntap;
    const auto& comps = p ? pcomps : ncomps;
    std::string head = cat("loop ", lp.name, " (", kind_name(lp.kind), ", ", lp.net, ")");
    Enclosure e = enclosing(comps, lp.px, lp.py);
    if (!e.hole) {
      problem(kLoopOpen, cat(head, " is not closed: no ", kind_name(lp.kind), " loop encloses ",
                             pt_um(lp.px, lp.py), "; ", locate_gap(tie, lp)));
      continue;
    }
    holes.emplace_back(&lp, *e.hole);
    const Comp& comp = (p ? nl.ptap : nl.ntap)[e.comp];

    // Width: opening with a square of side `width` (exact in doubled coordinates: erode by width - 1).
    Region k2 = Region(comp.poly).scaled2();
    auto keeps = [&](Coord w) {
      return encloses(k2.opened(w - 1), 2 * lp.px, 2 * lp.py);
    };
    if (!keeps(lp.width)) {
      Coord lo = 1, hi = lp.width;  // keeps(lo), !keeps(hi)
      while (hi - lo > 1) {
        Coord mid = (lo + hi) / 2;
        (keeps(mid) ? lo : hi) = mid;
      }
      Region lost = k2 - k2.opened(hi - 1);
      auto at = breaking_pieces(k2, lost, 2 * lp.px, 2 * lp.py);
      std::string where_s = at.empty() ? halve(lost.bbox()) : halve(at.front());
      problem(kLoopNarrow, cat(head, " is narrower than its declared ", um(lp.width), " um: narrowest ", um(lo),
                               " um at ", where_s));
    } else {
      rep.notes.push_back(cat(head, ": closed around ", pt_um(lp.px, lp.py), ", at least ", um(lp.width),
                              " um wide"));
    }

    // Tied: contacts on the loop, and the net label on the metal behind them.
    int node = p ? nl.node_ptap(e.comp) : nl.node_ntap(e.comp);
    int conts = nl.conts[node];
    const auto& nets = nl.nets_of(node);
    if (conts == 0) {
      problem(kLoopNoCont, cat(head, " carries no Cont: it is not tied to any net"));
    } else if (nets.empty()) {
      problem(kLoopNoLabel, cat(head, ": its ", conts, " Cont reach Metal1 that carries no net label"));
    } else if (!nets.count(lp.net)) {
      problem(kLoopWrongNet, cat(head, " is tied to ", join(nets), ", not to ", lp.net));
    } else if (nets.size() > 1) {
      problem(kLoopShort, cat(head, " is tied to ", join(nets), ": a short between ", lp.net, " and another net"));
    } else {
      rep.notes.push_back(cat(head, ": tied to ", lp.net, " through ", conts, " Cont"));
    }
  }

  // --- guarded: every MOS channel inside a declared loop of its kind ----------------------------------
  if (opt.require_guarded) {
    for (const auto& ch : comps_of(activ & gat)) {
      Region r(ch.poly);
      bool pmos = !(r & nwell).empty();
      TapKind want = pmos ? TapKind::ntap : TapKind::ptap;
      bool ok = false;
      for (const auto& [lp, hole] : holes)
        if (lp->kind == want && inside(r, hole)) ok = true;
      if (!ok)
        problem(kUnguarded, cat(pmos ? "PMOS" : "NMOS", " channel at ", box_um(ch.bbox), " is inside no declared ",
                                kind_name(want), " loop"));
    }
  }

  // --- wells: domains and NW.b1 ---------------------------------------------------------------------
  // Wells joined by a common nBuLay are one well (one domain).
  auto wells = comps_of(nwell);
  auto nbls = comps_of(Region(L[Layer::nBuLay]));
  std::vector<int> parent(wells.size());
  for (size_t i = 0; i < parent.size(); ++i) parent[i] = static_cast<int>(i);
  std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
  BoxIndex wi;
  wi.add_comps(wells, 0);
  for (const auto& b : nbls) {
    std::set<int> hit;
    for (const auto& r : b.rects)
      for (int w : wi.query(r, false)) hit.insert(w);
    for (int w : hit) parent[find(w)] = find(*hit.begin());
  }
  std::map<int, std::set<std::string>> dom;  // root -> nets of its ties
  std::map<int, int> ties, tied_with_cont;
  for (size_t t = 0; t < nl.ntap.size(); ++t) {
    auto ws = wi.query(nl.ntap[t].rects.front(), false);
    if (ws.empty()) continue;  // cannot happen: ntap lies inside NWell
    int root = find(ws.front());
    ++ties[root];
    int node = nl.node_ntap(static_cast<int>(t));
    if (nl.conts[node]) ++tied_with_cont[root];
    for (const auto& net : nl.nets_of(node)) dom[root].insert(net);
  }
  std::map<int, std::string> key;  // root -> domain; a well with no single net is a domain of its own
  std::map<int, Box> extent;
  for (size_t i = 0; i < wells.size(); ++i) {
    int root = find(static_cast<int>(i));
    auto it = extent.find(root);
    if (it == extent.end()) extent.emplace(root, wells[i].bbox);
    else it->second = it->second.united(wells[i].bbox);
  }
  for (const auto& [root, bb] : extent) {
    ++rep.wells_checked;
    const auto& nets = dom[root];
    std::string head = cat("NWell at ", box_um(bb));
    if (nets.size() == 1) {
      key[root] = *nets.begin();
      rep.notes.push_back(cat(head, ": domain ", key[root], " (", ties[root], " N+ ties)"));
      continue;
    }
    key[root] = cat("#well", root);
    if (nets.empty()) {
      std::string why = !ties[root] ? "it has no N+ tie"
                        : !tied_with_cont[root] ? cat("its ", ties[root], " N+ ties carry no Cont")
                                                : "its N+ ties reach Metal1 that carries no net label";
      problem(kWellUntied, cat(head, " is not tied: ", why));
    } else {
      problem(kWellShort, cat(head, " is tied to several nets: ", join(nets)));
    }
  }
  const Coord b1 = opt.nw_b1, b1sq = b1 * b1;
  std::vector<int> roots;
  for (const auto& kv : extent) roots.push_back(kv.first);
  std::map<int, std::vector<Box>> rects;
  for (size_t i = 0; i < wells.size(); ++i) {
    auto& v = rects[find(static_cast<int>(i))];
    v.insert(v.end(), wells[i].rects.begin(), wells[i].rects.end());
  }
  for (size_t a = 0; a < roots.size(); ++a)
    for (size_t b = a + 1; b < roots.size(); ++b) {
      int ra = roots[a], rb = roots[b];
      if (key[ra] == key[rb] || dist2(extent[ra], extent[rb]) >= b1sq) continue;
      Coord best = -1;
      Box ba, bb;
      for (const auto& x : rects[ra])
        for (const auto& y : rects[rb]) {
          Coord d = dist2(x, y);
          if (best < 0 || d < best) best = d, ba = x, bb = y;
        }
      if (best >= b1sq) continue;
      // The closest points of the two rectangles, to show where.
      Coord ax = std::clamp(bb.x0, ba.x0, ba.x1), ay = std::clamp(bb.y0, ba.y0, ba.y1);
      Coord bx = std::clamp(ax, bb.x0, bb.x1), by = std::clamp(ay, bb.y0, bb.y1);
      ax = std::clamp(bx, ba.x0, ba.x1), ay = std::clamp(by, ba.y0, ba.y1);
      char dist[32];
      std::snprintf(dist, sizeof dist, "%.3f", std::sqrt(static_cast<double>(best)) / kDbuPerUm);
      problem(kWellSpacing, cat("NWell of ", key[ra], " at ", box_um(extent[ra]), " and NWell of ", key[rb], " at ",
                                box_um(extent[rb]), " are ", dist, " um apart, under NW.b1 = ", um(b1),
                                " um (between ", pt_um(ax, ay), " and ", pt_um(bx, by), ")"));
    }
  return rep;
}

}  // namespace neguard::rings
