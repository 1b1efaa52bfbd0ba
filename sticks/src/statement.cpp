// Tokeniser shared by the template and cell readers.
#include <fstream>
#include <sstream>

#include "neguard/log.hpp"
#include "neguard/sticks.hpp"

namespace neguard::sticks {

std::string Source::at() const { return where(file, line); }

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
  std::ifstream f(path);
  if (!f) error("STK", 4, path + ": cannot open");
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_statements(ss.str(), path);
}

}  // namespace neguard::sticks
