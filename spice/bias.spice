* Bias current mirrors
.subckt bias avdd vss ibias en ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg

* make en_n
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* input switch and diode
xsw_in ndiode en ibias vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, because the body effect leaves about 0.15 V of overdrive at ss
xdiode_a ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 5 uA at about 0.2 V overdrive
xdiode_b ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit for the 10 uA input
xoff_n ndiode en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ grounds the mirror gate in power-down

* NMOS sinks
xsink_gc ibn_gc ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, half the input; no cascode, the pin sits at 0.6 V
xsink_dcoc ibn_dcoc ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, half the input
xsink_feed pdiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, feeds the PMOS diode

* PMOS diode behind its header
xhdr_diode psrc_diode en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header, about 10 mV at 5 uA
xpdiode pdiode pdiode psrc_diode avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 5 uA at about 0.25 V overdrive
xoff_p pdiode en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts the mirror gate to avdd in power-down

* PMOS sources
xhdr_gc psrc_gc en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header, matches the diode header drop
xsource_gc ibp_gc pdiode psrc_gc avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long L for output resistance

xhdr_opp psrc_opp en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header
xsource_opp ibp_opp pdiode psrc_opp avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

xhdr_opn psrc_opn en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header
xsource_opn ibp_opn pdiode psrc_opn avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

xhdr_reg psrc_reg en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header
xsource_reg ibp_reg pdiode psrc_reg avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, the regulator's tail

.ends bias
