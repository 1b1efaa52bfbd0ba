// Unit tests of the sticks reader: good input parses, each kind of bad input names file:line and the fault.
#include <cstdio>
#include <fstream>
#include <string>

#include "neguard/check.hpp"
#include "neguard/log.hpp"
#include "neguard/sticks.hpp"

using namespace neguard;
using namespace neguard::sticks;

static std::string write(const std::string& name, const std::string& text) {
  std::string path = std::string(TEST_TMP) + "/" + name;
  std::ofstream(path) << text;
  return path;
}

// Runs f, expects an Error whose message holds `needle`.
template <typename F>
static void expect_error(F f, const std::string& needle) {
  try {
    f();
    ++check_failures();
    std::fprintf(stderr, "expected an error containing '%s'\n", needle.c_str());
  } catch (const Error& e) {
    if (std::string(e.what()).find(needle) == std::string::npos) {
      ++check_failures();
      std::fprintf(stderr, "error '%s' lacks '%s'\n", e.what(), needle.c_str());
    }
  }
}

static const char* kCell =
    "cell inv template=t sites=5\n"
    "pin A layer=Metal2\npin Y layer=Metal2\npin VDD layer=rail\npin VSS layer=rail\n"
    "device MN1 nmosHV w=0.60 l=0.60 d=Y g=A s=VSS col=4 align=d gate_col=3  # comment\n"
    "device MP1 pmosHV w=1.20 l=0.50 ng=1 d=Y g=A s=VDD col=4 align=d gate_col=3\n"
    "loop ptap net=VSS around=MN1 width=0.36\nloop ntap net=VDD around=MP1 width=0.36\n"
    "route order=VSS,VDD,A,Y\n";

int main() {
  // good cell
  Cell c = read_cell(write("good.sticks", kCell));
  CHECK_EQ(c.name, std::string("inv"));
  CHECK_EQ(c.sites, 5);
  CHECK_EQ(c.devices.size(), size_t(2));
  CHECK_EQ(c.devices[0].w, 600);
  CHECK_EQ(c.devices[1].l, 500);
  CHECK_EQ(c.devices[0].nets.at("g"), std::string("A"));
  CHECK_EQ(c.loops[1].kind, std::string("ntap"));
  CHECK_EQ(c.route_order.size(), size_t(4));

  std::string cell(kCell);
  auto replace = [&](const std::string& from, const std::string& to) {
    std::string s = cell;
    s.replace(s.find(from), from.size(), to);
    return s;
  };
  // bad inputs: each names file:line and what is wrong
  expect_error([&] { read_cell(write("b1.sticks", replace("w=0.60", "w=0.2"))); }, "b1.sticks:6: ");
  expect_error([&] { read_cell(write("b2.sticks", replace("w=0.60", "w=0.2"))); }, "below the nmosHV minimum 0.3");
  expect_error([&] { read_cell(write("b3.sticks", replace("l=0.60", "l=0.40"))); }, "L 0.4 um is below");
  expect_error([&] { read_cell(write("b4.sticks", replace("col=4 align=d gate_col=3  #", "col=4 align=x gate_col=3 #"))); },
               "align=x is not one of d|s");
  expect_error([&] { read_cell(write("b5.sticks", replace("w=0.60", "w=0.6u"))); }, "w=0.6u");
  expect_error([&] { read_cell(write("b6.sticks", replace("around=MN1", "around=MN9"))); }, "b6.sticks:8: loop: no device 'MN9'");
  expect_error([&] { read_cell(write("b7.sticks", replace("loop ptap net=VSS around=MN1 width=0.36\n", ""))); },
               "MN1 is in no declared ptap loop");
  expect_error([&] { read_cell(write("b8.sticks", replace("gate_col=3  #", "gate_col=3 foo=1 #"))); }, "unknown key 'foo'");
  expect_error([&] { read_cell(write("b9.sticks", replace("route order=VSS", "route order=VXX"))); }, "net 'VXX'");
  expect_error([&] { read_cell(write("b10.sticks", replace("pin A", "pin B"))); }, "pin B is on no device terminal");
  expect_error([&] { read_cell(write("b11.sticks", std::string("pin A layer=Metal2\n") + kCell)); }, "first statement");
  expect_error([&] { read_cell(TEST_TMP "/does_not_exist.sticks"); }, "cannot open");

  // template
  const char* kTmpl =
      "library lib\nsite s width=0.48 tracks=16 pitch=0.42\n"
      "rail VSS layer=Metal1 edge=bottom width=0.48\nrail VDD layer=Metal1 edge=top width=0.48\n"
      "strap ptap net=VSS role=outer y0=-0.18 y1=0.18\nstrap ptap net=VSS role=inner y0=2.10 y1=2.46\n"
      "strap ntap net=VDD role=inner y0=3.70 y1=4.06\nstrap ntap net=VDD role=outer y0=6.54 y1=6.90\n"
      "edge_strap width=0.36 metal_width=0.16\nstrap_metal inset=0.05\nstrap_cont pitch=0.48 offset=0.24\n";
  Template t = read_template(write("t.tmpl", kTmpl));
  CHECK_EQ(t.height(), 6720);
  CHECK_EQ(t.straps.size(), size_t(4));
  std::string tm(kTmpl);
  auto treplace = [&](const std::string& from, const std::string& to) {
    std::string s = tm;
    s.replace(s.find(from), from.size(), to);
    return s;
  };
  expect_error([&] { read_template(write("t1.tmpl", treplace("y0=6.54 y1=6.90", "y0=6.50 y1=6.86"))); },
               "centred on a row edge");
  expect_error([&] { read_template(write("t2.tmpl", treplace("y0=2.10 y1=2.46", "y0=2.10 y1=2.40"))); },
               "t2.tmpl:6: strap width 0.3 differs");
  expect_error([&] { read_template(write("t3.tmpl", treplace("role=inner y0=3.70", "role=outer y0=3.70"))); },
               "ntap needs exactly one outer and one inner");
  expect_error([&] { read_template(write("t4.tmpl", treplace("tracks=16", "tracks=x"))); }, "t4.tmpl:2: site: tracks=x");
  return check_summary("sticks");
}
