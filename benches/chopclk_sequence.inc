* ----------------------------------------------------------------------------
* chopclk_sequence.inc    stimulus and checks of the chopper clock logic
* ----------------------------------------------------------------------------
* Included by the decks of both views of the core, which place the core as
* xcore and drive the node unknown high while the core's outputs are unknown.
* clk rises at 100n + k period. It is stopped and restarted only in its low
* half, and chop rises only while clk is high, where the clock gate can pass
* an early edge. chop falls and pd rises while ph is high whether the core
* starts at the first or the second clk edge after chop rises.

.param period = 833.333n
.csparam vdd = {vdd}
.csparam period = {period}

* supplies
vdd    vdd   0  {vdd}
vss    vss   0  0

* clk through its source resistance, stopped low twice
vclkp  clkp  0  pulse(0 {vdd} 100n 10n 10n {period/2 - 10n} {period})
vclken clken 0  pwl(0 1  3.225u 1  3.226u 0  4.8917u 0  4.8927u 1
+                   8.225u 1  8.226u 0  9.8917u 0  9.8927u 1)
bclk   clks  0  v = v(clkp) * v(clken)
rclk   clks  clk 1k

* pd high, chop low, chopped, chop low, chopped, pd pulse in the chopped mode
vpd    pd    0  pwl(0 {vdd}  5.2u {vdd}  5.21u 0  23.8u 0  23.81u {vdd}  24.6u {vdd}  24.61u 0)
vchop  chop  0  pwl(0 {vdd}  5.0u {vdd}  5.01u 0  10.3u 0  10.31u {vdd}  19.6u {vdd}  19.61u 0
+                   21.1u 0  21.11u {vdd})

* always-on stage and its loads
xdrive pd chop phase strobe resetn ph phb sample vddl vdd vss sabinamp_chopdrive
csample sample vss 10f

* the twelve switch gates on each phase line, at their working levels
vinput  level_input  0  0.40
vdrain  level_drain  0  0.65
vstack  level_stack  0  0.15
xch1p level_input level_input level_input level_input ph phb vdd vss sabinamp_chopper w=0.15u l=0.13u
xch1n level_input level_input level_input level_input ph phb vdd vss sabinamp_chopper w=0.15u l=0.13u
xch2p level_drain level_drain level_drain level_drain ph phb vdd vss sabinamp_chopper_p w=1u l=0.13u
xch2n level_drain level_drain level_drain level_drain ph phb vdd vss sabinamp_chopper_p w=1u l=0.13u
xch3p level_stack level_stack level_stack level_stack ph phb vdd vss sabinamp_chopper w=0.3u l=0.13u
xch3n level_stack level_stack level_stack level_stack ph phb vdd vss sabinamp_chopper w=0.3u l=0.13u

.control
save v(ph) v(phb) v(sample) v(pd) v(chop) v(vddl) v(resetn) v(unknown) i(vdd)
tran 0.5n 30u 0 1n

let half  = 0.5 * vdd
let fclk  = 1 / period

* ----------------------------------------------------------------------------
* Rest states
* ----------------------------------------------------------------------------

* pd high, clk running and stopped
meas tran ph_pd_run       max v(ph)     from=0.5u   to=3.2u
meas tran phb_pd_run      min v(phb)    from=0.5u   to=3.2u
meas tran sample_pd_run   max v(sample) from=0.5u   to=3.2u
meas tran ph_pd_stop      max v(ph)     from=3.3u   to=4.85u
meas tran phb_pd_stop     min v(phb)    from=3.3u   to=4.85u
meas tran sample_pd_stop  max v(sample) from=3.3u   to=4.85u

* chop low, clk running and stopped
meas tran ph_off_run      max v(ph)     from=5.3u   to=8.2u
meas tran phb_off_run     min v(phb)    from=5.3u   to=8.2u
meas tran sample_off_run  max v(sample) from=5.3u   to=8.2u
meas tran ph_off_stop     max v(ph)     from=8.3u   to=9.85u
meas tran phb_off_stop    min v(phb)    from=8.3u   to=9.85u
meas tran sample_off_stop max v(sample) from=8.3u   to=9.85u

