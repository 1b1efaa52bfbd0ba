// Tokeniser shared by the template and cell readers.
#include <filesystem>
#include <fstream>
#include <sstream>

#include "neguard/log.hpp"
#include "neguard/sticks.hpp"

namespace neguard::sticks {

std::string Source::at() const { return line > 0 ? where(file, line) : file + ": "; }

std::vector<Statement> parse_statements(const std::string& text, const std::string& file) {
  std::vector<Statement> out;
  std::istringstream in(text);
  std::string raw;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    std::istringstream words(raw);
    std::string word;
    Statement st;
    st.src = {file, line};
    while (words >> word) {
      if (st.keyword.empty()) {
        st.keyword = word;
        continue;
      }
      auto eq = word.find('=');
      if (eq == std::string::npos) {
        if (!st.kv.empty())
          error("STK", 1, st.src.at() + "'" + word + "' follows key=value pairs; positional words come first");
        st.args.push_back(word);
        continue;
      }
      std::string key = word.substr(0, eq), value = word.substr(eq + 1);
      if (key.empty() || value.empty()) error("STK", 2, st.src.at() + "'" + word + "' is not key=value");
      if (st.kv.count(key)) error("STK", 3, st.src.at() + "key '" + key + "' given twice");
      st.kv[key] = value;
      st.kv_order.push_back(key);
    }
    if (!st.keyword.empty()) out.push_back(std::move(st));
  }
  return out;
}

std::vector<Statement> read_statements(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) error("STK", 4, path + ": cannot open");
  std::error_code ec;
  if (std::filesystem::is_directory(path, ec)) error("STK", 6, path + ": is a folder, not a file");
  // Read at most the limit (and one chunk more to know it was passed): a device such as /dev/zero, or a wrong
  // file, must not make the reader grow without bound.
  std::string text;
  char buf[16384];
  while (f.read(buf, sizeof buf) || f.gcount() > 0) {
    text.append(buf, static_cast<size_t>(f.gcount()));
    if (static_cast<long>(text.size()) > Limits::file_bytes)
      error("STK", 5, path + ": larger than " + std::to_string(Limits::file_bytes / 1024) +
                          " KiB; a sticks or template file is a few KiB");
  }
  if (f.bad()) error("STK", 7, path + ": cannot read");
  return parse_statements(text, path);
}

}  // namespace neguard::sticks
