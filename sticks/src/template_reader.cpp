// Reads the row template (template/<library>.tmpl).
#include <set>

#include "fields.hpp"

namespace neguard::sticks {

Template read_template(const std::string& path) {
  Template t;
  t.src = {path, 0};
  bool have_site = false, have_edge = false, have_metal = false, have_cont = false;
  for (const auto& st : read_statements(path)) {
    if (st.keyword == "library") {
      Fields f(st, {});
      t.library = f.arg(0, "library name");
      f.max_args(1);
    } else if (st.keyword == "site") {
      Fields f(st, {"width", "tracks", "pitch"});
      t.site_name = f.arg(0, "site name");
      f.max_args(1);
      t.site_width = f.length("width");
      t.tracks = f.integer("tracks");
      t.pitch = f.length("pitch");
      if (t.tracks <= 0 || t.pitch <= 0 || t.site_width <= 0)
        error("STK", 20, st.src.at() + "site: width, tracks and pitch must be positive");
      have_site = true;
    } else if (st.keyword == "rail") {
      Fields f(st, {"layer", "edge", "width"});
      Rail r{f.arg(0, "rail net"), f.str("layer"), f.one_of("edge", {"bottom", "top"}), f.length("width"), st.src};
      f.max_args(1);
      for (const auto& o : t.rails)
        if (o.edge == r.edge) error("STK", 21, st.src.at() + "rail: a second rail on the " + r.edge + " edge");
      t.rails.push_back(r);
    } else if (st.keyword == "strap") {
      Fields f(st, {"net", "role", "y0", "y1"});
      Strap s{f.arg(0, "strap kind (ptap|ntap)"), f.str("net"), f.one_of("role", {"outer", "inner"}),
              f.length("y0"), f.length("y1"), st.src};
      f.max_args(1);
      if (s.kind != "ptap" && s.kind != "ntap")
        error("STK", 22, st.src.at() + "strap: kind '" + s.kind + "' is not ptap or ntap");
      if (s.y1 <= s.y0) error("STK", 23, st.src.at() + "strap: y1 must be above y0");
      t.straps.push_back(s);
    } else if (st.keyword == "edge_strap") {
      Fields f(st, {"width", "metal_width"});
      f.max_args(0);
      t.edge_strap_width = f.length("width");
      t.edge_metal_width = f.length("metal_width");
      have_edge = true;
    } else if (st.keyword == "strap_metal") {
      Fields f(st, {"inset"});
      f.max_args(0);
      t.strap_metal_inset = f.length("inset");
      have_metal = true;
    } else if (st.keyword == "strap_cont") {
      Fields f(st, {"pitch", "offset"});
      f.max_args(0);
      t.cont_pitch_x = f.length("pitch");
      t.cont_offset_x = f.length("offset");
      have_cont = true;
    } else {
      error("STK", 24, st.src.at() + "unknown template statement '" + st.keyword + "'");
    }
  }
  auto need = [&](bool ok, const char* what) {
    if (!ok) error("STK", 25, path + ": the template has no '" + what + "' statement");
  };
  need(!t.library.empty(), "library");
  need(have_site, "site");
  need(have_edge, "edge_strap");
  need(have_metal, "strap_metal");
  need(have_cont, "strap_cont");
  if (t.rails.size() != 2) error("STK", 26, path + ": the template needs one rail on each row edge");
  // Each kind needs one outer and one inner strap: with the two edge sides they close the loop.
  for (const char* kind : {"ptap", "ntap"}) {
    int outer = 0, inner = 0;
    for (const auto& s : t.straps)
      if (s.kind == kind) (s.role == "outer" ? outer : inner)++;
    if (outer != 1 || inner != 1)
      error("STK", 27, path + ": " + kind + " needs exactly one outer and one inner strap");
  }
  for (const auto& s : t.straps) {
    if (s.y1 - s.y0 != t.edge_strap_width)
      error("STK", 28, s.src.at() + "strap width " + um(s.y1 - s.y0) + " differs from edge_strap width " +
                           um(t.edge_strap_width) + ": a loop has one width");
    if (s.role == "outer") {
      Coord edge = s.y0 + s.y1;  // twice the centre
      if (edge != 0 && edge != 2 * t.height())
        error("STK", 29, s.src.at() + "an outer strap must be centred on a row edge (y=0 or y=" +
                             um(t.height()) + ") so that flipped rows share it");
    }
  }
  return t;
}

}  // namespace neguard::sticks
