* Three-stage inverter TIA core
.subckt tia_core avdd vss en iin tia vrep vg vload fb cf_narrow

* make the enable complement
xinv_p en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives header and clamp gates
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage

* amplify in stage 1
xhd1 rail_stage1 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ header, 22 mV drop at 22 uA
xp1 n1 iin rail_stage1 rail_stage1 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.425 as=0.425 pd=4.7 ps=4.7 $ five 0.5 um fingers set 22 uA
xn1 n1 iin vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=20 ad=35.84 as=39.68 pd=261.6 ps=287.8 $ weak inversion puts the trip near 0.54 V, area for flicker

* load stage 1 with a diode
* The diode load holds the first-stage gain near one, so 1.6 pF across stage 3 is enough for
* a crossover near 1 MHz. It sits at its own trip point and carries almost no DC current.
xhdl1 rail_load1 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ header as stage 1
xpl1 n1 n1 rail_load1 rail_load1 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.425 as=0.425 pd=4.7 ps=4.7 $ copy of stage 1
xnl1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=20 ad=35.84 as=39.68 pd=261.6 ps=287.8 $ copy of stage 1

* copy stage 1 for the replica
xhdr rail_replica en_n avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ header as stage 1
xpr vrep vrep rail_replica rail_replica sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.425 as=0.425 pd=4.7 ps=4.7 $ copy of stage 1
xnr vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=20 ad=35.84 as=39.68 pd=261.6 ps=287.8 $ copy of stage 1

* amplify in stage 2
* Stage 2 is a 1/20 copy of stage 1 made of the same fingers in series, so its trip point
* tracks n1 over the corners. On the regulated rail a 1/40 copy left the loop too slow at ss
* to settle within the wake-up count, and its low gm still keeps Cc small.
xhd2 rail_stage2 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ header, 1 uA branch
xp20 p20 n1 rail_stage2 rail_stage2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 finger, one of four in series
xp21 p21 n1 p20 rail_stage2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 finger, one of four in series
xp22 p22 n1 p21 rail_stage2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 finger, one of four in series
xp23 n2 n1 p22 rail_stage2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 finger, one of four in series
xn20 q20 n1 vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=2 ad=3.136 as=6.496 pd=22.96 ps=45.96 $ one of two in series, width trimmed to the stage 1 trip
xn21 n2 n1 q20 vss sky130_fd_pr__nfet_01v8 w=22.4 l=2 nf=2 ad=3.136 as=6.496 pd=22.96 ps=45.96 $ one of two in series, width trimmed to the stage 1 trip

* drive tia from stage 3
xhd3 rail_stage3 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16 $ header, 20 mV drop at 55 uA
xp3 tia n2 rail_stage3 rail_stage3 sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 55 uA for the 1.5 kohm string load
xn3 tia n2 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=12 ad=26.88 as=31.68 pd=195.4 ps=228 $ 1 mS in weak inversion, L 0.5 keeps n2 light

* load the output with a diode
xhdl3 rail_load3 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ header as stage 3, scaled
xpl3 tia tia rail_load3 rail_load3 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of stage 3, sets the stage 3 gain
xnl3 tia tia vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.72 as=10.32 pd=49.12 ps=73.72 $ quarter of stage 3

* compensate the loop
xcc n2 tia sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ Cc 1.6 pF, dominant pole at n2
xcf tia fb sky130_fd_pr__cap_mim_m3_1 w=63.2 l=31.6 $ Cf 4 pF, 50 deg with 20 pF at iin at the top four codes, 20 kHz at ss and coarse 3

* widen Cf except at the top four codes
* A 20 pF photodiode puts the pole of R (Cin + Cf) and the zero of R Cf on either side of the
* crossover when R is a few hundred kohm, which is most codes below coarse 2 and fine 14. There
* the extra 4 pF costs no bandwidth, while at coarse 2 and 3 with fine 14 and 15 it would cost
* bandwidth and 20 kHz noise. gain_ctrl decodes cf_narrow. The switch's plate floats when off,
* so only junction leakage reaches fb.
xinv_cf_p cf_wide cf_narrow avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code, long L for low leakage
xinv_cf_n cf_wide cf_narrow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code, long L for low leakage
xcfs tia cfs sky130_fd_pr__cap_mim_m3_1 w=126.4 l=31.6 $ 8 pF more below the top four codes, 12 pF in all keeps the lag of a 20 pF photodiode under 30 deg
xsw_cf cfs cf_wide fb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 2 kohm with 1 V of Vgs at ss, pole above 20 MHz with 4 pF

* feed back through the string
* The string sits in its own p-well tied to iin, so every body terminal is iin. Its iin end, its
* body and Cf leave as the port fb, which the level above ties to iin, so that a testbench can
* break the loop at the input. The p-well is isolated by a deep n-well whose n-well ring is on
* avdd, so the layout has no well net of its own and needs no device here. Its well junction
* appears in the extracted netlist as about 50 fF from fb to avdd.
xs1 tia vg s12 fb sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72 $ 4 x 32/1 gives 1.5 kohm at 0.9 V Vgs
xs2 s12 vg s23 fb sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72 $ string segment
xs3 s23 vg s34 fb sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72 $ string segment
xs4 s34 vg fb fb sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72 $ string segment

* load n1 and vrep from the coarse servo
* One gate line from the servo in gain_ctrl drives both sinks, so stage 1 carries exactly the
* load that the servo sets on the replica. The servo grounds vload in power-down.
xla n1 vload vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ up to about 50 uA at ff and coarse 0 with Vdsat near 0.2 V
xlb vrep vload vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ twin of xla

* clamp the input in power-down
xclamp iin en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the photocurrent while off, long L for low leakage
.ends tia_core
