==============================
sabinamp design review
==============================

1. Findings on the plan
=======================

The plan was reviewed before design work began by working concrete cases
through it at the worst corner. The findings, their fixes and the run that
covers each are given in the following table. "Full run" means
``signoff run signoff/sabinamp.toml`` with the difference amplifier
extracted, and the figures quoted are its worst corner in the clean-clone
CI run at c10f6c1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A3's loop has no break point once the difference amplifier is
       extracted, so pm_diffamp cannot be printed on the layout.
     - high
     - sabinamp_diffamp brings out A3's output (out) and the top of the
       feedback leg (fb) as separate pins, joined in the channel. The
       stability deck wires the channel from its blocks with a probe at each
       op-amp output.
     - Stability bench with A3 extracted, 64.2 degrees at fast, and the
       diffamp_loop bench on the extracted cell alone, 65.3 degrees at fast.
       Before the fixes of section 3 the schematic read 57.7 degrees.
   * - R2
     - A bench NTC that follows the die temperature puts 37 to 39 mV on the
       inputs at slow and fast and rails the amplifiers.
     - high
     - The NTC temperature is a bench parameter, held at 25 C in every bench
       but function.
     - Every bench prints the bridge voltage. At balance it reads below
       1e-6 mV at every corner and below 1e-4 mV in every mismatch sample
       of the full run.
   * - R3
     - At the fast corner a weak-inversion NMOS mirror leaves saturation and
       the channel gain drops to about 24 dB.
     - high
     - Self-cascoded (composite) mirror and a second stage whose vgs holds the
       first-stage output at 0.34 V or more.
     - Own rows first_stage (0.344 V at fast) and saturation (32.6 mV at
       fast since section 3's case C1), and the loaded open-loop gain rows,
       68.0 dB at fast for the buffers since their cascodes (section 4,
       Repair 3).
   * - R4
     - Breaking one buffer hides the common-mode loop, where both buffers are
       followers through R2.
     - medium
     - Both buffers are also broken together with one in-phase test source,
       and each buffer's figure is the worst of its breaks. No MIM across R2
       was needed.
     - Stability bench, pm_buffer_p 66.2 degrees at fast.
   * - R5
     - At full scale the class-A buffers run short of current and the
       compensation zero moves into the right half-plane.
     - medium
     - Quad legs of 1 MOhm, second stage at 1.34 uA and Rz of 187 kOhm.
     - Stability bench at balance and both full-scale ends. Rz of 31 kOhm
       read 32 degrees there (design notes, section 4).
   * - R6
     - A second-stage NMOS sized as three mirror units adds about 1.4 pF of
       gate capacitance and misplaces the zero.
     - medium
     - Second stage 1.7u/8u (100 fF of gate), Rz set by simulation, and A3's
       loop includes the quad.
     - Stability rows at every corner.
   * - R7
     - The resistive load caps the buffers' open-loop gain and the gain error
       reaches 0.35 dB at fast.
     - medium
     - Quad legs of 1 MOhm, and the open-loop gain is measured in place with
       the real loads.
     - Ac bench rows aol_buffer and aol_diffamp. The gain row reads 25.96 dB
       at fast. The model, built on the loaded open-loop gains, agrees with
       the channel within 0.001 dB at every corner (model bench).
   * - R8
     - The model row has no inputs and no bench that can run it.
     - medium
     - A command bench that simulates the blocks in place and runs the model
       in Icarus.
     - The model bench (benches/model.py), row model_gain at every corner.
       The model and the channel differ by 0.0003 dB at worst (fast).
   * - R9
     - The drawn difference amplifier has no configuration of kind analog.
     - medium
     - A locked limits file of its name comes with the layout.
     - ``signoff run signoff/sabinamp_diffamp.toml``, which passes DRC,
       LVS and pm_diffamp on the extracted cell.
   * - R10
     - The noise budget understated the input op-amps and had no source for
       flicker.
     - low
     - Flicker taken from a one-device run, and the pair enlarged to 90 um2
       (30u/3u, and 20u/4.5u in A1 and A2 since the design notes, section
       19.9).
     - ``make pair-noise`` (88 and 90 nV/rtHz for one device at 1 kHz) and
       the noise row, 202 nV/rtHz at tt. The 150 nV/rtHz stretch is missed.
   * - R11
     - Beyond full scale the output folds back at the fast corner.
     - low
     - Quad legs of 1 MOhm, and the model takes its output limits from an
       overdrive bench.
     - Overdrive bench with own rows on the output limits, fold-back and
       recovery at every corner. The output clips at 0.073 and 1.109 V at
       fast, and the largest fall between neighbouring points is 0.034 mV
       (slow). The model takes its limits from its own bench's sweep, and
       plot_sweep.png in the datasheet draws both.
   * - R12
     - The area line was below the minimum device sizes.
     - low
     - 1000 to 2600 um2 for each op-amp.
     - The drawn difference amplifier, A3 with its quad, takes 19269 um2
       (lvs check of the drawn block's configuration).

2. Cases from the second review
===============================

A second review of the plan found three ways in which a broken channel could
meet every row. Each broken channel was built as a scratch copy of the design
and run with ``signoff sim`` at tt, with the fixes below in place. The last
column gives what each copy read.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A channel whose bias never starts rests at ref, which is also the
       balanced final value, so the startup bench read 0 us.
     - The startup bench runs at balance and at both full-scale ends and
       prints the worst time. Each end's settled output is held to
       ref + 20 (inp - inn) within the gain limits.
     - Own rows startup_final_low and startup_final_high. With the series
       switch held open they read 0.10 and -0.11.
   * - S2
     - With outp and outn swapped into the difference amplifier the output is
       inverted, and the ac bench still reads 25.94 dB.
     - The function bench prints the signed gain at each full-scale end.
     - Own rows function_end_low and function_end_high. The inverted copy
       also stops the function bench, because the gain in dB of a negative
       ratio has no value. The model's full bridge sweep checks the signed
       gain at both full-scale ends and the clipped level at both ends (own
       row model_sweep). A scratch copy of the model with its sign inverted
       read 12254 failed checks.
   * - S3
     - A power-down that never turns the channel off passes power, startup
       and function.
     - The startup bench measures the current from vdd, iref and ref with pd
       high.
     - Own row pd_current (at most 50 nA, 31.4 nA at fast), and the planted
       fault pd_ignored, which reads 7369 to 7694 nA over the three corners.

3. Cases from the review of the channel
=======================================

The landed channel was run again, with ``signoff run`` and with
``signoff sim`` at corners that the sign-off configuration does not name.
Four cases needed work before the difference amplifier was drawn. The
failing case, its fix and the covering row or run are given below. The
figures in the failing case and the fix come from the runs of that time,
on the schematic before the difference amplifier was drawn. The figures in
the last column come from the present full run (A3 extracted, after the
power change of the sabinamp design notes, section 13) and the present
crossing runs. The design notes give the attempts behind each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - XMoutt in A3 had 2.9 mV of vds above vdsat at fast and 2.7 mV at
       ff, 1.14 V, 85 C. Over 30 mismatch samples at fast it read -2.1 to
       6.3 mV, so some parts left saturation.
     - The triode stack under the mirror's top devices widened from 4.5 um
       to 6 um, so it drops less (design notes, section 7).
     - Own row saturation at 20 mV or more at every corner (32.6 mV at
       fast), and own row saturation_mismatch over 30 samples at fast
       (26.5 mV at worst).
   * - C2
     - A3's margin was 57.7 degrees at fast and at ss, 1.14 V, -20 C with
       fast passives, which left 2.7 degrees for the drawn cell's parasitics.
     - Rz raised from 125 kOhm to 187 kOhm (design notes, section 8).
     - Stability bench at every corner (64.2 degrees at worst, at fast)
       and the crossing runs (64.1 degrees at worst).
   * - C3
     - The gain row had 0.26 dB left at fast, because the buffers' loaded
       open-loop gain was 59.8 dB there.
     - The gain network's units went to 46 kOhm, which lightens the
       buffers' load (61.9 dB at fast then). The open-loop gain aim of
       66 dB was met later by the chopped buffers' cascodes (section 4,
       Repair 3).
     - Gain and function rows with A3 extracted (25.96 and 25.95 dB at
       fast), and the crossing runs (25.95 dB at worst).
   * - C4
     - The gain spread over mismatch reached 25.598 dB at 3 sigma below the
       mean at fast, set mostly by R1's two 16.8 um2 units.
     - Gain network units of 65.8 um2 (1.4u x 47u), four times the area.
     - Own row gain_spread, 3 sigma about the mean of 30 samples at tt,
       slow and fast (25.84 dB at worst).

4. Cases from the review of the chopped mode
============================================

The chopped mode of the plan was reviewed against the built channel by
reading and hand calculation, and three repairs of the channel came with
it. Each case, its fix in the plan and the row or run that covers it are
given below. The chopped buffers have since entered the channel (sabinamp
design notes, section 19), and the column on coverage gives the rows that
now run. "Scratch run" means a run made during design and not part of the
sign-off, figures marked ``signoff sim`` come from that command on one
bench at the corners named, and "CI run" is the clean-clone run of the
test command at c10f6c1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R13
     - The first chopper order inverted the buffer in one phase.
     - Two swaps on the signal path (CH1, CH2), and CH3 only exchanges the
       mirror's triode stacks, as in ``sabinamp_opamp_chop``.
     - Own rows chop_gain_inp_ph_low, chop_gain_inn_ph_low,
       chop_gain_inp_ph_high, chop_gain_inn_ph_high (19.860 at worst,
       fast) and chop_pm_buffer_p_ph_high, chop_pm_buffer_n_ph_high
       (60.9 degrees at worst, slow) on the stability bench, every
       corner (CI run). The planted fault ch2_swap_crossed (CH2's swap
       switches wired as its pass switches) is caught by
       chop_gain_inp_ph_high. The ph-high phase of the stability bench held
       ph low before the repair in the sabinamp design notes, section
       19.9.
   * - R14
     - Switches on the first-stage output cost 9 dB of gain.
     - No switch on the first-stage output or the mirror's gate, and PMOS
       cascodes with CH2 at their sources.
     - function_chop at every corner with the core as transistors
       (25.939 to 25.983 dB, CI run), and own row chop_gain_spread, 3
       sigma over 30 samples at fast with the core in Icarus (25.831 to
       26.065 dB, CI run).
   * - R15
     - The charge-injection residual was understated 18 times.
     - Equal minimum-size NMOS switches in CH1, a 0.1 fC budget.
     - Own row chop_offset, sigma over 30 samples at tt with the core in
       Icarus (0.0529 mV against 0.1 mV, CI run).
   * - R16
     - No fixed divider held the chopping window over a 4:1 clock range.
     - clk held to 0.8 to 1.2 MHz and divided by 4, with a sample strobe
       in the middle of each half period.
     - Own row chopclk_checks at every corner (fchop 300 kHz and 50.01 %
       duty at clk 1.2 MHz), own rows chop_offset and chop_ripple at clk
       1.2 MHz (3.53 mV of ripple at worst, CI run), and the 0.8 MHz
       record of the chopped gain (25.943 dB at fast from ``signoff sim``).
       The logic bench is not built (pending).
   * - R17
     - The clock logic kept running in power-down.
     - clk gated ahead of every flop while resetn is low, and the core's
       supply cut while pd is high (R21, R22).
     - Own row chopclk_pd_current with clk running (9.42 nA at fast from
       ``signoff sim``), and pd_current in the channel from the pd bench
       with clk running (31.4 nA at fast, CI run).
   * - R18
     - The logic's state at a DC operating point was undefined.
     - pd high or chop low holds every flop in asynchronous reset.
     - Rest states of own row chopclk_checks with pd high and with chop
       low, clk running and stopped. Every continuous bench of the channel
       prints ph, which reads at most 23 uV in the CI run, and own rows
       chop_settle_toggle and chop_settle_pd read the channel back within
       1 mV after chop toggles (2.84 us, on the channel without mismatch)
       and after a pd pulse (56.3 us at worst, fast) in the CI run.
   * - Repair 1
     - An open iref read as a balanced bridge (out near 0.42 to 0.46 V).
     - ``sabinamp_irefmonitor`` pulls out to vss when the iref pin falls
       with pd low (design notes, section 15).
     - Own row iref_open at every corner (0.31, 0.33 and 0.53 mV at tt,
       slow and fast, CI run).
   * - Repair 2
     - The difference amplifier's loop bench stood in for A1 and A2 with
       impedances fitted at 200 nA of bias.
     - The fit made again at the channel's 167 nA, with a second L || R
       section, which holds the impedance to 6.2 % from 40 kHz to 1 MHz
       (design notes, section 17).
     - Row pm_diffamp of the difference amplifier's configuration (70.5,
       73.3 and 65.3 degrees at tt, slow and fast from ``signoff sim`` on
       the extracted cell). On the schematic the stand-in reads 0.5 to 1.2
       degrees more margin than A3 in the channel.
   * - Repair 3
     - aol_buffer missed at fast (60.9 dB against 66).
     - The chopped buffers' cascodes.
     - Own row aol_buffer, met at every corner (68.0 dB at fast, CI run).

