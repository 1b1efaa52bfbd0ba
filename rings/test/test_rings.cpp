// Unit tests of ngrings on small synthetic layouts: each check's passing side and the case just past it.
#include <cstdio>
#include <fstream>
#include <ostream>
#include <sstream>

#include "neguard/check.hpp"
#include "neguard/log.hpp"
#include "neguard/rings.hpp"
#include "neguard/region.hpp"

namespace neguard {
// For CHECK_EQ messages on boxes.
std::ostream& operator<<(std::ostream& os, const Box& b) {
  return os << "(" << b.x0 << "," << b.y0 << ")-(" << b.x1 << "," << b.y1 << ")";
}
}  // namespace neguard

using namespace neguard;
using namespace neguard::rings;

namespace {

// A square loop of tie Activ: outer [x, x+size]^2, band width w, optionally with a cut [c0, c1] in x through
// the top band. pSD over it for a ptap; inside an NWell for an ntap. Metal1 over the bands, one Cont per band.
void add_loop(Layers& L, TapKind kind, Coord x, Coord y, Coord size, Coord w, const std::string& label,
              Coord cut0 = 0, Coord cut1 = 0) {
  Region r;
  r.add(Box(x, y, x + size, y + w));
  r.add(Box(x, y + size - w, x + size, y + size));
  r.add(Box(x, y, x + w, y + size));
  r.add(Box(x + size - w, y, x + size, y + size));
  if (cut1 > cut0) r = r - Region(std::vector<Box>{Box(cut0, y + size - w, cut1, y + size)});
  for (const auto& b : r.boxes()) L[Layer::Activ].push_back(b);
  if (kind == TapKind::ptap)
    for (const auto& b : r.boxes()) L[Layer::pSD].push_back(b.bloated(30));
  else L[Layer::NWell].push_back(Box(x - 620, y - 620, x + size + 620, y + size + 620));
  Coord m = w / 2;
  L[Layer::Metal1].push_back(Box(x + m - 80, y + m - 80, x + size - m + 80, y + m + 80));  // bottom strap
  L[Layer::Metal1].push_back(Box(x + m - 80, y + m - 80, x + m + 80, y + size - m + 80));  // left strap
  L[Layer::Cont].push_back(Box(x + size / 2 - 80, y + m - 80, x + size / 2 + 80, y + m + 80));
  L[Layer::Cont].push_back(Box(x + m - 80, y + size / 2 - 80, x + m + 80, y + size / 2 + 80));
  if (!label.empty()) L.labels.push_back({Layer::Metal1, label, x + size / 2, y + m});
}

Declarations decl1(TapKind kind, const std::string& net, Coord w, Coord px, Coord py, const std::string& cell = "t") {
  Declarations d;
  d.cell = cell;
  Loop lp;
  lp.name = "R1";
  lp.kind = kind;
  lp.net = net;
  lp.width = w;
  lp.px = px;
  lp.py = py;
  d.loops.push_back(lp);
  return d;
}

Options opts() {
  Options o;
  o.nw_b1 = 1800;
  return o;
}

int count(const Report& r, int id) {
  int n = 0;
  for (const auto& p : r.problems) n += p.id == id;
  return n;
}
std::string msg(const Report& r, int id) {
  for (const auto& p : r.problems)
    if (p.id == id) return p.message;
  return "";
}
bool has(const std::string& s, const std::string& sub) { return s.find(sub) != std::string::npos; }
void dump(const Report& r) {
  for (const auto& p : r.problems) std::fprintf(stderr, "  [RNG-%04d] %s\n", p.id, p.message.c_str());
}

Layers layers() {
  Layers L;
  L.top = "t";
  return L;
}

void test_region() {
  Region ring;
  ring.add(Box(0, 0, 1000, 100));
  ring.add(Box(0, 900, 1000, 1000));
  ring.add(Box(0, 0, 100, 1000));
  ring.add(Box(900, 0, 1000, 1000));
  auto comps = ring.components();
  CHECK_EQ(comps.size(), size_t(1));
  CHECK(hole_around(comps[0], 500, 500) != nullptr);
  CHECK(hole_around(comps[0], 50, 500) == nullptr);    // on the ring
  CHECK(hole_around(comps[0], 100, 500) == nullptr);   // on the hole's edge
  CHECK(hole_around(comps[0], 2000, 500) == nullptr);  // outside
  // Square-element morphology: a 100-wide band survives erosion by 49, not by 50.
  Region band(std::vector<Box>{Box(0, 0, 1000, 100)});
  CHECK(!band.eroded(49).empty());
  CHECK(band.eroded(50).empty());
  CHECK_EQ(band.eroded(49).bbox(), Box(49, 49, 951, 51));
  CHECK_EQ(band.opened(49).bbox(), Box(0, 0, 1000, 100));
  // Closing bridges a gap of 2r.
  Region two(std::vector<Box>{Box(0, 0, 100, 100), Box(140, 0, 300, 100)});
  CHECK_EQ(two.closed(20).components().size(), size_t(1));
  CHECK_EQ(two.closed(19).components().size(), size_t(2));
}

void test_closed_and_gap() {
  Layers L = layers();
  add_loop(L, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  Report ok = check(L, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts());
  dump(ok);
  CHECK(ok.ok());
  CHECK_EQ(ok.loops_checked, 1);

  // One track (0.42 um) cut through the top band: open, and the gap is reported where it was cut.
  Layers G = layers();
  add_loop(G, TapKind::ptap, 0, 0, 2000, 360, "VSS", 800, 1220);
  Report open = check(G, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts());
  CHECK_EQ(count(open, kLoopOpen), 1);
  CHECK(has(msg(open, kLoopOpen), "loop R1"));
  CHECK(has(msg(open, kLoopOpen), "gap at (0.8, 1.64)-(1.22, 2) (0.42 x 0.36 um)"));
  dump(open);

  // The declared point outside the loop, or a loop of the other kind: not enclosed.
  Report outside = check(L, decl1(TapKind::ptap, "VSS", 360, 3000, 1000), opts());
  CHECK_EQ(count(outside, kLoopOpen), 1);
  Report wrong_kind = check(L, decl1(TapKind::ntap, "VSS", 360, 1000, 1000), opts());
  CHECK_EQ(count(wrong_kind, kLoopOpen), 1);
  CHECK(has(msg(wrong_kind, kLoopOpen), "there is no ntap at all"));

  // An ntap loop in its NWell: closed; its well is the VDD domain.
  Layers N = layers();
  add_loop(N, TapKind::ntap, 0, 0, 2000, 360, "VDD");
  Report n = check(N, decl1(TapKind::ntap, "VDD", 360, 1000, 1000), opts());
  dump(n);
  CHECK(n.ok());
  CHECK_EQ(n.wells_checked, 1);
  // pSD over an N+ loop makes it P+ (and no longer an ntap).
  N[Layer::pSD].push_back(Box(700, 1500, 1300, 2100));
  Report n2 = check(N, decl1(TapKind::ntap, "VDD", 360, 1000, 1000), opts());
  CHECK_EQ(count(n2, kLoopOpen), 1);
}

void test_width() {
  Layers L = layers();
  add_loop(L, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  CHECK(check(L, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts()).ok());
  Report narrow = check(L, decl1(TapKind::ptap, "VSS", 365, 1000, 1000), opts());
  CHECK_EQ(count(narrow, kLoopNarrow), 1);
  CHECK(has(msg(narrow, kLoopNarrow), "narrowest 0.36 um"));
  CHECK_EQ(narrow.problems.size(), size_t(1));

  // A 5 nm notch along 0.42 um of the bottom band: 0.355 there.
  Layers M = layers();
  add_loop(M, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  Region a(M[Layer::Activ]);
  a = a - Region(std::vector<Box>{Box(800, 355, 1220, 360)});
  M[Layer::Activ] = a.boxes();
  Report notched = check(M, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts());
  dump(notched);
  CHECK_EQ(count(notched, kLoopNarrow), 1);
  CHECK(has(msg(notched, kLoopNarrow), "narrowest 0.355 um at (0.8, 0)-(1.22, 0.355)"));
  CHECK(check(M, decl1(TapKind::ptap, "VSS", 355, 1000, 1000), opts()).ok());

  // Far from the origin (a chip's corner, 2 mm out) the same holds: coordinates are 64-bit.
  Layers F = layers();
  const Coord far = 2000000000;
  add_loop(F, TapKind::ptap, far, far, 2000, 360, "VSS");
  CHECK(check(F, decl1(TapKind::ptap, "VSS", 360, far + 1000, far + 1000), opts()).ok());
  CHECK_EQ(count(check(F, decl1(TapKind::ptap, "VSS", 361, far + 1000, far + 1000), opts()), kLoopNarrow), 1);

  // Odd widths are exact too: 365 passes at 365, fails at 370.
  Layers O = layers();
  add_loop(O, TapKind::ptap, 0, 0, 2000, 365, "VSS");
  CHECK(check(O, decl1(TapKind::ptap, "VSS", 365, 1000, 1000), opts()).ok());
  CHECK_EQ(count(check(O, decl1(TapKind::ptap, "VSS", 366, 1000, 1000), opts()), kLoopNarrow), 1);
}

void test_tied() {
  Layers L = layers();
  add_loop(L, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  Layers nocont = L;
  nocont[Layer::Cont].clear();
  Report r1 = check(nocont, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts());
  CHECK_EQ(count(r1, kLoopNoCont), 1);
  CHECK_EQ(r1.problems.size(), size_t(1));

  Layers nolabel = L;
  nolabel.labels.clear();
  CHECK_EQ(count(check(nolabel, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts()), kLoopNoLabel), 1);

  Report wrong = check(L, decl1(TapKind::ptap, "VDD", 360, 1000, 1000), opts());
  CHECK_EQ(count(wrong, kLoopWrongNet), 1);
  CHECK(has(msg(wrong, kLoopWrongNet), "tied to VSS, not to VDD"));

  Layers shorted = L;
  shorted.labels.push_back({Layer::Metal1, "VDD", 180, 1000});  // on the left strap
  CHECK_EQ(count(check(shorted, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts()), kLoopShort), 1);

  // The label reached through Via1 and Metal2 counts; a label on Metal2 off the metal does not.
  Layers via = L;
  via.labels.clear();
  via[Layer::Via1].push_back(Box(900, 100, 1000, 200));
  via[Layer::Metal2].push_back(Box(850, 50, 1050, 3000));
  via.labels.push_back({Layer::Metal2, "VSS", 950, 2900});
  CHECK(check(via, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts()).ok());
  via.labels.back().x = 1200;
  CHECK_EQ(count(check(via, decl1(TapKind::ptap, "VSS", 360, 1000, 1000), opts()), kLoopNoLabel), 1);
}

void test_guarded() {
  Layers L = layers();
  add_loop(L, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  L[Layer::Activ].push_back(Box(700, 800, 1300, 1200));  // NMOS diffusion
  L[Layer::GatPoly].push_back(Box(950, 700, 1050, 1300));
  auto d = decl1(TapKind::ptap, "VSS", 360, 1000, 1000);
  Report ok = check(L, d, opts());
  dump(ok);
  CHECK(ok.ok());
  // A second NMOS outside the loop.
  L[Layer::Activ].push_back(Box(3000, 800, 3600, 1200));
  L[Layer::GatPoly].push_back(Box(3250, 700, 3350, 1300));
  Report out = check(L, d, opts());
  CHECK_EQ(count(out, kUnguarded), 1);
  CHECK(has(msg(out, kUnguarded), "NMOS channel at (3.25, 0.8)-(3.35, 1.2)"));
  Options no = opts();
  no.require_guarded = false;
  CHECK(check(L, d, no).ok());
  // A PMOS (in NWell) inside a ptap loop only: not guarded by its kind.
  Layers P = layers();
  add_loop(P, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  add_loop(P, TapKind::ntap, 5000, 0, 2000, 360, "VDD");
  P[Layer::NWell].push_back(Box(600, 600, 1400, 1400));  // a well inside the ptap loop, tied below
  P[Layer::Activ].push_back(Box(700, 800, 1300, 1200));
  P[Layer::pSD].push_back(Box(650, 750, 1350, 1250));
  P[Layer::GatPoly].push_back(Box(950, 700, 1050, 1300));
  P[Layer::Activ].push_back(Box(1400 - 200, 1300, 1400 - 50, 1380));  // N+ tie in that well
  P[Layer::Cont].push_back(Box(1230, 1310, 1290, 1370));
  P[Layer::Metal1].push_back(Box(1220, 1300, 1300, 1380));
  P.labels.push_back({Layer::Metal1, "VDD", 1250, 1340});
  Declarations d2 = decl1(TapKind::ptap, "VSS", 360, 1000, 1000);
  Report pr = check(P, d2, opts());
  dump(pr);
  CHECK_EQ(count(pr, kUnguarded), 1);
  CHECK_EQ(pr.problems.size(), size_t(1));
  CHECK(has(msg(pr, kUnguarded), "PMOS channel"));
}

// Two NWells, each with an N+ tie (Activ + Cont + Metal1 + label), the second at (dx, dy) from the first's corner.
Layers two_wells(const std::string& net1, const std::string& net2, Coord dx, Coord dy) {
  Layers L = layers();
  auto well = [&](Coord x, Coord y, const std::string& net) {
    L[Layer::NWell].push_back(Box(x, y, x + 2000, y + 2000));
    L[Layer::Activ].push_back(Box(x + 700, y + 700, x + 1300, y + 1300));
    L[Layer::Cont].push_back(Box(x + 920, y + 920, x + 1080, y + 1080));
    L[Layer::Metal1].push_back(Box(x + 900, y + 900, x + 1100, y + 1100));
    if (!net.empty()) L.labels.push_back({Layer::Metal1, net, x + 1000, y + 1000});
  };
  well(0, 0, net1);
  well(2000 + dx, dy, net2);
  return L;
}

void test_wells() {
  Declarations none;
  none.cell = "t";
  auto run = [&](const Layers& L) { return check(L, none, opts()); };
  Report close = run(two_wells("VDD", "VDD2", 1795, 0));
  CHECK_EQ(count(close, kWellSpacing), 1);
  CHECK(has(msg(close, kWellSpacing), "1.795 um apart, under NW.b1 = 1.8 um"));
  CHECK(has(msg(close, kWellSpacing), "between (2, 0) and (3.795, 0)"));
  CHECK(run(two_wells("VDD", "VDD2", 1800, 0)).ok());
  CHECK(run(two_wells("VDD", "VDD", 1000, 0)).ok());  // same net: NW.b (DRC) applies, not NW.b1
  // Euclidean: diagonal 1.270/1.270 is 1.796 um (fails), 1.275/1.275 is 1.803 um (passes).
  CHECK_EQ(count(run(two_wells("VDD", "VDD2", 1270, 2000 + 1270)), kWellSpacing), 1);
  CHECK(run(two_wells("VDD", "VDD2", 1275, 2000 + 1275)).ok());
  // Untied wells, and a well tied to two nets.
  Report untied = run(two_wells("VDD", "", 5000, 0));
  CHECK_EQ(count(untied, kWellUntied), 1);
  CHECK(has(msg(untied, kWellUntied), "reach Metal1 that carries no net label"));
  Layers nocont = two_wells("VDD", "VDD", 5000, 0);
  nocont[Layer::Cont].pop_back();
  CHECK(has(msg(run(nocont), kWellUntied), "carry no Cont"));
  Layers notie = two_wells("VDD", "VDD", 5000, 0);
  notie[Layer::Activ].pop_back();
  CHECK(has(msg(run(notie), kWellUntied), "has no N+ tie"));
  Layers untied_close = two_wells("VDD", "", 1000, 0);  // an untied well is a domain of its own
  CHECK_EQ(count(run(untied_close), kWellSpacing), 1);
  Layers shorted = two_wells("VDD", "VDD2", 5000, 0);
  shorted.labels.push_back({Layer::Metal1, "VDD2", 1000, 1000});
  CHECK_EQ(count(run(shorted), kWellShort), 1);
  // nBuLay under both wells makes them one well: one domain, no spacing rule between them, the tie of one
  // serves both.
  Layers iso = two_wells("VDD", "", 1000, 0);
  iso[Layer::nBuLay].push_back(Box(500, 500, 4500, 1500));
  Report ri = run(iso);
  dump(ri);
  CHECK(ri.ok());
  CHECK_EQ(ri.wells_checked, 1);
}

void test_cell_mismatch() {
  Layers L = layers();
  add_loop(L, TapKind::ptap, 0, 0, 2000, 360, "VSS");
  Report r = check(L, decl1(TapKind::ptap, "VSS", 360, 1000, 1000, "other"), opts());
  CHECK_EQ(count(r, kDeclCellMismatch), 1);
  CHECK_EQ(r.problems.size(), size_t(1));
}

// Readers: every error names file:line.
std::string read_error_layers(const std::string& text) {
  std::istringstream in(text);
  try {
    read_layers(in, "x.layers");
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}
std::string read_error_decl(const std::string& text) {
  std::istringstream in(text);
  try {
    read_declarations(in, "x.rings");
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

const char* kLayerLines =
    "layer Activ 1/0\nlayer pSD 14/0\nlayer NWell 31/0\nlayer nBuLay 32/0\nlayer GatPoly 5/0\n"
    "layer ThickGateOx 44/0\nlayer Cont 6/0\nlayer Metal1 8/0\nlayer Via1 19/0\nlayer Metal2 10/0\n";

void test_readers() {
  std::string head = std::string("# ngrings layers v1\ntop t\ndbu 0.001\n") + kLayerLines;
  {
    std::istringstream in(head + "box Activ 0 0 100 200\npoly Metal1 6 0 0 300 0 300 100 100 100 100 300 0 300\n"
                                 "text Metal1 VDD 50 50\nend 3\n");
    Layers L = read_layers(in, "x.layers");
    CHECK_EQ(L.top, std::string("t"));
    CHECK_EQ(L[Layer::Activ].size(), size_t(1));
    CHECK_EQ(L[Layer::Metal1].size(), size_t(2));  // the L-shape as two rectangles
    CHECK_EQ(L.labels.size(), size_t(1));
  }
  CHECK(has(read_error_layers("# ngrings layers v2\n"), "x.layers:1: expected the header"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 100\nend 1\n"), "x.layers:14: 'box' takes 5 fields"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 1.5 100\nend 1\n"), "x.layers:14: coordinate '1.5'"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 0 100\nend 1\n"), "empty or inverted"));
  CHECK(has(read_error_layers(head + "box Metal9 0 0 10 100\nend 1\n"), "x.layers:14: unknown layer 'Metal9'"));
  CHECK(has(read_error_layers(head + "poly Activ 4 0 0 100 50 100 100 0 100\nend 1\n"), "non-Manhattan"));
  CHECK(has(read_error_layers(head + "text Activ A 0 0\nend 1\n"), "labels are read on Metal1 and Metal2 only"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 10 100\n"), "truncated"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 10 100\nend 2\n"), "'end' says 2 records, the file holds 1"));
  CHECK(has(read_error_layers(head + "circle Activ 0 0 10\nend 0\n"), "x.layers:14: unknown record 'circle'"));
  CHECK(has(read_error_layers("# ngrings layers v1\ntop t\ndbu 0.001\nlayer Activ 1/0\nend 0\n"),
            "layer pSD is missing"));
  CHECK(has(read_error_layers("# ngrings layers v1\ntop t\ndbu 0.01\n"), "x.layers:3: dbu 0.01 is not supported"));
  CHECK(has(read_error_layers(""), "empty file"));
  CHECK(has(read_error_layers(head + "box Activ 0 0 10 2147483648\nend 1\n"), "out of range"));

  const std::string dh = "# ngrings declarations v1, units nm\ncell c\n";
  {
    std::istringstream in(dh + "# a comment\nloop MN1.ring kind=ptap net=VSS width=360 encloses=1190,-910\n");
    Declarations d = read_declarations(in, "x.rings");
    CHECK_EQ(d.cell, std::string("c"));
    CHECK_EQ(d.loops.size(), size_t(1));
    CHECK_EQ(d.loops[0].py, Coord(-910));
    CHECK_EQ(d.loops[0].where, std::string("x.rings:4: "));
  }
  CHECK(has(read_error_decl("cell c\n"), "x.rings:1: expected the header"));
  CHECK(has(read_error_decl("# ngrings declarations v1, units nm\nloop A kind=ptap net=VSS width=1 encloses=0,0\n"),
            "x.rings:2: 'loop' before the 'cell' line"));
  CHECK(has(read_error_decl(dh + "loop A kind=xtap net=VSS width=360 encloses=0,0\n"),
            "x.rings:3: kind 'xtap' is neither ptap nor ntap"));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS encloses=0,0\n"), "x.rings:3: loop 'A' has no width="));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS width=0.36 encloses=0,0\n"), "x.rings:3: width '0.36'"));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS width=-5 encloses=0,0\n"), "must be positive"));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS width=360 encloses=0\n"), "is not x,y"));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS width=360 encloses=0,0 colour=red\n"),
            "unknown key 'colour'"));
  CHECK(has(read_error_decl(dh + "loop A kind=ptap net=VSS width=360 encloses=0,0\n"
                                 "loop A kind=ptap net=VSS width=360 encloses=0,0\n"),
            "x.rings:4: loop 'A' declared twice"));
  CHECK(has(read_error_decl(dh + "ring A\n"), "x.rings:3: unknown record 'ring'"));
  CHECK(has(read_error_decl("# ngrings declarations v1, units nm\n"), "no 'cell' line"));

  // NW.b1 from the kit's rule values file (here a small stand-in with the same key).
  const char* path = "test_rings_rules.json";
  {
    std::ofstream(path) << "{\"drc_rules\": {\"NW_b\": 0.62, \"NW_b1\": 1.8}}";
  }
  CHECK_EQ(read_nw_b1(path), Coord(1800));
  {
    std::ofstream(path) << "{\"drc_rules\": {\"NW_b\": 0.62}}";
  }
  CHECK_THROWS(read_nw_b1(path));
  {
    std::ofstream(path) << "{\"drc_rules\": ";
  }
  CHECK_THROWS(read_nw_b1(path));
  std::remove(path);
  CHECK_THROWS(read_nw_b1("no-such-file.json"));
}

}  // namespace

int main() {
  test_region();
  test_closed_and_gap();
  test_width();
  test_tied();
  test_guarded();
  test_wells();
  test_cell_mismatch();
  test_readers();
  return check_summary("rings");
}
