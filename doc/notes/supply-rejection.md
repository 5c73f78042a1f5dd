# Supply rejection

The differential output is twice sig_ls - ref_ls, and with no light that is twice tia - vrep, where tia equals iin because the string carries no current. With DC light the output is also the light times the string resistance R, which gain_ctrl sets from vg - iin and the ladder current. Ripple on avdd therefore reaches outp - outn by two paths, and the psrr bench (1 V of AC on avdd at 1 kHz, every coarse setting with fine 0 and 15) runs each of them: once dark, and once with the light at the top of the linear range, the first level at which the output passes 0.5 V or its small-signal slope falls 10% under the dark value. The row sets psrr_coarse, so that each coarse setting runs as a bench of its own. At tt the four runs give the same 16 figures as the one run over every setting did (`signoff sim signoff/turia.toml psrr --corner tt`, against the CI run of commit 16c3ee8).

## Paths found

Both paths were measured at tt on the design before this change (commit c0bcb8f, extracted core, schematic chain), with the psrr bench and a probe deck that printed the AC level of the inner nodes.

| path | what moves | rejection at 1 kHz |
|---|---|---|
| dark, coarse 0 | iin 68 mV/V, vrep 103 mV/V, so tia - vrep carries 35 mV/V | 23.4 dB |
| dark, coarse 3 | iin 91 mV/V, vrep 103 mV/V, 11 mV/V | 33.1 dB |
| lit, 0.22 to 0.28 V of output | vg - iin 197 mV/V at fine 0 and 28 mV/V at fine 15, which R follows | 12.0 to 16.4 dB |

The dark path comes from the replica. Stage 1 sits with its output held at the trip point of stage 2 and shares its node with the diode load and the coarse sink, while the replica is one inverter with its input on its output. The two levels follow the supply differently, most at coarse 0, where the sink pulls the replica 90 mV under its trip point. The lit path comes from everything that sets R: vboot follows vtrip0, which the servo ties to vrep, so the residual of iin - vrep moves vg - iin, and the ladder source draws its current through a drain that does not follow avdd. In weak inversion at fine 15 R moves by about 100% for each volt of ripple, so with a quarter of a volt of output the rejection is near 12 dB.

## Repair

Every part that sets the level of iin, vrep or R now runs from one regulated rail, vreg, so none of them sees avdd. The new leaf regulator holds vreg at 12/7 of vcm (1.54 V) and feeds tia_core and gain_ctrl. Stage 3 and its diode load come with tia_core. DCOC, the converter and the clamp stay on avdd. In the dark both sides of DCOC carry the same ripple and the converter takes only their difference, but with light the two followers sit at different levels and no longer cancel (see Path through DCOC).

| device | choice | reason |
|---|---|---|
| pass device | pfet_01v8, W 640, L 0.5, 64 fingers, source on avdd with no header | saturated with the 0.16 V that 1.7 V leaves, gate between 0.62 and 1.06 V, 0.15 nA of leakage at ff and 85 C with the gate at avdd (see The low supply) |
| amplifier | NMOS pair on vcm and the divided rail, lvt mirror, 5 uA tail from bias | the inputs sit at 0.9 V, where an NMOS pair keeps its tail in saturation |
| compensation | 4 pF Miller capacitor from the pass gate to vreg, 2 pF on vreg | crossover near 0.8 MHz, well under the pole of the rail |
| divider | 12 units of 100 kohm, cut in power-down | 1.3 uA, and the ratio alone sets vreg |

The loop is broken at the divider tap by the stab bench (reg_in and reg_fb), so its margin is part of pm_amp. At tt its loop gain is 406 to 411 at 1 kHz over the eight settings and its margin 70 degrees. The rail leaves the pass device 0.16 V at 1.7 V.

The lower supply of the inverters cuts their currents: stage 1 carries 8.3 uA at tt and coarse 3 against 22 uA before, and the servo's loads fall in the same proportion. tia_offset of tia_core now runs the core from the rail, with the sink loads that the servo sets in the chain.

## Settling on the rail

