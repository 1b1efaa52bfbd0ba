// The last line of defence of a command line tool: runs its body and turns every exception into one numbered
// error message on stderr and exit code 1, never an abort. Bad input has messages of its own (neguard::Error);
// anything else reaching here is reported as such, naming the input it was working on.
#pragma once
#include <functional>
#include <string>

namespace neguard::realize {

// Returns body()'s exit code, or 1 after printing the error of any exception it throws. `input` names what
// the run works on; it is read when the exception arrives, so the caller may fill it in once known.
int catch_all(const std::string& input, const std::function<int()>& body);

}  // namespace neguard::realize
