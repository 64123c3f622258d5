* ----------------------------------------------------------------------------
* overdrive.sp    clipping, fold-back and recovery beyond full scale
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C. The sweep sets its dc value. Each
* transient holds it at tclip, out clipped, then steps to 25 C at 300 us.
.param tclip = -20
vtntc tn 0 dc {tclip} pwl(0 {tclip} 300u {tclip} 301u 25)
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control

* ----------------------------------------------------------------------------
* Bridge sweep, -20 to 85 C
* ----------------------------------------------------------------------------

dc vtntc -20 85 0.5
let vd = v(inp)-v(inn)
meas dc bridge_cold find vd at=-20
meas dc bridge_hot find vd at=85
meas dc out_balance find v(out) at=25
let bridge_cold_mv = 1000*bridge_cold
let bridge_hot_mv = 1000*bridge_hot

* out is swept with the temperature rising, so a fall is a fold-back
let out_sweep = v(out)
let points = length(out_sweep)
let falls = out_sweep[0,points-2]-out_sweep[1,points-1]
let out_low_v = vecmin(out_sweep)
let out_high_v = vecmax(out_sweep)
let foldback_mv = 1000*max(0, vecmax(falls))
print bridge_cold_mv bridge_hot_mv out_low_v out_high_v foldback_mv
* the clock logic's phase line, low in the continuous mode
let ph_max_v = vecmax(v(xdut.ph))
print ph_max_v

* both transients settle to the sweep's own output at 25 C
set sweep_plot = $curplot

* ----------------------------------------------------------------------------
* Recovery from each clipped end
* ----------------------------------------------------------------------------

foreach temp_clip -20 85
  alterparam tclip = $temp_clip
  reset
  * a step limit carries the slow corner through the clipped stretch
  tran 0.5u 800u 0 0.5u

  let err = abs(v(out)-{$sweep_plot}.out_balance)
  let points = length(err)
  let tend = time[points-1]
  let err_end = err[points-1]
  meas tran tsettle when err=1m cross=last

  * A run that ends short of 800 us or outside 1 mV would give a last
  * crossing too early, so it leaves no recovery figure.
  if tend > 799u & err_end < 1m
    let recovery = 1e6*(tsettle-300u)
    echo "from $temp_clip C: recovered in $&recovery us"
  else
    echo "Error: out is $&err_end V from its settled value at $&tend s, from $temp_clip C"
  end
  if $temp_clip = -20
    set cold_plot = $curplot
  else
    set hot_plot = $curplot
  end
end

* worse of the two, missing when either run failed
let recovery_us = max({$cold_plot}.recovery, {$hot_plot}.recovery)
print recovery_us
.endc
.end
