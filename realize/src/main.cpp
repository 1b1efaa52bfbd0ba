// ngcell: the command line of the core.
//   ngcell template TEMPLATE.tmpl [--rules KIT.json] [-o OUT.json]
//   ngcell plan CELL.sticks --template TEMPLATE.tmpl [--rules KIT.json] -o PLAN.json [--rings OUT.rings]
// Without --rules the kit's rule values are read from $PDK_ROOT (an error starting with "nokit" without a kit).
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>

#include "neguard/log.hpp"
#include "neguard/realize.hpp"

using namespace neguard;

static void write_file(const std::string& path, const std::string& text) {
  std::ofstream f(path);
  if (!f) error("RLZ", 60, path + ": cannot write");
  f << text;
}

static int usage() {
  std::cerr << "usage: ngcell template TEMPLATE.tmpl [--rules KIT.json] [-o OUT.json]\n"
               "       ngcell plan CELL.sticks --template TEMPLATE.tmpl [--rules KIT.json] -o PLAN.json [--rings OUT]\n";
  return 2;
}

int main(int argc, char** argv) {
  if (argc < 3) return usage();
  std::string cmd = argv[1], input = argv[2];
  std::map<std::string, std::string> opt;
  for (int i = 3; i < argc; ++i) {
    std::string a = argv[i];
    if ((a == "--template" || a == "--rules" || a == "-o" || a == "--rings") && i + 1 < argc) opt[a] = argv[++i];
    else {
      std::cerr << "ngcell: unknown argument '" << a << "'\n";
      return usage();
    }
  }
  try {
    KitRules rules = KitRules::load(opt.count("--rules") ? opt["--rules"] : KitRules::default_path());
    if (cmd == "template") {
      auto tg = realize::derive_template(sticks::read_template(input), rules);
      std::string js = realize::template_json(tg);
      if (opt.count("-o")) write_file(opt["-o"], js);
      else std::cout << js;
      return 0;
    }
    if (cmd == "plan") {
      if (!opt.count("--template") || !opt.count("-o")) return usage();
      auto tg = realize::derive_template(sticks::read_template(opt["--template"]), rules);
      auto cell = sticks::read_cell(input);
      auto plan = realize::plan_cell(cell, tg, rules);
      write_file(opt["-o"], realize::plan_json(plan));
      if (opt.count("--rings")) write_file(opt["--rings"], realize::rings_text(plan));
      int vias = 0;
      for (const auto& r : plan.routes) vias += r.vias;
      info("RLZ", 61, cell.name + ": " + std::to_string(plan.devices.size()) + " devices, " +
                          std::to_string(plan.routes.size()) + " nets routed with " + std::to_string(vias) + " vias");
      return 0;
    }
    return usage();
  } catch (const Error& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
}
