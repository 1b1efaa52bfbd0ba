// Minimal unit-test checks for the C++ tests (run by ctest); no framework needed.
#pragma once
#include <cstdio>
#include <iostream>

namespace neguard {
inline int& check_failures() {
  static int n = 0;
  return n;
}
inline int check_summary(const char* suite) {
  if (check_failures()) std::fprintf(stderr, "%s: %d check(s) failed\n", suite, check_failures());
  else std::fprintf(stderr, "%s: all checks passed\n", suite);
  return check_failures() ? 1 : 0;
}
}  // namespace neguard

#define CHECK(cond)                                                             \
  do {                                                                          \
    if (!(cond)) {                                                              \
      ++neguard::check_failures();                                              \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK(" #cond ") failed\n"; \
    }                                                                           \
  } while (0)
#define CHECK_EQ(a, b)                                                                        \
  do {                                                                                        \
    auto va_ = (a);                                                                           \
    auto vb_ = (b);                                                                           \
    if (!(va_ == vb_)) {                                                                      \
      ++neguard::check_failures();                                                            \
      std::cerr << __FILE__ << ":" << __LINE__ << ": " #a " == " #b " failed: " << va_ << " vs " \
                << vb_ << "\n";                                                               \
    }                                                                                         \
  } while (0)
#define CHECK_THROWS(expr)                                                             \
  do {                                                                                 \
    bool thrown_ = false;                                                              \
    try {                                                                              \
      (void)(expr);                                                                    \
    } catch (...) {                                                                    \
      thrown_ = true;                                                                  \
    }                                                                                  \
    if (!thrown_) {                                                                    \
      ++neguard::check_failures();                                                     \
      std::cerr << __FILE__ << ":" << __LINE__ << ": " #expr " did not throw\n";        \
    }                                                                                  \
  } while (0)
