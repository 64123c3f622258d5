* ----------------------------------------------------------------------------
* power.sp    channel power after settling, bridge excluded
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v

* vdd less the bench mirror, plus iref and ref counted at vdd
tran 2u 2m
let ichan = -i(vdd)-i(vmir)
meas tran vsup avg v(vdd) from=1.5m to=2m
meas tran ichan_avg avg ichan from=1.5m to=2m
meas tran iref_avg avg i(viref) from=1.5m to=2m
meas tran iext_avg avg i(vref) from=1.5m to=2m
let power_uw = 1e6*vsup*(ichan_avg+iref_avg+abs(iext_avg))
print power_uw
.endc
.end
