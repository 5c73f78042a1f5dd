* Supply rejection at 1 kHz, dark and lit
* The row sets psrr_coarse, so that each coarse setting runs apart.
.param psrr_coarse=3
.param coarse_code={psrr_coarse} fine_code=15 dcoc_code=8 idc=0
.include bench/afe_frame.spice
.include spice/sdc.spice
.include spice/afe.spice
Xafe avdd 0 iin iin drive drive servo servo trip trip reg reg ibias vcm coarse0 coarse1 fine0 fine1 fine2 fine3 dcoc0 dcoc1 dcoc2 dcoc3
+ en_bias en_tia en_sdc clamp outp_i outn_i outp_i outn_i outp outn afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach fine 0 15
  alterparam fine_code = $fine
  alterparam idc = 0
  reset
  set tag = f{$fine}

  * take the transimpedance with no light
  op
  alter @vavdd[acmag] = 0
  alter @ipd[acmag] = 1
  ac lin 1 1k 1k
  let tz_dark = mag(v(outp,outn))
  set tz_dark_value = "$&tz_dark"

  * ripple on avdd with no light
  alter @ipd[acmag] = 0
  alter @vavdd[acmag] = 1
  ac lin 1 1k 1k
  set outfile = psrr_{$tag}_dark.dat
  wrdata $outfile v(outp,outn)

  * sweep the light up to 0.7 V of output at the dark transimpedance
  alter @vavdd[acmag] = 0
  let light_max = 0.7 / $tz_dark_value
  let light_step = light_max / 50
  dc ipd 0 $&light_max $&light_step
  let out = v(outp,outn)
  let slope = deriv(out)
  let slope_limit = 0.9 * slope[0]
  let beyond = (out gt 0.5) | (slope lt slope_limit)
  meas dc light_top when beyond = 0.5 rise=1

  * ripple on avdd at the top of the linear range
  * The top is the first light level where the output passes 0.5 V or its
  * slope falls 10% under the dark value, whichever comes first.
  alter ipd dc = $&light_top
  echo "psrr $tag: light level $&light_top A"
  op
  set outfile = psrr_{$tag}_level.dat
  wrdata $outfile v(outp,outn)
  alter @vavdd[acmag] = 1
  ac lin 1 1k 1k
  set outfile = psrr_{$tag}_lit.dat
  wrdata $outfile v(outp,outn)
  alter @vavdd[acmag] = 0
  alter ipd dc = 0
end
.endc
.end
