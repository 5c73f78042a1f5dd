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

Every part that sets the level of iin, vrep or R now runs from one regulated rail, vreg, so none of them sees avdd. The new leaf regulator holds vreg at 12/7 of vcm (1.54 V) and feeds tia_core and gain_ctrl. Stage 3 and its diode load come with tia_core. DCOC, the converter and the clamp stay on avdd, because both of their sides carry the same ripple and the converter takes only their difference.

| device | choice | reason |
|---|---|---|
| pass device | pfet_01v8_lvt, W 40, L 0.5, behind a standard header | its gate stays near 1 V at ss and -20 C, and the header cuts its leakage in power-down |
| amplifier | NMOS pair on vcm and the divided rail, lvt mirror, 5 uA tail from bias | the inputs sit at 0.9 V, where an NMOS pair keeps its tail in saturation |
| compensation | 4 pF Miller capacitor from the pass gate to vreg, 2 pF on vreg | crossover near 0.8 MHz, well under the pole of the rail |
| divider | 12 units of 100 kohm, cut in power-down | 1.3 uA, and the ratio alone sets vreg |

The loop is broken at the divider tap by the stab bench (reg_in and reg_fb), so its margin is part of pm_amp. At tt and coarse 0 its loop gain is 117 at 1 kHz and its margin 74 degrees. The rail leaves the pass device and its header 0.16 V at 1.7 V.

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
