#include "neguard/geom.hpp"
#include "neguard/log.hpp"
#include "neguard/check.hpp"

using namespace neguard;

int main() {
  CHECK_EQ(parse_um("0.42"), 420);
  CHECK_EQ(parse_um("-0.18"), -180);
  CHECK_EQ(parse_um("6.72"), 6720);
  CHECK_THROWS(parse_um("0.0001"));
  CHECK_THROWS(parse_um("abc"));
  CHECK_THROWS(parse_um("1.2u"));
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
  return check_summary("utl");
}