The lower stage currents slowed the TIA loop at ss. With the 4 pF Cf of the compensation for large photodiodes merged in, the chip bench at ss left the output 1.03% from its final value at ready, against the 1% of the settle row, and an AC run at ss with 100 nA of light at the highest setting gave a closed-loop bandwidth of only 13.5 kHz, because the loop gain (gm of stage 2 over Cc) had halved. Two cures were tried on the schematic at tt, ss and ff. Halving Cc to 0.8 pF dropped pm_tia_20p to 41.8 degrees at ff. Halving the series stacks of stage 2 (four PMOS fingers over two NMOS, a 1/20 copy of stage 1) doubles its current at the same trip point, and gave a lit bandwidth of 22.6 kHz at ss with every row met, so tia_core now carries that stage 2. It is drawn, DRC clean and matched.

## Results

Figures from `signoff sim signoff/turia.toml BENCH --corner tt,ss,ff --samples 0` on commit 828981f, with the extracted core and every other block from its schematic.

| corner | psrr, worst of 16 | settle | chip_high | other rows run |
|---|---|---|---|---|
| tt | 55.2 dB | 0.0030 % | 126.8 dBohm | every short bench met |
| ss | 46.9 dB, lit, coarse 3 and fine 15 | 0.161 % | 125.8 dBohm | every short bench met |
| ff | 57.2 dB | 4.1e-05 % | 127.1 dBohm | every short bench met |

The dark figures lie between 79 and 103 dB at every corner, so the lit case with the string in weak inversion sets the worst value. The row was met on the first attempt.

## The low supply

The psrr row must hold at every supply of the specification, 1.7 to 1.9 V, at -20 and 85 C. At 1.7 V the rail of 1.54 V leaves only 0.16 V to the pass path, and this section covers what that did to the regulator and how the pass device was changed.

### Fault

The first regulator missed the row at 1.7 V and 85 C, each time lit at fine 0, with the dark figures above 69 dB. `signoff sim signoff/turia.toml psrr --corner ff --at vdd=1.7` and `signoff sim bench/crossings.toml psrr --corner ss_hot` on commit b2cf505 (the bench with the 51-point DC sweep) gave 35.41 dB (coarse 2) and 39.97 dB (coarse 3). The regulator was then the schematic one of the table above, with an lvt pass device of W 40 behind a header of W 40.

A probe deck that prints the operating point of the pass device and the AC level of v(xafe.vreg) with 1 V of ripple on avdd showed the cause at ff, 1.7 V and 85 C. The header took 37 mV of the 0.16 V at 137 uA, and the pass device ran in strong inversion with a Vdsat of 0.40 V against 0.125 V across it. In triode its gm (0.48 mS) fell under its gds (0.90 mS), the loop gain of the regulator fell to 23, and vreg carried -30 dB of the ripple dark and -26 dB with 80 uA of light at fine 0. At 1.9 V the extra 0.2 V kept it near saturation, and vreg carried -49 dB at ff.

### Options

Each option was simulated as a variant of the regulator in the same probe deck, at ff, 1.7 V and 85 C, over coarse 0 and 3 with fine 0 and 15, dark and with 80 uA of light at fine 0 (more than the top of the linear range at any corner). The loop gain comes from the same double injection at reg_in and reg_fb as in the stab bench. The divider of these variants was two lumped resistors of the same ratio.

| option | vreg ripple, dark | vreg ripple, 80 uA | loop gain at 1 kHz | drawback |
|---|---|---|---|---|
| design before this change | -30.1 dB | -25.8 dB | 23 | |
| rail at 1.46 V (vcm at 8/13) | -40.5 dB | -36.4 dB | 55 | at ss, -20 C stage 3 can no longer source 80 uA, and the output falls to -0.64 V |
| rail at 1.41 V (vcm at 7/11) | -46.0 dB | -41.8 dB | 77 | output -1.20 V at ss with 80 uA |
| lvt pass W 160, header W 160 | -35.3 dB | -35.3 dB | 33 | the gate rises to 1.32 V, the mirror output of the amplifier leaves saturation and its gain falls from 106 to 39 |
| lvt pass W 320, L 1, header W 160 | -41.1 dB | -39.4 dB | 59 | amplifier gain 57 |
| the same with the rail at 1.50 V | -48.3 dB | -46.3 dB | 84 | output -0.15 V at ss with 80 uA |
| lvt pass W 640, L 1, header W 160, mirror W 16 | -48.2 dB | -45.6 dB | 111 | amplifier gain 70 |
| standard pass W 320, L 0.5, no header | -53.7 dB | -52.0 dB | 321 | |
| standard pass W 640, L 0.5, no header | -55.9 dB | -54.7 dB | 363 | |
| standard pass W 640, L 1, no header | -52.6 dB | -50.9 dB | 331 | |

