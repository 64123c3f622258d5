* ----------------------------------------------------------------------------
* sweep_curve.sp    output against NTC temperature, DC sweep
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C
vtntc tn 0 dc 25
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd sabinamp

.control
dc vtntc -20 85 0.5
let vd_v  = v(inp)-v(inn)
let out_v = v(out)
meas dc out_25c_v find out_v at=25
print out_25c_v

set wr_singlescale
set wr_vecnames
wrdata sweep_curve.dat vd_v out_v
.endc
.end
