* ----------------------------------------------------------------------------
* dynamics.sp    slew, overdrive recovery and power-down
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include benches/fixture.inc

* NTC temperature as a voltage, 1 V per C: a wake at each full-scale end,
* then overdrive cold and hot, each back to balance
vtntc tn 0 pwl(0 12.5 700u 12.5 701u 38.5 1100u 38.5 1101u -20 1400u -20 1401u 25
+              1700u 25 1701u 85 2000u 85 2001u 25 2300u 25)
bntc  bh bp i = v(bh,bp)/(100k*exp(3450*(1/(273.15+v(tn))-1/298.15)))

* pd high until 200 us and from 600 to 800 us, 1 us edges
vpd  pds 0 pwl(0 {vdd} 200u {vdd} 201u 0 600u 0 601u {vdd} 800u {vdd} 801u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
* a step limit carries the slow corner through the pd edges
tran 0.5u 2300u 0 0.5u

* power-down level
meas tran out_pd_v avg v(out) from=150u to=195u

* wake: release to within 1 mV, at 12.5 C and at 38.5 C
meas tran release_low when v(pd)=0.6 fall=1
meas tran awake_low avg v(out) from=550u to=600u
let err_wake_low = abs(v(out)-awake_low)
meas tran twake_low when err_wake_low=1m cross=last from=release_low to=600u
meas tran release_high when v(pd)=0.6 fall=2
meas tran awake_high avg v(out) from=1050u to=1100u
let err_wake_high = abs(v(out)-awake_high)
meas tran twake_high when err_wake_high=1m cross=last from=release_high to=1100u
let wake_us = 1e6*max(twake_low-release_low, twake_high-release_high)
print out_pd_v wake_us

* slew: fastest output edge into each overdrive
let slope = deriv(v(out))
meas tran fall_max min slope from=1101u to=1200u
meas tran rise_max max slope from=1701u to=1800u
let slew_fall_v_us = -1e-6*fall_max
let slew_rise_v_us = 1e-6*rise_max
print slew_rise_v_us slew_fall_v_us

* recovery: from each overdrive back to balance, to within 1 mV
meas tran back_low avg v(out) from=1650u to=1700u
let err_low = abs(v(out)-back_low)
meas tran t_low when err_low=1m cross=last from=1401u to=1700u
meas tran back_high avg v(out) from=2250u to=2300u
let err_high = abs(v(out)-back_high)
meas tran t_high when err_high=1m cross=last from=2001u to=2300u
let recovery_us = 1e6*max(t_low-1401u, t_high-2001u)
print recovery_us
.endc
.end
