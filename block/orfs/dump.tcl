# Lists what the routed block holds (run by block/flow.py): every instance with its master, the master's
# library and type, and each pin's net; every block port. Read by flow.py's netlist check.
read_db $::env(NG_ODB)
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set conns {}
  foreach it [$inst getITerms] {
    set net [$it getNet]
    set nn [expr { $net eq "NULL" ? "-" : [$net getName] }]
    lappend conns "[[$it getMTerm] getName]=$nn"
  }
  puts "NG inst [$inst getName] [$m getName] [[$m getLib] getName] [$m getType] [join $conns ,]"
}
foreach bt [$block getBTerms] {
  puts "NG port [$bt getName] [[$bt getNet] getName] [$bt getIoType]"
}
