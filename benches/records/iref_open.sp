* ----------------------------------------------------------------------------
* iref_open.sp    channel with its iref pin left open
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k

* The channel's iref pin is its own net. The bench mirror still drives the
* fixture's iref net, which nothing else loads.
xdut vdd 0 inp inn ref out iref_open pd clk chop sample sabinamp

* The core's flops in reset hold nodes that only leakage defines, and the
* solver stalls on them as the core's supply rises at pd release. A 1 TOhm
* shunt on every node and tight tolerances carry it through.
.option abstol=1e-13 vntol=1e-7 chgtol=1e-16 rshunt=1e12

.control

* at balance and at the high full-scale end, where a working channel
* gives 0.45 V and 0.69 V
foreach temp_ntc 25 38.5
  alterparam tntc = $temp_ntc
  reset
  * Nodes without bias drift on leakage for about 0.5 s at the slow
  * corner, so the run lasts 2 s and the last 0.5 s is read.
  tran 1m 2 0 1m

  * vdd less the bench mirror
  let vd = v(inp)-v(inn)
  let ichan = -i(vdd)-i(vmir)
  meas tran supply_a avg ichan from=1.5 to=2
  meas tran out_level avg v(out) from=1.5 to=2
  meas tran out_top max v(out) from=1.5 to=2
  meas tran out_bottom min v(out) from=1.5 to=2
  meas tran pin_level avg v(iref_open) from=1.5 to=2
  meas tran vd_level avg vd from=1.5 to=2
  let supply_ua = 1e6*supply_a
  let bridge_mv = 1000*vd_level
  let drift_mv = 1000*(out_top-out_bottom)

  * ngspice averages a window past the end of a run to 0, so a short run
  * leaves no figures
  let tend = time[length(time)-1]
  if tend > 1.999
    echo "NTC $temp_ntc C: bridge $&bridge_mv mV, supply $&supply_ua uA, out $&out_level V (moving $&drift_mv mV over the last 0.5 s), iref pin $&pin_level V"
    if $temp_ntc = 25
      set balance_plot = $curplot
    else
      set end_plot = $curplot
    end
  else
    echo "Error: the run at NTC $temp_ntc C ended at $&tend s"
  end
end

let supply_balance_ua = {$balance_plot}.supply_ua
let out_balance_v = {$balance_plot}.out_level
let supply_end_ua = {$end_plot}.supply_ua
let out_end_v = {$end_plot}.out_level
let out_drift_mv = max({$balance_plot}.drift_mv, {$end_plot}.drift_mv)
let iref_pin_v = {$end_plot}.pin_level
print supply_balance_ua out_balance_v supply_end_ua out_end_v out_drift_mv iref_pin_v
.endc
.end
