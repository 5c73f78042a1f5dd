# Coarse gain servo

Coarse gain sets the DC shift between the trip reference vtrip0 and the replica level vrep, and no longer a load current. A servo in gain_ctrl holds vtrip0 - vrep at n UT ln N. Its output vload drives two matched sinks in tia_core, xlb on the replica and xla on stage 1 (n1), so stage 1 carries the load that the servo finds for the replica. The string's Vgs grows by the same shift, and at fine 15, where the string is in weak inversion, its resistance falls by about N at every corner.

## Servo

The servo is a single-stage OTA with an NMOS lvt input pair that is unequal on purpose. The vtrip0 side has four units of W 5, L 2. The vrep side has up to forty units of the same size in four groups, each group behind a lvt PMOS drain switch. Both sides run in weak inversion at equal currents, which the lvt PMOS mirror forces, so the input offset is n UT ln N. The mirror diode sits on the vrep side and the output is taken at the vtrip0-side drain, so a rising vrep raises vload. A 5 pF MIM on vload sets the dominant pole. The tail is 1 uA from the ibp gate line.

| coarse | groups enabled | vrep-side units | N | vtrip0 - vrep, tt | ss | ff |
|---|---|---|---|---|---|---|
| 3 | a | 5 | 1.25 | 14.8 mV | 11.1 mV | 19.2 mV |
| 2 | a, b | 10 | 2.5 | 40.3 mV | 33.6 mV | 48.7 mV |
| 1 | a, b, c | 20 | 5 | 65.0 mV | 55.3 mV | 77.6 mV |
| 0 | a, b, c, d | 40 | 10 | 89.1 mV | 76.2 mV | 105.7 mV |

Group a is never switched, so coarse 3 keeps a small load and the servo never rails. Each step of the code moves the shift by about 25 mV at tt, which is n UT ln 2 with n near 1.4.

The pair is lvt because vtrip0 sits near 0.57 V at ss and -20 C. A standard nfet_01v8 of the same size needs about 0.55 V of Vgs there, which would leave the tail almost no headroom. With lvt devices the tail sits at 0.10 V (ss) to 0.16 V (ff).

In power-down a standard-threshold header cuts the OTA, the tail gate is grounded with the other ibp mirrors, and an NMOS switch grounds vload, so both sinks are off.

## vtrip0 buffer

