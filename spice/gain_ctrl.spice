* Gain control with gate bootstrap
.subckt gain_ctrl avdd vss en iin tia vrep vg vload coarse0 coarse1 fine0 fine1 fine2 fine3 ibp ibn
+ drv_in drv_fb trip_in trip_fb cf_narrow

* make enable and code complements
xienp en_n en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives headers and clamps
xienn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xif0p fine0_n fine0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xif0n fine0_n fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xif1p fine1_n fine1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xif1n fine1_n fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xif2p fine2_n fine2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xif2n fine2_n fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xif3p fine3_n fine3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xif3n fine3_n fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xic0p coarse0_n coarse0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xic0n coarse0_n coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage
xic1p coarse1_n coarse1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xic1n coarse1_n coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage

* decode coarse 0 and coarse 3
xd0pa dp0 coarse1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 series pull-up, long L for low leakage
xd0pb sel0 coarse0 dp0 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 series pull-up, long L for low leakage
xd0na sel0 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 pull-down
xd0nb sel0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 pull-down
xd3pa dp3 coarse1_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 series pull-up, long L for low leakage
xd3pb sel3 coarse0_n dp3 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 series pull-up, long L for low leakage
xd3na sel3 coarse1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 pull-down
xd3nb sel3 coarse0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2 pull-down
xis0p sel0_n sel0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xis0n sel0_n sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage

* decode the top four codes for the narrow Cf of tia_core
* cf_narrow is high at coarse 2 and 3 with fine 14 and 15, where R is largest.
xcn_pa cf_nand coarse1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up, long L for low leakage
xcn_pb cf_nand fine3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up
xcn_pc cf_nand fine2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up
xcn_pd cf_nand fine1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up
xcn_na cf_nand coarse1 cn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 series pull-down, static code
xcn_nb cn1 fine3 cn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 series pull-down
xcn_nc cn2 fine2 cn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 series pull-down
xcn_nd cn3 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 series pull-down
xcn_ip cf_narrow cf_nand avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic inverter
xcn_in cf_narrow cf_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage

* take the bias currents
xhb rail_bias en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header for the ibn mirror branches
xbp ibn ibn rail_bias rail_bias sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ 5 uA diode
xbpoff ibn en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parks the PMOS mirror gate at avdd
xbn ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ 5 uA diode, low density for tail headroom
xbnoff ibp en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the NMOS mirror gate

* set the trip reference vtrip0
* One fifth of the stage 1 inverter of the TIA, same fingers, input tied to output and never loaded.
xht rail_trip en_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ a fifth of the stage 1 header
xtp vtrip0 vtrip0 rail_trip rail_trip sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one 0.5 um stage 1 finger of five
xtn vtrip0 vtrip0 vss vss sky130_fd_pr__nfet_01v8 w=51.2 l=2 nf=4 ad=7.168 as=11.01 pd=52.32 ps=78.52 $ four 12.8 um stage 1 fingers of twenty

* hold vtrip0 - vrep at n UT ln N
* The pair is unequal on purpose. At equal currents its offset is n UT ln N, where N is the
* number of enabled vrep-side units over the four vtrip0-side units (1.25, 2.5, 5 and 10 at
* coarse 3 to 0). The string then steps by about N at fine 15 at every corner. Group a stays on, so
* coarse 3 keeps a load and the servo never rails. The pair is lvt because vtrip0 sits near
* 0.57 V at ss and a standard device would leave the tail no headroom.
xhs rail_servo en_n avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, 1 uA branch
xsm servo_mirror servo_mirror rail_servo rail_servo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode on the vrep side
xso vload servo_mirror rail_servo rail_servo sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, a rising vrep raises vload
xst servo_tail ibp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA tail, a fifth of the ibp diode
xsn vload vtrip0 servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four units of W 5, 50 nA per square
xwa servo_mirror vrep servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ group a, five units, always on
xwb drain_b vrep servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ group b, five units
xwc drain_c vrep servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ group c, ten units
xwd drain_d vrep servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ group d, twenty units
xsb drain_b sel3 servo_mirror avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open at coarse 3, lvt passes 1 V at ss
xsc drain_c coarse1 servo_mirror avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open at coarse 2 and 3
xsd drain_d sel0_n servo_mirror avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closed at coarse 0 alone
xsoff vload en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds vload in power-down
xcs vload vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole of the servo loop

