// Typed access to a statement's key=value pairs with file:line errors.
#pragma once
#include <set>
#include <stdexcept>
#include <string>

#include "neguard/log.hpp"
#include "neguard/sticks.hpp"

namespace neguard::sticks {

class Fields {
 public:
  Fields(const Statement& st, std::set<std::string> allowed) : st_(st) {
    for (const auto& k : st.kv_order)
      if (!allowed.count(k)) {
        std::string list;
        for (const auto& a : allowed) list += (list.empty() ? "" : ", ") + a;
        error("STK", 10, st.src.at() + st.keyword + ": unknown key '" + k + "' (allowed: " + list + ")");
      }
  }
  bool has(const std::string& k) const { return st_.kv.count(k) != 0; }
  std::string str(const std::string& k) const {
    auto it = st_.kv.find(k);
    if (it == st_.kv.end()) error("STK", 11, st_.src.at() + st_.keyword + ": missing " + k + "=");
    return it->second;
  }
  std::string str(const std::string& k, const std::string& dflt) const { return has(k) ? str(k) : dflt; }
  // A length in um, within +-Limits::length (numbers too large for a double's exact range are reported the same).
  Coord length(const std::string& k) const {
    std::string v = str(k);
    Coord r = 0;
    bool huge = false;
    try {
      r = parse_um(v);
    } catch (const std::out_of_range&) {
      huge = true;
    } catch (const std::exception& e) {
      error("STK", 12, st_.src.at() + st_.keyword + ": " + k + "=" + v + ": " + e.what() + " (um expected)");
    }
    if (huge || r > Limits::length || r < -Limits::length)
      error("STK", 17, st_.src.at() + st_.keyword + ": " + k + "=" + v + " is out of range: lengths are within +-" +
                           um(Limits::length) + " um");
    return r;
  }
  Coord length(const std::string& k, Coord dflt) const { return has(k) ? length(k) : dflt; }
  // A whole number within +-Limits::integer (each key then has its own limit); never wraps or throws past here.
  int integer(const std::string& k) const {
    std::string v = str(k);
    long long r = 0;
    bool huge = false;
    try {
      size_t used = 0;
      r = std::stoll(v, &used);
      if (used != v.size()) throw std::invalid_argument(v);
    } catch (const std::out_of_range&) {
      huge = true;
    } catch (const std::exception&) {
      error("STK", 13, st_.src.at() + st_.keyword + ": " + k + "=" + v + " is not an integer");
    }
    if (huge || r > Limits::integer || r < -Limits::integer)
      error("STK", 18, st_.src.at() + st_.keyword + ": " + k + "=" + v + " is out of range: integers are within +-" +
                           std::to_string(Limits::integer));
    return static_cast<int>(r);
  }
  int integer(const std::string& k, int dflt) const { return has(k) ? integer(k) : dflt; }
  std::string one_of(const std::string& k, std::set<std::string> values) const {
    std::string v = str(k);
    if (!values.count(v)) {
      std::string list;
      for (const auto& a : values) list += (list.empty() ? "" : "|") + a;
      error("STK", 14, st_.src.at() + st_.keyword + ": " + k + "=" + v + " is not one of " + list);
    }
    return v;
  }
  const std::string& arg(size_t i, const char* what) const {
    if (i >= st_.args.size()) error("STK", 15, st_.src.at() + st_.keyword + ": missing " + what);
    return st_.args[i];
  }
  void max_args(size_t n) const {
    if (st_.args.size() > n)
      error("STK", 16, st_.src.at() + st_.keyword + ": unexpected word '" + st_.args[n] + "'");
  }

 private:
  const Statement& st_;
};

}  // namespace neguard::sticks
