* ----------------------------------------------------------------------------
* stability.sp    loop gain of A1, A2 and A3 by double injection
* ----------------------------------------------------------------------------

.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k

* channel wired from its blocks, as in sabinamp.spice, with a probe at each
* op-amp output: a series source for voltage injection and a shunt source
* for current injection, both on the load side
xbias iref pd ib_a1 ib_a2 ib_a3 vdd 0 sabinamp_bias
xa1   inp fbp a1o ib_a1 vdd 0 sabinamp_opamp
xa2   inn fbn a2o ib_a2 vdd 0 sabinamp_opamp
xgain outp fbp fbn outn 0 sabinamp_gainnet
xdiff outp outn ref out fb ib_a3 vdd 0 sabinamp_diffamp
xmonitor iref pd out vdd 0 sabinamp_irefmonitor

vprp a1o outp dc 0 ac 0
iprp 0   outp dc 0 ac 0
vprn a2o outn dc 0 ac 0
iprn 0   outn dc 0 ac 0
vpr3 out fb   dc 0 ac 0
ipr3 0   fb   dc 0 ac 0

* wire loads, as in sabinamp.spice
cw_outp  outp  0 40f
cw_outn  outn  0 40f
cw_fbp   fbp   0 20f
cw_fbn   fbn   0 20f
cw_ib_a1 ib_a1 0 20f
cw_ib_a2 ib_a2 0 20f
cw_ib_a3 ib_a3 0 20f
cw_out   out   0 30f

.control
let pm_buffer_p_deg = 1000
let pm_buffer_n_deg = 1000
let pm_diffamp_deg  = 1000
let loops_measured  = 0

* loops: 1 A1 alone, 2 A2 alone, 3 and 4 both buffers in phase seen at A1
* and at A2, 5 A3
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset
  op
  let bridge_mv = 1000*(v(inp)-v(inn))
  echo "bridge at NTC $temp_ntc C"
  print bridge_mv

  foreach loop 1 2 3 4 5
    * voltage injection
    if $loop = 1 | $loop = 3 | $loop = 4
      alter vprp ac = 1
    end
    if $loop = 2 | $loop = 3 | $loop = 4
      alter vprn ac = 1
    end
    if $loop = 5
      alter vpr3 ac = 1
    end
    ac dec 20 10 100meg
    set vplot = $curplot
    alter vprp ac = 0
    alter vprn ac = 0
    alter vpr3 ac = 0

    * current injection
    if $loop = 1 | $loop = 3 | $loop = 4
      alter iprp ac = 1
    end
    if $loop = 2 | $loop = 3 | $loop = 4
      alter iprn ac = 1
    end
    if $loop = 5
      alter ipr3 ac = 1
    end
    ac dec 20 10 100meg
    alter iprp ac = 0
    alter iprn ac = 0
    alter ipr3 ac = 0

    * Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
    if $loop = 1 | $loop = 3
      let tv = -{$vplot}.v(a1o)/{$vplot}.v(outp)
      let ti = -i(vprp)/(i(vprp)+1)
    end
    if $loop = 2 | $loop = 4
      let tv = -{$vplot}.v(a2o)/{$vplot}.v(outn)
      let ti = -i(vprn)/(i(vprn)+1)
    end
    if $loop = 5
      let tv = -{$vplot}.v(out)/{$vplot}.v(fb)
      let ti = -i(vpr3)/(i(vpr3)+1)
    end
    let loop_gain = (tv*ti-1)/(tv+ti+2)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)

    * a failed measure keeps its old value, so clear it first
    unlet fu phase_fu pm
    meas ac fu when loop_db=0 fall=1
    meas ac phase_fu find loop_deg at=fu
    let pm = 180+phase_fu
    * fold into -180..180, since cph may start a turn away
    let pm = pm - 360*floor((pm+180)/360)
    echo "loop $loop at NTC $temp_ntc C: unity at $&fu Hz, margin $&pm deg"
    * This line fails when pm is missing, so a loop without a crossing is
    * not counted and no figure is printed.
    let loops_measured = loops_measured + 1 + 0*pm

    if $loop = 1 | $loop = 3
      if pm < pm_buffer_p_deg
        let pm_buffer_p_deg = pm
      end
    end
    if $loop = 2 | $loop = 4
      if pm < pm_buffer_n_deg
        let pm_buffer_n_deg = pm
      end
    end
    if $loop = 5
      if pm < pm_diffamp_deg
        let pm_diffamp_deg = pm
      end
    end
  end
end

if loops_measured = 15
  print pm_buffer_p_deg pm_buffer_n_deg pm_diffamp_deg
else
  echo "error: the loop crossed 0 dB in only $&loops_measured of 15 breaks"
end
.endc
.end