A lower rail buys headroom at the cost of the TIA, whose stage currents and output drive fall with it, and even at 1.41 V it does not reach -50 dB at ff. A wider lvt pass device does saturate, but its low threshold then lifts the gate to within 0.3 V of avdd, where the lvt mirror of the amplifier runs out of drop, so the loop loses in the amplifier what it gains in the pass device. A standard device needs about 0.35 V more Vsg, which puts its gate in the middle of the amplifier's range (0.62 V at ss, -20 C, lit, to 1.06 V at ff, 1.9 V). Its leakage at zero Vgs is low enough that it needs no header, so the whole 0.16 V is left to the pass device.

### Choice

The pass device is now a standard pfet_01v8 of W 640 and L 0.5 in 64 fingers of 10 um, with its source on avdd. The header of the pass path is gone, and xpull_gate alone turns the pass device off in power-down. In power-down xtie_rail then holds vreg at avdd, so that the enables of tia_core and gain_ctrl stay valid (the note Power-down current after a wake-up). The amplifier, the compensation and the divider are unchanged. With 200 uA at ff, 85 C and 1.7 V its Vdsat is 0.093 V against 0.165 V across it, and gm over gds is 30.

| device | before | after |
|---|---|---|
| xpass | pfet_01v8_lvt, W 40, L 0.5, 4 fingers, source on the header | pfet_01v8, W 640, L 0.5, 64 fingers, source on avdd |
| xhdr_pass | pfet_01v8, W 40, L 0.5, 4 fingers | removed |

With its gate at avdd the new device leaks 0.15 nA at ff, 85 C and 1.9 V, against 0.59 uA for the lvt device of W 40 without its header (a single-device deck in plain ngspice, which also printed no model-check failure for this size at ss or ff). A copy of the pd bench that also writes the rail showed the pass gate at 1.9 V after 30 us of power-down at ff, with the rail then still emptied by an NMOS. With the rail tied to avdd, the pd bench at ff gives ipd 4.75 nA, most of it the leakage of the off headers of tia_core and gain_ctrl.

### Results

The vreg ripple comes from the same probe deck on the regulator as written, both regulators run on one work tree (the old one as a renamed copy). The psrr figures come from `signoff sim signoff/turia.toml psrr --corner tt,ss,ff --at vdd=1.7,1.9 -j 1` and `signoff sim bench/crossings.toml psrr --corner ss_hot,ff_cold_low,ff_hot_low -j 1` on the work tree after this change, with the bisecting psrr bench, tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp extracted, and the regulator and gain_ctrl from their schematics. gain_ctrl had a trial fine ladder at the time, later withdrawn, so the lit light levels differ from those of the table in Results above.

| corner | supply | vreg ripple before, dark and 80 uA | vreg ripple after, dark and 80 uA | psrr after, worst of 16 |
|---|---|---|---|---|
| tt, 27 C | 1.7 V | -38.1, -31.0 dB | -57.3, -55.7 dB | 53.58 dB |
| tt, 27 C | 1.9 V | -56.5, -52.1 dB | -60.0, -59.3 dB | 61.43 dB |
| ss, -20 C | 1.7 V | -47.1, -36.7 dB | -58.7, -56.6 dB | 36.43 dB, lit, coarse 3, fine 0 (missed) |
| ss, -20 C | 1.9 V | -59.5, -55.8 dB | -60.6, -59.9 dB | 53.58 dB |
| ff, 85 C | 1.7 V | -30.2, -25.7 dB | -55.9, -54.8 dB | 59.01 dB |
| ff, 85 C | 1.9 V | -49.2, -45.7 dB | -59.2, -58.7 dB | 62.40 dB |
| ss_hot (ss, 1.7 V, 85 C) | 1.7 V | -35.9, -29.6 dB | -57.6, -56.5 dB | 55.36 dB |
| ff_cold_low (ff, 1.7 V, -20 C) | 1.7 V | -39.6, -31.4 dB | -55.8, -54.1 dB | 53.36 dB |
| ff_hot_low (ff, 1.7 V, 85 C) | 1.7 V | -30.2, -25.7 dB | -55.9, -54.8 dB | 59.01 dB |