* buffer vtrip0 for the summing chain
* A copy of the gate driver at unity gain. The summing chain would otherwise draw up to 0.2 uA
* from vtrip0, which varies with the coarse code. The inverting input (trip_in) and the output
* (trip_fb) leave as ports, which the level above ties together, so that a testbench can break
* the loop.
xhf rail_buffer en_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header as the driver
xft buffer_tail ibp vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 uA tail
xf1 buffer_mirror trip_in buffer_tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ input pair as the driver
xf2 buffer_first vtrip0 buffer_tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ input pair
xf3 buffer_mirror buffer_mirror rail_buffer rail_buffer sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xf4 buffer_first buffer_mirror rail_buffer rail_buffer sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xf5 trip_fb buffer_first rail_buffer rail_buffer sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage, 4 uA
xf6 trip_fb ibp vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 5 uA sink
xcf buffer_first buffer_zero sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Miller capacitor, 3.2 pF
xrf buffer_zero trip_fb vss sky130_fd_pr__res_high_po_0p35 l=74 $ nulling resistor, 75 kohm

* sum the buffered vtrip0 and beta (tia - vrep)
* R2 / R1 = 3 / 7 sets beta to 0.43. Abulk / 2 (about 0.6) would cancel the square term fully but makes
* the weak-inversion string expand at the highest setting. At 0.43 the 100 nA point stays within 10% of I R.
xrplus_a0 tia plus_a1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a1 plus_a1 plus_a2 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a2 plus_a2 plus_a3 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a3 plus_a3 plus_a4 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a4 plus_a4 plus_a5 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a5 plus_a5 plus_a6 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_a6 plus_a6 inp vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_b0 inp plus_b1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_b1 plus_b1 plus_b2 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrplus_b2 plus_b2 trip_fb vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a0 vrep minus_a1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a1 minus_a1 minus_a2 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a2 minus_a2 minus_a3 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a3 minus_a3 minus_a4 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a4 minus_a4 minus_a5 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a5 minus_a5 minus_a6 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_a6 minus_a6 drv_fb vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_b0 drv_fb minus_b1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_b1 minus_b1 minus_b2 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit
xrminus_b2 minus_b2 vboot vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50 kohm unit

* drive vboot
* The inverting input (drv_in) and its feedback tap (drv_fb) leave as ports, which the level above
* ties together, so that a testbench can break the driver loop.
* The pair is NMOS so that the ibp mirror sets both the tail and the output sink. Inputs near 0.55 V
* leave the tail about 0.1 V, so the pair runs deep in weak inversion.
xha rail_driver en_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ header for the driver PMOS
xat tail ibp vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.24 as=4.64 pd=16.56 ps=33.16 $ 2 uA tail, low density for 0.1 V headroom
xa1 mirror drv_in tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=22.4 as=28.4 pd=162.2 ps=202.8 $ input pair, weak inversion keeps the tail above 0.1 V
xa2 first inp tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=22.4 as=28.4 pd=162.2 ps=202.8 $ input pair
xa3 mirror mirror rail_driver rail_driver sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xa4 first mirror rail_driver rail_driver sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xa5 vboot first rail_driver rail_driver sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage, 4 uA
xa6 vboot ibp vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ 5 uA sink, also takes the 1 uA ladder current
xca first zero sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Miller capacitor, 3.2 pF
xrz zero vboot vss sky130_fd_pr__res_high_po_0p35 l=74 $ nulling resistor, 75 kohm

