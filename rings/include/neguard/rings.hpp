// ngrings: ring and well checks measured on the realised layout (tool prefix RNG).
//
// Input 1, the layer export written by rings/export_layers.py from the GDS (flattened, merged, Manhattan
// rectangles in nm, labels). Input 2, the declarations (one `loop` line per guard loop, written by the sticks
// pipeline, expanded through the hierarchy by rings/declarations.py). Formats: rings/README.md.
//
// The checks (each problem carries an RNG id, see rings/README.md):
//   closed   the tie region of the loop's kind has a component with a hole around the declared point
//   width    a morphological opening with the declared width keeps that enclosure
//   tied     the loop carries Cont, and the Metal1 behind those contacts carries the declared net's label
//   guarded  every MOS channel lies in the hole of a declared loop of its kind (NMOS: ptap, PMOS: ntap)
//   wells    each NWell (with the nBuLay it touches) is tied to exactly one labelled net, and wells of
//            different nets are at least NW.b1 apart (Euclidean)
#pragma once
#include <array>
#include <iosfwd>
#include <string>
#include <vector>

#include "neguard/geom.hpp"

namespace neguard::rings {

inline const char* kTool = "RNG";

// The layers the checks read, by the kit's names (rings/export_layers.py writes exactly these).
enum class Layer { Activ, pSD, NWell, nBuLay, GatPoly, ThickGateOx, Cont, Metal1, Via1, Metal2, kCount };
constexpr int kLayers = static_cast<int>(Layer::kCount);
const char* layer_name(Layer l);

struct Label {
  Layer layer;  // Metal1 or Metal2
  std::string text;
  Coord x = 0, y = 0;
};

// The flattened layout of one top cell, every layer as rectangles in nm.
struct Layers {
  std::string top;
  std::array<std::vector<Box>, kLayers> boxes;
  std::vector<Label> labels;
  std::vector<Box>& operator[](Layer l) { return boxes[static_cast<int>(l)]; }
  const std::vector<Box>& operator[](Layer l) const { return boxes[static_cast<int>(l)]; }
};

enum class TapKind { ptap, ntap };
const char* kind_name(TapKind k);

struct Loop {
  std::string name;
  TapKind kind = TapKind::ptap;
  std::string net;
  Coord width = 0;
  Coord px = 0, py = 0;  // a point the loop must enclose: the guarded device's channel
  std::string where;     // "file:line: " of the declaration, for messages
};

struct Declarations {
  std::string cell;
  std::vector<Loop> loops;
};

// Readers. Bad input throws neguard::Error naming file:line and what is wrong.
Layers read_layers(std::istream& in, const std::string& file);
Layers read_layers_file(const std::string& path);
Declarations read_declarations(std::istream& in, const std::string& file);
Declarations read_declarations_file(const std::string& path);
// NW.b1 in nm from the kit's rule values (sg13g2_tech_default.json, "drc_rules": {"NW_b1": 1.8}).
Coord read_nw_b1(const std::string& rules_json);

struct Options {
  Coord nw_b1 = 0;              // nm; must be set (read_nw_b1)
  bool require_guarded = true;  // every MOS channel inside a declared loop of its kind
};

struct Problem {
  int id;
  std::string message;
};

struct Report {
  std::vector<Problem> problems;  // each one fails the run
  std::vector<std::string> notes;  // what was measured on the passing side (printed as INFO)
  int loops_checked = 0;
  int wells_checked = 0;
  bool ok() const { return problems.empty(); }
};

// Problem ids (stable: tests and logs match on them).
enum Id : int {
  kLoopOpen = 101,        // no tie component of the kind has a hole around the point
  kLoopNarrow = 111,      // the opening with the declared width loses the enclosure
  kLoopNoCont = 121,      // the loop carries no Cont
  kLoopNoLabel = 122,     // its contacts reach Metal1 with no label
  kLoopWrongNet = 123,    // ... with labels, none of them the declared net
  kLoopShort = 124,       // ... with the declared net and another one
  kUnguarded = 131,       // a MOS channel not inside any declared loop of its kind
  kWellUntied = 141,      // an NWell with no N+ tie reaching a labelled net
  kWellShort = 143,       // an NWell whose ties reach several nets
  kWellSpacing = 144,     // wells of different nets closer than NW.b1
  kDeclCellMismatch = 151 // the declarations are for another cell than the export
};

Report check(const Layers& layers, const Declarations& decl, const Options& opt);

}  // namespace neguard::rings
