// Pieces shared by the realize sources.
#pragma once
#include "neguard/realize.hpp"

namespace neguard::realize {

// Draws the template's rails, tap loops, pSD, NWell, ThickGateOx and boundary for a cell of width w.
void emit_template(Plan& plan, const TemplateGeom& tg, Coord w, const KitRules& rules);

// Kit PCell constants as measured on SG13_dev nmosHV/pmosHV (verified against the kit on every build).
struct PcellConst {
  static constexpr Coord sd_width = 160;     // Metal1 over a source/drain column
  static constexpr Coord sd_edge = 70;       // Activ edge to that Metal1 (= Cnt.c)
  static constexpr Coord gate_to_activ = 340;  // Activ edge to the first gate
  static constexpr Coord sd_len = 380;       // gate to next gate, less L
  static constexpr Coord endcap = 180;       // GatPoly beyond Activ (= Gat.c)
  static constexpr Coord psd_x = 180, psd_y = 400;  // pmosHV pSD beyond its Activ
  static constexpr Coord nwell = 620;        // pmosHV NWell (and its ThickGateOx) beyond its Activ
  static constexpr Coord tgo_x = 270, tgo_y = 520;  // nmosHV ThickGateOx beyond its Activ (end cap + 0.34)
};

}  // namespace neguard::realize
