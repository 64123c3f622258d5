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
* The hold level is taken once, from .csparam, into a variable: after an ac
* analysis the name vdd reads the supply node's small-signal voltage, 0, and
* an alter to it left ph low in the ph-high phase.
set hold_v = "$&vdd"
let pm_buffer_p_deg = 1000
let pm_buffer_n_deg = 1000
let pm_diffamp_deg  = 1000
let pm_buffer_p_high_deg = 1000
let pm_buffer_n_high_deg = 1000
* loops with a crossing, a count for each figure
let loops_p = 0
let loops_n = 0
let loops_diff = 0
let loops_p_high = 0
let loops_n_high = 0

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

        * The crossing is measured only where the loop gain is above 0 dB
        * somewhere and below it at 10 MHz, so that a falling crossing
        * exists and no measure fails. A loop without one is not counted,
        * and the figure that it belongs to is not printed below.
        let last = length(loop_db) - 1
        if vecmax(loop_db) <= 0 | loop_db[last] >= 0
          echo "phase $phase, loop $loop at NTC $temp_ntc C: no crossing of 0 dB"
        else
          * a failed measure keeps its old value, so clear it first
          unlet fu phase_fu pm
          meas ac fu when loop_db=0 fall=1
          meas ac phase_fu find loop_deg at=fu
          let pm = 180+phase_fu
          * fold into -180..180, since cph may start a turn away
          let pm = pm - 360*floor((pm+180)/360)
          echo "phase $phase, loop $loop at NTC $temp_ntc C: unity at $&fu Hz, margin $&pm deg"
          if $phase = 0
            if $loop = 1 | $loop = 3
              let loops_p = loops_p + 1
              if pm < pm_buffer_p_deg
                let pm_buffer_p_deg = pm
              end
            end
            if $loop = 2 | $loop = 4
              let loops_n = loops_n + 1
              if pm < pm_buffer_n_deg
                let pm_buffer_n_deg = pm
              end
            end
            if $loop = 5
              let loops_diff = loops_diff + 1
              if pm < pm_diffamp_deg
                let pm_diffamp_deg = pm
              end
            end
          else
            if $loop = 3
              let loops_p_high = loops_p_high + 1
              if pm < pm_buffer_p_high_deg
                let pm_buffer_p_high_deg = pm
              end
            end
            if $loop = 4
              let loops_n_high = loops_n_high + 1
              if pm < pm_buffer_n_high_deg
                let pm_buffer_n_high_deg = pm
              end
            end
          end
        end
      end
    end
  end
end

* Each margin is printed only when every loop that it takes crossed 0 dB
* (6, 6, 3, 3 and 3 breaks), so a missing crossing leaves its row with no
* value, which fails, while the other rows keep theirs.
if loops_p = 6
  print pm_buffer_p_deg
end
if loops_n = 6
  print pm_buffer_n_deg
end
if loops_diff = 3
  print pm_diffamp_deg
end
if loops_p_high = 3
  print pm_buffer_p_high_deg
end
if loops_n_high = 3
  print pm_buffer_n_high_deg
end
.endc
.end
