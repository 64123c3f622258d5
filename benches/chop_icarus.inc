* ----------------------------------------------------------------------------
* chop_icarus.inc    chopped channel, core in Icarus, read at the strobes
* ----------------------------------------------------------------------------
* The fixture and the channel with its core in Icarus, in the chopped mode,
* one transient from the continuous mode's operating point with chop raised
* at 0.6 us. ngspice runs the core's Icarus view once a process: a second
* transient after reset finds the co-simulator with no ports. A deck that
* includes this file therefore runs one NTC temperature, and sets in a
* control block ahead of it:
*   ntc         the NTC temperature: 25 (balance), 12.5 or 38.5 (the ends)
*   period      the clk period (833.333 ns at 1.2 MHz)
*   from_clk    the clk period, counted from clk_start, whose falling edge
*               opens the window; the window is two chop periods (eight clk
*               periods) and its ends fall on clk falling edges, away from
*               every strobe
* The run reads out - ref at every strobe (sample rising) in the window and
* takes their mean, which holds two strobes of each phase. At balance this
* gives the offset, input-referred, and at an end the signed gain; a command
* bench runs both ends apart and takes the gain between them. The run also
* gives the ripple (out's peak to peak over the window), the split between
* the two phases' strobes and the drift of the mean from the window's first
* chop period to its second.

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc
.include benches/channel_icarus.inc

rntc bh bp {rntc}

vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp_icarus

.csparam vdd = {vdd}

* The window's mean moves less than 2 uV of out (0.1 uV at the input) from
* the 1e-4 of the [spice] options to 1e-3 here, and the step limit of
* 200 ns holds at least eight points in each half period; the run costs a
* third of the tighter setting's time. The looser pivot threshold and the
* 1 TOhm shunts of the other benches, and a start for vcas near the tap's
* level, let gmin stepping find the operating point. Without them one
* sample at fast fell back to ngspice's transient op, whose end left out
* short of its settled value; with fewer of them one to three samples at
* tt or fast did.
.option method=gear reltol=1e-3 klu pivrel=1e-2 rshunt=1e12
.nodeset v(xdut.vcas)=0.2

.control
set num_threads=1

* timing
let chop_at  = 0.6u
let avg_from = 0.1u + (from_clk + 0.5)*period
let avg_mid  = avg_from + 4*period
let avg_to   = avg_from + 8*period
let tstop    = avg_to + 0.1u
let expected = 4
let half     = 0.5*vdd
* out - ref = 20 (vd + vos), the gain network's ratio
let gain_nominal = 20
let complete = 1

alterparam clk_on = 1
alterparam clk_period = $&period
alterparam chop_at = $&chop_at
alterparam tntc = $ntc
reset

save v(out) v(ref) v(inp) v(inn) v(sample) v(xdut.ph) v(xdut.xcore.unknown)
tran 5n $&tstop 0 200n

let points = length(time)
let last   = points - 1
let tend   = time[last]
if tend lt tstop - 1n
  let complete = 0
  echo "run stopped at $&tend s"
end

* an unknown core output reads mid-rail or 0 V, so it fails the run
meas tran unknown_max max v(xdut.xcore.unknown)
if unknown_max gt half
  let complete = 0
  echo "a core output was unknown"
end

* strobes in the window, and in its first chop period
let high    = v(sample) gt half
let rising  = (high[1,last] - high[0,last-1]) gt 0.5
let inside  = (time[1,last] ge avg_from)*(time[1,last] le avg_to)
let first   = (time[1,last] ge avg_from)*(time[1,last] lt avg_mid)
let strobe  = rising*inside
let strobe1 = rising*first
let ph_all  = v(xdut.ph)
let phase   = ph_all[1,last] gt half
let strobes = floor(mean(strobe)*last + 0.5)
let firsts  = floor(mean(strobe1)*last + 0.5)
let highs   = floor(mean(strobe*phase)*last + 0.5)
if strobes ne expected
  let complete = 0
  echo "$&strobes strobes in the window, not $&expected"
end
if highs ne strobes/2
  let complete = 0
  echo "$&highs of $&strobes strobes with ph high"
end

* figures
if complete = 1
  let vo_all  = v(out) - v(ref)
  let vd_all  = v(inp) - v(inn)
  let vo_mean = mean(strobe*vo_all[1,last])*last/strobes
  let vd_mean = mean(strobe*vd_all[1,last])*last/strobes
  let vo_1    = mean(strobe1*vo_all[1,last])*last/firsts
  let vo_hi   = mean(strobe*phase*vo_all[1,last])*last/highs
  let vo_lo   = (vo_mean*strobes - vo_hi*highs)/(strobes - highs)
  meas tran out_max max v(out) from=$&avg_from to=$&avg_to
  meas tran out_min min v(out) from=$&avg_from to=$&avg_to
  let vo_mv     = 1000*vo_mean
  let bridge_mv = 1000*vd_mean
  let ripple_mv = 1000*(out_max - out_min)
  let split_mv  = 1000*abs(vo_hi - vo_lo)
  let drift_uv  = 1e6*abs(2*(vo_mean - vo_1))
  print vo_mv bridge_mv ripple_mv split_mv drift_uv
  if $ntc = 25
    let offset_mv = 1000*(vo_mean/gain_nominal - vd_mean)
    print offset_mv
  else
    let gain_end = vo_mean/vd_mean
    print gain_end
  end
end
.endc
