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
xhdr_base src_base en_n avdd avdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.5 ad=7.975 as=7.975 pd=55.58 ps=55.58 $ 55 units
xhdr_bit0 src_bit0 hdr0_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit, under 1.125 because W 0.55 to 1 at this L takes a bin with Pscbe2 < 0 at ss
xhdr_bit1 src_bit1 hdr1_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.125 l=0.5 ad=0.3263 as=0.3263 pd=2.83 ps=2.83 $ 2.25 units
xhdr_bit2 src_bit2 hdr2_n avdd avdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 4.5 units
xhdr_bit3 src_bit3 hdr3_n avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 9 units, base plus bit3 is 64 units as on xhdr_sig

* hold the mirror gate at avdd in power-down
xpull ibn en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static pull-up

* mirror from the 5 uA sink
* Unit is W 2 L 4 at 0.625 uA, Vdsat 0.18 V at ss, which leaves 0.35 V of
* headroom under a 1.33 V follower source. The DAC LSB is 9/8 of a unit
* (0.703 uA), which keeps the output step under 3.5 mV at ff and still spans
* the systematic offset plus four sigma of mismatch at ff and coarse 0.
xmir_diode ibn ibn src_diode avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 5 uA reference, 8 units
xmir_sig sig_ls ibn src_sig avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12 $ 40 uA, code 8 current
xmir_base ref_ls ibn src_base avdd sky130_fd_pr__pfet_01v8_lvt w=110 l=4 nf=55 ad=31.9 as=31.9 pd=251.9 ps=251.9 $ 34.375 uA base, 55 units
xmir_bit0 ref_ls ibn src_bit0 avdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=4 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ LSB 0.703 uA, 1.2 to 1.6 mV of Vsg
xmir_bit1 ref_ls ibn src_bit1 avdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 nf=2 ad=1.305 as=1.305 pd=10.16 ps=10.16 $ 1.406 uA, fingers of the LSB
xmir_bit2 ref_ls ibn src_bit2 avdd sky130_fd_pr__pfet_01v8_lvt w=9 l=4 nf=4 ad=2.61 as=2.61 pd=20.32 ps=20.32 $ 2.813 uA, fingers of the LSB
xmir_bit3 ref_ls ibn src_bit3 avdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ 5.625 uA in 9 units, so that code 8 is 64 units as on xmir_sig

* followers, each in its own n-well on its source
xfol_sig drain_sig tia sig_ls sig_ls sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ Vsg 0.69 V at ss, gm 0.54 mS keeps the slope near 0.97 under the converter load
xfol_ref drain_ref vrep ref_ls ref_ls sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ twin of xfol_sig

* cut the follower drains in power-down
* tia and vrep fall to vss in power-down, so without these switches the
* followers would carry current from vcm through the converter resistors.
xsw_sig drain_sig en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV at 40 uA, long L for leakage
xsw_ref drain_ref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xsw_sig
.ends dcoc
