Design review
=============

The turia architecture was reviewed before design by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. Each fault below was fixed in the architecture before any circuit was drawn, and each has a bench or a run that shows the fix. The last column says what that run gave on the schematic at the corner named, from ``signoff run signoff/turia.toml`` and the ``make review`` targets of the same tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - Highest setting, 100 nA DC input. A weak-inversion string with a fixed gate saturates near UT / R (about 20 nA at 1.2 Mohm), so the TIA clips on the wake-up and settling rows.
     - blocks chip_high, wake, settle
     - Gate bootstrap in gain_ctrl: vboot = vtrip0 + beta (tia - vrep) with beta about 0.6. The term is zero with no input, so the small-signal R and the noise are unchanged.
     - ``make review-iin`` (DC sweep of the input from 0 to 400 nA at the highest setting, printing tia - iin) and the chip bench. At 100 nA the string drops 100.5 mV at tt against 93.8 mV on its small-signal line, 110.9 mV at ss against 113.3 mV and 96.8 mV at ff against 87.5 mV. chip_high, wake and settle are met at tt, ss and ff (worst 125.7 dBohm, 61.3 us, 0.0001 %).
   * - 2
     - ss, -20 C, 1.7 V. Standard-threshold PMOS puts sig_ls at 1.5 to 1.9 V, pushes the op-amp input pair into triode and leaves the inverters below threshold.
     - blocks every row at ss
     - pfet_01v8_lvt in every signal and bias PMOS, behind standard-threshold headers of L 0.5 um or more.
     - ``make review-op`` (operating point at ss printing the DC levels and block currents), and every bench at ss. At ss iin, tia and vrep sit at 0.490 to 0.557 V over the coarse codes, sig_ls and ref_ls at 1.19 to 1.25 V, and the op-amp input pairs keep 0.17 V of Vds above Vdsat. Every row is met at ss.
   * - 3
     - Lowest setting at ff, 5 uA plus a 5 uA peak sine. The ladder span and the overdrive shrink, and HD2 reaches about -34 dBc.
     - blocks thd at ff
     - The bootstrap cancels the square term of the string, and R at the lowest setting targets 1.5 kohm at tt.
     - thd bench at tt, ss and ff: -54.6, -52.1 and -54.0 dBc.
   * - 4
     - SDC op-amps. The input-pair capacitance puts a feedback pole near 1.3 MHz and leaves about 10 degrees of margin.
     - blocks pm_amp
     - A MIM across each R2 and across its twin in the + divider, and R1 = R2 of about 100 kohm.
     - stab bench, both op-amp loops at every coarse setting with fine 0 and 15. Worst margin 73 deg at tt and 68 deg at ff.
   * - 5
     - dcoc with sdc at the highest setting. The converter resistors load 15 uA followers, so the follower gain drops to about 0.77.
     - erodes tz_high
     - lvt followers at 40 uA each.
     - ``make review-dcoc`` (DC sweep of tia - vrep on dcoc with sdc, printing the slope) and tz at ss. At ss the slope is 0.971 at zero difference and 0.959 at +0.15 V with 38 uA in each follower, and tz_high is 125.9 dBohm.
   * - 6
     - turia_seq in READY, a pd_n pulse of 0.4 us between clock edges. ready falls and returns before the synchroniser sees the pulse, so ready is high on unsettled outputs.
     - breaks the defined READY
     - pd_n low clears ready and the settle counter and sets clamp asynchronously, so ready returns only after a full settle count.
     - ``make review-pulse`` (whole chip at tt with a 400 ns pd_n pulse after ready). ready fell 4 ns after pd_n and returned 61.6 us after the pulse ended.
   * - 7
     - pd at ff with ibias from an on-chip style source. Shorting ibias to vss in power-down keeps 10 uA flowing.
     - blocks ipd
     - A series switch opens ibias in power-down and a shunt grounds the mirror gate. The pd bench feeds ibias from a source with compliance to avdd and counts its current.
     - pd bench at ff: 4.96 nA, counting the ibias source and the vcm current.
   * - 8
     - tia_core at ss against ff. Self-biased standard-threshold stages spread their current about 50 times over the corners, and the coarse shift and the margin follow it.
     - blocks pm_tia at ss
     - lvt inverters. The coarse loads, first mirrored from ibias with the smallest at coarse 3, are now set by the coarse servo (finding 9).
     - stab bench at the three corners, worst TIA margin 59.0 deg at ff. ``make review-op`` gives stage-1 NMOS currents of 1.3 to 7.8 uA at ss over the coarse codes, against 2.5 to 15.7 uA at tt.

