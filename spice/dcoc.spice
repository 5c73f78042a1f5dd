* DCOC level shifter
.subckt dcoc avdd vss en tia vrep dcoc0 dcoc1 dcoc2 dcoc3 sig_ls ref_ls ibn

* make en_n
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, long L for leakage

* gate each DAC bit with en
xnand0_pa hdr0_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand0_pb hdr0_n dcoc0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand0_na hdr0_n en nand0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand0_nb nand0 dcoc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

xnand1_pa hdr1_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand1_pb hdr1_n dcoc1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand1_na hdr1_n en nand1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand1_nb nand1 dcoc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

xnand2_pa hdr2_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand2_pb hdr2_n dcoc2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand2_na hdr2_n en nand2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand2_nb nand2 dcoc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

xnand3_pa hdr3_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand3_pb hdr3_n dcoc3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand3_na hdr3_n en nand3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnand3_nb nand3 dcoc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

* headers
* Header widths follow the branch current (0.5 um per 0.625 uA unit), so every
* mirror source sits at the same drop below avdd.
xhdr_diode src_diode en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units
xhdr_sig src_sig en_n avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 64 units, 14 mV at ss
xhdr_base src_base en_n avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 40 units
xhdr_bit0 src_bit0 hdr0_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 3 units
xhdr_bit1 src_bit1 hdr1_n avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 units
xhdr_bit2 src_bit2 hdr2_n avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 12 units
xhdr_bit3 src_bit3 hdr3_n avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 24 units

* hold the mirror gate at avdd in power-down
xpull ibn en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pull-up

* mirror from the 5 uA sink
* Unit is W 2 L 4 at 0.625 uA, Vdsat 0.18 V at ss, which leaves 0.35 V of
* headroom under a 1.33 V follower source.
xmir_diode ibn ibn src_diode avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 5 uA reference, 8 units
xmir_sig sig_ls ibn src_sig avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12 $ 40 uA, code 8 current
xmir_base ref_ls ibn src_base avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2 $ 25 uA base
xmir_bit0 ref_ls ibn src_bit0 avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ LSB 1.875 uA, 3 to 5 mV of Vsg
xmir_bit1 ref_ls ibn src_bit1 avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ 3.75 uA
xmir_bit2 ref_ls ibn src_bit2 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96 $ 7.5 uA
xmir_bit3 ref_ls ibn src_bit3 avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92 $ 15 uA

* followers, each in its own n-well on its source
xfol_sig drain_sig tia sig_ls sig_ls sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ Vsg 0.69 V at ss, gm 0.54 mS keeps the slope near 0.97 under the converter load
xfol_ref drain_ref vrep ref_ls ref_ls sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ twin of xfol_sig

* cut the follower drains in power-down
* tia and vrep fall to vss in power-down, so without these switches the
* followers would carry current from vcm through the converter resistors.
xsw_sig drain_sig en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV at 40 uA, long L for leakage
xsw_ref drain_ref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xsw_sig

* wire load
cwire_sig sig_ls vss 30f
cwire_ref ref_ls vss 30f
cwire_bias ibn vss 50f
.ends dcoc
