* ----------------------------------------------------------------------------
* chop.sp    chopped full-scale gain and power, core as transistors
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}

vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

.csparam vdd = {vdd}

* At the slow corner the run stops with a timestep too small at a clk falling
* edge (trouble at node bp) unless the tolerances are tight and the step is
* held to 1 ns. KLU is used because the default solver spends most of the
* tt run factoring the matrix.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16 klu

.control
set num_threads=1

* timing
* Chopping starts near 2.6 us and lowers the gain by 0.06 to 0.18 %, a step
* that settles with a time constant of 7 to 8.5 us. Averaging starts at
* 12.2 us, where less than 0.006 dB of it is left. The window ends fall on
* clk falling edges, away from every strobe.
let period   = 833.333n
let chop_at  = 0.6u
let avg_from = 0.1u + 14.5*period
let avg_to   = 0.1u + 22.5*period
let tstop    = avg_to + 0.1u
let expected = floor((avg_to - avg_from)/(2*period) + 0.5)
let half     = 0.5*vdd

* results
let chop_up_us     = 0
let bridge_low_mv  = 0
let bridge_high_mv = 0
let gain_end_low   = 0
let gain_end_high  = 0
let strobes_low    = 0
let strobes_high   = 0
let vo_low         = 0
let vo_high        = 0
let vd_low         = 0
let vd_high        = 0
let power_uw       = 0
let complete       = 1

alterparam clk_on = 1
alterparam chop_at = $&chop_at
reset

* one transient at each full-scale end
save v(out) v(ref) v(inp) v(inn) v(sample) v(chop) v(vdd) i(vdd) i(vmir) i(viref) i(vref)
foreach temp_ntc 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  tran 0.5n $&tstop 0 1n

  unlet chop_up
  meas tran chop_up when v(chop)=$&half rise=1
  let chop_up_us = 1e6*chop_up

  * strobes inside the window
  let points  = length(time)
  let last    = points - 1
  let high    = v(sample) gt half
  let rising  = (high[1,last] - high[0,last-1]) gt 0.5
  let inside  = (time[1,last] ge avg_from)*(time[1,last] le avg_to)
  let strobe  = rising*inside
  let strobes = floor(mean(strobe)*last + 0.5)
  let tend    = time[last]
  let vo_all  = v(out) - v(ref)
  let vd_all  = v(inp) - v(inn)
  let vo_sum  = mean(strobe*vo_all[1,last])*last
  let vd_sum  = mean(strobe*vd_all[1,last])*last

  if tend lt tstop - 1n
    let complete = 0
    echo "NTC $temp_ntc C: run stopped at $&tend s"
  end
  if strobes ne expected
    let complete = 0
    echo "NTC $temp_ntc C: $&strobes strobes in the window, not $&expected"
  end
  * power over the window's two chop periods, counted as in the power bench
  if tend ge tstop - 1n
    * vdd here names the supply node's vector, so its level is measured
    let ichan = -i(vdd)-i(vmir)
    meas tran vsup avg v(vdd) from=$&avg_from to=$&avg_to
    meas tran ichan_avg avg ichan from=$&avg_from to=$&avg_to
    meas tran iref_avg avg i(viref) from=$&avg_from to=$&avg_to
    meas tran iext_avg avg i(vref) from=$&avg_from to=$&avg_to
    let power_uw = max(power_uw, 1e6*vsup*(ichan_avg+iref_avg+abs(iext_avg)))
  end

  if strobes gt 0
    let vo_mean = vo_sum/strobes
    let vd_mean = vd_sum/strobes
    if $temp_ntc = 12.5
      let strobes_low   = strobes
      let vo_low        = vo_mean
      let vd_low        = vd_mean
      let bridge_low_mv = 1000*vd_mean
      let gain_end_low  = vo_mean/vd_mean
    else
      let strobes_high   = strobes
      let vo_high        = vo_mean
      let vd_high        = vd_mean
      let bridge_high_mv = 1000*vd_mean
      let gain_end_high  = vo_mean/vd_mean
    end
  end
  destroy
end

* figures
print chop_up_us strobes_low strobes_high
if strobes_low gt 0
  print bridge_low_mv gain_end_low
end
if strobes_high gt 0
  print bridge_high_mv gain_end_high
end
if complete = 1
  let gain_db = db((vo_high - vo_low)/(vd_high - vd_low))
  print gain_db power_uw
end
.endc
.end
