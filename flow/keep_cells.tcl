# Keep the clock gate and delay chain

# The RTL instantiates these ten cells by hand. They and the chain nets are
# marked dont_touch so that no repair step resizes, buffers or removes them.
# The mark is stored in the database and holds for every later step.
set keep_instances {
  clock_gate
  delay_sdc_first delay_sdc_second delay_sdc_third
  delay_tia_first delay_tia_second delay_tia_third
  delay_bias_first delay_bias_second delay_bias_third
}
set keep_nets {
  pd_n
  delay_sdc_first_n delay_sdc_second_n clear_sdc_n
  delay_tia_first_n delay_tia_second_n clear_tia_n
  delay_bias_first_n delay_bias_second_n clear_bias_n
}

# Connect their supplies first
# global_connect skips a dont_touch cell (ODB-0383), and the later steps would
# leave these ten cells off VDD and VSS.
foreach name $keep_instances {
  if { [get_cells $name] == "" } {
    error "keep_cells: no instance $name in the netlist"
  }
  set pattern "^${name}\$"
  add_global_connection -net VDD -inst_pattern $pattern -pin_pattern {^VPWR$} -power
  add_global_connection -net VDD -inst_pattern $pattern -pin_pattern {^VPB$}
  add_global_connection -net VSS -inst_pattern $pattern -pin_pattern {^VGND$} -ground
  add_global_connection -net VSS -inst_pattern $pattern -pin_pattern {^VNB$}
}
global_connect

# Mark them
foreach name $keep_instances {
  set_dont_touch [get_cells $name]
}
foreach name $keep_nets {
  set net [get_nets $name]
  if { $net == "" } {
    error "keep_cells: no net $name in the netlist"
  }
  set_dont_touch $net
}
puts "keep_cells: [llength $keep_instances] cells and [llength $keep_nets] nets marked dont_touch"
