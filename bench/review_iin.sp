* Large-input sweep at the highest setting
.param coarse_code=3 fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

.control
set num_threads=1

* sweep the photocurrent and print the string drop against the small-signal line
dc Ipd 0 400n 20n
let current_na = vector(21) * 20
let drop_mv = (v(xafe.tia) - v(iin)) * 1e3
let resistance_mohm = (drop_mv[1] - drop_mv[0]) / 20e-9 * 1e-9
let linear_mv = resistance_mohm * current_na
print resistance_mohm
print current_na drop_mv linear_mv
.endc
.end