One suggested fix was not taken: switching binary-weighted widths of the string with the coarse code. Coarse gain is the indirect operating-point biasing of the first stage, and width switching would replace that mechanism. The gate bootstrap solves the same case.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - Power-down. The SDC dividers join vcm to sig_ls and ref_ls, and the followers, whose gates sink towards vss, conduct to vss. About 5 uA flow from vcm, which an avdd-only figure misses.
     - breaks the cut of every current path
     - An NMOS standby switch in each follower drain. The pd bench adds the vcm current to ipd_na.
     - pd bench at ff: 4.96 nA in all, 0.9 nA of it from vcm.
   * - 2
     - The enables clear only on clock edges. With clk stopped after pd_n falls, or during a supply ramp with pd_n low, the analog blocks stay powered.
     - breaks the power-down row in use
     - The enable flops are also cleared asynchronously from pd_n low, through a short chain of delay cells so that clamp rises first.
     - pd_stopped bench, kept as the row ipd_clock_stopped of the project's own: the chip wakes until every enable is set, the clock stops, then pd_n falls. 22.6 nA at ff.
   * - 3
     - Phase margin of the op-amp loops was to be shown at one setting only.
     - leaves a binding row unchecked
     - pm_amp_deg is printed for the gate-driver loop and both op-amp loops at every coarse setting with fine 0 and 15.
     - stab bench: 40 values of pm_amp_deg at each corner (gate driver, coarse servo, vtrip0 buffer and both op-amps). Worst 64.5 deg at ss, on the servo at coarse 0.

Review of the first circuit
---------------------------

