# The block is timed against a virtual clock (no clock net, no register): there is no tree to build.
# clock_tree_synthesis would stop on a design without clock nets, so it is replaced by a report.
proc clock_tree_synthesis { args } {
  puts "neguard: clock_tree_synthesis skipped (virtual clock, no clock net)"
}
