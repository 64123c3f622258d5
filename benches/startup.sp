* ----------------------------------------------------------------------------
* startup.sp    settling after power-down release
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}

* pd high, released at 20 us with a 1 us edge
vpd  pds 0 pwl(0 {vdd} 20u {vdd} 21u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through. At tt, 1.26 V
* and 85 C the default step limit of 20 us stopped each run at clk's second
* edge (10.83 us) with "timestep too small", and a limit of 5 or 10 us ran
* through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
let settle_us = 0
let final_gain_low = 0
let final_gain_high = 0

* clk runs at 1.2 MHz for the last 10 us before the release at 20 us,
* and the channel leaves power-down in the continuous mode
alterparam clk_on = 1
alterparam clk_start = 10u
alterparam clk_count = 12

* at balance and at both full-scale ends
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  tran 0.5u 1020u 0 5u
  * the clock logic's phase line, low in the continuous mode
  meas tran ph_max_v max v(xdut.ph)
  print ph_max_v

  * last time out leaves 1 mV of its final value
  unlet trelease final errmax tlast
  meas tran trelease when v(pd)=0.6 fall=1
  meas tran final avg v(out) from=970u to=1020u
  let err = abs(v(out)-final)
  meas tran errmax max err from=trelease to=1020u
  let settle = 0
  if errmax > 1m
    meas tran tlast when err=1m cross=last
    let settle = 1e6*(tlast-trelease)
  end
  if settle > settle_us
    let settle_us = settle
  end

  * final output against ref + 20 (inp - inn)
  let vd = v(inp)-v(inn)
  unlet vd_final ref_final
  meas tran vd_final avg vd from=970u to=1020u
  meas tran ref_final avg v(ref) from=970u to=1020u
  let bridge_mv = 1000*vd_final
  echo "NTC $temp_ntc C: bridge $&bridge_mv mV, settled in $&settle us"
  if $temp_ntc = 12.5
    let final_gain_low = (final-ref_final)/vd_final
  end
  if $temp_ntc = 38.5
    let final_gain_high = (final-ref_final)/vd_final
  end
end

print settle_us final_gain_low final_gain_high
.endc
.end
