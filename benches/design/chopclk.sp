* ----------------------------------------------------------------------------
* chopclk.sp    chopper clock logic on the kit's cell transistors
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.param period = 833.333n
.include sg13g2_stdcell.spice
.include spice/sabinamp_chopclk.spice
* Trapezoidal integration with tight tolerances. At default tolerances the
* flops flipped at clk's falling edges, and gear stopped there with a timestep
* too small at the slow corner.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16
.csparam vdd = {vdd}
.csparam period = {period}

* supplies and clk through its source resistance
vdd   vdd  0  {vdd}
vss   vss  0  0
vclk  clks 0  pulse(0 {vdd} 100n 10n 10n {period/2 - 10n} {period})
rclk  clks clk 1k

* pd high, then chop low, then chopped, then pd high again. chop rises
* while clk is high, so the gate passes an early edge to the synchroniser.
vpd   pd   0  pwl(0 {vdd} 3.6u {vdd} 3.61u 0 15u 0 15.01u {vdd})
vchop chop 0  pwl(0 {vdd} 3.5u {vdd} 3.51u 0 6.2u 0 6.21u {vdd})

xlogic clk pd chop ph phb sample vdd vss sabinamp_chopclk
cph    ph     0  15f
cphb   phb    0  15f
csample sample 0 10f

.control
set num_threads=1
save v(ph) v(phb) v(sample) v(pd) v(chop) i(vdd)
tran 1n 17u 0 2n

let half = 0.5 * vdd
let fclk = 1 / period

* rest states and supply current
meas tran ph_pd_max      max v(ph)     from=0.5u    to=3.4u
meas tran phb_pd_min     min v(phb)    from=0.5u    to=3.4u
meas tran sample_pd_max  max v(sample) from=0.5u    to=3.4u
meas tran idd_pd         avg i(vdd)    from=0.9333u to=3.4333u
meas tran ph_off_max     max v(ph)     from=4u      to=6.1u
meas tran phb_off_min    min v(phb)    from=4u      to=6.1u
meas tran sample_off_max max v(sample) from=4u      to=6.1u
meas tran idd_off        avg i(vdd)    from=4.2667u to=5.9333u
meas tran ph_end_max     max v(ph)     from=15.1u   to=16.9u
meas tran phb_end_min    min v(phb)    from=15.1u   to=16.9u
meas tran sample_end_max max v(sample) from=15.1u   to=16.9u

* chopped edges
meas tran chop_up      when v(chop)=$&half rise=1
meas tran pd_up        when v(pd)=$&half rise=1
meas tran ph_rise1     when v(ph)=$&half rise=1
meas tran ph_rise2     when v(ph)=$&half rise=2
meas tran ph_rise3     when v(ph)=$&half rise=3
meas tran ph_fall1     when v(ph)=$&half fall=1
meas tran ph_fall2     when v(ph)=$&half fall=2
meas tran ph_pd_fall   when v(ph)=$&half fall=3
meas tran phb_fall1    when v(phb)=$&half fall=1
meas tran phb_fall2    when v(phb)=$&half fall=2
meas tran phb_rise1    when v(phb)=$&half rise=1
meas tran phb_rise2    when v(phb)=$&half rise=2
meas tran sample_rise1 when v(sample)=$&half rise=1
meas tran sample_rise2 when v(sample)=$&half rise=2
meas tran idd_chop     avg i(vdd) from=7.8u to=14.4667u

* figures
let fchop_khz        = 1e-3 / (ph_rise3 - ph_rise2)
let clk_ratio        = fclk * (ph_rise3 - ph_rise2)
let duty_pct         = 100 * (ph_fall2 - ph_rise2) / (ph_rise3 - ph_rise2)
let start_periods    = (ph_rise1 - chop_up) * fclk
let first_half_pct   = 100 * (ph_fall1 - ph_rise1) * fclk / 2
let skew_r1          = abs(phb_fall1 - ph_rise1)
let skew_r2          = abs(phb_fall2 - ph_rise2)
let skew_f1          = abs(phb_rise1 - ph_fall1)
let skew_f2          = abs(phb_rise2 - ph_fall2)
let skew_ns          = 1e9 * max(max(skew_r1, skew_r2), max(skew_f1, skew_f2))
let sample_mid1_ns   = 1e9 * (sample_rise1 - 0.5 * (ph_rise1 + ph_fall1))
let sample_mid2_ns   = 1e9 * (sample_rise2 - 0.5 * (ph_fall1 + ph_rise2))
let sample_mid_ns    = max(abs(sample_mid1_ns), abs(sample_mid2_ns))
let rest_ph_mv       = 1e3 * max(max(ph_pd_max, ph_off_max), ph_end_max)
let rest_phb_mv      = 1e3 * (vdd - min(min(phb_pd_min, phb_off_min), phb_end_min))
let rest_sample_mv   = 1e3 * max(max(sample_pd_max, sample_off_max), sample_end_max)
let pd_fall_ns       = 1e9 * (ph_pd_fall - pd_up)
let idd_pd_na        = -1e9 * idd_pd
let idd_off_na       = -1e9 * idd_off
let idd_chop_na      = -1e9 * idd_chop

* checks
let failures = 0
if abs(clk_ratio - 4) > 0.01
  let failures = failures + 1
  echo "check failed: clk_ratio not 4"
end
if abs(duty_pct - 50) > 1
  let failures = failures + 1
  echo "check failed: duty_pct outside 49 to 51"
end
if start_periods < 1 or start_periods > 3
  let failures = failures + 1
  echo "check failed: start_periods outside 1 to 3"
end
if first_half_pct < 99
  let failures = failures + 1
  echo "check failed: first half period cut short"
end
if skew_ns > 2
  let failures = failures + 1
  echo "check failed: skew_ns above 2"
end
if sample_mid_ns > 5
  let failures = failures + 1
  echo "check failed: sample more than 5 ns from mid half period"
end
if rest_ph_mv > 50 or rest_phb_mv > 50 or rest_sample_mv > 50
  let failures = failures + 1
  echo "check failed: outputs not at rest"
end
if pd_fall_ns > 5
  let failures = failures + 1
  echo "check failed: pd_fall_ns above 5"
end
if idd_pd_na > 50
  let failures = failures + 1
  echo "check failed: idd_pd_na above 50"
end

echo "fchop_khz = $&fchop_khz"
echo "clk_ratio = $&clk_ratio"
echo "duty_pct = $&duty_pct"
echo "start_periods = $&start_periods"
echo "first_half_pct = $&first_half_pct"
echo "skew_ns = $&skew_ns"
echo "sample_mid1_ns = $&sample_mid1_ns"
echo "sample_mid2_ns = $&sample_mid2_ns"
echo "rest_ph_mv = $&rest_ph_mv"
echo "rest_phb_mv = $&rest_phb_mv"
echo "rest_sample_mv = $&rest_sample_mv"
echo "pd_fall_ns = $&pd_fall_ns"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_off_na = $&idd_off_na"
echo "idd_chop_na = $&idd_chop_na"
echo "chopclk_failures = $&failures"
.endc
.end