The summing chain of the gate driver (500 kohm from tia to the driver's non-inverting input and on to vtrip0) draws (vtrip0 - tia) / 500 kohm, up to about 0.2 uA at coarse 0. At ss that is a large part of the current of the trip reference, and it changes with the coarse code. A unity-gain copy of the gate-driver amplifier (trip_fb) now drives the chain, and vtrip0 sees only gates.

## Loop probes

Each new loop leaves the block as a probe pair, which the level above ties together, as drv_in and drv_fb do for the gate driver.

| pair | loop | where the stab bench breaks it |
|---|---|---|
| servo_in, servo_fb | coarse servo | between the servo output (servo_fb) and the gates of xla and xlb (servo_in) |
| trip_in, trip_fb | vtrip0 buffer | between the buffer output (trip_fb) and its inverting input (trip_in) |

The stab bench prints pm_amp_deg for the gate driver, the servo, the buffer and both converter op-amps, at every coarse setting with fine 0 and 15 (40 values a corner).

## Gain table

The gain_table bench runs one AC analysis for each of the 64 codes, prints coarse_span_db (tz at coarse 3, fine 15 minus tz at coarse 0, fine 15, at 1 kHz) and fine_step_min_db (the smallest tz(fine + 1) - tz(fine) at any coarse setting), and writes the whole table to gain_table.csv in its run folder. Its own rows ask for a coarse span of at least 12 dB and a fine step of at least 1 dB at tt, ss and ff.

The table below gives the differential transimpedance at 1 kHz in dBohm at the corners of the code space.

| corner | design | (0,0) | (3,0) | (0,15) | (3,15) | coarse span at fine 15 | smallest fine step |
|---|---|---|---|---|---|---|---|
| tt | mirrored loads | 69.0 | 69.6 | 122.9 | 127.7 | 4.8 dB | |
| tt | attempt 1 | 67.1 | 69.0 | 107.3 | 123.0 | 15.7 dB | 2.22 dB |
| tt | attempt 2 | 67.3 | 69.2 | 108.4 | 124.5 | 16.1 dB | 2.29 dB |
| ss | mirrored loads | 67.0 | 68.6 | 116.0 | 128.8 | 12.8 dB | |
| ss | attempt 1 | 66.2 | 68.1 | 108.6 | 124.4 | 15.8 dB | 2.34 dB |
| ss | attempt 2 | 66.3 | 68.3 | 109.8 | 126.0 | 16.2 dB | 2.42 dB |
| ff | mirrored loads | 71.6 | 72.0 | 124.9 | 127.5 | 2.6 dB | |
| ff | attempt 1 | 69.1 | 71.3 | 106.9 | 122.6 | 15.7 dB | 2.27 dB |
| ff | attempt 2 | 69.2 | 71.5 | 107.9 | 124.0 | 16.1 dB | 2.34 dB |

The whole table of attempt 2 at tt (dBohm):

| coarse | f0 | f1 | f2 | f3 | f4 | f5 | f6 | f7 | f8 | f9 | f10 | f11 | f12 | f13 | f14 | f15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 67.26 | 69.83 | 72.22 | 74.53 | 76.82 | 79.14 | 81.54 | 84.04 | 86.67 | 89.43 | 92.32 | 95.33 | 98.46 | 101.68 | 105.01 | 108.40 |
| 1 | 67.85 | 70.65 | 73.33 | 75.97 | 78.61 | 81.31 | 84.09 | 86.98 | 89.98 | 93.09 | 96.30 | 99.60 | 102.98 | 106.43 | 109.94 | 113.51 |
| 2 | 68.50 | 71.58 | 74.60 | 77.64 | 80.71 | 83.85 | 87.07 | 90.37 | 93.75 | 97.20 | 100.71 | 104.27 | 107.87 | 111.51 | 115.19 | 118.90 |
| 3 | 69.20 | 72.62 | 76.07 | 79.60 | 83.20 | 86.84 | 90.53 | 94.25 | 98.00 | 101.76 | 105.54 | 109.32 | 113.11 | 116.91 | 120.72 | 124.54 |

Fine 0 keeps a coarse span of only 1.9 dB (tt and ss) to 2.3 dB (ff). At fine 0 the string is in strong inversion with an overdrive of several hundred millivolts, so a shift of 75 to 105 mV changes its resistance by little. The span grows with the fine code as the string moves into weak inversion, and the fine steps stay between 2.3 and 4.1 dB and monotonic at every coarse setting.

## Attempts

Each attempt was simulated with `signoff sim signoff/turia.toml BENCH --corner C` at tt, ss and ff on the schematic.

1. Two vtrip0-side units of W 10, L 2 and vrep-side groups of 3, 3, 6 and 12 units (N = 1.5, 3, 6 and 12), 2 pF on vload. The span was 15.7 dB (tt), 15.8 dB (ss) and 15.7 dB (ff). The servo loop had only 50.5 degrees at coarse 0 and tt, where its loop gain is highest, because the gates of the two sinks are a large part of the capacitance on vload. With 5 pF the worst servo margin was 60.5 degrees (ss, coarse 0). The coarse-3 shift came out about 7 mV above n UT ln 1.5 (21.5 mV at tt against 14 mV, in an operating-point testbench run outside CI), which put tz_high at 122.6 dBohm and irn_1k at 0.356 pA/rtHz at ff.
2. Four vtrip0-side units of W 5 and groups of 5, 5, 10 and 20 units (N = 1.25, 2.5, 5 and 10) on the same gate area, 5 pF on vload. The coarse-3 shift falls by n UT ln 1.2, which raises tz_high by about 1.5 dB. The span is 16.1 dB (tt), 16.2 dB (ss) and 16.1 dB (ff), and the worst servo margin is 64.5 degrees (ss, coarse 0). The buffer has at least 100 degrees. gain_ctrl now holds this design.

The span met its row with attempt 1, so no third attempt was made.

## Side effects

The shift is larger than n UT ln N by about 4 mV at ss, 7 mV at tt and 10 mV at ff at every code, with n taken from the steps. The vtrip0-side drain sits at vload (about 0.6 V) and the vrep-side drain at the mirror diode (0.9 V at ss to 1.4 V at ff), and drain-induced barrier lowering and the mirror's channel-length modulation favour the output side. A pair at L 4 or a mirror at L 8 each recovered only 1 to 2 mV at coarse 3 in an operating-point testbench run outside CI at tt and ff, so neither was kept.

Heavy loads starve the stage-1 NMOS (2.5 uA left at coarse 0 and tt against 15.7 uA at coarse 3, with 26 uA in each sink), so stage 1 and the replica no longer sit at exactly the same level. At coarse 0, iin - vrep is -4.4 mV at tt, 1.8 mV at ss and -9.3 mV at ff, an offset that the DCOC trim must take up.

The lower R at the highest setting also makes the bootstrapped string a little more expansive. For 100 nA it drops 100.5 mV at tt, 110.9 mV at ss and 96.8 mV at ff (review_iin), against 93.8, 113.3 and 87.5 mV on its small-signal line, so the 100 nA point of the wake-up and settling rows now lies up to 11% (ff) off I R. Both rows and chip_high are still met at every corner.

The lower R and the load noise of xla and xlb raise the input noise. irn_1k is 0.255 (tt), 0.205 (ss) and 0.288 pA/rtHz (ff), against 0.186 pA/rtHz at ff before.

The figures in this note come from the schematic. The shifts, levels and currents come from `signoff sim signoff/turia.toml review_op --corner C`, and the rest from the gain_table, tz, noise, stab and review_iin benches, except where a testbench outside CI is named.
