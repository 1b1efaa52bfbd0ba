// Logger with numbered message ids, in the manner of OpenROAD's utl::Logger:
// every message a tool prints carries "[LEVEL TOOL-NNNN]" so logs can be searched and tests can match ids.
#pragma once
#include <sstream>
#include <stdexcept>
#include <string>

namespace neguard {

// Thrown by error(); the message already holds the id and, where known, file:line.
class Error : public std::runtime_error {
 public:
  Error(std::string tool, int id, const std::string& what)
      : std::runtime_error(what), tool_(std::move(tool)), id_(id) {}
  const std::string& tool() const { return tool_; }
  int id() const { return id_; }

 private:
  std::string tool_;
  int id_;
};

std::string format_id(const char* level, const std::string& tool, int id);

// Informational and warning lines go to stderr so stdout stays clean for data.
void info(const std::string& tool, int id, const std::string& msg);
void warn(const std::string& tool, int id, const std::string& msg);
[[noreturn]] void error(const std::string& tool, int id, const std::string& msg);

// "file:line: " prefix for messages about an input file.
std::string where(const std::string& file, int line);

template <typename... Args>
std::string cat(Args&&... args) {
  std::ostringstream os;
  (os << ... << args);
  return os.str();
}

}  // namespace neguard
