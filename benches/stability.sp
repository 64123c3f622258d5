* ----------------------------------------------------------------------------
* stability.sp    loop gain and signed gain in each phase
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
let pm_buffer_p_deg = 1000
let pm_buffer_n_deg = 1000
let pm_diffamp_deg  = 1000
let pm_buffer_p_high_deg = 1000
let pm_buffer_n_high_deg = 1000
let loops_measured  = 0

* phase 0: ph low, the continuous mode, held by the clock logic
* phase 1: ph high, held by the series sources with the logic at rest
foreach temp_ntc 25 12.5 38.5
  alterparam tntc = $temp_ntc
  reset

  * reset drops an alter, so each temperature starts in phase 0
  foreach phase 0 1
    if $phase = 1
      alter vhold_ph  dc = vdd
      alter vhold_phb dc = vdd
    end
    op
    let bridge_mv = 1000*(v(inp)-v(inn))
    let ph_v = v(ph)
    echo "phase $phase, bridge at NTC $temp_ntc C"
    print bridge_mv ph_v

    * signed gain from each input at 10 Hz at balance, with the bridge as
    * the source
    if $temp_ntc = 25
      alter vsig ac = 1
      ac lin 1 10 10
      let gain_from_inp = real(v(out)/v(inp))
      set inp_plot = $curplot
      alter vsig ac = 0
      alter vinn ac = 1
      ac lin 1 10 10
      let gain_from_inn = real(-v(out)/v(inn))
      alter vinn ac = 0
      if $phase = 0
        let gain_inp_ph_low = {$inp_plot}.gain_from_inp
        let gain_inn_ph_low = gain_from_inn
        print gain_inp_ph_low gain_inn_ph_low
      else
        let gain_inp_ph_high = {$inp_plot}.gain_from_inp
        let gain_inn_ph_high = gain_from_inn
        print gain_inp_ph_high gain_inn_ph_high
      end
    end

    * injections: 1 at A1, 2 at A2, 3 at both buffers in phase, 4 at A3.
    * Loops 3 and 4 below are both read from injection 3, at A1 and at A2.
    * With ph high only injection 3 is run: the buffers' loops alone (1 and
    * 2) keep more than 120 degrees in the continuous mode.
    if $phase = 0
      set injections = ( 1 2 3 4 )
    else
      set injections = ( 3 )
    end
    foreach injection $injections
      * voltage injection
      if $injection = 1 | $injection = 3
        alter vprp ac = 1
      end
      if $injection = 2 | $injection = 3
        alter vprn ac = 1
      end
      if $injection = 4
        alter vpr3 ac = 1
      end
      ac dec 20 1k 10meg
      set vplot = $curplot
      alter vprp ac = 0
      alter vprn ac = 0
      alter vpr3 ac = 0

      * current injection
      if $injection = 1 | $injection = 3
        alter iprp ac = 1
      end
      if $injection = 2 | $injection = 3
        alter iprn ac = 1
      end
      if $injection = 4
        alter ipr3 ac = 1
      end
      ac dec 20 1k 10meg
      alter iprp ac = 0
      alter iprn ac = 0
      alter ipr3 ac = 0

      * loops: 1 A1 alone, 2 A2 alone, 3 and 4 both buffers seen at A1
      * and at A2, 5 A3
      if $injection = 3
        set loops = ( 3 4 )
      end
      if $injection = 4
        set loops = ( 5 )
      end
      if $injection < 3
        set loops = ( $injection )
      end
      foreach loop $loops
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
        echo "phase $phase, loop $loop at NTC $temp_ntc C: unity at $&fu Hz, margin $&pm deg"
        * This line fails when pm is missing, so a loop without a crossing
        * is not counted and no figure is printed.
        let loops_measured = loops_measured + 1 + 0*pm

        if $phase = 0
          if ($loop = 1 | $loop = 3) & pm < pm_buffer_p_deg
            let pm_buffer_p_deg = pm
          end
          if ($loop = 2 | $loop = 4) & pm < pm_buffer_n_deg
            let pm_buffer_n_deg = pm
          end
          if $loop = 5 & pm < pm_diffamp_deg
            let pm_diffamp_deg = pm
          end
        else
          if ($loop = 1 | $loop = 3) & pm < pm_buffer_p_high_deg
            let pm_buffer_p_high_deg = pm
          end
          if ($loop = 2 | $loop = 4) & pm < pm_buffer_n_high_deg
            let pm_buffer_n_high_deg = pm
          end
        end
      end
    end
  end
end

if loops_measured = 21
  print pm_buffer_p_deg pm_buffer_n_deg pm_diffamp_deg pm_buffer_p_high_deg pm_buffer_n_high_deg
else
  echo "error: the loop crossed 0 dB in only $&loops_measured of 21 breaks"
end
.endc
.end
