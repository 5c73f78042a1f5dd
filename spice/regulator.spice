* TIA supply regulator
.subckt regulator avdd vss en vcm ibp vreg reg_in reg_fb

* make en_n
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* headers
xhdr_pass src_pass en_n avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 150 uA at ff through about 15 mV
xhdr_amp src_amp en_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA amplifier branch

* bias from the 5 uA source
xbias ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit as in bias
xpull_bias ibp en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror gate at vss in power-down
xtail tail ibp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail

* compare the divided rail with vcm
* reg_in is the divided rail. It leaves as a port beside the divider tap reg_fb, which the level
* above ties to it, so that a testbench can break the loop.
xin_fb mirror reg_in tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ weak inversion at 2.5 uA, 0.9 V inputs leave the tail 0.3 V
xin_ref gate vcm tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ twin of xin_fb
xload_d mirror mirror src_amp src_amp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xload_o gate mirror src_amp src_amp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, drives the pass gate

* pass device
* The lvt pass device keeps its gate near 1 V at ss, -20 C, where a standard device would need
* the amplifier to pull below its tail. Its header cuts the leakage in power-down.
xpass vreg gate src_pass src_pass sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion up to 150 uA
xpull_gate gate en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the pass gate at avdd in power-down
xpull_rail vreg en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the rail in power-down

* compensate
xcm gate vreg sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ Miller, 4 pF, crossover well under the rail pole
xcd vreg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF decoupling for the stage currents

* divide the rail, 7 over 12 of it sits at vcm
* vreg = vcm * 12 / 7 = 1.54 V leaves the pass device and header 0.16 V at 1.7 V.
xrt0 vreg rt1 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrt1 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrt2 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrt3 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrt4 rt4 reg_fb vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb0 reg_fb rb1 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb4 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb5 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xrb6 rb6 div_bottom vss sky130_fd_pr__res_high_po_0p35 l=98.6 $ 100 kohm unit
xdiv_sw div_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the divider in power-down, 1.3 uA through a few mV

* add estimated wire loads
cw_rail vreg vss 100f $ estimated wire, rail to tia_core and gain_ctrl
cw_gate gate vss 20f $ estimated wire
cw_fb reg_fb vss 10f $ estimated wire
.ends regulator
