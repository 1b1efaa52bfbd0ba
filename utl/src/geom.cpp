#include "neguard/geom.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace neguard {

Coord parse_um(const std::string& text) {
  if (text.empty()) throw std::invalid_argument("empty number");
  char* end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(v))
    throw std::invalid_argument("'" + text + "' is not a number");
  double dbu = v * kDbuPerUm;
  // Past 2^53 a double no longer holds every whole nm, and llround would overflow further out.
  if (std::fabs(dbu) > 9007199254740992.0) throw std::out_of_range("'" + text + "' is out of range");
  Coord r = static_cast<Coord>(std::llround(dbu));
  if (std::fabs(dbu - static_cast<double>(r)) > 1e-6)
    throw std::invalid_argument("'" + text + "' is finer than 1 nm");
  return r;
}

std::string um(Coord dbu) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.3f", static_cast<double>(dbu) / kDbuPerUm);
  std::string s(buf);
  while (!s.empty() && s.back() == '0') s.pop_back();
  if (!s.empty() && s.back() == '.') s.pop_back();
  return s;
}

}  // namespace neguard
