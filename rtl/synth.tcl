# turia_seq synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/turia_seq.v
if {[info exists ::env(SEQ_NETLIST)]} {
    set output $::env(SEQ_NETLIST)
}

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/turia_seq.sv --top turia_seq

# Map flops and logic
synth -top turia_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Tie constants and check
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output
