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
     - ``make review-iin`` (DC sweep of the input from 0 to 400 nA at the highest setting, printing tia - iin) and the chip bench. At 100 nA the string drops 128 mV at tt against 137 mV on its small-signal line, 129 mV at ss against 157 mV and 133 mV at ff against 133 mV. chip_high, wake and settle are met at tt, ss and ff (worst 125.7 dBohm, 61.3 us, 0.0001 %).
   * - 2
     - ss, -20 C, 1.7 V. Standard-threshold PMOS puts sig_ls at 1.5 to 1.9 V, pushes the op-amp input pair into triode and leaves the inverters below threshold.
     - blocks every row at ss
     - pfet_01v8_lvt in every signal and bias PMOS, behind standard-threshold headers of L 0.5 um or more.
     - ``make review-op`` (operating point at ss printing the DC levels and block currents), and every bench at ss. At ss iin, tia and vrep sit at 0.515 to 0.568 V over the coarse codes, sig_ls and ref_ls at 1.21 to 1.26 V, and the op-amp input pairs keep 0.17 V of Vds above Vdsat. Every row is met at ss.
   * - 3
     - Lowest setting at ff, 5 uA plus a 5 uA peak sine. The ladder span and the overdrive shrink, and HD2 reaches about -34 dBc.
     - blocks thd at ff
     - The bootstrap cancels the square term of the string, and R at the lowest setting targets 1.5 kohm at tt.
     - thd bench at tt, ss and ff: -51.2, -50.9 and -49.5 dBc.
   * - 4
     - SDC op-amps. The input-pair capacitance puts a feedback pole near 1.3 MHz and leaves about 10 degrees of margin.
     - blocks pm_amp
     - A MIM across each R2 and across its twin in the + divider, and R1 = R2 of about 100 kohm.
     - stab bench, both op-amp loops at every coarse setting with fine 0 and 15. Worst margin 73 deg at tt and 68 deg at ff.
   * - 5
     - dcoc with sdc at the highest setting. The converter resistors load 15 uA followers, so the follower gain drops to about 0.77.
     - erodes tz_high
     - lvt followers at 40 uA each.
     - ``make review-dcoc`` (DC sweep of tia - vrep on dcoc with sdc, printing the slope) and tz at ss. At ss the slope is 0.971 at zero difference and 0.959 at +0.15 V with 38 uA in each follower, and tz_high is 128.8 dBohm.
   * - 6
     - turia_seq in READY, a pd_n pulse of 0.4 us between clock edges. ready falls and returns before the synchroniser sees the pulse, so ready is high on unsettled outputs.
     - breaks the defined READY
     - pd_n low clears ready and the settle counter and sets clamp asynchronously, so ready returns only after a full settle count.
     - ``make review-pulse`` (whole chip at tt with a 400 ns pd_n pulse after ready). ready fell 4 ns after pd_n and returned 61.6 us after the pulse ended.
   * - 7
     - pd at ff with ibias from an on-chip style source. Shorting ibias to vss in power-down keeps 10 uA flowing.
     - blocks ipd
     - A series switch opens ibias in power-down and a shunt grounds the mirror gate. The pd bench feeds ibias from a source with compliance to avdd and counts its current.
     - pd bench at ff: 4.95 nA, counting the ibias source and the vcm current.
   * - 8
     - tia_core at ss against ff. Self-biased standard-threshold stages spread their current about 50 times over the corners, and the coarse shift and the margin follow it.
     - blocks pm_tia at ss
     - lvt inverters, and loads mirrored from ibias with the smallest at coarse 3.
     - stab bench at the three corners, worst TIA margin 61.7 deg at ss. ``make review-op`` gives stage-1 currents of 2.6 to 10.6 uA at ss against 22 uA at tt.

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
     - pd bench at ff: 4.95 nA in all, 0.9 nA of it from vcm.
   * - 2
     - The enables clear only on clock edges. With clk stopped after pd_n falls, or during a supply ramp with pd_n low, the analog blocks stay powered.
     - breaks the power-down row in use
     - The enable flops are also cleared asynchronously from pd_n low, through a short chain of delay cells so that clamp rises first.
     - pd_stopped bench, kept as the row ipd_clock_stopped of the project's own: the chip wakes until every enable is set, the clock stops, then pd_n falls. 23.3 nA at ff.
   * - 3
     - Phase margin of the op-amp loops was to be shown at one setting only.
     - leaves a binding row unchecked
     - pm_amp_deg is printed for the gate-driver loop and both op-amp loops at every coarse setting with fine 0 and 15.
     - stab bench: 24 values of pm_amp_deg at each corner (gate driver and both op-amps). Worst 68.0 deg at ff.
