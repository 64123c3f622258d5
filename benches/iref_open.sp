* ----------------------------------------------------------------------------
* iref_open.sp    output with the iref source removed at release
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}

* pd high, released at 50 us with a 1 us edge
vpd  pds 0 pwl(0 {vdd} 50u {vdd} 51u 0)
rpd  pds pd 10k

* The bench mirror reaches the pin through a switch that opens on the pd
* edge, so the pin floats from vdd after release. A pin open in power-down
* has no operating point at slow, where ngspice falls back to a transient one.
sopen iref pin pds 0 opening
.model opening sw vt=0.6 vh=0.05 ron=1 roff=1e15
xdut vdd 0 inp inn ref out pin pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
let iref_open_out_v = 0
let iref_open_leave_us = 0

* at balance and at both full-scale ends
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  tran 1u 1050u 0 2u
  * the clock logic's phase line, low in the continuous mode
  meas tran ph_max_v max v(xdut.ph)
  print ph_max_v

  * highest out from 500 us after release
  unlet trelease top
  meas tran trelease when v(pd)=0.6 fall=1
  let judged_from = trelease+500u
  meas tran top max v(out) from=$&judged_from to=1050u
  if top > iref_open_out_v
    let iref_open_out_v = top
  end

  * last time out fell below the span, or the whole run if it ends inside
  unlet highest tleave
  meas tran highest max v(out) from=$&trelease to=1050u
  let out_end = v(out)[length(time)-1]
  let pin_end = v(pin)[length(time)-1]
  if out_end >= 0.21
    let leave = 1e6*(1050u-trelease)
    echo "NTC $temp_ntc C: out $&top V at most from 500 us, still in the span at the end"
  else
    let leave = 0
    if highest > 0.21
      meas tran tleave when v(out)=0.21 fall=last
      let leave = 1e6*(tleave-trelease)
    end
    echo "NTC $temp_ntc C: out $&top V at most from 500 us, below the span from $&leave us, pin $&pin_end V at the end"
  end
  if leave > iref_open_leave_us
    let iref_open_leave_us = leave
  end
end

print iref_open_out_v iref_open_leave_us
.endc
.end
