* TIA supply regulator
.subckt regulator avdd vss en vcm ibp vreg reg_in reg_fb

* make en_n
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* head the amplifier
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
* The pass device sits on avdd with no header, so at 1.7 V it keeps all 0.16 V above the rail.
* It is a standard device, wide enough that its Vdsat stays under 0.1 V with 200 uA at ff, 85 C,
* so it stays saturated at that drop. Its threshold holds the gate between 0.6 V (ss, -20 C, lit)
* and 1.06 V (ff, 1.9 V), where the mirror output keeps its gain, and at zero Vgs it leaks well
* under 1 nA, so power-down needs only the gate pull-up.
xpass vreg gate avdd avdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14 $ Vdsat under 0.1 V at 200 uA, 10 um fingers

* hold the rail at avdd in power-down
* tia_core and gain_ctrl make their enable complements on the rail. At avdd their headers are
* off and their power-down pull-downs on. An emptied rail would leave both floating.
xpull_gate gate en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the pass gate at avdd in power-down
xtie_rail vreg en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the rail to avdd in power-down

* compensate
xcm gate vreg sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ Miller, 4 pF, crossover well under the rail pole
xcd vreg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF decoupling for the stage currents

* divide the rail, 7 over 12 of it sits at vcm
* vreg = vcm * 12 / 7 = 1.54 V leaves the pass device 0.16 V at 1.7 V.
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
