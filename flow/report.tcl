# turia_seq timing report, one corner

foreach name {TURIA_CORNER TURIA_LIB TURIA_ODB TURIA_SPEF TURIA_SDC} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "report: $name is not set"
    exit 1
  }
}
set corner $::env(TURIA_CORNER)
puts "report: corner $corner from $::env(TURIA_LIB)"

# Load the routed design
read_liberty $::env(TURIA_LIB)
read_db $::env(TURIA_ODB)
read_sdc $::env(TURIA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TURIA_SPEF)

# Check the clock gate and the delay chain
# Each cell must keep its master, its nets and its supplies from the netlist.
set block [ord::get_db_block]
set kept {
  clock_gate        sky130_fd_sc_hd__and2_1         {A clk B pd_n X gated_clk}
  delay_sdc_first   sky130_fd_sc_hd__dlymetal6s6s_1 {A pd_n X delay_sdc_first_n}
  delay_sdc_second  sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_sdc_first_n X delay_sdc_second_n}
  delay_sdc_third   sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_sdc_second_n X clear_sdc_n}
  delay_tia_first   sky130_fd_sc_hd__dlymetal6s6s_1 {A clear_sdc_n X delay_tia_first_n}
  delay_tia_second  sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_tia_first_n X delay_tia_second_n}
  delay_tia_third   sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_tia_second_n X clear_tia_n}
  delay_bias_first  sky130_fd_sc_hd__dlymetal6s6s_1 {A clear_tia_n X delay_bias_first_n}
  delay_bias_second sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_bias_first_n X delay_bias_second_n}
  delay_bias_third  sky130_fd_sc_hd__dlymetal6s6s_1 {A delay_bias_second_n X clear_bias_n}
}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
set faults 0
foreach {name master pins} $kept {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    puts "report: kept cell $name is missing"
    incr faults
    continue
  }
  if { [[$inst getMaster] getName] != $master } {
    puts "report: kept cell $name is [[$inst getMaster] getName], not $master"
    incr faults
  }
  foreach {pin net} [concat $pins $supplies] {
    set iterm [$inst findITerm $pin]
    set found "none"
    if { $iterm != "NULL" && [$iterm getNet] != "NULL" } {
      set found [[$iterm getNet] getName]
    }
    if { $found != $net } {
      puts "report: kept cell $name pin $pin is on $found, not $net"
      incr faults
    }
  }
}
if { $faults > 0 } {
  puts "report: $faults faults on the kept cells"
  exit 1
}
puts "report: clock gate and delay chain kept"

# Router violations stored in the database
set category [$block findMarkerCategory DRC]
if { $category == "NULL" } {
  puts "report: the database holds no DRC markers from the router"
  exit 1
}
puts "router markers [$category getMarkerCount]"

# Worst slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