Every dark figure is above 80 dB. The rail now rejects at least 54 dB of the ripple everywhere. With the trial ladder the row missed at ss and 1.7 V, lit at fine 0 of coarse 1, 2 and 3 (38.80, 37.32 and 36.43 dB). With the fine ladder as it stands, the CI run of commit e09d527 holds the row at every corner and both supplies, and its worst figure is 42.69 dB at ss and 1.7 V, lit at fine 0 of coarse 3. The crossings give 49.0 dB at worst (ss_rc_low). The old regulator on the trial ladder gave 55.77 dB at coarse 0 and 46.21 dB at coarse 3 at ss and 1.7 V, from a copy of the psrr bench that simulates the old regulator (coarse 1 and 2 were not run).

### Path through DCOC

The miss at ss comes from a path that does not pass through vreg. A probe deck fed each block's avdd pin from a source of its own and ran the ripple on each in turn, at ss, 1.7 V, coarse 3 and fine 0 with 21.8 uA of light, where the output is 0.31 V (the level that the psrr bench found). The sum of the parts matches the psrr bench's lit figure.

| ripple on | outp - outn, old regulator | outp - outn, new regulator |
|---|---|---|
| dcoc | +20.0 mV/V | +20.3 mV/V |
| sdc | -4.3 mV/V | -4.4 mV/V |
| regulator | -11.9 mV/V | -0.8 mV/V |
| bias | +0.1 mV/V | +0.05 mV/V |
| all | 4.1 mV/V (47.7 dB) | 15.2 mV/V (36.3 dB) |

With light, tia and vrep differ, so the two followers of DCOC and their PMOS current sources on avdd sit at different drops, and their difference moves by about 6.5% of the lit output for each volt of avdd at ss, -20 C and 1.7 V. The old regulator passed ripple to the output with the opposite sign and cancelled most of this path at ss. At ff and 1.7 V its own share set the 35.4 dB alone, since the same corner gives 59.0 dB with the clean rail. With a clean rail the DCOC path alone is left. It grows faster than the lit output (3.1 mV/V at 0.11 V of output, 12.6 mV/V at 0.25 V and 20.3 mV/V at 0.31 V at coarse 3), and it is smaller at higher supply and temperature (the ss figures at 1.9 V are 53.6 dB and more). The cure belongs in DCOC or in the supply of its current sources, not in the regulator. It is not made yet, and the path sets the 2.7 dB that the row keeps at ss and 1.7 V.

### Other rows with the new regulator

Each figure comes from `signoff sim signoff/turia.toml BENCH --corner CORNER -j 1` on the work tree after this change, with the same extracted blocks and schematics as above. chip, power and pd ran once, at the corners of their rows in the table. gain_ctrl and sdc_res changed on the same work tree while these ran (chip before, power and pd after the last change of gain_ctrl).

| row | bench | tt | ss | ff | before (CI) |
|---|---|---|---|---|---|
| pm_amp | stab | 63.2 deg | 58.68 deg | 65.8 deg | 58.3 deg, ss |
| pm_amp, regulator loop alone | stab | 69.9 deg | 67.4 deg | 72.3 deg | |
| pm_tia | stab | 74.92 deg | 77.4 deg | 72.4 deg | 75.1 deg, ff |
| pm_tia_20p | stab | 54.79 deg | 60.23 deg | 50.83 deg | 55.9 deg, ff |
| pm_tia_20p_codes | stab_codes | 52.85 deg | 54.95 deg | 50.79 deg | 50.9 deg, ff |
| bw | bw | 34.38 kHz | 27.07 kHz | 41.59 kHz | 27.3 kHz, ss |
| wake | chip | | 61.25 us | | 61.3 us |
| settle | chip | | 0.184 % | | 0.161 %, ss |
| power | power | 0.558 mW | | | 0.560 mW, tt |
| ipd | pd | | | 1.01 nA | 0.83 nA, ff |

The loop gain of the regulator at 1 kHz is now 375 at ss, 411 at tt and 425 at ff (90 before at ff). pm_tia_20p at ff fell to 50.8 degrees with a fine ladder of gain_ctrl that was tried at the same time, not with the regulator, because the old regulator on the same work tree gave 50.69 degrees (fine 0, coarse 3). That ladder was later withdrawn (the note Closed-loop peak at the lowest gain codes), so the margins, bandwidth and psrr figures of this section carry it, and the README gives those of the final design from CI. The ipd row gains the 0.15 nA of the wider pass device, and more once the rail is tied to avdd in power-down.
