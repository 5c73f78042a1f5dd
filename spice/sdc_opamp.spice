* SDC op-amp
.subckt sdc_opamp avdd vss en inp inn out ibp

* make en_n
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* header
xhdr src en_n avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 45 uA through about 20 mV, four fingers as drawn

* bias from the 5 uA source
xbias ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit, moderate inversion
xpull ibp en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror gate at vss in power-down
xtail tail ibp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA tail, Vdsat under 0.2 V

* input pair
xin_n stage1_d inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ 400 um2 of gate for 1/f noise, weak inversion
xin_p stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ twin of xin_n

* load mirror
xload_d stage1_d stage1_d src avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 5 uA, L 4 for 1/f noise, two fingers interdigitated with xload_o
xload_o stage1 stage1_d src avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ twin of xload_d

* output stage
xout_p out stage1 src avdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ W/L 14 at L 1 matches the load Vsg at 35 uA, gm for the second pole
xout_n out ibp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ 35 uA sink

* Miller compensation
xrz stage1 comp vss sky130_fd_pr__res_high_po_0p35 l=6 $ above 1/gm of xout_p, zero into the left half-plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, loop crossover near 2 MHz
.ends sdc_opamp
