* ----------------------------------------------------------------------------
* cmrr.sp    common-mode rejection at 100 Hz through the bridge supplies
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

* vcas has 1.3 MOhm of source resistance. Started from 0 V, one sample at
* ss, 1.14 V and 27 C ran gmin and source stepping into NaN, and started
* near the tap's level it converges.
.nodeset v(xdut.vcas)=0.2

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v

* differential gain
alter vsig ac = 1
ac lin 1 100 100
let adm = mag(v(out)/(v(inp)-v(inn)))
set dmplot = $curplot
alter vsig ac = 0

* common mode, both bridge supplies moved together
alter vbh ac = 1
alter vbl ac = 1
ac lin 1 100 100
let acm = mag(v(out)/((v(inp)+v(inn))/2))
let cmrr_db = db({$dmplot}.adm/acm)
print cmrr_db
.endc
.end
