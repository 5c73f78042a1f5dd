# Power-down current after a wake-up

When pd_n falls, the sequencer clears en_sdc and en_tia. The DCOC followers lose their mirror currents and their drain switches open, both converter op-amps lose their headers, the clamp holds outp and outn at vcm, and the regulator ties vreg, the rail of tia_core and gain_ctrl, to avdd, where their headers are off and their pull-downs on. sig_ls, ref_ls, the op-amp outputs (outp_i, outn_i) and the inner nodes of sdc_res then float, and their only DC path to a supply is the converter's resistor network. Each R1 and R2 is 200 kohm, so sig_ls and ref_ls each reach vcm through 400 kohm (R1 and R2 of a + divider), and the op-amp outputs reach vcm through 800 kohm. Every charge that those nodes hold when pd_n falls comes back through vcm.

The pd_stopped bench wakes the chip with twelve clock cycles, stops the clock and drops pd_n at 13 us. Its row, ipd_clock_stopped, adds the avdd current to the magnitude of the vcm current. The pd bench holds pd_n low from the start with the clock running, so its nodes start at the power-down operating point.

## What discharged into vcm

Before the repairs below, two things returned charge through vcm after pd_n fell. This section describes that design, in which the regulator emptied vreg in power-down.

The first is the level of sig_ls and ref_ls themselves. In operation they sit one follower Vsg above tia and vrep: 0.72 V at ff, 0.96 V at tt and 1.24 V at ss, at coarse 0, fine 0 and DCOC code 8. They must move to vcm through their 400 kohm. Each follower (W 240, L 1.5) stays inverted in power-down, because its gate (tia or vrep) falls to near 0 V and its drain node follows its source, so its gate capacitance of 2 to 2.6 pF stays on sig_ls or ref_ls. The op-amp outputs and the four 1.25 pF MIMs of sdc_res charge with them. At ff, where both nodes start 0.18 V under vcm, the vcm current falls from 250 nA at 16 us to 41 nA at 20 us and 7.8 nA at 25 us, an e-fold time of 2.2 us that lengthens to 3 us and more as the slower nodes of the network take over. vcm supplies 1.65 pC from 13.5 to 80 us, so the whole network holds of the order of 10 pF.

The second, which dominates at tt, is the replica node vrep of tia_core. It has no pull-down of its own in power-down. It discharges through xlb, the replica's share of the coarse load, and weakly through its diode xnr. As vrep falls, the gate capacitance of xfol_ref pulls ref_ls under vcm, and vcm refills ref_ls through R2 and R1 of the negative side's + divider (xr2_np and xr1_np). The current into vcm is then about the follower's gate capacitance times the slope of vrep. The table comes from the schematic probe at tt.

| time after pd_n falls | vrep | xlb current | ref_ls under vcm | vcm current |
|---|---|---|---|---|
| 1 us | 0.26 V | 192 nA | | 31 nA |
| 3 us | 0.17 V | 165 nA | 19 mV | 86 nA |
| 5 us | 0.12 V | 146 nA | 25 mV | 79 nA |
| 7 us | 0.07 V | 130 nA | 24 mV | 68 nA |
| 12 us | 0.01 V | 39 nA | 11 mV | 28 nA |
| 17 us | 2 mV | 8 nA | 2 mV | 6.8 nA |

vrep carries about 5 to 6 pF: the gate of xfol_ref (2 to 2.6 pF), the replica diode xnr (1.1 pF), the servo pair of gain_ctrl and the summing chain. xlb runs in weak inversion with its gate at 0.41 V, so it sinks a nearly constant 130 to 190 nA while vrep is above about 0.1 V and then acts as a resistance of about 0.4 to 0.6 Mohm. The vcm current falls with an e-fold time of 5.5 us from 16 to 30 us at tt. At 18 us the resistor currents account for it: 60 nA through xr2_np and 19 nA through xr2_pp, against 78.5 nA at the vcm pin.