5. Cases from the review of the split clock logic
=================================================

The chopped mode's plan was reviewed again after the first cut of the
chopped buffers and the clock logic failed to enter the channel. The
review changed two parts: the clock logic is split at its supply into a
routed core and a hand-written always-on stage, and the chopped transients
that cannot afford the core as transistors take its Icarus view. The
always-on stage and both views of the core were first proven alone
(sabinamp design notes, section 18), and the chopped buffers then entered
the channel (section 19). The rows on the channel that cover each case are
given below. Those that need the core in Icarus inside the channel came
with the channel's Icarus view (section 19.7 of the design notes).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A vcas that follows the pair's source falls by about 0.1 V at fast
       and leaves the cascodes near 15 mV of vsd. An ideal vcas finds no
       window at fast at the full-scale ends.
     - high
     - vcas referred to vss, about 30 mV more headroom in the chopped cell
       at fast, and a leg that holds the window left.
     - The pair and cascodes on a vdd well and CH2 as PMOS switches, and
       vcas a tap of ref (0.205 to 0.207 V, R32). Own rows
       chop_sat_balance (55.1 mV at worst, fast), chop_sat_end (36.1 mV,
       fast) and chop_sat_end_mismatch over 30 samples at fast, on the
       headroom bench in both phases.
   * - R20
     - function_chop ran with the core in Icarus, a view that its locked
       row excludes.
     - high
     - function_chop with the core as transistors at every corner, and the
       Icarus view only for the long chopped runs.
     - function_chop in the chop bench with the core as transistors at
       clk of 1.2 MHz, three corners, each about 10 minutes with KLU and a
       1 ns step limit, closed at slow first (design notes, section 19.4).
       The Icarus view runs only the chopped offset, ripple, gain spread
       and settling rows and the 0.8 MHz record (section 19.7).
   * - R21
     - vddl floats in power-down, so the operating point rests on leakage
       and a gate that senses vddl can conduct.
     - high
     - An NMOS clamp ties vddl to vss while pd is high, and the vddl
       sensor is enabled by run.
     - chopclk_checks holds vddl below 50 mV with pd high (0.17 to
       0.21 mV), and pd_current in the channel with the core behind its
       clamped supply and clk running (31.4 nA at fast, CI run).
   * - R22
     - The power-down budget left about 5 nA for the always-on stage.
     - medium
     - Every term budgeted at fast, a stacked long header, short NMOS and
       long PMOS wherever a device is off in power-down.
     - pd_current at every corner from the pd bench with clk running,
       which prints the shares at fast: 5.6 nA in the header and clamp,
       3.5 nA in the rest of the always-on stage and 22.4 nA in the
       channel, 31.4 nA in all against the aim of 40 nA (CI run). Own row
       chopclk_pd_current, 25 nA (9.42 nA at fast).
   * - R23
     - An RTL divider that never leaves the unknown state passes a
       rest-state check.
     - medium
     - The logic bench and the reset test start with every input unknown
       and then assert pd.
     - Not built (logic_bench and logic_reset pending). The Icarus view
       raises unknown while a core output is unknown, and chopclk_icarus
       counts it as a failed check.
   * - R24
     - A cut logic supply alone let ph and phb fall to vss, which opened
       every switch and drew 134 nA from ref.
     - high
     - ph, phb and sample gated in the always-on stage, on vdd, so ph
       rests low and phb high whenever run is low.
     - chopclk_checks rest states at every corner, the planted fault
       phb_on_vddl, caught by chopclk_checks, and pd_current in the
       channel at every corner. The pd bench on the patched copy drew 304
       and 68 nA at fast and slow but found no operating point at tt, so
       pd_current cannot be the fault's catch (the clean-clone run at
       23062f3).

6. Cases from the review of the chopped channel
===============================================

The chopped channel was reviewed again once it had landed. The cases below
were found by runs at crossings of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - At ff, 1.14 V, 85 C with slow passives vcas read 0.249 V, the pairs
       left saturation and CMRR fell to 53.7 dB.
     - high
     - vcas a tap of ref.
     - cmrr_fast_slow_passives over 30 samples, 72.6 dB at worst (CI
       run).
   * - R33
     - At ss, 1.14 V, 85 C CMRR fell to 62.9 dB: the pairs kept 5 UT of
       vsd.
     - high
     - Pairs 20u/4.5u, same area, 23 to 31 mV more vsd.
     - cmrr_slow_hot over 30 samples, 70.8 dB at worst (CI run).
