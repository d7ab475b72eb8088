# Placed block report
# Reads the placed database of the flow, checks legality and the supply
# connections, writes a DEF and prints the slack estimate at the slow corner.
foreach name {PLACED_ODB PLACED_SDC SLOW_LIB SET_RC PLACED_DEF PLACED_VERILOG} {
  if {![info exists ::env($name)] || $::env($name) == ""} {
    puts "place report: $name is not set"
    exit 1
  }
}

read_db $::env(PLACED_ODB)
read_liberty $::env(SLOW_LIB)
read_sdc $::env(PLACED_SDC)
source $::env(SET_RC)
set block [ord::get_db_block]

# Legal placement
check_placement -verbose
puts "place report: check_placement passed"

# Supplies of every instance, after the flow's connection rules are applied
# to the buffers that placement added, as its final stage does
global_connect
set floating 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type == "POWER" || $type == "GROUND"} {
      set net [$iterm getNet]
      if {$net == "NULL" || ![$net isSpecial]} {
        puts "place report: [$inst getName] [[$iterm getMTerm] getName] is on no supply net"
        incr floating
      }
    }
  }
}
if {$floating > 0} {
  puts "place report: $floating supply pins unconnected"
  exit 1
}

# Slack estimate at slow
estimate_parasitics -placement
report_checks -path_delay max -fields {cap slew fanout} -digits 3
puts "place report: worst setup slack at slow [format %.3f [sta::worst_slack -max]] ns"

write_def $::env(PLACED_DEF)
write_verilog $::env(PLACED_VERILOG)
puts "place report: wrote $::env(PLACED_DEF) and $::env(PLACED_VERILOG)"
