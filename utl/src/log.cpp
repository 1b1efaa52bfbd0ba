#include "neguard/log.hpp"

#include <cstdio>
#include <iomanip>

namespace neguard {

std::string format_id(const char* level, const std::string& tool, int id) {
  std::ostringstream os;
  os << "[" << level << " " << tool << "-" << std::setw(4) << std::setfill('0') << id << "]";
  return os.str();
}

void info(const std::string& tool, int id, const std::string& msg) {
  std::fprintf(stderr, "%s %s\n", format_id("INFO", tool, id).c_str(), msg.c_str());
}

void warn(const std::string& tool, int id, const std::string& msg) {
  std::fprintf(stderr, "%s %s\n", format_id("WARNING", tool, id).c_str(), msg.c_str());
}

void error(const std::string& tool, int id, const std::string& msg) {
  throw Error(tool, id, format_id("ERROR", tool, id) + " " + msg);
}

std::string where(const std::string& file, int line) { return file + ":" + std::to_string(line) + ": "; }

}  // namespace neguard
