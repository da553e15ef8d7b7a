# PRE_FLOORPLAN_TCL: the code path has 0.35 ns from FCLK to the port, about one flop's clock to Q at
# the slow corner, so each output port gets a flop of its own.
# 1. Yosys builds the register that resets to 1 (CODE[4]) from a reset flop between two inverters; the
#    one after Q would lie on the path. Use sg13g2_dfrbp_1 and drive that port from its Q_N instead.
# 2. A flop whose output drives a port and the search logic too gets a twin on the same D, clock and
#    reset, which takes over the logic's loads, so the port's flop drives the port alone.
set block [ord::get_db_block]
set db [ord::get_db]

proc port_net {net} { expr {$net ne "NULL" && [llength [$net getBTerms]] > 0} }

foreach flop [$block getInsts] {
  if {![string match sg13g2_dfrbpq_* [[$flop getMaster] getName]]} continue
  set qnet [[$flop findITerm Q] getNet]
  if {$qnet eq "NULL"} continue
  foreach load [$qnet getITerms] {
    set inv [$load getInst]
    if {![string match sg13g2_inv_* [[$inv getMaster] getName]]} continue
    set ynet [[$inv findITerm Y] getNet]
    if {![port_net $ynet]} continue
    set name [$flop getName]
    set nets {}
    foreach pin {CLK D RESET_B} { dict set nets $pin [[$flop findITerm $pin] getNet] }
    odb::dbInst_destroy $inv
    odb::dbInst_destroy $flop
    set new [odb::dbInst_create $block [$db findMaster sg13g2_dfrbp_1] $name]
    dict for {pin net} $nets { [$new findITerm $pin] connect $net }
    if {[llength [$qnet getITerms]]} { [$new findITerm Q] connect $qnet } else { odb::dbNet_destroy $qnet }
    [$new findITerm Q_N] connect $ynet
    puts "port_flops: $name drives [[lindex [$ynet getBTerms] 0] getName] from Q_N in place of an inverter"
    break
  }
}

foreach flop [$block getInsts] {
  set master [$flop getMaster]
  if {![string match sg13g2_dfrbp* [$master getName]]} continue
  foreach out {Q Q_N} {
    set term [$flop findITerm $out]
    if {$term eq "NULL"} continue
    set net [$term getNet]
    if {![port_net $net]} continue
    set loads {}
    foreach iterm [$net getITerms] { if {[$iterm isInputSignal]} { lappend loads $iterm } }
    if {![llength $loads]} continue
    set twin [odb::dbInst_create $block $master "[$flop getName]_logic"]
    foreach pin {CLK D RESET_B} { [$twin findITerm $pin] connect [[$flop findITerm $pin] getNet] }
    set inner [odb::dbNet_create $block "[$net getName]_logic"]
    [$twin findITerm $out] connect $inner
    foreach iterm $loads { $iterm disconnect; $iterm connect $inner }
    puts "port_flops: [$flop getName] drives [[lindex [$net getBTerms] 0] getName] alone; [llength $loads] loads moved to its twin"
  }
}
