* ----------------------------------------------------------------------------
* startup.sp    settling after power-down release, and power-down current
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}

* pd high, released at 200 us with a 1 us edge
vpd  pds 0 pwl(0 {vdd} 200u {vdd} 201u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
let settle_us = 0
let pd_current_na = 0
let final_gain_low = 0
let final_gain_high = 0

* Shares of the current with pd high, at the operating point: the header of
* the core's supply (which feeds the clamp), the always-on stage's other
* devices on vdd, and the rest of the channel.
op
let pd_total_na = 1e9*(-i(vdd)-i(vmir)+i(viref)+abs(i(vref)))
let pd_header_na = 1e9*@n.xdut.xdrive.xmheader_1.nsg13_lv_pmos[ids]
let pd_always_on_na = 0
foreach dev xmchop_p xmrun_p1 xmsense_p xmenable_p xmreset_p xmgate_p1 xmgate_p2 xmsplit_p xmph_p xmphb_p xmstrobe_p1 xmstrobe_p2 xmsample_p
  let pd_always_on_na = pd_always_on_na + 1e9*@n.xdut.xdrive.{$dev}.nsg13_lv_pmos[ids]
end
let pd_channel_na = pd_total_na - pd_header_na - pd_always_on_na
print pd_total_na pd_header_na pd_always_on_na pd_channel_na

* clk runs at 1.2 MHz through the current's window, from 140 us to the
* release at 200 us, when the channel leaves power-down in the continuous
* mode
alterparam clk_on = 1
alterparam clk_start = 140u
alterparam clk_count = 72

* at balance and at both full-scale ends
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  tran 0.5u 1200u
  * the clock logic's phase line, low in the continuous mode
  meas tran ph_max_v max v(xdut.ph)
  print ph_max_v

  * vdd less the bench mirror, iref and ref, before release
  let itotal = -i(vdd)-i(vmir)+i(viref)+abs(i(vref))
  unlet ipd
  meas tran ipd avg itotal from=150u to=195u
  if 1e9*ipd > pd_current_na
    let pd_current_na = 1e9*ipd
  end

  * last time out leaves 1 mV of its final value
  unlet trelease final errmax tlast
  meas tran trelease when v(pd)=0.6 fall=1
  meas tran final avg v(out) from=1150u to=1200u
  let err = abs(v(out)-final)
  meas tran errmax max err from=trelease to=1200u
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
  meas tran vd_final avg vd from=1150u to=1200u
  meas tran ref_final avg v(ref) from=1150u to=1200u
  let bridge_mv = 1000*vd_final
  echo "NTC $temp_ntc C: bridge $&bridge_mv mV, settled in $&settle us, pd current $&ipd A"
  if $temp_ntc = 12.5
    let final_gain_low = (final-ref_final)/vd_final
  end
  if $temp_ntc = 38.5
    let final_gain_high = (final-ref_final)/vd_final
  end
end

print settle_us pd_current_na final_gain_low final_gain_high
.endc
.end