The first circuit was swept over all 64 gain codes at tt, ss and ff, and two proposed fixes for its coarse gain were worked through by hand (cases 9 to 11). Cases 12 to 15 were met afterwards, in the runs at the crossing corners and while the TIA core was drawn and extracted. Unless a case says otherwise, its figures come from the chain benches with the extracted core and every other block as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 9
     - Coarse span at fine 15 of 4.8 dB at tt, 12.8 dB at ss and 2.6 dB at ff, and under 2 dB at fine 0. The coarse loads were fixed ibias mirrors while the self-biased stage-1 current follows process and temperature.
     - the coarse gain is nearly inert at ff
     - A servo in gain_ctrl holds vtrip0 - vrep at n UT ln N of an unequal weak-inversion pair, with N picked by the coarse code (1.25, 2.5, 5 and 10), and drives one sink on stage 1 and its twin on the replica. vtrip0 is buffered from the summing chain.
     - gain_table bench (own rows coarse_span, fine_step_min and coarse_step_min) in the whole sign-off run of commit 672ecf4, with the extracted core: coarse span 16.1 dB at tt, 16.5 dB at ss and 15.9 dB at ff, smallest fine step 2.29 dB (tt), smallest coarse step at fine 15 5.10 dB (ff). Fine 0 keeps about 2 dB, because the string is in strong inversion there. stab bench: servo margin at least 64.2 deg (ss, coarse 0), buffer at least 100 deg (ff).
   * - 10
     - Loads as a fixed ratio of the stage-1 current. At tt the lvt PMOS is a stiff source and at ss it is in weak inversion, so no one ratio gives the span at every corner without driving iin below 0 V.
     - the obvious fix for 9 fails
     - Not taken. The servo of finding 9 sets the shift, not the current.
     - No ratio design was built, so no run covers it.

   * - 11
     - Sequencer standby with the clock running: 683 nA from dvdd at ff against about 5 nA with the clock stopped. A clock gate enabled from the synchroniser deadlocks wake-up, and a latch-based gate cell still toggles its clock inverters.
     - erodes power-down, and a wrong gate breaks wake-up
     - A plain sky130_fd_sc_hd__and2_1 of clk and pd_n clocks every flop, so the gate is enabled by the pin itself and toggles no inner node while pd_n is low. Own row chip_standby: avdd, dvdd and vcm together with the clock running, at most 50 nA at ff. seq_bench drives pd_n rising with clk high and low and pulses at several clock phases.
     - pd bench at ff in the whole sign-off run of commit e175c60 (extracted core, schematic chain): seq_standby fell from 683 nA to 5.12 nA and chip_standby is 10.11 nA. chip bench in the same run: wake 61.25 us at tt, ss and ff, as before the gate. seq_bench: failures 0, with pd_n rising at three phases with clk high and three with it low.
   * - 12
     - Crossings, slow process at 85 C and at 27 C with resistors and capacitors low. The sequencer draws 3.75 uA (ss_hot) and 3.0 uA (ss_rc_low) from dvdd in power-down, almost all of it between clock edges. The kit's pfet_01v8_hvt of W 0.42 um and L 0.5 um in each delay cell of the clear chain conducts about 0.59 uA at ss and 85 C with its gate at dvdd, where ngspice with model checks on rejects that bin (Pclm and Dsub negative).
     - a model fault, no row affected; it would block a standby row that counts dvdd at a slow corner
     - The clear chain now uses nine sky130_fd_sc_hd__dlymetal6s6s_1, three per step, whose devices all pass the model checks at tt, ss and ff, and the own row chip_standby is held at ss as well as ff (doc/notes/seq-delay-cells.md).
     - scripts/cell_models.py on the new netlist with the candidates and the old cell added: only dlygate4sd3_1 failed, at ss. pd bench with the new chain: seq_standby 0.539 nA at ss and 6.72 nA at ff, chip_standby 0.737 nA (ss) and 11.71 nA (ff). seq_order at ss: en_sdc falls 1.58 ns after clamp. The first figures, with the old chain, were seq_standby 3750 nA at ss_hot and 2997 nA at ss_rc_low (``make crossings``).
   * - 13
     - Drawn core, heavy coarse loads. The TIA loop holds the stage-1 drain at the trip point of stage 2 while the replica's drain follows its gate down, so the two NMOS devices see different drain voltages and iin - vrep grows with the load.
     - erodes the offset, which the DCOC trim must take up
     - Stage 1, its diode load and the replica are drawn as common-centroid fingers with dummies, and the two sinks as interleaved fingers, so only this systematic part remains. Own row trip_offset on the core alone, at the servo's load of each coarse setting.
     - ``signoff run signoff/tia_core.toml``, row trip_offset on the extracted core: at most 3.02 mV (tt), 0.62 mV (ss) and 5.44 mV (ff, coarse 0), limit 10 mV.
   * - 14
     - Drawn core at ss and ff. The kit's corner models shift a multi-finger instance (nf = 20) differently from the same fingers drawn as separate devices, so the schematic and the extracted core disagree by up to 3.3 mV of trip difference although the extraction adds only capacitance.
     - the schematic is not a safe stand-in for the drawn core at the corners
     - None in the design. The chain benches simulate the extracted core, and the schematic figures of the core are given beside the extracted ones.
     - ``signoff sim signoff/tia_core.toml tia_offset --corner ss --schematic`` against the extracted run: 3.42 against 0.08 mV at coarse 0, ss. A 12.8 um by 2 um NMOS carries 6.42 uA as one nf = 20 instance and 6.37 uA as 20 fingers at ss and -20 C.
   * - 15
     - Drawn core parasitics. Magic reports the metal4 over metal3 overlap of each MIM as wiring beside the device (88 fF across Cc and 91 fF across Cf, about 5% of each), and the isolated p-well of the string puts 48 fF from fb to avdd, so supply noise couples into the input.
     - erodes the loop margin and the bandwidth slightly; a supply rejection term at the input
     - Kept. The extracted netlist is what the chain benches simulate, so the extra Cc and Cf are counted in every row. The ring of the deep n-well is tied to avdd as the plan asks.
     - stab and bw benches on the extracted core in the whole sign-off run of commit 672ecf4: pm_tia at least 59.3 deg (ff) and bw at least 71.2 kHz (ss). The supply coupling is not simulated by any bench.

Review of the model, the logic and the flow
-------------------------------------------

