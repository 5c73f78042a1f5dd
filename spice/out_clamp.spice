* Output clamp
.subckt out_clamp avdd vss clamp outp_i outn_i vcm outp outn

* make clamp_n
xinv_p clamp_n clamp avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n clamp_n clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* break before make
* Each NOR waits for the other side's gates to settle through two inverters, so
* the series and shunt gates never conduct at the same time.
xnor_series_pa series_stack clamp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xnor_series_pb series_on shunt_late series_stack avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xnor_series_na series_on clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnor_series_nb series_on shunt_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xinv_series_p series_n series_on avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xinv_series_n series_n series_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xlate_series_p series_late series_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xlate_series_n series_late series_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

xnor_shunt_pa shunt_stack clamp_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xnor_shunt_pb shunt_on series_late shunt_stack avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xnor_shunt_na shunt_on clamp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnor_shunt_nb shunt_on series_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xinv_shunt_p shunt_n shunt_on avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xinv_shunt_n shunt_n shunt_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xlate_shunt_p shunt_late shunt_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xlate_shunt_n shunt_late shunt_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

* series gates
xseries_p_n outp_i series_on outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts up to about 1 V
xseries_p_p outp_i series_n outp avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt covers the top of the range at ss
xseries_n_n outn_i series_on outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xseries_p_n
xseries_n_p outn_i series_n outn avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ twin of xseries_p_p

* shunt gates
xshunt_p_n outp shunt_on vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds 2 pF at vcm
xshunt_p_p outp shunt_n vcm avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds 2 pF at vcm
xshunt_n_n outn shunt_on vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xshunt_p_n
xshunt_n_p outn shunt_n vcm avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xshunt_p_p
.ends out_clamp
