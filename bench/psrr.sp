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

  * take the dark small-signal gain near DC
  alter @vavdd[acmag] = 0
  alter @ipd[acmag] = 1
  ac lin 1 1m 1m
  let gain_dark = real(v(outp,outn))
  set slope_limit = "$&gain_dark"
  let slope_limit = 0.9 * $slope_limit
  set slope_limit = "$&slope_limit"

  * bisect for the top of the linear range
  * The top is the first light level where the output passes 0.5 V or its small-signal
  * gain falls 10% under the dark value. Past it the output only compresses further, so
  * seven halvings between no light and 0.7 V of output at the dark gain find it to 1% of that span.
  let light_max = 0.7 / $tz_dark_value
  set light_low = 0
  set light_high = "$&light_max"
  set light_mid = "$&light_max"
  set found = 0
  repeat 8
    alter ipd dc = $light_mid
    op
    let level = v(outp,outn)
    set level_value = "$&level"
    ac lin 1 1m 1m
    let gain = real(v(outp,outn))
    let beyond = ($level_value gt 0.5) | (gain lt $slope_limit)
    if beyond
      set light_high = $light_mid
      set found = 1
    else
      set light_low = $light_mid
    end
    let light_next = ($light_low + $light_high) / 2
    set light_mid = "$&light_next"
  end
  alter @ipd[acmag] = 0

  * ripple on avdd at the top of the linear range
  * No level file is written when 0.7 V of output at the dark gain is still linear.
  if $found = 0
    echo "psrr $tag: the output stays linear up to $light_high A, so no top was found"
  else
    alter ipd dc = $light_mid
    echo "psrr $tag: light level $light_mid A"
    op
    set outfile = psrr_{$tag}_level.dat
    wrdata $outfile v(outp,outn)
    alter @vavdd[acmag] = 1
    ac lin 1 1k 1k
    set outfile = psrr_{$tag}_lit.dat
    wrdata $outfile v(outp,outn)
    alter @vavdd[acmag] = 0
  end
  alter ipd dc = 0
end
.endc
.end