* bias the string copy and ladder
* At fine 15 vg sits on the diode alone and the string runs at 1/46 of the diode current density,
* so R = UT / I_F. Ladder steps grow toward the top because the string leaves weak inversion.
xdio tap15 tap15 vboot vboot sky130_fd_pr__nfet_01v8 w=368 l=1 nf=16 ad=51.52 as=58.42 pd=372.5 ps=419.1 $ W/L 368, 46 times the string, weak inversion at 1 uA
xrl0 tap0 tap1 vss sky130_fd_pr__res_high_po_0p35 l=92.54 $ 93.0 kohm
xrl1 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=62.75 $ 63.4 kohm
xrl2 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=45.77 $ 46.5 kohm
xrl3 tap3 tap4 vss sky130_fd_pr__res_high_po_0p35 l=35.49 $ 36.3 kohm
xrl4 tap4 tap5 vss sky130_fd_pr__res_high_po_0p35 l=29.14 $ 29.9 kohm
xrl5 tap5 tap6 vss sky130_fd_pr__res_high_po_0p35 l=24.97 $ 25.8 kohm
xrl6 tap6 tap7 vss sky130_fd_pr__res_high_po_0p35 l=22.18 $ 23.0 kohm
xrl7 tap7 tap8 vss sky130_fd_pr__res_high_po_0p35 l=20.25 $ 21.1 kohm
xrl8 tap8 tap9 vss sky130_fd_pr__res_high_po_0p35 l=18.86 $ 19.7 kohm
xrl9 tap9 tap10 vss sky130_fd_pr__res_high_po_0p35 l=17.83 $ 18.7 kohm
xrl10 tap10 tap11 vss sky130_fd_pr__res_high_po_0p35 l=17.03 $ 17.9 kohm
xrl11 tap11 tap12 vss sky130_fd_pr__res_high_po_0p35 l=16.41 $ 17.3 kohm
xrl12 tap12 tap13 vss sky130_fd_pr__res_high_po_0p35 l=15.96 $ 16.8 kohm
xrl13 tap13 tap14 vss sky130_fd_pr__res_high_po_0p35 l=15.61 $ 16.5 kohm
xrl14 tap14 tap15 vss sky130_fd_pr__res_high_po_0p35 l=15.30 $ 16.2 kohm
xls tap0 ibn rail_bias rail_bias sky130_fd_pr__pfet_01v8_lvt w=1.72 l=1 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ 1 uA ladder current, a fifth of ibn

* select the tap, fine 0 at the top
xg00en tap0 fine0_n a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg00ep tap0 fine0 a0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg00on tap1 fine0 a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg00op tap1 fine0_n a0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg01en tap2 fine0_n a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg01ep tap2 fine0 a1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg01on tap3 fine0 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg01op tap3 fine0_n a1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg02en tap4 fine0_n a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg02ep tap4 fine0 a2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg02on tap5 fine0 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg02op tap5 fine0_n a2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg03en tap6 fine0_n a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg03ep tap6 fine0 a3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg03on tap7 fine0 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg03op tap7 fine0_n a3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg04en tap8 fine0_n a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg04ep tap8 fine0 a4 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg04on tap9 fine0 a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg04op tap9 fine0_n a4 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg05en tap10 fine0_n a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg05ep tap10 fine0 a5 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg05on tap11 fine0 a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg05op tap11 fine0_n a5 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg06en tap12 fine0_n a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg06ep tap12 fine0 a6 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg06on tap13 fine0 a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg06op tap13 fine0_n a6 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg07en tap14 fine0_n a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg07ep tap14 fine0 a7 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg07on tap15 fine0 a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg07op tap15 fine0_n a7 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg10en a0 fine1_n b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg10ep a0 fine1 b0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg10on a1 fine1 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg10op a1 fine1_n b0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg11en a2 fine1_n b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg11ep a2 fine1 b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg11on a3 fine1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg11op a3 fine1_n b1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg12en a4 fine1_n b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg12ep a4 fine1 b2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg12on a5 fine1 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg12op a5 fine1_n b2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg13en a6 fine1_n b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg13ep a6 fine1 b3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg13on a7 fine1 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg13op a7 fine1_n b3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg20en b0 fine2_n c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg20ep b0 fine2 c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg20on b1 fine2 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg20op b1 fine2_n c0 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg21en b2 fine2_n c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg21ep b2 fine2 c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg21on b3 fine2 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg21op b3 fine2_n c1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg30en c0 fine3_n vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg30ep c0 fine3 vg avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V
xg30on c1 fine3 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes taps below about 1.1 V
xg30op c1 fine3_n vg avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper taps up to 1.55 V

* empty the TIA output and the replica in power-down
* Both nodes would otherwise float and decay slowly through the off stages, and the dcoc follower
* gates would couple that tail into vcm for tens of microseconds.
xtia_off tia en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage in operation
xvrep_off vrep en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage in operation

* add estimated wire loads
cw_vboot vboot vss 20f $ estimated wire
cw_top tap0 vss 20f $ estimated wire
cw_mid tap8 vss 20f $ estimated wire
cw_load vload vss 20f $ estimated wire
cw_trip trip_fb vss 20f $ estimated wire
cw_cf cf_narrow vss 20f $ estimated wire, to tia_core
.ends gain_ctrl