* after chop falls and after pd rises in the chopped mode
meas tran ph_chop_exit    max v(ph)     from=19.65u to=21.05u
meas tran phb_chop_exit   min v(phb)    from=19.65u to=21.05u
meas tran sample_chop_exit max v(sample) from=19.65u to=21.05u
meas tran ph_pd_exit      max v(ph)     from=23.85u to=24.55u
meas tran phb_pd_exit     min v(phb)    from=23.85u to=24.55u
meas tran sample_pd_exit  max v(sample) from=23.85u to=24.55u

let ph_rest_mv     = 1e3 * max(max(max(ph_pd_run, ph_pd_stop), max(ph_off_run, ph_off_stop)), max(ph_chop_exit, ph_pd_exit))
let phb_rest_mv    = 1e3 * (vdd - min(min(min(phb_pd_run, phb_pd_stop), min(phb_off_run, phb_off_stop)), min(phb_chop_exit, phb_pd_exit)))
let sample_rest_mv = 1e3 * max(max(max(sample_pd_run, sample_pd_stop), max(sample_off_run, sample_off_stop)), max(sample_chop_exit, sample_pd_exit))

* ----------------------------------------------------------------------------
* Chopped mode
* ----------------------------------------------------------------------------

meas tran chop_up      when v(chop)=$&half rise=1
meas tran ph_rise1     when v(ph)=$&half rise=1
meas tran ph_rise2     when v(ph)=$&half rise=2
meas tran ph_rise3     when v(ph)=$&half rise=3
meas tran ph_fall1     when v(ph)=$&half fall=1
meas tran ph_fall2     when v(ph)=$&half fall=2
meas tran phb_fall1    when v(phb)=$&half fall=1
meas tran phb_fall2    when v(phb)=$&half fall=2
meas tran phb_fall3    when v(phb)=$&half fall=3
meas tran phb_rise1    when v(phb)=$&half rise=1
meas tran phb_rise2    when v(phb)=$&half rise=2
meas tran sample_rise1 when v(sample)=$&half rise=1
meas tran sample_rise2 when v(sample)=$&half rise=2
meas tran sample_rise3 when v(sample)=$&half rise=3

let clk_ratio      = fclk * (ph_rise3 - ph_rise2)
let fchop_khz      = 1e-3 / (ph_rise3 - ph_rise2)
let duty_pct       = 100 * (ph_fall2 - ph_rise2) / (ph_rise3 - ph_rise2)
let start_periods  = (ph_rise1 - chop_up) * fclk
let first_half_pct = 100 * (ph_fall1 - ph_rise1) * fclk / 2
let skew_rise      = max(max(abs(phb_fall1 - ph_rise1), abs(phb_fall2 - ph_rise2)), abs(phb_fall3 - ph_rise3))
let skew_fall      = max(abs(phb_rise1 - ph_fall1), abs(phb_rise2 - ph_fall2))
let skew_ns        = 1e9 * max(skew_rise, skew_fall)
let strobe_high_ns = 1e9 * (sample_rise1 - 0.5 * (ph_rise1 + ph_fall1))
let strobe_low_ns  = 1e9 * (sample_rise2 - 0.5 * (ph_fall1 + ph_rise2))
let strobe_next_ns = 1e9 * (sample_rise3 - 0.5 * (ph_rise2 + ph_fall2))
let strobe_ns      = max(max(abs(strobe_high_ns), abs(strobe_low_ns)), abs(strobe_next_ns))

* ----------------------------------------------------------------------------
* Leaving the chopped mode, and pd released with chop high
* ----------------------------------------------------------------------------

meas tran chop_down    when v(chop)=$&half fall=2
meas tran ph_chop_off  when v(ph)=$&half fall=1 td=19.5u
meas tran phb_chop_off when v(phb)=$&half rise=1 td=19.5u
meas tran pd_up        when v(pd)=$&half rise=1
meas tran ph_pd_off    when v(ph)=$&half fall=1 td=23.7u
meas tran phb_pd_off   when v(phb)=$&half rise=1 td=23.7u
meas tran pd_down      when v(pd)=$&half fall=2
meas tran ph_wake      when v(ph)=$&half rise=1 td=24.6u
meas tran ph_wake_fall when v(ph)=$&half fall=1 td=24.6u
meas tran vddl_pd      max v(vddl) from=0.5u to=4.85u

