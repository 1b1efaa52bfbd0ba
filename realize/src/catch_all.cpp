#include "neguard/catch_all.hpp"

#include <exception>
#include <iostream>
#include <new>

#include "neguard/log.hpp"

namespace neguard::realize {

// The handlers only stream literals and the given strings (nothing to allocate), so that they still work when
// memory has run out. `input` is read when an exception arrives (the caller may fill it in as it goes).
int catch_all(const std::string& input, const std::function<int()>& body) {
  const char* what_input = "ngcell";
  try {
    return body();
  } catch (const Error& e) {
    std::cerr << e.what() << "\n";
    return 1;
  } catch (const std::bad_alloc&) {
    std::cerr << "[ERROR RLZ-0062] " << (input.empty() ? what_input : input.c_str()) << ": out of memory\n";
  } catch (const std::exception& e) {
    std::cerr << "[ERROR RLZ-0063] " << (input.empty() ? what_input : input.c_str()) << ": unexpected error: "
              << e.what() << " (a defect of ngcell: bad input has a message of its own)\n";
  } catch (...) {
    std::cerr << "[ERROR RLZ-0064] " << (input.empty() ? what_input : input.c_str())
              << ": unexpected error of unknown type (a defect of ngcell: bad input has a message of its own)\n";
  }
  return 1;
}

}  // namespace neguard::realize
