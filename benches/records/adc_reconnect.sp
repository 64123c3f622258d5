* ----------------------------------------------------------------------------
* adc_reconnect.sp    ADC sampling capacitor reconnected to out
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The fixture's 2 pF stays on out as the ADC's input wiring. The sampling
* capacitor is a second 2 pF on held, precharged to precharge * vdd and
* joined to out by the gate, so out carries 4 pF once the gate is closed.
.param precharge = 0
.ic v(held) = {precharge*vdd}
cheld held 0 2p

* transmission gate, closed by 10 ns edges that cross vdd/2 at 20.005 us
vclose  close  0 pwl(0 0     20u 0     20.01u {vdd})
vopen   closeb 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xgate_n out close  held 0   sg13_lv_nmos w=1u l=0.13u
xgate_p out closeb held vdd sg13_lv_pmos w=2u l=0.13u

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
let acquisition_us = 0
let runs_settled = 0

* both full-scale ends and balance, each from 0 V and from vdd
foreach temp_ntc 12.5 25 38.5
  foreach precharge 0 1
    alterparam tntc = $temp_ntc
    alterparam precharge = $precharge
    reset
    tran 0.05u 100u 0 0.05u

    * error of out and of the capacitor against out before the gate closed
    meas tran out_before find v(out) at=19u
    let err_out = abs(v(out)-out_before)
    let err_held = abs(v(held)-out_before)
    let points = length(err_out)
    let tend = time[points-1]
    let err_end = max(err_out[points-1], err_held[points-1])
    meas tran tlast_out when err_out=1m cross=last
    meas tran tlast_held when err_held=1m cross=last

    * A run that ends short or outside 1 mV would give a last crossing too
    * early, so it is not counted.
    if tend > 99u & err_end < 1m
      let acquisition = 1e6*(max(tlast_out, tlast_held)-20.005u)
      let acquisition_us = max(acquisition_us, acquisition)
      let runs_settled = runs_settled+length(acquisition)
      echo "NTC $temp_ntc C, precharge $precharge x vdd: out $&out_before V, back within 1 mV in $&acquisition us"
    else
      echo "Error: out is $&err_end V from its value before the gate closed at $&tend s (NTC $temp_ntc C, precharge $precharge x vdd)"
    end
  end
end

if runs_settled = 6
  print acquisition_us
else
  echo "Error: $&runs_settled of 6 runs settled"
end
.endc
.end