At ss the gate of xlb sits at 0.30 V and -20 C, so xlb barely conducts and vrep holds near 0.3 V far past 80 us, falling by under 1 mV/us through xnr. The vcm current is then smaller but lasts longer (2.4 nA from 35 to 40 us, 0.4 nA near 195 us). At ff vrep is gone 3 us after pd_n falls, and the tail is the converter's own RC. From about 30 us on, tia and iin also drift under ground (3 mV at tt and 22 mV at ss by 80 us) and pull sig_ls through xfol_sig, which adds a few tenths of a nA that fade slowly.

None of this is a standing current. By 75 to 80 us the sum of avdd and vcm is 0.66 to 1.15 nA, against the 0.25 to 0.83 nA that the pd bench reads.

## Clamps left off in power-down

The probe runs also showed a fault that the power-down rows did not catch. tia_core and gain_ctrl make their en_n with an inverter on their own supply, which is vreg, and the regulator emptied vreg in power-down. en_n therefore sat at 0.13 V in tia_core and 0.18 V in gain_ctrl at tt instead of at a supply, and the pull-downs that en_n drives stayed off.

| device | meant to | in power-down at tt, with vreg emptied |
|---|---|---|
| xsoff in gain_ctrl | ground vload | vload floats at 0.41 V (0.30 V at ss, 0.36 to 0.39 V at ff) and leaves xla and xlb in weak inversion |
| xclamp in tia_core | clamp iin and take the photocurrent | iin floats and drifts to -10 mV at tt and -19 mV at ss by 80 us, with no light |

The regulator now ties vreg to avdd in power-down (xtie_rail, a PMOS from avdd driven by en), in place of the NMOS that emptied it. The inverters then make en_n at avdd, every header of tia_core and gain_ctrl is off, and every pull-down is on. In a copy of the pd_stopped bench that wrote the inner nodes up to 100 us at tt and ss, en_n sat at avdd, vload and iin at 0 V and vreg at avdd.

Grounding vload turns xlb off, so vrep would drain through xnr alone and the tail would grow. gain_ctrl therefore also empties tia and vrep in power-down (xtia_off and xvrep_off, NMOS of W 0.42 and L 0.5 on en_n). Both then reach 0 V within 1 us of pd_n falling, and the vcm current at tt falls from 107 nA just after pd_n to 6.4 nA at 20 to 25 us and 1.0 nA at 35 to 40 us. What remains is the converter's own RC and a tail of under 1 nA that decays slowly.

## Measurement

The pd_stopped bench now runs to 45 us, 32 us after pd_n falls. Its row reads the mean of 40 to 45 us, and the post compares each supply's mean with its mean over 35 to 40 us. The post fails with "not settled" when the two differ by 10% of the larger or more, and by 1 nA or more. The 1 nA floor is 2% of the lowest power-down limit (chip_standby, 50 nA) and 0.5% of the 200 nA of ipd and ipd_clock_stopped. It lies far above the simulator's noise on these currents, a few pA. Without it a current of a fraction of a nA could fail on a change that means nothing. On the design that emptied vreg, the check first passed at 43 us at tt, 40 us at ff and 30 us at ss with 5 us windows, so 45 us leaves 2 us of margin. After the clamp repairs it passes at 45 us at tt and ff as well.

The vcm part passes on the floor, not on the 10%. After the clamp repairs it still falls by 16% (ff) to 22% (tt) from one window to the next, by 0.12 to 0.23 nA, so the figure carries under 1 nA of the tail and reads high by that much. The vcm current decays ever more slowly, and a test on the 10% alone would need a run several times longer. The avdd part settles within 5% at tt and 3% at ff.

settled_mean() in the measurement module does the check. The pd bench shares the same standby measurement. It has no tail, because it starts in power-down, and its means over 10 to 20 us and 20 to 30 us agree to 0.3% (the figures are below). It keeps its 30 us run and its 20 to 30 us window, and now applies the same check to avdd, vcm and dvdd over those two windows.

