* ----------------------------------------------------------------------------
* function.sp    full-scale bridge sweep after power-down release
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C: released at 12.5 C, swept to 38.5 C
vtntc tn 0 pwl(0 12.5 700u 12.5 1200u 38.5 1500u 38.5)
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

* pd high, released at 50 us with a 1 us edge
vpd  pds 0 pwl(0 {vdd} 50u {vdd} 51u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
* a step limit carries the slow corner through the pd edge
tran 1u 1500u 0 0.5u
* the clock logic's phase line, low in the continuous mode
meas tran ph_max_v max v(xdut.ph)
print ph_max_v
let vd = v(inp)-v(inn)
let vo = v(out)-v(ref)
meas tran vd_low  find vd at=690u
meas tran vo_low  find vo at=690u
meas tran vd_high find vd at=1490u
meas tran vo_high find vo at=1490u
let bridge_low_mv  = 1000*vd_low
let bridge_high_mv = 1000*vd_high

* signed gain at each end, and between the ends
let gain_end_low  = vo_low/vd_low
let gain_end_high = vo_high/vd_high
let gain_db = db((vo_high-vo_low)/(vd_high-vd_low))
print bridge_low_mv bridge_high_mv gain_end_low gain_end_high gain_db
.endc
.end
