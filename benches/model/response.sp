* ----------------------------------------------------------------------------
* response.sp    offset, bandwidth and noise of the channel
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

.control
* offset from two DC points, the bridge at balance and 5 mV more on inp
op
let vd0  = v(inp)-v(inn)
let out0 = v(out)-v(ref)
let bridge_mv = 1000*vd0
print bridge_mv
set opplot = $curplot

alter vsig dc = -5m
op
let gain_dc = (v(out)-v(ref)-{$opplot}.out0)/(v(inp)-v(inn)-{$opplot}.vd0)
let offset_uv = 1e6*({$opplot}.out0/gain_dc-{$opplot}.vd0)
print offset_uv
alter vsig dc = 0

* -3 dB point against the gain at 10 Hz
alter vsig ac = 1
ac dec 20 1 10meg
let gain_mag = db(v(out)/(v(inp)-v(inn)))
meas ac g10 find gain_mag at=10
let g3 = g10 - 3
meas ac f3db when gain_mag=g3 fall=1
let bw_hz = f3db
print bw_hz

* the channel's own noise, the bridge arms' thermal noise taken out
noise v(out) vsig lin 1 1k 1k 1
let gain1k = onoise_spectrum/inoise_spectrum
let bridge_sq = onoise_rntc^2+onoise_rbp^2+onoise_rbt^2+onoise_rbb^2
let noise_nv = 1e9*sqrt(inoise_spectrum^2-bridge_sq/gain1k^2)
let bridge_noise_nv = 1e9*sqrt(bridge_sq)/gain1k
print noise_nv bridge_noise_nv
.endc
.end
