* ----------------------------------------------------------------------------
* offset.sp    input-referred offset from two DC points
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* A looser pivot threshold keeps the solver from reordering at every point,
* which the core's flops in reset, with nodes held only by leakage, caused.
* With it alone one mismatch sample at slow found no operating point, and a
* 1 TOhm shunt on every node brings it back.
.option pivrel=1e-2 rshunt=1e12

.control
* out = ref + G (vd + vos): the bridge at balance, then 5 mV more on inp
op
let vd0  = v(inp)-v(inn)
let out0 = v(out)-v(ref)
let bridge_mv = 1000*vd0
print bridge_mv
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v
set opplot = $curplot

alter vsig dc = -5m
op
let gain_dc = (v(out)-v(ref)-{$opplot}.out0)/(v(inp)-v(inn)-{$opplot}.vd0)
let offset_mv = 1000*({$opplot}.out0/gain_dc-{$opplot}.vd0)
print gain_dc offset_mv
.endc
.end