These cases were met while the real-number model, the sequencer's testbench and reset test, and its OpenROAD flow were built. The model figures come from the model bench at each corner, with the extracted core and every other block as a schematic. The logic figures come from Icarus with the kit's functional cell models, and the flow figures from the routed sequencer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 16
     - Model at the lowest setting. The model multiplies the string's own resistance by the converter gain, while the chain also carries the finite gain of the TIA loop, which is lowest when the string is smallest.
     - limits the model's agreement at low gain
     - None needed. The error stays well inside the model row, and the chain's own run is the reference.
     - model bench (row model): in the whole sign-off run of commit e175c60 the worst tz_err_db is at coarse 0, fine 0 at every corner: 0.105 dB (tt), 0.151 dB (ss) and 0.080 dB (ff), limit 0.5 dB.
   * - 17
     - Model at large input. The string is nonlinear, and at the highest setting 100 nA gives 15% more output than the small-signal line, while the model's string is linear.
     - the model reads about 1.2 dB low at 100 nA, highest setting; its linearity record shows only the converter's clip
     - Kept as a limit of the model. The model is used for small-signal records and for the sequencer's testbench, and the transistor chip bench holds the large-signal rows (chip_high, settle).
     - ``make model-linearity`` at tt: the model leaves 1% of its line only at its clip of 1.331 V (805 nA at the highest setting). doc/model-records.md.
   * - 18
     - Model noise. The model's noise is white and sized at 1 kHz, while the TIA's .noise falls from 0.25 pA/rtHz below 1 kHz to 0.15 pA/rtHz at 10 to 20 kHz.
     - the model's noise is an estimate, low by about a fifth below 1 kHz and high by about a quarter above
     - Kept, and said wherever the model's noise is used. The noise rows are held by the chain's own .noise bench.
     - ``make model-noise`` at tt: 0.202, 0.196 and 0.200 pA/rtHz in the three bands against 0.254, 0.156 and 0.146 pA/rtHz from .noise. doc/model-records.md.
   * - 19
     - Output at ready in the model. ready follows unclamp by two clock edges, 2 us. With an interim converter pole of 300 kHz the model's output was 2.3% from settled at ready, while the transistor chip bench gives 0.0001% because the op-amp output is already settled behind the series gate.
     - would fail seq_bench on a slow converter pole
     - None in the sequencer. The model bench takes the pole from the converter with its 2 pF loads (650 kHz at tt), and the model settles the loads after unclamp with that pole, which is the conservative case.
     - ``make seq-bench`` with model/turia_tt.params: failures 0, output at ready at most 0.0284% from settled over 33 wake-ups, ready 60.50 to 61.50 us after pd_n.
   * - 20
     - Clock gate, pd_n rising while clk is high. The AND passes a rising edge at the same moment as the release of sync_first's own clear, so in silicon the edge may be missed or leave sync_first metastable.
     - costs at most the one edge that it gains
     - None needed. en_bias, the second stage of the synchroniser, samples sync_first a full clock period later, and a missed edge only returns the wake-up to its timing with pd_n rising while clk is low. seq_bench checks both phases and pd_n pulses at six phases.
     - ``make seq-bench``: ready 60.5 to 61.0 us after pd_n with clk high at the rise and 61.0 to 61.5 us with clk low, with the same order and counts between en_bias and ready. Every pd_n pulse of 0.1 to 1.5 us cleared ready at once and cost a full settle count.
   * - 21
     - Reset in RTL simulation. The RTL's asynchronous clears act on the edge of pd_n, so a testbench that holds pd_n at 0 from time 0 gives no edge and leaves every flop unknown, while the kit's cells and the silicon clear on the level.
     - a reset test that starts from a known pd_n proves nothing
     - The reset test starts pd_n unknown and drives it low, on the RTL and on a gate netlist synthesised from the same RTL, with the clock running, stopped low, stopped high and undriven.
     - ``make seq-reset``: unknown_outputs 0 on the RTL and 0 on the gate netlist. The planted fault seq_ready_sync_clear (ready cleared only on a clock edge) fails seq_bench.
   * - 22
     - Flow and benches, input edges. The benches drove clk and pd_n with 5 ns ramps (3 ns from 20 to 80%), beyond the 1.5 ns that the kit's cells are characterised for, so the flow could not time the edges that the benches simulate.
     - the timing would not hold for the simulated edges
     - The benches now drive 1.5 ns ramps (0.9 ns from 20 to 80%), the flow times 1 ns edges, and the datasheet asks for edges of 1 ns or less.
     - chip bench at ss with the new edges: wake 61.25 us, settle 8.2e-5 %, chip_high 125.7 dBohm; pd_stopped at ff: 22.67 nA. seq_flow in the whole sign-off run of commit e175c60: setup slack 995.9 ns (slow) and 998.9 ns (fast), hold slack 0.713 ns (slow) and 0.214 ns (fast), no router violation.
   * - 23
     - Flow, kept cells. Marking the clock gate and the six delay cells dont_touch after synthesis made the flow skip their supply connections (ODB-0383), so seven cells were left off VDD and VSS.
     - an unpowered clock gate and clear chain in the routed block
     - flow/keep_cells.tcl connects their supplies before it marks them, and the report script stops if any of them has changed type, net or supply pin.
     - seq_flow: the clock gate and the delay cells come through with their cell types, nets and supply pins unchanged.

