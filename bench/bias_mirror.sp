* Mirror ratio error of bias, every output against half the input
* The input comes from the 10 uA reference of the chain, with its compliance to avdd, and the
* enable rises as from the sequencer. Each output is held by a source at the level that its
* block gives it in the chain, and its current is averaged over the last 20 us of a transient.

* pick the output levels of the corner
* These are the pin levels in the chain at coarse 0 (an operating point of the schematic chain,
* within 1 mV at coarse 3). They differ by up to 0.5 V between ss and ff, so the supply of
* the corner picks its own list.
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
.param typical = {1 - slow - fast}
.param level_ibp_gc = {slow * 0.626 + typical * 0.580 + fast * 0.529}
.param level_ibn_gc = {slow * 0.790 + typical * 0.949 + fast * 1.122}
.param level_ibn_dcoc = {slow * 0.862 + typical * 1.105 + fast * 1.363}
.param level_ibp_op = {slow * 0.735 + typical * 0.696 + fast * 0.654}
.param level_ibp_reg = {slow * 0.776 + typical * 0.744 + fast * 0.711}

Vavdd avdd 0 {vdd}

* bias reference as in the chain, sensed at the pin
Bibias avdd ibias_source i = 10u * (1 - exp(-max(v(avdd, ibias_source), 0) / 0.05))
Vsense_in ibias_source ibias 0

* enable from the sequencer's supply through its output resistance
Ven en_source 0 pwl(0 0 1u 0 1.1u {vdd})
Ren en_source en 1k

* hold every output at its level
Vibp_gc ibp_gc 0 {level_ibp_gc}
Vibn_gc ibn_gc 0 {level_ibn_gc}
Vibn_dcoc ibn_dcoc 0 {level_ibn_dcoc}
Vibp_opp ibp_opp 0 {level_ibp_op}
Vibp_opn ibp_opn 0 {level_ibp_op}
Vibp_reg ibp_reg 0 {level_ibp_reg}

Xdut avdd 0 ibias en ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg bias

.control
set num_threads=1
save vsense_in#branch vibp_gc#branch vibn_gc#branch vibn_dcoc#branch vibp_opp#branch vibp_opn#branch vibp_reg#branch

* settle after the enable, then keep the last 20 us
tran 0.1u 60u 40u 0.1u
let input = mean(vsense_in#branch)
echo "input $&input A"

* print each output against half the input
foreach output ibp_gc ibn_gc ibn_dcoc ibp_opp ibp_opn ibp_reg
  let current = abs(mean(v{$output}#branch))
  let mirror_err_pct = 100 * abs(current / (input / 2) - 1)
  echo "$output: $&current A"
  print mirror_err_pct
end
.endc
.end
