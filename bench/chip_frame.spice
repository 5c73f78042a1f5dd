* Whole-chip testbench frame

* integrate with gear and a small shunt on every node
* The kit's standard-cell netlists carry no junction areas, so inner flop nodes
* float. Under the default trapezoidal rule one overshoots and the settle counter
* skips a count. Gear with 2 fF of shunt, with each deck's transient step held
* to 20 ns, counts as the RTL does at every corner. A 50 ns step still skips.
.option method=gear cshunt=2e-15 trtol=1

* solve with KLU
* On the extracted blocks and the kit cells it runs the chip bench about a quarter faster than
* Sparse with the same figures. KLU has no noise analysis, so the AC frame keeps Sparse.
.option klu

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* photodiode capacitance
Cpd iin 0 1p

* bias reference with compliance to avdd
Bibias avdd ibias i = 10u * (1 - exp(-max(v(avdd, ibias), 0) / 0.05))

* common-mode reference through 100 ohm
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 100

* static codes through 1 kohm, the coarse sources come from each deck
Vfine0 fine0_source 0 {vdd * (fine_code - 2 * floor(fine_code / 2))}
Vfine1 fine1_source 0 {vdd * (floor(fine_code / 2) - 2 * floor(fine_code / 4))}
Vfine2 fine2_source 0 {vdd * (floor(fine_code / 4) - 2 * floor(fine_code / 8))}
Vfine3 fine3_source 0 {vdd * floor(fine_code / 8)}
Vdcoc0 dcoc0_source 0 {vdd * (dcoc_code - 2 * floor(dcoc_code / 2))}
Vdcoc1 dcoc1_source 0 {vdd * (floor(dcoc_code / 2) - 2 * floor(dcoc_code / 4))}
Vdcoc2 dcoc2_source 0 {vdd * (floor(dcoc_code / 4) - 2 * floor(dcoc_code / 8))}
Vdcoc3 dcoc3_source 0 {vdd * floor(dcoc_code / 8)}
Rcoarse0 coarse0_source coarse0 1k
Rcoarse1 coarse1_source coarse1 1k
Rfine0 fine0_source fine0 1k
Rfine1 fine1_source fine1 1k
Rfine2 fine2_source fine2 1k
Rfine3 fine3_source fine3 1k
Rdcoc0 dcoc0_source dcoc0 1k
Rdcoc1 dcoc1_source dcoc1 1k
Rdcoc2 dcoc2_source dcoc2 1k
Rdcoc3 dcoc3_source dcoc3 1k

* sampling capacitors
Coutp outp 0 2p
Coutn outn 0 2p

* chip
Xchip avdd dvdd 0 iin ibias vcm clk pd_n coarse0 coarse1 fine0 fine1 fine2 fine3
+ dcoc0 dcoc1 dcoc2 dcoc3 outp outn ready turia
