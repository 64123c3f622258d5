* ----------------------------------------------------------------------------
* pd_toggle.sp    power-down pulse in the middle of a bridge sweep
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C, swept over full scale in 3 ms
vtntc tn 0 pwl(0 12.5 3m 38.5)
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

* pd high from 1000 to 1100 us with 1 us edges, or held low for the sweep's
* own output
.param pd_pulse = 0
vpd  pds 0 pwl(0 0 1000u 0 1001u {pd_pulse*vdd} 1100u {pd_pulse*vdd} 1101u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control

* sweep alone
alterparam pd_pulse = 0
reset
tran 1u 3m 0 1u
set sweep_plot = $curplot

* same sweep with the pd pulse
alterparam pd_pulse = 1
reset
tran 1u 3m 0 1u

let vd = v(inp)-v(inn)
let err = abs(v(out)-interpolate({$sweep_plot}.out))
let pd_fraction = v(pd)/v(vdd)
meas tran trelease when pd_fraction=0.5 fall=1
meas tran out_pd_v avg v(out) from=1050u to=1100u
meas tran tlast when err=1m cross=last
meas tran bridge_release find vd when pd_fraction=0.5 fall=1
let bridge_release_mv = 1000*bridge_release

* out against the rails over the whole run
let out_min_v = vecmin(v(out))
let out_max_v = vecmax(v(out))
let out_within_rails = out_min_v ge 0 & out_max_v le vecmin(v(vdd))

* ngspice averages a window past the end of a run to 0, and a last crossing
* before out is back on the sweep reads short, so either leaves no figures
let points = length(err)
let tend = time[points-1]
let err_end = err[points-1]
if tend > 2999u & err_end < 1m
  let wake_us = 1e6*(tlast-trelease)
  print bridge_release_mv out_pd_v wake_us out_min_v out_max_v out_within_rails
else
  echo "Error: out is $&err_end V from the sweep's own output at $&tend s"
end
.endc
.end
