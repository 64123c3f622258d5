* ----------------------------------------------------------------------------
* pd.sp    current with pd high, clk running, core as transistors
* ----------------------------------------------------------------------------
* pd high throughout, with clk at 1.2 MHz from 0.1 us, as at a chip whose
* clock runs while the channel sleeps. The current counts vdd less the
* bench's iref mirror, plus iref and the current of ref, averaged over the
* last eight clk periods, at balance and at both full-scale ends.

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}

vpd  pds 0 {vdd}
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* As benches/startup.sp: the core's flops in reset hold nodes that only
* leakage defines.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
set num_threads=1
let pd_current_na = 0
let period = 833.333n
let avg_from = 0.1u + 4*period
let avg_to   = 0.1u + 12*period

* Shares at the operating point, with clk low: the header of the core's
* supply (which feeds the clamp), the always-on stage's other devices on
* vdd, and the rest of the channel.
op
let pd_total_na = 1e9*(-i(vdd)-i(vmir)+i(viref)+abs(i(vref)))
let pd_header_na = 1e9*@n.xdut.xdrive.xmheader_1.nsg13_lv_pmos[ids]
let pd_always_on_na = 0
foreach dev xmchop_p xmrun_p1 xmsense_p xmenable_p xmreset_p xmgate_p1 xmgate_p2 xmsplit_p xmph_p xmphb_p xmstrobe_p1 xmstrobe_p2 xmsample_p
  let pd_always_on_na = pd_always_on_na + 1e9*@n.xdut.xdrive.{$dev}.nsg13_lv_pmos[ids]
end
let pd_channel_na = pd_total_na - pd_header_na - pd_always_on_na
print pd_total_na pd_header_na pd_always_on_na pd_channel_na

alterparam clk_on = 1
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  tran 1n $&avg_to 0 20n
  * ph low and phb high in power-down: every chopper passes
  meas tran ph_max_v max v(xdut.ph)
  meas tran phb_min_v min v(xdut.phb)
  let itotal = -i(vdd)-i(vmir)+i(viref)+abs(i(vref))
  unlet ipd
  meas tran ipd avg itotal from=$&avg_from to=$&avg_to
  echo "NTC $temp_ntc C: pd current $&ipd A"
  if 1e9*ipd > pd_current_na
    let pd_current_na = 1e9*ipd
  end
  destroy
end

print pd_current_na
.endc
.end
