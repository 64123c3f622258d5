* ----------------------------------------------------------------------------
* supply_ramp.sp    settling after vdd ramps up with pd low
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control
let settle_us = 0
let runs_settled = 0

* at balance and at the high full-scale end
foreach temp_ntc 25 38.5
  alterparam tntc = $temp_ntc
  reset

  * settled output at full supply, for reference
  op
  let out_settled = v(out)
  let vsupply = @vdd[dc]
  set op_plot = $curplot

  * vdd from 0 V to the corner's supply in 10 us. The run starts with every
  * node at 0 V (uic), as an unpowered chip does, because an operating point
  * with no supply fails at the slow corner.
  alter @vdd[pwl] = [ 0 0 10u $&vsupply ]
  tran 0.5u 600u 0 0.5u uic

  let vd = v(inp)-v(inn)
  let err = abs(v(out)-{$op_plot}.out_settled)
  meas tran out_final avg v(out) from=580u to=600u
  meas tran ref_final avg v(ref) from=580u to=600u
  meas tran vd_final avg vd from=580u to=600u
  meas tran tlast when err=1m cross=last
  let bridge_mv = 1000*vd_final

  * ngspice averages a window past the end of a run to 0, and a last
  * crossing before the output has settled reads short, so a short or
  * unsettled run is not counted
  let points = length(err)
  let tend = time[points-1]
  let err_end = err[points-1]
  if tend > 599u
    if $temp_ntc = 38.5
      let gain = (out_final-ref_final)/vd_final
      set end_plot = $curplot
    end
  end
  if tend > 599u & err_end < 1m
    let settle = 1e6*(tlast-10u)
    let settle_us = max(settle_us, settle)
    let runs_settled = runs_settled+length(settle)
    echo "NTC $temp_ntc C: bridge $&bridge_mv mV, out $&out_final V, settled in $&settle us"
  else
    echo "Error: out is $&err_end V from its settled value at $&tend s (NTC $temp_ntc C)"
  end
end

let final_gain = {$end_plot}.gain
print final_gain
if runs_settled = 2
  print settle_us
else
  echo "Error: $&runs_settled of 2 runs settled"
end
.endc
.end