Review of the signed-off design
-------------------------------

The signed-off design (commit c0bcb8f, extracted core, schematic chain) was run outside the project against cases that a wrist-worn PPG chip meets and that no row covered. Each case below was repaired and now has a row of its own, or a run that shows the repair. Cases 29 and 30 were met while the repairs were made. Unless a case says otherwise, its figures come from the whole sign-off run of commit 1ee9d30, with the extracted core and every other block as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 24
     - 1 V of AC on avdd with no light: the differential output carried -23.4 dB at coarse 0 and -33.1 dB at coarse 3 (tt, 1 kHz), because iin moved 68 mV/V and vrep 103 mV/V.
     - LED-synchronous supply droop reaches the output
     - A new leaf, regulator, holds a rail at 12/7 of vcm (1.54 V), and tia_core and gain_ctrl run from it, so stage 1, its replica, stage 2, the trip reference and the gate-driver chain no longer see avdd. Its loop is part of pm_amp.
     - psrr bench (own row psrr, at least 40 dB, dark and lit at every coarse setting with fine 0 and 15): worst 46.9 dB at ss, lit, coarse 3 and fine 15; dark at least 79 dB at every corner. doc/notes/supply-rejection.md.
   * - 25
     - 20 pF at iin: pm_tia fell to 32 to 35 degrees and the response peaked by up to 5.0 dB (coarse 0, fine 15, ff), and the noise at 20 kHz rose to 0.320 pA/rtHz (tt).
     - ringing and noise peaking with a real photodiode
     - Cf of 4 pF at every code, and 8 pF more switched in below the top four codes (coarse 2 and 3 with fine 14 and 15), decoded in gain_ctrl. Bandwidth falls from 71 to 27 kHz worst, against the 20 kHz limit.
     - stab (own row pm_tia_20p): at least 55.9 degrees (ff). noise (own row irn_20k_20p): at most 0.365 pA/rtHz (ff). bw: at least 27.3 kHz (ss).
   * - 26
     - DCOC step of 6.8 mV at the output against a raw offset of 8.0 mV over 50 samples and up to 11 mV of systematic offset: the trim ended near half a step (3.28 mV worst).
     - the stretch row had little margin
     - DAC LSB of 9/8 of a mirror unit (0.703 uA), base raised so that code 8 still matches the signal follower.
     - dcoc_range bench (own rows dcoc_step at most 3.5 mV and dcoc_reach at least 8.4 mV, every coarse setting): largest step 3.09 mV (ff), smallest reach 13.7 mV (ss). trim under 10 mismatch samples: offset_trim at most 1.33 mV, offset_raw 0.10 to 7.14 mV. doc/notes/dcoc-step.md.
   * - 27
     - Sequencer power-down at ss: the delay cells' pfet_01v8_hvt of W 0.42, L 0.5 fails BSIM4's check at ss (Pclm = -0.145 in the kit's combined library), and the gate netlist read 0.52 uA at ss and 3.5 uA at ss and 85 C.
     - standby at slow corners could not be trusted
     - Nine dlymetal6s6s_1, three for each clear, whose devices pass the check at tt, ss and ff. ``make cell-models`` checks every cell of the gate netlist in plain ngspice.
     - pd bench (own row chip_standby, now at ss and ff): 0.62 nA at ss and 7.92 nA at ff, limit 50 nA. ``signoff sim signoff/turia.toml seq_order --corner ss`` on commit f9a9d2b: clamp rises and en_sdc, en_tia and en_bias fall 1.41, 2.99, 4.86 and 6.79 ns after pd_n. seq_flow: setup slack 995.9 ns (slow) and 998.9 ns (fast), hold slack 0.705 ns (slow) and 0.211 ns (fast), no router violation. doc/notes/seq-delay-cells.md.
   * - 28
     - 1 kHz on avdd with the light near the top of the linear range: vg - iin and the ladder current carried avdd into R, and the output rejected the ripple by only 12.0 to 16.4 dB (tt).
     - supply rejection under light
     - The same regulated rail, which also feeds the ladder source and the diode bias of gain_ctrl.
     - psrr bench, lit case (the light at 0.5 V of output or a 10% fall of the slope): worst at ss, coarse 3, fine 15, within the psrr figures of case 24.
   * - 29
     - Wake-up at ss on the regulated rail: the lower stage currents halved the loop gain of the TIA, the lit bandwidth at the highest setting fell to 13.5 kHz, and the output stood 1.03% from its final value at ready.
     - would miss settle at ss
     - Stage 2 of tia_core is now a 1/20 copy of stage 1 (half as many fingers in series), with twice the current at the same trip point. Halving Cc instead dropped pm_tia_20p to 41.8 degrees at ff.
     - chip bench: settle at most 0.161 % (ss), wake 61.25 us, chip_high at least 125.8 dBohm.
   * - 30
     - 20 pF at iin at the fine codes between 0 and 15: with the Cf switched by coarse1 alone, coarse 2 and 3 at fine 8 to 13 kept only 39 to 47 degrees, because the rows held fine 0 and 15 only.
     - ringing at the middle codes with a real photodiode
     - The wide Cf at every code but the top four, and 12 pF in all where it is wide (three recorded attempts in doc/notes/tia-20p.md).
     - stab_codes bench (own row pm_tia_20p_codes, fine 1 to 14 at every coarse setting): at least 50.9 degrees (ff), 52.8 (tt) and 54.8 (ss).

Review of the drawn converter path
----------------------------------

These cases were met while bias, dcoc, sdc_opamp, sdc_res and out_clamp were drawn and their extracted netlists took the place of the schematics in every chain bench. Unless a case says otherwise, its figures come from the whole CI run of commit 16c3ee8, with those five blocks and tia_core extracted (capacitance only) and gain_ctrl and the regulator as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 31
     - The converter's eight resistors and four MIMs sat in the parent sdc.spice, where no layout could reach them.
     - the matching that sets the gain and the common mode could not be drawn
     - A leaf sdc_res holds the network, each resistor as the four series units of L 105.5 um that its array draws (0.8% more resistance on every resistor alike).
     - ``signoff sim signoff/turia.toml cm stab --corner tt`` before and after the move: the same nominal figures to four digits (doc/notes/sdc_res-layout.md). CI: cm at most 3.08 mV (ff), pm_amp at least 58.3 degrees (ss).
   * - 32
     - The first dcoc counted no DRC error in its script, and sign-off's Magic rules found 160 LU.3 errors (p diffusion more than 15 um from an n tap) in the 80 um wide mirror array.
     - a block that passes its own build fails sign-off, and the array risks latch-up
     - Every script checks with Magic's full rules; the array has three n-tap columns.
     - ``signoff run signoff/dcoc.toml``: no DRC error in Magic or KLayout, LVS match.
   * - 33
     - With the full rules set before writing, the GDS lost the high-resistance poly marker, and sdc_res and the zero resistor of sdc_opamp extracted as res_generic_po.
     - LVS fails, and a chain bench on such a netlist would run the converter on resistors a fraction of their value
     - The layouts are written first and checked after (doc/notes/layout-primitives.md).
     - ``signoff run signoff/sdc_res.toml`` and ``signoff/sdc_opamp.toml``: LVS match on both.
   * - 34
     - The planted Miller placeholder patched only the op-amp's schematic, which the chain no longer simulates once the op-amp is drawn.
     - the fault would no longer be caught
     - The patch leaves the Miller MIM at 4 by 4 um in the schematic and the layout alike, so LVS matches and the extracted op-amp carries the slip.
     - Caught by pm_loop in signoff/sdc_opamp.toml (-35 to -18 degrees) and by pm_amp in signoff/turia.toml, in the CI run.
   * - 35
     - The model bench timed the bias wake-up from a device current of bias, which an extracted netlist does not name.
     - the model bench would stop on a drawn bias
     - It times the NMOS mirror gate of bias, a net that the extraction keeps.
     - model row in CI: at most 0.309 dB (ss).
   * - 36
     - The extracted dcoc loads sig_ls with 311 fF and ref_ls with 361 fF, against the 30 fF each (plus 20 fF in afe) of the estimates, and ibn with 378 fF against 50 fF.
     - less bandwidth or margin in the chain than the schematic showed
     - None needed: every chain row stays met.
     - CI: bw at least 27.3 kHz (ss), pm_tia at least 75.1 degrees (ff), pm_amp at least 58.3 degrees (ss), settle at most 0.161% (ss).
   * - 37
     - Ten mismatch samples on the extracted dcoc alone give DAC steps of 1.21 to 1.78 mV at ref_ls at ff; one passes 1.75 mV (3.5 mV at the output) at the carry from code 7 to code 8.
     - the DCOC step can pass the 3.5 mV of dcoc_step under mismatch at ff, which the rows judge without mismatch
     - None yet. The step follows from the sizes of the DAC units, not from their arrangement. The trim under mismatch still ends at most 1.20 mV from zero (tt).
     - ``signoff sim signoff/dcoc.toml dcoc_step --corner ff --samples 10`` (doc/notes/dcoc-layout.md); offset_trim in CI.
   * - 38
     - The extracted blocks carry every finger and dummy as a device of its own (dcoc 285 devices against 33 in its schematic, 60 of them dummies), and the chain benches slowed: thd at tt takes 21.7 s against 8.3 s on the schematics (``signoff sim ... thd --corner tt``), the whole-chip benches 11 to 13 minutes a corner, and psrr, which started last, 18 minutes at tt.
     - CI took 2,627 s on 8 cores, past its 30 minute aim
     - psrr runs each coarse setting apart and comes first among the own rows. The rest stays open until the whole-chip benches run on the drawn macro alone.
     - ``.ci/run`` on clean clones of commits 577dc75 and eab0a98: 2,283 s and 2,040 s, with the same figures (psrr at tt 6.4 minutes in four runs on its own, against 18 minutes in one run inside CI). Still past the 30 minute aim.

Review of the repaired design
-----------------------------

Runs outside CI on commit ac74fd1 found that psrr missed at three crossing corners, that the differential transimpedance peaked at ss at the lowest codes, and that ipd_clock_stopped averaged a discharge. Cases 39 to 44 were met while those were repaired. Unless a case says otherwise, its figures come from the whole CI run of commit 835fd60, with tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp extracted (capacitance only) and gain_ctrl and the regulator as schematics, and the crossing figures from one ``make crossings`` on the tree of commit e09d527, whose circuits are the same (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 39
     - At 1.7 V the 1.54 V rail left the header and the lvt pass device of the regulator 0.16 V. The pass device ran in triode (Vdsat 0.40 V against 0.125 V at ff and 85 C), the loop gain fell to 23 and vreg carried -30 dB of the ripple. psrr read 35.4 dB at ff and 1.7 V and 39.9 dB at ss_hot.
     - the own row psrr missed at 1.7 V, at three crossings and at ff once the row holds both ends of the supply
     - A standard pass device of W 640 and L 0.5 on avdd with no header, saturated with 0.165 V at 200 uA (doc/notes/supply-rejection.md, with the options compared). The psrr row now runs at 1.7 and 1.9 V at each corner.
     - vreg carries -54 dB or less of the ripple at every corner and supply, dark and lit, and the regulator's loop gain at 1 kHz is 375 to 425. psrr: at least 42.7 dB (ss and 1.7 V, lit at fine 0 of coarse 3), 59.0 dB at ff and 1.7 V against 35.4 dB before, and at least 49.0 dB at the crossings (ss_rc_low).
   * - 40
     - With the rail clean, a ripple path through DCOC remains. With light, the two followers and their PMOS mirrors on avdd sit at different drops, and at ss, -20 C and 1.7 V the mirror of sig_ls nears the edge of saturation at the top of the linear range, so their difference moves by about 6.5% of the lit output for each volt of avdd. The old rail's own ripple had cancelled most of it at ss.
     - psrr at ss and 1.7 V, lit at fine 0, keeps only 2.7 dB, and with the trial ladder of case 41 it fell to 36.4 dB
     - None yet. The cure lies in the headroom of the DCOC mirrors at 1.7 V (a lower Vdsat or a lower follower Vsg), which means redrawing dcoc.
     - Split-supply probe at ss, 1.7 V, coarse 3, fine 0: dcoc +20.3 mV/V, sdc -4.4 mV/V, regulator -0.8 mV/V. CI: psrr at ss and 1.7 V 42.7 dB, 2.7 dB inside the row (55.1 dB at ss and 1.9 V).
   * - 41
     - At ss, coarse 0 and fine 0 the transimpedance peaked 4.7 dB near 280 kHz (5.3 dB with 20 pF). No loop lacks margin: above the TIA loop's crossover (178 kHz with 86 degrees at that code) the input current runs through the string of about 1.3 kohm into stage 3's output impedance of about 3 kohm.
     - an LED edge overshoots at the lowest codes
     - The MIMs across R2 of the converter went from 1.25 to 5 pF, which puts the converter's pole at 160 kHz, below that rise (doc/notes/closed-loop-peak.md). Three ladders that raised R at fine 0 were tried first. The last two met the peak but cost THD at the lowest setting (-36.8 dBc at ss and -34.8 dBc at ss_rc_low for the third), and all three were withdrawn. New own rows peak_1p and peak_20p.
     - CI: peak_1p at most 0.605 dB and peak_20p at most 0.783 dB (ss), at most 0.0066 and 0.24 dB at the crossings. pm_loop of sdc_opamp at least 60.4 degrees (ff), bw at least 26.0 kHz (ss).
   * - 42
     - ipd_clock_stopped averaged 20 to 30 us after a wake-up, while vrep and the converter's network still discharged into vcm (32.5 nA at tt, 13.9 nA at ff, against under 1 nA standing).
     - the row read a tail, not a standby current
     - The bench runs to 45 us and reads 40 to 45 us, and the post fails unless 35 to 40 us agrees within 10% or 1 nA (doc/notes/standby-vcm-discharge.md). The pd bench carries the same check.
     - CI: ipd_clock_stopped 5.56 nA (13.3 nA before), avdd settled within 3% and vcm within the 1 nA floor at ff.
   * - 43
     - tia_core and gain_ctrl make en_n on vreg, which the regulator emptied in power-down, so their pull-downs stayed off: vload floated at 0.41 V and iin drifted below ground with no clamp.
     - the input is not clamped in power-down, and the coarse loads stay half on
     - The regulator ties vreg to avdd in power-down, and gain_ctrl empties tia and vrep there.
     - pd_stopped probe at tt and ss: en_n at avdd, iin and vload at 0 V, tia and vrep at 0 V within 1 us. CI: ipd 4.75 nA (0.83 nA before), chip_standby 11.5 nA (7.55 nA before) at ff, the off headers on the tied rail leaking at 1.9 V and 85 C.
   * - 44
     - The chain's AC benches spend most of their time in operating points that need about 2,400 Newton iterations each, and psrr swept 51 DC points per fine code. Doubling psrr for both ends of the supply would have taken CI further past its 30 minute aim.
     - CI past 30 minutes, and still past it
     - psrr finds the top of the linear range by bisection (eight operating points and small-signal gains per fine code), the benches drop the operating point before each AC run (ngspice takes its own), the loop benches sweep at ten points a decade (every margin within 0.12 degrees), the longest own benches come first, and the whole-chip frame solves with KLU (a quarter faster on the chip bench with the same figures). KLU has no noise analysis, so the AC frame keeps Sparse.
     - ``.ci/run`` on a clean clone of 835fd60: 2,110 s, the chain's sign-off 1,438 s and its faults 543 s. On e09d527, the same circuits with the loop benches at twenty points a decade, 1,868 s. Still past the 30 minute aim.
   * - 45
     - The datasheet gave iin as 0.55 V and the peak rows no light condition; 10 uA at fine 0 fails at ss.
     - misleads users
     - iin by coarse code; peak rows say no DC input.
     - review_op, lit peak copy, c6c752e.
