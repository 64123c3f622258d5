* ----------------------------------------------------------------------------
* opamps.sp    open-loop gain of each op-amp in place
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

* each op-amp with its real load, output over its own input difference
alter vsig ac = 1
ac lin 1 10 10
let aol_a1 = mag(v(xdut.outp)/(v(inp)-v(xdut.fbp)))
let aol_a2 = mag(v(xdut.outn)/(v(inn)-v(xdut.fbn)))
let aol_a3 = mag(v(out)/(v(xdut.xdiff.pmid)-v(xdut.xdiff.nmid)))
print aol_a1 aol_a2 aol_a3
.endc
.end
