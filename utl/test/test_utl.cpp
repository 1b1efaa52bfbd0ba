#include <cmath>

#include "neguard/geom.hpp"
#include "neguard/log.hpp"
#include "neguard/check.hpp"
#include "neguard/spacing.hpp"

using namespace neguard;

int main() {
  CHECK_EQ(parse_um("0.42"), 420);
  CHECK_EQ(parse_um("-0.18"), -180);
  CHECK_EQ(parse_um("6.72"), 6720);
  CHECK_THROWS(parse_um("0.0001"));
  CHECK_THROWS(parse_um("abc"));
  CHECK_THROWS(parse_um("1.2u"));
  // Too large for a whole number of nm in a double: out_of_range (never an overflowed llround).
  for (const char* huge : {"1e300", "-1e300", "9007199254741"}) {
    bool out_of_range = false;
    try {
      parse_um(huge);
    } catch (const std::out_of_range&) {
      out_of_range = true;
    }
    CHECK(out_of_range);
  }
  CHECK_EQ(parse_um("9007199254740"), Coord(9007199254740000));
  CHECK_EQ(um(420), std::string("0.42"));
  CHECK_EQ(um(-180), std::string("-0.18"));
  CHECK_EQ(dist2(Box(0, 0, 10, 10), Box(13, 14, 20, 20)), 9 + 16);
  CHECK_EQ(dist2(Box(0, 0, 10, 10), Box(10, 0, 20, 10)), 0);
  CHECK_EQ(format_id("ERROR", "STK", 7), std::string("[ERROR STK-0007]"));
  try {
    error("STK", 12, "x");
    CHECK(false);
  } catch (const Error& e) {
    CHECK_EQ(e.id(), 12);
  }
  // Space or notch (narrow_gaps): each kind at the limit passes, 5 nm (one grid step) closer fails.
  for (Coord s : {Coord(180), Coord(210), Coord(310), Coord(620), Coord(860)}) {
    // two pieces facing each other
    CHECK(narrow_gaps(Region({Box(0, 0, 1000, 500), Box(1000 + s, 0, 2000, 500)}), s).empty());
    CHECK_EQ(narrow_gaps(Region({Box(0, 0, 1000, 500), Box(1000 + s - 5, 0, 2000, 500)}), s).size(), size_t(1));
    // a notch in one piece (a U: two arms joined below)
    CHECK(narrow_gaps(Region({Box(0, 0, 2000 + s, 300), Box(0, 0, 1000, 1000), Box(1000 + s, 0, 2000 + s, 1000)}), s).empty());
    auto notch = narrow_gaps(Region({Box(0, 0, 1995 + s, 300), Box(0, 0, 1000, 1000), Box(995 + s, 0, 1995 + s, 1000)}), s);
    CHECK_EQ(notch.size(), size_t(1));
    if (!notch.empty()) CHECK_EQ(notch[0].size, s - 5);
    // corner to corner (Euclidean): dx = dy = d, limit when d*sqrt(2) >= s
    Coord d_ok = static_cast<Coord>(std::ceil(s / std::sqrt(2.0) / 5)) * 5, d_bad = d_ok - 5;
    CHECK(narrow_gaps(Region({Box(0, 0, 1000, 1000), Box(1000 + d_ok, 1000 + d_ok, 2000, 2000)}), s).empty());
    CHECK_EQ(narrow_gaps(Region({Box(0, 0, 1000, 1000), Box(1000 + d_bad, 1000 + d_bad, 2000, 2000)}), s).size(), size_t(1));
  }
  // two pieces offset diagonally with overlapping-free projections: Chebyshev 165 nm but Euclidean 207 nm passes
  CHECK(narrow_gaps(Region({Box(0, 0, 690, 1410), Box(855, 1535, 1065, 1825)}), 180).empty());
  // the notch fill closes a gap below the space and leaves one at it alone
  CHECK_EQ(notch_fill(Region({Box(0, 0, 100, 100), Box(280, 0, 400, 100)}), 180).size(), size_t(0));
  auto fill = notch_fill(Region({Box(0, 0, 100, 100), Box(275, 0, 400, 100)}), 180);
  CHECK_EQ(fill.size(), size_t(1));
  if (!fill.empty()) CHECK(fill[0] == Box(100, 0, 275, 100));
  return check_summary("utl");
}
