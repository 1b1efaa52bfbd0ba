// The row template: its derived edges and the shapes every cell carries.
#include <algorithm>

#include "internal.hpp"
#include "neguard/log.hpp"

namespace neguard::realize {

TemplateGeom derive_template(const sticks::Template& t, const KitRules& r) {
  TemplateGeom g;
  g.t = t;
  g.height = t.height();
  g.half = t.edge_strap_width / 2;
  for (const auto& s : t.straps) {
    if (s.kind == "ptap") (s.role == "outer" ? g.outer_p : g.inner_p) = &g.t.straps[&s - &t.straps[0]];
    else (s.role == "outer" ? g.outer_n : g.inner_n) = &g.t.straps[&s - &t.straps[0]];
  }
  // read_template() guarantees the four straps; a template made any other way must have them too.
  if (!g.outer_p || !g.inner_p || !g.inner_n || !g.outer_n)
    error("RLZ", 18, t.src.at() + "template: needs an outer and an inner strap of each kind (ptap, ntap)");
  // Each error names the statement that causes it (file:line of the template).
  if (g.outer_p->y1 > g.half)
    error("RLZ", 10, g.outer_p->src.at() + "template: the outer ptap strap must sit on the bottom row edge (y=0)");
  if (g.outer_n->y0 < g.height - g.half)
    error("RLZ", 19, g.outer_n->src.at() + "template: the outer ntap strap must sit on the top row edge (y=" +
                         um(g.height) + ")");
  const sticks::Strap* stack[] = {g.outer_p, g.inner_p, g.inner_n, g.outer_n};
  for (int i = 1; i < 4; ++i)
    if (!(stack[i - 1]->y1 < stack[i]->y0))
      error("RLZ", 11, stack[i]->src.at() + "template: the " + stack[i]->role + " " + stack[i]->kind + " strap (y0=" +
                           um(stack[i]->y0) + ") must lie above the " + stack[i - 1]->role + " " + stack[i - 1]->kind +
                           " strap (y1=" + um(stack[i - 1]->y1) +
                           "): straps stack outer ptap < inner ptap < inner ntap < outer ntap");

  // The router's track grid: a pitch below a metal's width + space cannot carry wires on neighbouring tracks
  // (and the pitch bounds the grid's size from below).
  const Coord m1_pitch = r.um("M1_a") + r.um("M1_b"), mn_pitch = r.um("Mn_a") + r.um("Mn_b");
  if (t.pitch < std::max(m1_pitch, mn_pitch))
    error("RLZ", 17, t.site_src.at() + "template: site pitch=" + um(t.pitch) + " is below the kit's metal pitch " +
                         um(std::max(m1_pitch, mn_pitch)) + " um (width + space: Metal1 " + um(m1_pitch) +
                         ", Metal2-5 " + um(mn_pitch) + ")");
  // Contacts along a strap, pitch apart: Cnt.a + Cnt.b at least.
  if (t.cont_pitch_x < r.um("Cnt_a") + r.um("Cnt_b"))
    error("RLZ", 16, t.cont_src.at() + "template: strap_cont pitch=" + um(t.cont_pitch_x) +
                         " is below Cnt.a + Cnt.b = " + um(r.um("Cnt_a") + r.um("Cnt_b")) + " um");

  // NWell: its lower edge is NW.f1 above the inner P+ tap (thick oxide, so the 0.62 um rules apply, no DigiBnd),
  // and must still enclose the inner N+ tap by NW.e1.
  g.nwell_y0 = g.inner_p->y1 + r.um("NW_f1");
  if (g.inner_n->y0 - g.nwell_y0 < r.um("NW_e1"))
    error("RLZ", 12, g.inner_n->src.at() + "template: inner ntap strap is " + um(g.inner_n->y0 - g.nwell_y0) +
                         " um inside the NWell; NW.e1 needs " + um(r.um("NW_e1")));
  g.nwell_y1 = g.outer_n->y1 + r.um("NW_e1");
  g.nwell_x_overhang = g.half + r.um("NW_e1");
  g.tgo_overhang = g.half + r.um("TGO_a");
  g.psd_enclosure = r.um("pSD_c1");

  // Device zones: the gate of a thick-oxide NFET keeps pSD.j1 from the tap's pSD; the pmosHV PCell's pSD
  // (0.40 beyond its Activ) keeps pSD.d1 from the N+ tap.
  g.nmos_y0 = g.outer_p->y1 + g.psd_enclosure + r.um("pSD_j1");
  g.nmos_y1 = g.inner_p->y0 - g.psd_enclosure - r.um("pSD_j1");
  g.pmos_y0 = g.inner_n->y1 + r.um("pSD_d1") + PcellConst::psd_y;
  g.pmos_y1 = g.outer_n->y0 - r.um("pSD_d1") - PcellConst::psd_y;
  const bool nmos_short = g.nmos_y1 - g.nmos_y0 < 300, pmos_short = g.pmos_y1 - g.pmos_y0 < 300;
  if (nmos_short || pmos_short) {
    const sticks::Strap* inner = nmos_short ? g.inner_p : g.inner_n;
    error("RLZ", 13, inner->src.at() + "template: no room for a 0.30 um " + (nmos_short ? "NMOS" : "PMOS") +
                         " between the " + inner->kind + " straps (its zone runs from " +
                         um(nmos_short ? g.nmos_y0 : g.pmos_y0) + " to " + um(nmos_short ? g.nmos_y1 : g.pmos_y1) +
                         " um)");
  }
  g.device_edge_clearance =
      std::max(g.half + g.psd_enclosure + r.um("pSD_d"), g.half + r.um("pSD_d1") + PcellConst::psd_x);

  for (const auto& rail : t.rails)
    if (rail.width < t.edge_strap_width)
      error("RLZ", 14, rail.src.at() + "template: rail " + rail.net + " is narrower than the outer strap it covers");
  for (const auto& rail : t.rails)
    if (rail.layer != "Metal1") error("RLZ", 15, rail.src.at() + "template: rails are on Metal1");
  return g;
}

void emit_template(Plan& p, const TemplateGeom& g, Coord w, const KitRules& r) {
  const auto& t = g.t;
  const Coord H = g.height, h = g.half;
  auto add = [&](const std::string& layer, Box b, const std::string& net = "") { p.shapes.push_back({layer, b, net}); };
  add("prBoundary.boundary", Box(0, 0, w, H));

  for (const auto& rail : t.rails) {
    Coord y = rail.edge == "bottom" ? 0 : H;
    Box b(0, y - rail.width / 2, w, y + rail.width / 2);
    add("Metal1.drawing", b, rail.net);
    add("Metal1.pin", b, rail.net);
    p.labels.push_back({"Metal1.text", rail.net, w / 2, y});
  }

  const Coord cont = r.um("Cnt_a"), cs = r.um("Cnt_b"), ce = r.um("Cnt_c");
  const Coord mw = t.edge_metal_width, inset = t.strap_metal_inset;
  // Edge sides closer than Act.b would leave a sliver of substrate: draw one solid tap instead (a one-site
  // filler is then a tap of its own, and two fillers side by side still merge).
  const bool solid = w - 2 * h < r.um("Act_b");
  struct LoopSpec {
    const sticks::Strap *outer, *inner;
  };
  for (LoopSpec L : {LoopSpec{g.outer_p, g.inner_p}, LoopSpec{g.outer_n, g.inner_n}}) {
    const std::string& net = L.outer->net;
    const bool ptap = L.outer->kind == "ptap";
    Coord ylo = std::min(L.outer->y0, L.inner->y0), yhi = std::max(L.outer->y1, L.inner->y1);
    std::vector<Box> activ = {Box(-h, L.outer->y0, w + h, L.outer->y1), Box(-h, L.inner->y0, w + h, L.inner->y1)};
    if (solid) activ.push_back(Box(-h, ylo, w + h, yhi));
    else {
      activ.push_back(Box(-h, ylo, h, yhi));
      activ.push_back(Box(w - h, ylo, w + h, yhi));
    }
    for (const auto& b : activ) {
      add("Activ.drawing", b);
      if (ptap) add("pSD.drawing", b.bloated(g.psd_enclosure));
    }
    // Contacts along both straps at the site centres; the same x in every cell, so abutment overlays them.
    std::vector<Box> band_conts;
    for (const auto* s : {L.outer, L.inner}) {
      Coord yc = (s->y0 + s->y1) / 2;
      for (Coord x = t.cont_offset_x; x + cont / 2 <= w; x += t.cont_pitch_x)
        band_conts.push_back(Box(x - cont / 2, yc - cont / 2, x + cont / 2, yc + cont / 2));
    }
    for (const auto& b : band_conts) add("Cont.drawing", b);
    // Contacts on the edge sides, on the track grid, clear of the strap contacts by Cnt.b.
    for (Coord x : {Coord(0), w}) {
      for (Coord y = ylo - ylo % t.pitch; y <= yhi; y += t.pitch) {
        Box c(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2);
        if (c.y0 < ylo + ce || c.y1 > yhi - ce) continue;
        bool clear = true;
        for (const auto& b : band_conts) clear &= dist2(c, b) >= cs * cs;
        if (clear) add("Cont.drawing", c);
      }
    }
    // Metal1: the inner strap gets its own band; the outer one lies under the rail. The edge sides join them.
    Box inner_m(-mw / 2, L.inner->y0 + inset, w + mw / 2, L.inner->y1 - inset);
    add("Metal1.drawing", inner_m, net);
    for (const auto& rail : t.rails) {
      if (rail.net != net) continue;
      Coord ry = rail.edge == "bottom" ? 0 : H;
      Coord y0 = std::min(ry - rail.width / 2, inner_m.y0), y1 = std::max(ry + rail.width / 2, inner_m.y1);
      for (Coord x : {Coord(0), w}) add("Metal1.drawing", Box(x - mw / 2, y0, x + mw / 2, y1), net);
    }
  }
  add("NWell.drawing", Box(-g.nwell_x_overhang, g.nwell_y0, w + g.nwell_x_overhang, g.nwell_y1));
  add("ThickGateOx.drawing", Box(-g.tgo_overhang, -g.tgo_overhang, w + g.tgo_overhang, H + g.tgo_overhang));
}

}  // namespace neguard::realize
