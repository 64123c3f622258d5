* ----------------------------------------------------------------------------
* ac_curve.sp    differential gain and phase, 1 Hz to 10 MHz
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd sabinamp

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv

alter vsig ac = 1
ac dec 20 1 10meg

let gain      = (v(out)-v(ref))/(v(inp)-v(inn))
let gain_db   = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_10hz_db find gain_db at=10
print gain_10hz_db

* one frequency column, then one column a vector
set wr_singlescale
set wr_vecnames
wrdata ac_curve.dat gain_db phase_deg
.endc
.end
