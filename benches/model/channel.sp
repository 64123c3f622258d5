* ----------------------------------------------------------------------------
* channel.sp    channel gain at 10 Hz, for comparison only
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv

alter vsig ac = 1
ac lin 1 10 10
let channel_gain_db = db(v(out)/(v(inp)-v(inn)))
print channel_gain_db
.endc
.end