let chop_off_ns    = 1e9 * max(ph_chop_off - chop_down, phb_chop_off - chop_down)
let pd_off_ns      = 1e9 * max(ph_pd_off - pd_up, phb_pd_off - pd_up)
let wake_periods   = (ph_wake - pd_down) * fclk
let wake_half_pct  = 100 * (ph_wake_fall - ph_wake) * fclk / 2
let vddl_pd_mv     = 1e3 * vddl_pd

* ----------------------------------------------------------------------------
* Unknown core outputs and supply current
* ----------------------------------------------------------------------------

meas tran unknown_max  max v(unknown) from=0 to=30u
meas tran idd_pd       avg i(vdd) from=0.9333u to=2.6u
meas tran idd_pd_stop  avg i(vdd) from=3.5u    to=4.8u
meas tran idd_off      avg i(vdd) from=5.9333u to=7.6u
meas tran idd_chop     avg i(vdd) from=12.6u   to=19.2667u

let unknown_pct     = 100 * unknown_max / vdd
let pd_current_na   = -1e9 * idd_pd
let pd_stopped_na   = -1e9 * idd_pd_stop
let idle_current_na = -1e9 * idd_off
let chop_current_na = -1e9 * idd_chop

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let failures = 0
if abs(clk_ratio - 4) > 0.01
  let failures = failures + 1
  echo "check failed: ph period is not four clk periods"
end
if abs(duty_pct - 50) > 1
  let failures = failures + 1
  echo "check failed: duty cycle outside 49 to 51 %"
end
if start_periods < 1 or start_periods > 3
  let failures = failures + 1
  echo "check failed: first ph edge not 1 to 3 clk periods after chop rises"
end
if abs(first_half_pct - 100) > 1
  let failures = failures + 1
  echo "check failed: first half period after chop rises not whole"
end
if skew_ns > 2
  let failures = failures + 1
  echo "check failed: ph to phb skew above 2 ns"
end
if strobe_ns > 5
  let failures = failures + 1
  echo "check failed: sample more than 5 ns from the middle of a half period"
end
if ph_rest_mv > 50 or phb_rest_mv > 50 or sample_rest_mv > 50
  let failures = failures + 1
  echo "check failed: an output left its rest state"
end
if chop_off_ns > 10 or pd_off_ns > 10
  let failures = failures + 1
  echo "check failed: ph and phb not at rest within 10 ns of leaving the chopped mode"
end
if abs(wake_half_pct - 100) > 1 or wake_periods > 5
  let failures = failures + 1
  echo "check failed: first half period after pd release not whole"
end
if vddl_pd_mv > 50
  let failures = failures + 1
  echo "check failed: vddl not clamped with pd high"
end
if unknown_pct > 1
  let failures = failures + 1
  echo "check failed: a core output was unknown"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "fchop_khz = $&fchop_khz"
echo "clk_ratio = $&clk_ratio"
echo "duty_pct = $&duty_pct"
echo "start_periods = $&start_periods"
echo "first_half_pct = $&first_half_pct"
echo "skew_ns = $&skew_ns"
echo "strobe_ns = $&strobe_ns"
echo "ph_rest_mv = $&ph_rest_mv"
echo "phb_rest_mv = $&phb_rest_mv"
echo "sample_rest_mv = $&sample_rest_mv"
echo "chop_off_ns = $&chop_off_ns"
echo "pd_off_ns = $&pd_off_ns"
echo "wake_periods = $&wake_periods"
echo "wake_half_pct = $&wake_half_pct"
echo "vddl_pd_mv = $&vddl_pd_mv"
echo "unknown_pct = $&unknown_pct"
echo "pd_current_na = $&pd_current_na"
echo "pd_stopped_na = $&pd_stopped_na"
echo "idle_current_na = $&idle_current_na"
echo "chop_current_na = $&chop_current_na"
echo "failures = $&failures"
.endc
