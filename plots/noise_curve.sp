* ----------------------------------------------------------------------------
* noise_curve.sp    input-referred noise density, bridge included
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

* vsig is the differential input, so inoise is input-referred
noise v(out) vsig dec 20 1 100k
setplot noise1
let vn_nv = 1e9*inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat vn_nv

* meas does not take a noise plot, so the 1 kHz figure gets its own run
noise v(out) vsig lin 1 1k 1k 1
setplot noise3
let vn_1k_nv = 1e9*inoise_spectrum
print vn_1k_nv
.endc
.end