## Results

Figures from `signoff sim signoff/turia.toml pd_stopped --corner CORNER -j 1` and `signoff sim signoff/turia.toml pd --corner CORNER -j 1`, first on the work tree with the longer window and the design that emptied vreg, with tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp extracted (capacitance only) and the regulator, gain_ctrl and the sequencer's cells from their schematics. The figures before the change come from the pd_stopped deck and post of commit b2cf505, run the same way on the same work tree. They match the 20 to 30 us window of the 45 us runs to the printed digits.

| corner | ipd_clock_stopped before (20 to 30 us) | 35 to 40 us | after (40 to 45 us) | avdd, 35 to 40 and 40 to 45 us | vcm, 35 to 40 and 40 to 45 us |
|---|---|---|---|---|---|
| tt | 32.47 nA | 2.73 nA | 2.07 nA | 0.324 and 0.321 nA | 2.401 and 1.749 nA |
| ss | 4.65 nA | 2.53 nA | 2.15 nA | 0.220 and 0.215 nA | 2.311 and 1.933 nA |
| ff | 13.92 nA | 2.09 nA | 1.66 nA | 1.060 and 0.957 nA | 1.027 and 0.700 nA |

After the clamp repairs and the new pass device of the regulator, with the same commands on the work tree after those changes:

| corner | ipd_clock_stopped, 40 to 45 us | avdd, 35 to 40 and 40 to 45 us | vcm, 35 to 40 and 40 to 45 us |
|---|---|---|---|
| tt | 1.44 nA | 0.682 and 0.645 nA | 1.014 and 0.789 nA |
| ff | 5.56 nA | 5.053 and 4.927 nA | 0.756 and 0.633 nA |

With the rail at avdd the off headers of tia_core and gain_ctrl leak at 1.9 V and 85 C, so the avdd part at ff rises from about 1 nA to 4.9 nA. The pd bench at ff then gives ipd 4.75 nA and chip_standby 11.5 nA, against 0.83 and 7.55 nA with the rail emptied. Both stay far inside their limits of 200 and 50 nA. ss was not run again after the repairs.

On the design that emptied vreg, the pd bench gave the same figures with the new check as before it.

| corner | ipd | iseq_pd | istandby | avdd, 10 to 20 and 20 to 30 us | vcm | dvdd |
|---|---|---|---|---|---|---|
| tt | 0.286 nA | 0.686 nA | 0.972 nA | 0.2399 and 0.2399 nA | 0.0459 and 0.0459 nA | 0.688 and 0.686 nA |
| ss | 0.255 nA | 0.539 nA | 0.793 nA | 0.2034 and 0.2034 nA | 0.0513 and 0.0513 nA | 0.540 and 0.539 nA |
| ff | 0.831 nA | 6.722 nA | 7.553 nA | 0.4778 and 0.4778 nA | 0.3531 and 0.3531 nA | 6.723 and 6.722 nA |

On that design the pd bench also passed the check at the five crossing corners of the crossing configuration (`signoff sim bench/crossings.toml pd --corner CORNER -j 1`), where ipd read 0.24 to 0.83 nA. The crossings after the repairs are in the crossing results.

At ff the pd_stopped run took 94 s before (30 us) and 104 s after (45 us), as wall time of `signoff sim`, with the two runs side by side. The wake-up with the clock running takes most of the run. The power-down after 13 us is cheap to simulate.

The probe runs that found the paths were copies of the pd_stopped bench that wrote the inner nodes up to 80 us (200 us at ss), on commit b2cf505 with the blocks extracted. A second copy ran with `--schematic` for the device currents and gate capacitances of xlb, xnr, xfol_ref and xfol_sig and the levels of en_n. The figures of the first two sections come from those runs: the node levels and the ff currents from the extracted probe, and the device currents, gate capacitances, en_n levels and the table at tt from the schematic probe. The probes were not run again on the work tree after this change.
