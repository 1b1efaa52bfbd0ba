// Placement of a cell's devices on the track grid, their gate contacts and pin access, then routing.
#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <map>
#include <set>

#include "internal.hpp"
#include "neguard/log.hpp"

namespace neguard::realize {

namespace bp = boost::polygon;

static std::string metal(int k) { return "Metal" + std::to_string(k + 1) + ".drawing"; }

static route::Rules router_rules(const KitRules& r, int top) {
  route::Rules ru;
  ru.metal[0] = {r.um("M1_a"), r.um("M1_b"), r.um("M1_e_w"), r.um("M1_e"), true};
  for (int k = 1; k < route::kMetals; ++k)  // tech LEF: Metal2/4 vertical, Metal3/5 horizontal
    ru.metal[k] = {r.um("Mn_a"), r.um("Mn_b"), r.um("Mn_e_w"), r.um("Mn_e"), k % 2 == 0};
  // The upper metal's end-of-line enclosure (Mn.c1 in the layout rules) is not in the deck's JSON; the rules
  // give it the same 0.05 um as the lower metal's (V1.c1, Vn.c1), so that value is used.
  ru.via[0] = {r.um("V1_a"), r.um("V1_b"), r.um("V1_c"), r.um("V1_c1"), r.um("Mn_c"), r.um("Vn_c1")};
  for (int k = 1; k < route::kMetals - 1; ++k)
    ru.via[k] = {r.um("Vn_a"), r.um("Vn_b"), r.um("Vn_c"), r.um("Vn_c1"), r.um("Mn_c"), r.um("Vn_c1")};
  ru.top = top;
  return ru;
}

static Coord ceil_grid(Coord v) { return (v + kMfgGrid - 1) / kMfgGrid * kMfgGrid; }

namespace {
struct Placed {
  const sticks::Device* dev;
  DeviceModel m;
  bool nmos;
};
}  // namespace

Plan plan_cell(const sticks::Cell& cell, const TemplateGeom& tg, const KitRules& r) {
  if (cell.template_name != tg.t.library)
    error("RLZ", 20, cell.src.at() + "cell uses template '" + cell.template_name + "' but the template is '" +
                         tg.t.library + "'");
  Plan p;
  p.cell = cell.name;
  p.library = tg.t.library;
  p.source = cell.src.file;
  const Coord W = cell.sites * tg.t.site_width, P = tg.t.pitch;
  p.boundary = Box(0, 0, W, tg.height);
  emit_template(p, tg, W, r);

  // Nets of the template: every pin that is a rail must be a net of a rail of the template.
  for (const auto& pin : cell.pins) {
    if (pin.layer != "rail") continue;
    bool found = false;
    for (const auto& rail : tg.t.rails) found |= rail.net == pin.net;
    if (!found) error("RLZ", 21, pin.src.at() + "pin " + pin.net + " is declared a rail but the template has no such rail");
  }

  route::Grid grid{0, 0, P, static_cast<int>(W / P) + 1, tg.t.tracks + 1};
  std::vector<route::Shape> fixed;  // Metal1 that the router must respect
  for (const auto& s : p.shapes)
    if (s.layer == "Metal1.drawing" && !s.net.empty()) fixed.push_back({0, s.box, s.net, "strap/rail " + s.net});

  // ---- devices
  const Coord cont = r.um("Cnt_a");
  std::vector<Placed> placed;
  for (const auto& d : cell.devices) {
    const bool nmos = d.pcell == "nmosHV";
    const Coord wf = d.w / d.ng;
    const Coord y0 = nmos ? tg.nmos_y0 : tg.pmos_y1 - wf;
    const int k_align = d.align == "s" ? 0 : 1;
    if (k_align > d.ng) error("RLZ", 22, d.src.at() + d.name + ": align=d needs a drain column");
    const Coord sd_pitch = d.l + PcellConst::sd_len;
    const Coord x0 = d.col * P - (PcellConst::sd_edge + PcellConst::sd_width / 2) - k_align * sd_pitch;
    DeviceModel m = device_model(d, x0, y0);
    const Coord zy0 = nmos ? tg.nmos_y0 : tg.pmos_y0, zy1 = nmos ? tg.nmos_y1 : tg.pmos_y1;
    if (m.activ.y1 > zy1 || m.activ.y0 < zy0)
      error("RLZ", 23, d.src.at() + d.name + ": W/ng " + um(wf) + " um does not fit the " + (nmos ? "NMOS" : "PMOS") +
                           " zone of the template (" + um(zy0) + " to " + um(zy1) + " um)");
    if (m.activ.x0 < tg.device_edge_clearance || m.activ.x1 > W - tg.device_edge_clearance)
      error("RLZ", 24, d.src.at() + d.name + ": its Activ spans " + um(m.activ.x0) + " to " + um(m.activ.x1) +
                           " um; the tap sides need " + um(tg.device_edge_clearance) + " um from each cell edge (cell is " +
                           um(W) + " um wide): move col or widen the cell");
    for (const auto& o : placed) {
      if (dist2(o.m.activ, m.activ) < r.um("Act_b") * r.um("Act_b"))
        error("RLZ", 25, d.src.at() + d.name + ": Activ closer than Act.b to " + o.dev->name);
      for (const auto& ga : o.m.gates)
        for (const auto& gb : m.gates)
          if (dist2(ga, gb) < r.um("Gat_b1") * r.um("Gat_b1"))
            error("RLZ", 26, d.src.at() + d.name + ": gate closer than Gat.b1 to the gate of " + o.dev->name);
    }
    PlanDevice pd{d.name, d.pcell, nmos ? "sg13_hv_nmos" : "sg13_hv_pmos", um(d.w) + "u", um(d.l) + "u",
                  std::to_string(d.ng), x0, y0, m};
    p.devices.push_back(pd);

    // Source/drain columns: alternate s, d, s ... from the left; each gets grid access, by a short Metal1 stub
    // when no grid column crosses it.
    for (size_t k = 0; k < m.sd_metal.size(); ++k) {
      const Box& bar = m.sd_metal[k];
      const std::string term = k % 2 == 0 ? "s" : "d";
      const std::string net = d.nets.at(term);
      fixed.push_back({0, bar, net, d.name + "." + term});
      Coord cx = (bar.x0 + bar.x1) / 2;
      int c = static_cast<int>((cx + P / 2) / P);
      if (grid.x(c) >= bar.x0 && grid.x(c) <= bar.x1) continue;
      const Coord half = r.um("M1_a") / 2;
      int best_r = -1;
      for (int row = 0; row < grid.rows; ++row)
        if (grid.y(row) - half >= bar.y0 && grid.y(row) + half <= bar.y1 &&
            (best_r < 0 || std::llabs(grid.y(row) - (bar.y0 + bar.y1) / 2) < std::llabs(grid.y(best_r) - (bar.y0 + bar.y1) / 2)))
          best_r = row;
      if (best_r < 0) error("RLZ", 27, d.src.at() + d.name + "." + term + ": no track row crosses its Metal1; make W/ng larger");
      Box stub(std::min(bar.x0, grid.x(c) - half), grid.y(best_r) - half, std::max(bar.x1, grid.x(c) + half),
               grid.y(best_r) + half);
      p.shapes.push_back({"Metal1.drawing", stub, net});
      fixed.push_back({0, stub, net, d.name + "." + term});
    }

    // Gate contact: a GatPoly pad with one Cont on the track grid between the device and its inner strap
    // (above an NMOS, below a PMOS), joined to every finger by GatPoly that never crosses Activ.
    const Coord padh = cont / 2 + r.um("Cnt_d");
    const Coord gx = d.gate_col * P;
    int pad_row = -1;
    if (nmos) {
      for (int row = 0; row < grid.rows && pad_row < 0; ++row)
        if (grid.y(row) - cont / 2 >= m.activ.y1 + r.um("Cnt_e")) pad_row = row;
    } else {
      for (int row = grid.rows - 1; row >= 0 && pad_row < 0; --row)
        if (grid.y(row) + cont / 2 <= m.activ.y0 - r.um("Cnt_e")) pad_row = row;
    }
    const Coord gy = pad_row >= 0 ? grid.y(pad_row) : 0;
    Box pad(gx - padh, gy - padh, gx + padh, gy + padh);
    const Coord strap_edge = nmos ? tg.inner_p->y0 : tg.inner_n->y1;
    if (pad_row < 0 || (nmos ? pad.y1 > strap_edge - r.um("Gat_d") : pad.y0 < strap_edge + r.um("Gat_d")))
      error("RLZ", 28, d.src.at() + d.name + ": no track row for the gate contact between its Activ and the inner strap");
    p.shapes.push_back({"GatPoly.drawing", pad, ""});
    Coord gx0 = pad.x0, gx1 = pad.x1;
    for (const auto& g : m.gates) {
      gx0 = std::min(gx0, g.x0);
      gx1 = std::max(gx1, g.x1);
      Box riser = nmos ? Box(g.x0, g.y1 - PcellConst::endcap, g.x1, pad.y1) : Box(g.x0, pad.y0, g.x1, g.y0 + PcellConst::endcap);
      p.shapes.push_back({"GatPoly.drawing", riser, ""});
    }
    p.shapes.push_back({"GatPoly.drawing", Box(gx0, pad.y0, gx1, pad.y1), ""});
    p.shapes.push_back({"Cont.drawing", Box(gx - cont / 2, gy - cont / 2, gx + cont / 2, gy + cont / 2), ""});
    const Coord mw = std::max(cont + 2 * r.um("M1_c1"), r.um("V1_a") + 2 * r.um("V1_c"));
    const Coord mh = std::max({cont + 2 * r.um("M1_c1"), r.um("V1_a") + 2 * r.um("V1_c1"),
                               ceil_grid(static_cast<Coord>(r.value("M1_d") * 1e6 / static_cast<double>(mw) + 0.999))});
    Box gm(gx - mw / 2, gy - mh / 2, gx + mw / 2, gy + mh / 2);
    p.shapes.push_back({"Metal1.drawing", gm, d.nets.at("g")});
    fixed.push_back({0, gm, d.nets.at("g"), d.name + ".g"});
    placed.push_back({&d, m, nmos});
  }

  // ---- route the cell's own nets
  std::vector<std::string> order = cell.route_order;
  if (order.empty()) {
    std::set<std::string> seen;
    for (const auto& rail : tg.t.rails) order.push_back(rail.net), seen.insert(rail.net);
    for (const auto& pin : cell.pins)
      if (seen.insert(pin.net).second) order.push_back(pin.net);
    for (const auto& d : cell.devices)
      for (const auto& kv : d.nets)
        if (seen.insert(kv.second).second) order.push_back(kv.second);
  }
  route::Router router(grid, router_rules(r, cell.route_top));
  for (const auto& f : fixed) router.add_fixed(f);
  try {
    p.routes = router.route(order);
  } catch (const Error& e) {
    error("RLZ", 29, cell.src.at() + cell.name + ": " + e.what());
  }
  for (const auto& nr : p.routes)
    for (const auto& s : nr.shapes)
      p.shapes.push_back({s.layer >= route::kViaBase ? "Via" + std::to_string(s.layer - route::kViaBase + 1) + ".drawing"
                                                     : metal(s.layer),
                          s.box, s.net});

  // ---- pins and labels
  for (const auto& pin : cell.pins) {
    if (pin.layer == "rail") continue;
    const std::string drawing = pin.layer + ".drawing";
    const Box* longest = nullptr;
    for (const auto& s : p.shapes)
      if (s.layer == drawing && s.net == pin.net &&
          (!longest || std::max(s.box.width(), s.box.height()) > std::max(longest->width(), longest->height())))
        longest = &s.box;
    if (!longest)
      error("RLZ", 30, pin.src.at() + "pin " + pin.net + ": the routed net has no " + pin.layer +
                           " shape to carry the pin; route it with top=" + pin.layer + " or higher");
    std::vector<PlanShape> pins;
    for (const auto& s : p.shapes)
      if (s.layer == drawing && s.net == pin.net) pins.push_back({pin.layer + ".pin", s.box, pin.net});
    p.shapes.insert(p.shapes.end(), pins.begin(), pins.end());
    p.labels.push_back({pin.layer + ".text", pin.net, (longest->x0 + longest->x1) / 2, (longest->y0 + longest->y1) / 2});
  }

  // ---- declared loops, with the channel each must enclose
  for (const auto& loop : cell.loops) {
    if (loop.width != tg.t.edge_strap_width)
      error("RLZ", 31, loop.src.at() + "loop width " + um(loop.width) + " differs from the template's strap width " +
                           um(tg.t.edge_strap_width));
    const sticks::Strap* s = loop.kind == "ptap" ? tg.outer_p : tg.outer_n;
    if (loop.net != s->net)
      error("RLZ", 32, loop.src.at() + loop.kind + " loop on " + loop.net + " but the template ties it to " + s->net);
    for (const auto& dn : loop.around) {
      for (const auto& pd : p.devices) {
        if (pd.name != dn) continue;
        const Box& g = pd.expect.gates.front();
        p.loops.push_back({loop.kind + "." + dn, loop.kind, loop.net, loop.width, (g.x0 + g.x1) / 2,
                           (pd.expect.activ.y0 + pd.expect.activ.y1) / 2});
      }
    }
  }

  // ---- self-checks before KLayout draws anything: the grid, spacing between nets, minimum metal area
  for (const auto& s : p.shapes)
    if (s.box.x0 % kMfgGrid || s.box.y0 % kMfgGrid || s.box.x1 % kMfgGrid || s.box.y1 % kMfgGrid)
      error("RLZ", 33, cell.name + ": a " + s.layer + " shape is off the 5 nm grid");
  std::vector<PlanShape> metals;
  for (const auto& s : p.shapes)
    if (s.layer.rfind("Metal", 0) == 0 && s.layer.find(".drawing") != std::string::npos) metals.push_back(s);
  for (const auto& pd : p.devices)
    for (size_t k = 0; k < pd.expect.sd_metal.size(); ++k) {
      const sticks::Device* d = cell.device(pd.name);
      metals.push_back({"Metal1.drawing", pd.expect.sd_metal[k], d->nets.at(k % 2 == 0 ? "s" : "d")});
    }
  for (size_t i = 0; i < metals.size(); ++i)
    for (size_t j = i + 1; j < metals.size(); ++j) {
      const auto &a = metals[i], &b = metals[j];
      if (a.layer != b.layer || a.net.empty() || b.net.empty() || a.net == b.net) continue;
      const bool m1 = a.layer == "Metal1.drawing";
      Coord sp = m1 ? r.um("M1_b") : r.um("Mn_b");
      if (dist2(a.box, b.box) < sp * sp)
        error("RLZ", 34, cell.name + ": " + a.layer + " of " + a.net + " and of " + b.net + " are closer than " + um(sp) +
                             " um near (" + um(a.box.x0) + ", " + um(a.box.y0) + ")");
    }
  std::map<std::string, bp::polygon_set_data<Coord>> merged;
  for (const auto& s : metals) {
    bp::rectangle_data<Coord> rect(s.box.x0, s.box.y0, s.box.x1, s.box.y1);
    merged[s.layer].insert(rect);
  }
  for (auto& kv : merged) {
    std::vector<bp::polygon_with_holes_data<Coord>> polys;
    kv.second.get(polys);
    double min_area = kv.first == "Metal1.drawing" ? r.value("M1_d") : r.value("Mn_d");
    for (const auto& poly : polys) {
      double area = static_cast<double>(bp::area(poly)) / 1e6;
      if (area + 1e-9 < min_area) {
        bp::rectangle_data<Coord> bb;
        bp::extents(bb, poly);
        error("RLZ", 35, cell.name + ": a " + kv.first + " piece at (" + um(bp::xl(bb)) + ", " + um(bp::yl(bb)) +
                             ") has area " + std::to_string(area) + " um2, below the kit minimum " + std::to_string(min_area));
      }
    }
  }
  return p;
}

}  // namespace neguard::realize
