* ----------------------------------------------------------------------------
* limits.sp    output limits over the full bridge sweep
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C
vtntc tn 0 25
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

.control
dc vtntc -20 85 0.5
meas dc out_low_v  min v(out)
meas dc out_high_v max v(out)
print out_low_v out_high_v
.endc
.end
