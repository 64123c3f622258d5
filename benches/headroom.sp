* ----------------------------------------------------------------------------
* headroom.sp    saturation of the chopped buffers in each phase
* ----------------------------------------------------------------------------

.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
.csparam vdd = {vdd}

.include benches/blocks.inc

* A looser pivot threshold keeps the solver from reordering at every point,
* which the core's flops in reset, with nodes held only by leakage, caused.
* With it alone one mismatch sample at slow found no operating point, and a
* 1 TOhm shunt on every node brings it back.
.option pivrel=1e-2 rshunt=1e12

.control
* The hold level is taken once, from .csparam, into a variable: after an ac
* analysis the name vdd reads the supply node's small-signal voltage, 0, and
* an alter to it left ph low in the ph-high phase.
set hold_v = "$&vdd"
* phase 0: ph low, the continuous mode, held by the clock logic
* phase 1: ph high, held by the series sources with the logic at rest
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset

  * reset drops an alter, so each temperature starts in phase 0
  foreach phase 0 1
    if $phase = 1
      alter vhold_ph  dc = $hold_v
      alter vhold_phb dc = $hold_v
    end
    op
    let bridge_mv = 1000*(v(inp)-v(inn))
    let ph_v = v(ph)
    echo "phase $phase, bridge at NTC $temp_ntc C"
    print bridge_mv ph_v

    * vds less vdsat of both buffers' pairs and cascodes
    let margin_mv = 1e6
    foreach amp xa1 xa2
      foreach dev xminp xminn xmcasp xmcasn
        let margin = @n.{$amp}.{$dev}.nsg13_lv_pmos[vds]-@n.{$amp}.{$dev}.nsg13_lv_pmos[vdss]
        let margin_mv = min(margin_mv, 1000*margin)
      end
    end
    if $temp_ntc = 25
      let sat_balance_mv = margin_mv
      print sat_balance_mv
    else
      let sat_end_mv = margin_mv
      print sat_end_mv
    end
  end
end
.endc
.end
