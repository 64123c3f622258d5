* ----------------------------------------------------------------------------
* noise.sp    input-referred noise at 1 kHz, bridge included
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
.option pivrel=1e-2

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v

* vsig is the differential input, so inoise is input-referred
noise v(out) vsig lin 1 1k 1k 1
setplot noise1
let vn_1k_nv = 1e9*inoise_spectrum

* poly resistors must be noisy: R1 of the gain network and A1's Rz
let gain1k = onoise_spectrum/inoise_spectrum
let vn_rhigh_r1_nv = 1e9*sqrt(onoise_n.xdut.xgain.xr1a.nr1^2+onoise_n.xdut.xgain.xr1b.nr1^2)/gain1k
let vn_rppd_rz_nv = 1e9*onoise_n.xdut.xa1.xrz.nr1/gain1k
print vn_1k_nv vn_rhigh_r1_nv vn_rppd_rz_nv
.endc
.end
