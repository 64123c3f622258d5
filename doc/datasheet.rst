==============================
sabinamp datasheet
==============================

1. Description
==============

sabinamp is a three-op-amp instrumentation amplifier for IHP SG13G2 that
reads an NTC thermistor bridge into a slow ADC. Two non-inverting buffers
(A1, A2) share one R2-R1-R2 network of 19 + 2 + 19 rhigh units and drive a
unity-gain difference amplifier (A3 with a quad of 1 MOhm rhigh legs), so
that out = ref + 20 (inp - inn). One mirror tree copies the 200 nA reference
into each op-amp at 0.84 of its value (167 nA) and turns the channel off
when pd is high. A monitor on the iref pin pulls out below the output span
when the reference current is missing. The channel drew 8.12 uW from
1.2 V at the typical corner (full run).

The pins (section 2), the operating conditions (section 3) and the
chopped mode's figures measured so far (section 4.4) are those of the
current channel, whose input buffers are the chopped
``sabinamp_opamp_chop`` and whose clock logic divides clk by 4. The other
figures, curves and sizes are those of the channel before the chopped
buffers entered it. The README's results table gives every row of the
current channel from its latest clean-clone run, and the sabinamp design
notes, section 19, give the changes. The rest of this datasheet, with the
chopped mode's full section, is not yet revised for them.

The block diagram is shown below. The buffers' outputs outp and outn drive
the quad's pin and nin legs, and A3 adds ref. out is joined to the top of
A3's feedback leg (fb) in the channel, and the drawn block keeps the two
apart as pins.

::

               +------+ outp                          +-----------+
    inp ------>| A1 + |-----+------------------------>| pin       |
          +--->| A1 - |     R2 (19 units)             |   quad    |
          |    +------+     |                         |  + A3     |--+---> out (2 pF)
          +---------------- fbp                       |           |  |
                            R1 (2 units)        ref ->| ref    fb |<-+
          +---------------- fbn                       |           |
          |    +------+     |                         |           |
          +--->| A2 - |     R2 (19 units)             |           |
    inn ------>| A2 + |-----+------------------------>| nin       |
               +------+ outn                          +-----------+

    iref, pd ---> bias tree ---> 167 nA to each of A1, A2, A3

Each op-amp is one two-stage Miller cell: a PMOS input pair on an NMOS
self-cascoded mirror, an NMOS common-source second stage with a PMOS
current-source load, and an rppd nulling resistor of 187 kOhm in series
with a 4 pF cap_cmim.

Figures in this datasheet name the run that made them. "Full run" is
``signoff run signoff/sabinamp.toml`` as the test command runs it, with the
difference amplifier as its extracted layout (capacitance only) and the
other blocks as schematics with estimated wire loads. This view is called
"A3 extracted". "Block run" is ``signoff run signoff/sabinamp_diffamp.toml``
on the extracted difference amplifier alone. "Model" is the real-number
model of section 7, run by the model bench at each corner.

2. Pins
=======

The channel's pins are listed below.

=========  =========  ====================================================
Pin        Direction  Range and use
=========  =========  ====================================================
vdd, vss   supply     1.14 to 1.26 V
inp, inn   input      bridge outputs, common mode 0.40 V, ±12 mV full scale
ref        input      0.45 V, driven from at most 100 Ohm, and sinks the
                      vcas tap's current while pd is low (section 8.2)
out        output     0.21 to 0.69 V over full scale, into 2 pF
iref       input      200 nA sourced into the pin from vdd
pd         input      power-down, active high, full swing on vdd
clk        input      0.8 to 1.2 MHz, full swing on vdd; may run while pd
                      is high or chop is low
chop       input      high: chopped mode (fchop = clk / 4); low: continuous
                      mode, ph held low
sample     output     ADC strobe in the chopped mode, rising in the middle
                      of each half period of ph; low in the continuous mode
                      and while pd is high
=========  =========  ====================================================

3. Operating conditions
=======================

The channel is specified under the conditions below. The figures of
section 4 are taken under them, except the overdrive rows, which sweep the
bridge from -20 to 85 C (-38.7 to +37.4 mV).

==========================  ==============================================
Condition                   Range
==========================  ==============================================
Supply vdd                  1.14 to 1.26 V, 1.20 V nominal
Temperature                 -20 to 85 C
Reference current iref      200 nA sourced into the pin, from a PMOS mirror
ref                         0.45 V through 100 Ohm
inp, inn                    common mode 0.40 V, differential ±12 mV full
                            scale, from a bridge of 100 kOhm arms
out load                    2 pF, the ADC's sampling capacitor
pd                          0 V in operation, vdd in power-down
clk                         0.8 to 1.2 MHz in the chopped mode, 10 ns
                            edges through 1 kOhm in the benches
chop                        static in each mode; vdd for the chopped mode
==========================  ==============================================

The corners are tt (1.20 V, 27 C), slow (ss, 1.14 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.26 V, 85 C, bcs). Mismatch rows take 30
samples with fixed seeds. The bench bridge is a quarter bridge of 100 kOhm
arms with an NTC of B = 3450 K, excited with 0.1 V centred at 0.4 V, and out
is loaded with 2 pF. The specification's ranges also let supply,
temperature and the passive corners cross. CI holds the CMRR limit over 30
samples at two crossings (ff and ss, each at 1.14 V and 85 C with slow
passives) and the buffers' saturation at the second; the other crossings
are run outside CI and given in the sabinamp crossing runs.

4. Electrical characteristics
=============================

The figures below are taken at the corners and conditions of section 3.

4.1 Specification rows
----------------------

The specification's rows are listed below with the worst figure over the
corners, where it occurred, and its margin to the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 10 18

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - View and run
   * - Differential gain at 10 Hz
     - 25.6 to 26.4 dB
     - 25.89 dB (25.89 to 25.97)
     - fast
     - 0.29 dB
     - A3 extracted, full run
   * - -3 dB bandwidth into 2 pF
     - at least 5 kHz
     - 13.64 kHz
     - fast
     - 8.64 kHz
     - A3 extracted, full run
   * - Phase margin, inp buffer
     - at least 55 deg
     - 69.1 deg
     - fast
     - 14.1 deg
     - A3 extracted, full run
   * - Phase margin, inn buffer
     - at least 55 deg
     - 69.6 deg
     - fast
     - 14.6 deg
     - A3 extracted, full run
   * - Phase margin, difference amplifier
     - at least 55 deg
     - 64.1 deg
     - fast
     - 9.1 deg
     - A3 extracted, full run
   * - Phase margin, difference amplifier alone
     - at least 55 deg
     - 65.3 deg
     - fast
     - 10.3 deg
     - extracted, block run
   * - CMRR at 100 Hz, every sample
     - at least 65 dB
     - 73.7 dB
     - fast, sample 9
     - 8.7 dB
     - A3 extracted, full run
   * - Offset sigma, untrimmed
     - at most 1.5 mV
     - 0.50 mV
     - tt
     - 1.00 mV
     - A3 extracted, full run
   * - Channel power
     - at most 12 uW
     - 8.12 uW
     - tt
     - 3.88 uW
     - A3 extracted, full run
   * - Input-referred noise at 1 kHz, bridge included
     - at most 300 nV/rtHz
     - 200.1 nV/rtHz
     - tt
     - 99.9 nV/rtHz
     - A3 extracted, full run
   * - Model gain against the transistors
     - at most 0.2 dB
     - 0.0009 dB
     - fast
     - 0.199 dB
     - model and A3 extracted, full run
   * - Full-scale sweep gain, typical
     - 25.6 to 26.4 dB
     - 25.95 dB
     - tt
     - 0.35 dB
     - A3 extracted, full run
   * - Full-scale sweep gain
     - 25.6 to 26.4 dB
     - 25.88 dB
     - fast
     - 0.28 dB
     - A3 extracted, full run
   * - Start-up after pd release, to 1 mV
     - at most 500 us
     - 72.5 us
     - fast
     - 427 us
     - A3 extracted, full run
   * - Noise, stretch
     - at most 150 nV/rtHz
     - 200.1 nV/rtHz, missed
     - tt
     - -50.1 nV/rtHz
     - A3 extracted, full run
   * - CMRR, stretch
     - at least 80 dB
     - 73.7 dB, missed
     - fast, sample 9
     - -6.3 dB
     - A3 extracted, full run

Both stretch rows are missed. The noise is set by the flicker noise of the
input pairs, and the chopped input stage of later work is meant to remove
it. CMRR is above 80 dB in 73 of the 90 samples.

4.2 Own rows
------------

The project's own rows guard the design aims and the cases in which a broken
channel could still meet the rows above. They come from the same full run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 12 12 14

   * - Row
     - Limit
     - Worst
     - At
     - Bench
     - View
   * - Signed gain at 12.5 C and at 38.5 C
     - 19.06 to 20.89
     - 19.58 and 19.77
     - fast
     - function
     - A3 extracted
   * - Settled output after release at each end
     - 19.06 to 20.89
     - 19.58 and 19.77
     - fast
     - startup
     - A3 extracted
   * - Current with pd high
     - at most 50 nA
     - 16.4 nA
     - fast
     - startup
     - A3 extracted
   * - Saturation margin
     - at least 20 mV
     - 32.6 mV
     - fast
     - ac
     - A3 extracted
   * - Saturation margin, 30 samples
     - at least 0 mV
     - 27.9 mV
     - fast, sample 24
     - ac
     - A3 extracted
   * - Gain at 3 sigma, 30 samples a corner
     - 25.6 to 26.4 dB
     - 25.751 to 26.110 dB
     - fast
     - ac
     - A3 extracted
   * - First-stage output
     - at least 0.2 V
     - 0.344 V
     - fast
     - ac
     - A3 extracted
   * - Loaded open-loop gain, buffers
     - at least 66 dB
     - 60.9 dB, missed
     - fast
     - ac
     - A3 extracted
   * - Loaded open-loop gain, difference amplifier
     - at least 66 dB
     - 68.1 dB
     - fast
     - ac
     - A3 extracted
   * - Lowest unity-gain frequency
     - at least 200 kHz
     - 244 kHz
     - fast
     - ac
     - A3 extracted
   * - Thermal noise of R1, input-referred
     - at least 20 nV/rtHz
     - 38.1 nV/rtHz
     - tt
     - noise
     - A3 extracted
   * - Noise of A1's Rz, input-referred
     - above 0.001 nV/rtHz
     - 0.15 nV/rtHz
     - tt
     - noise
     - A3 extracted
   * - Model's own gain at 10 Hz
     - 25.6 to 26.4 dB
     - 25.89 dB (25.89 to 25.97)
     - fast
     - model
     - model
   * - Failed checks of the model's full bridge sweep
     - 0
     - 0
     - every corner
     - model
     - model
   * - Lowest output over the bridge sweep
     - at most 0.21 V
     - 0.075 V
     - fast
     - overdrive
     - A3 extracted
   * - Highest output over the bridge sweep
     - at least 0.69 V
     - 1.057 V
     - fast
     - overdrive
     - A3 extracted
   * - Largest fall of out between 0.5 C points
     - at most 1 mV
     - 0.032 mV
     - slow
     - overdrive
     - A3 extracted
   * - Recovery from overdrive to 1 mV
     - at most 200 us
     - 77.8 us
     - fast
     - overdrive
     - A3 extracted
   * - Highest out from 500 us after release, iref removed
     - at most 0.21 V
     - 0.53 mV
     - fast
     - iref_open
     - A3 extracted

The row on a removed iref comes from the same full run as the rows above
(sabinamp design notes, section 15).

The buffers' loaded open-loop gain misses its 66 dB aim at fast. The
design notes (section 2) give four attempts and the analysis, and the row
stays on the pending list with its best figure. The gain rows that it
serves are met with 0.28 dB to spare.

4.3 Drawn difference amplifier
------------------------------

The drawn block's own figures come from the block run, and the kit rules
from ``make kit-rules`` (tests/kit_rules.py on the built GDS).

===========================================================  ==================
Figure                                                       Result
===========================================================  ==================
Area                                                         19269 um2
Extracted capacitance                                        1086 fF
DRC errors on the kit's deck                                 0
LVS                                                          50 devices and 8 ports matched
Largest N+ distance to a substrate tie (LU.b, 20 um)         14.6 um
Wide-line spacing violations, Metal1 to Metal5, TopMetal2    0
===========================================================  ==================

4.4 Chopped mode, figures measured so far
-----------------------------------------

The chopped mode's figures measured so far are listed below. The chopped
gain and power come from the full run with the clock core as the kit's
standard-cell transistors, the offset, ripple, gain spread and settling
from benches with the core's routed netlist in Icarus, and the noise from
``.noise`` in the continuous mode, as an estimate. Each figure names its
run: "full run" is here the clean-clone CI run at 0d60974, and ``signoff
sim`` is that command on the one bench at each corner without mismatch.
clk is 1.2 MHz (fchop 300 kHz) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 42 18 22 18

   * - Figure
     - Limit
     - Result
     - Run
   * - Gain between the full-scale ends
     - 25.6 to 26.4 dB
     - 25.939 to 25.983 dB
     - full run, chop bench
   * - Gain between the ends at clk 0.8 MHz
     - none
     - 25.977, 25.985, 25.943 dB at tt, slow, fast
     - ``signoff sim records/sabinamp.toml chop_clk_low`` on the cells of
       0fdf91c
   * - Gain at 3 sigma, 30 samples, fast
     - 25.6 to 26.4 dB
     - 25.831 to 26.065 dB
     - full run, chop_spread bench
   * - Input offset sigma at the strobes, 30 samples, tt
     - at most 0.1 mV
     - 0.0529 mV
     - full run, chop_offset bench
   * - Ripple at out, peak to peak, worst of 30 samples, tt
     - at most 8 mV
     - 3.53 mV
     - full run, chop_offset bench
   * - Power, tt
     - at most 11 uW
     - 9.53 uW
     - full run, chop bench
   * - Noise at 1 kHz, estimate from .noise, tt
     - at most 130 nV/rtHz
     - 119.4 nV/rtHz
     - full run, noise bench
   * - Signed gain of each buffer path, ph held low and high
     - 19.06 to 20.89
     - 19.860 at worst, fast
     - full run, stability bench
   * - Phase margin of each buffer, ph held high
     - at least 55 deg
     - 60.9 deg at worst, slow
     - full run, stability bench
   * - Settling to 1 mV at the strobes after chop toggles, channel
       without mismatch
     - at most 500 us
     - 2.84 us at every corner
     - full run, chop_settle bench
   * - Settling to 1 mV after a 10 us pd pulse, chopped
     - at most 500 us
     - 47.9, 40.4, 56.3 us at tt, slow, fast
     - full run, chop_settle bench
   * - Current with pd high, clk running
     - at most 50 nA
     - 31.4 nA at fast
     - full run, pd bench

The offset is the mean of out - ref at two strobes of each phase, divided
by 20, less the bridge voltage. The two phases' strobes differ by up to
86 % of the ripple (2.69 mV at the largest ripple, 3.53 mV), since out
follows the ripple's triangle about 0.5 us late, so an ADC that converts
one strobe alone sees half that split as offset (sabinamp design notes,
section 19.7).

The settling after chop toggles was read on the channel without mismatch,
where a change of mode moves out by well under 1 mV, so its 2.84 us are
mostly the wait for the strobes after the change. On a chip out steps at
each change of mode by 20 times the buffers' continuous offset, which
chopping removes while chop is high and which returns when chop falls, and
the step settles with the channel's bandwidth. That settling was not
measured over mismatch.

The timing of clk, chop
and sample, the ripple's formula and the chopped noise curve come with the
chopped mode's full section.

5. Typical curves
=================

The curves are drawn by ``make plots`` (plots/draw.py), which runs the decks
in plots/ and the mismatch benches with ``signoff sim`` and writes the PNG
files below. Each plot names its run in small type. Plots are drawn outside
CI. The transistor curves are A3 extracted, and the model's curve is the
model.

The differential gain and phase at the three corners are shown below. The
gain at 10 Hz reads 25.95, 25.97 and 25.89 dB at tt, slow and fast.

.. image:: plot_gain.png

The input-referred noise density at tt, bridge included, is shown below. The
flicker noise of the input pairs dominates up to a few kilohertz.

.. image:: plot_noise.png

The output over the full bridge sweep from -20 to 85 C at tt is shown below
for the transistors (sweep_curve deck) and for the model (its full bridge
sweep in the model bench at tt). The channel clips at 0.045 and 1.151 V,
well beyond the output span of 0.21 to 0.69 V. Over the span the model lies
within 1.4 mV of the transistors, its own noise included. Near the upper
rail the transistors round off where the model clips sharply, and the two
differ by up to 17 mV at 78 C.

.. image:: plot_sweep.png

The offset over 30 samples at tt and the CMRR over 30 samples at each corner
are shown below.

.. image:: plot_mismatch.png

6. Behaviour outside normal operation
=====================================

6.1 Overdrive and clipping
--------------------------

The overdrive bench takes the channel through the bridge sweep from -20 to
85 C, where the bridge gives -38.7 to +37.4 mV, and then steps the NTC from
each end back to 25 C. The output clips without folding back, and settles
to 1 mV within 78 us. The figures by corner are listed below
(``signoff sim signoff/sabinamp.toml overdrive --corner C``, A3
extracted).

========================================  ==========  ==========  ==========
Figure                                    tt          slow        fast
========================================  ==========  ==========  ==========
Lowest output                             0.045 V     0.030 V     0.075 V
Highest output                            1.151 V     1.121 V     1.057 V
Largest fall between 0.5 C points         0 mV        0.032 mV    0 mV
Recovery from -20 C, to 1 mV              70.3 us     66.5 us     77.8 us
Recovery from 85 C, to 1 mV               70.8 us     66.2 us     77.7 us
========================================  ==========  ==========  ==========

At slow the clipped output falls by about 0.5 mV in all above 75 C. That
happens above 1.1 V, outside the output span.

6.2 Recorded runs
-----------------

The following runs are recorded and not judged. ``make records`` runs each
deck of benches/records/ at tt, slow and fast with ``signoff sim
records/sabinamp.toml BENCH --corner C --samples 0``, and the figures below
are from that run, A3 extracted.

=======================================================  =========  =========  =========
Figure                                                   tt         slow       fast
=======================================================  =========  =========  =========
ADC reconnect, acquisition to 1 mV (adc_reconnect)       6.8 us     5.8 us     9.2 us
pd pulse mid-sweep, out averaged over its last 50 us     0.217 V    0.221 V    0.247 V
pd pulse mid-sweep, wake to 1 mV of the sweep            19.1 us    24.5 us    50.8 us
pd pulse mid-sweep, lowest and highest out               0.115 V,   0.124 V,   0.114 V,
                                                         0.692 V    0.693 V    0.691 V
Supply ramp 0 to vdd in 10 us, settling to 1 mV          55.1 us    52.5 us    61.6 us
Supply ramp, settled signed gain                         19.88      19.93      19.77
iref open, supply current                                3.6 nA     0.44 nA    90 nA
iref open, out                                           0.30 mV    0.32 mV    0.53 mV
=======================================================  =========  =========  =========

The arrangements are as follows.

- ADC reconnect. A second 2 pF sampling capacitor, precharged to 0 V or to
  vdd, is joined to out through a kit CMOS transmission gate with 10 ns
  edges, with the channel at balance and at both full-scale ends. The bench
  load of 2 pF stays on out. The worst case at every corner is the high end
  from 0 V.
- pd pulse. pd is held high for 100 us in the middle of a 3 ms sweep from
  12.5 to 38.5 C, and out is compared with the same sweep without the
  pulse. Out stays between 0 V and vdd throughout.
- Supply ramp. vdd rises from 0 V in 10 us with pd low, at balance and at
  38.5 C, from all nodes at 0 V.
- iref open (iref_open_long). The bench mirror is left off the iref pin,
  and out is averaged over the last 0.5 s of a 2 s run, because the slow
  corner starts from a transient operating point and settles slowly.

With iref open, the iref monitor of section 8.4 pulls out to under 1 mV
whatever the bridge does, so the ADC reads a value below the span and not
a temperature. The own row iref_open holds out below 0.21 V from 500 us
after release with the source removed. The iref_open rows above are from
``signoff sim records/sabinamp.toml iref_open_long --corner C --samples 0``
with the monitor in place, and the other rows are from the run before it.

The output is not driven in power-down. It rests at 0.448 V at tt after
200 us of power-down from start-up (model bench), but falls as low as
0.114 V during a 100 us pulse in mid-sweep. The model holds out_pd_v, the
former, and does not reproduce the fall during a short pulse.

7. Real-number model
====================

model/sabinamp.sv is a SystemVerilog real-number model of the channel for
chip simulation. Its ports are those of the channel, with inp, inn, ref and
vdd as real and pd as logic (ref is a SystemVerilog keyword, so the port is
the escaped identifier ``\ref``). At every 0.5 us step it adds the offset
and a seeded noise sample to inp, solves the two buffers on the gain network
and A3 on the quad in closed form, clamps the result to the output limits,
holds a limit for recover_hold_us after overdrive, and moves out toward it
by a first-order step at the channel's bandwidth, limited by the slew rates.
An unknown pd or a NaN input gives a NaN output. With pd high out is
out_pd_v, and after release it stays there for wake_us and then takes its
settled value.

The model bench (benches/model.py) makes the parameters at each corner from
its own block decks in benches/model/, writes them into the run folder as a
parameter file, runs the gain, recovery and sweep testbenches in Icarus, and
simulates the channel's gain apart in channel.sp for the comparison. The
gain is composed from each op-amp's loaded open-loop gain in place and the
measured taps of the gain network and the quad, and never from the
channel's gain. recover_hold_us is fitted so that the model's recovery
equals the transistors'. The noise is white at the channel's own density at
1 kHz, with the bridge arms' thermal noise taken out, so the model
understates the flicker noise below 1 kHz. The parameters at each corner are
listed below (``signoff sim signoff/sabinamp.toml model --corner C``, which
the full run repeats). The block decks simulate A3 extracted.

===================  =====================================  ==========  ==========  ==========
Parameter            Source deck                            tt          slow        fast
===================  =====================================  ==========  ==========  ==========
aol_a1               opamps, in place at 10 Hz              3215        4543        1684
aol_a2               opamps                                 2230        3317        1113
aol_a3               opamps                                 4225        5485        2535
fbp_outp, fbn_outn   gainnet                                0.525       0.525       0.525
fbp_outn, fbn_outp   gainnet                                0.475       0.475       0.475
quad taps            quad, A3 off                           0.499997    0.499999    0.499990
bw_hz                response                               15528       16673       13645
offset_v             response                               20.9 uV     20.6 uV     49.0 uV
noise_v_rthz         response, bridge taken out             195.9 nV    181.1 nV    214.1 nV
out_low_v            limits                                 0.0446 V    0.0298 V    0.0750 V
out_headroom_v       limits                                 0.0490 V    0.0191 V    0.2031 V
slew_rise_v_us       dynamics                               0.060       0.065       0.054
slew_fall_v_us       dynamics                               0.080       0.085       0.073
recover_hold_us      fitted                                 2.3 us      3.1 us      1.8 us
out_pd_v             dynamics                               0.448 V     0.450 V     0.421 V
wake_us              dynamics, worse of two ends            65.0 us     62.2 us     72.5 us
===================  =====================================  ==========  ==========  ==========

The model's gain against the channel's at 10 Hz is given below, both from
the model bench in the full run, the channel A3 extracted.

==========  ==============  ==============  ==============
Corner      Model           Channel         Difference
==========  ==============  ==============  ==============
tt          25.9516 dB      25.9519 dB      0.0003 dB
slow        25.9730 dB      25.9731 dB      0.0001 dB
fast        25.8860 dB      25.8869 dB      0.0009 dB
==========  ==============  ==============  ==============

``make model-check`` runs the three testbenches on the model's defaults,
which are the typical corner's figures. The full bridge sweep
(model/sabinamp_sweep_tb.sv) checks that out is never NaN, stays inside the
rails and the model's limits, sits at out_pd_v in power-down, follows
ref + 20 (inp - inn) in range, clips low at -20 C and high at 85 C, and has
a signed gain between 19.06 and 20.89 at 12.5 and 38.5 C. It counts every
failed check, and the own row model_sweep holds the count to 0 at each
corner.

8. Device sizing
================

The devices and the reason for each size are listed below. The op-amp is
one cell used for A1, A2 and A3, and its operating points are those of A1
at tt with the bridge balanced. They come from an operating-point dump of
the channel made with ``signoff sim`` on a scratch copy that adds one
bench for it; A1 is a schematic in that run, and the bench is not part of
the project.

8.1 Op-amp
----------

The op-amp's devices are listed below.

====================  ==============================  ============================================================
Device                Size                            Reason
====================  ==============================  ============================================================
XMbias                pmos 2u/10u                     unit of the PMOS mirrors, 167 nA, long for matching
XMtail                pmos 8u/10u, ng=4               four units, 670 nA, vsd 492 mV against vdsat 159 mV
XMload                pmos 16u/10u, ng=8              eight units, 1.34 uA for the second stage, ro 64 MOhm
XMinp, XMinn          pmos 30u/3u, ng=4               90 um2 each for offset and flicker, gm/id 28.1, gm 9.4 uS, body on tail
XMdiot, XMoutt        nmos 40u/2u, ng=4               top of the composite mirror, weak inversion, cascodes the stack
XMdio1-3, XMout1-3    nmos 6u/10u                     triode stack, 135 um2 a side for matching, 6 um wide so XMoutt stays saturated at fast
XMcs                  nmos 1.7u/8u                    1.34 uA at a vgs that holds the first-stage output at 0.34 V or more, gm 12.9 uS, 100 fF of gate
XRz                   rppd 0.5u x 360u                187 kOhm, zero near 300 kHz for A3's 2 pF and quad load
XCc                   cap_cmim 51.6u x 51.6u          4.0 pF, GBW 375 kHz at tt
====================  ==============================  ============================================================

8.2 Bias tree
-------------

The bias tree's devices are listed below. Each of the three output legs
(a1, a2, a3) repeats the reference leg's composite at 1.7 um of its 2 um
width, so that each leg sinks 0.84 of iref and the channel stays near the
plan's power budget of 8.2 uW (sabinamp design notes, section 13).

==================  ==============================  ============================================================
Device              Size                            Reason
==================  ==============================  ============================================================
XMinv_p             pmos 2u/0.5u                    pd inverter, stiff enough that the solver holds enable at slow
XMinv_n             nmos 0.15u/1u                   pd inverter, leaks 0.05 nA with pd low
XMswitch            pmos 1u/0.5u                    series switch on iref, vds 5 mV at 200 nA
XMshift             nmos 0.5u/4u                    W/L of 1/8 lifts the cascode gates by 336 mV
XMref_1-3           nmos 2u/10u each                composite reference, 60 um2 for 1:1 matching, lower two in triode
XMclamp             nmos 0.3u/0.5u                  holds the mirror gates at vss in power-down
XMa1_c to XMa3_c    nmos 0.5u/4u                    cascode of each output leg, vds 400 mV against vdsat 136 mV
XMa1_1 to XMa3_3    nmos 1.7u/10u each              the reference's composite at 1.7u of 2u, 167 nA a leg
XMpull_a1 to a3     pmos 0.3u/2u                    pull each ib line to vdd in power-down, 0.4 pA when off
XRt1-6, XRb1-5      rhigh 0.5u x 150u each          vcas tap, 5 of 11 units of ref, 0.205 to 0.207 V at every corner and crossing
XMvcas              nmos 0.5u/4u                    opens the tap in power-down, 24 kOhm on, long for its leakage
==================  ==============================  ============================================================

The vcas tap draws 84 nA from ref at tt, 60 nA at slow and 131 nA at fast,
and nothing in power-down. These currents come from an operating point of
the channel at each corner (``signoff sim`` of a scratch deck, not
committed), and the power row counts the tap at vdd.

8.3 Resistor networks
---------------------

The resistor networks are listed below. rhigh matches at 4.8 % um.

==================  ==============================  ============================================================
Network             Units                           Reason
==================  ==============================  ============================================================
Gain network        40 rhigh 1.4u x 47u, 46 kOhm    19 + 2 + 19 units set the gain of 20 by count, 65.8 um2 a unit holds the gain spread to 0.05 dB (sigma), and 46 kOhm lightens the buffers' load (sabinamp design notes, section 2)
Quad                32 rhigh 1.3u x 112u and 2      8 units of 125 kOhm a leg give 1 MOhm, so the buffers keep their open-loop gain, and 1165 um2 a leg mismatch by 0.14 % for CMRR
                    dummies
==================  ==============================  ============================================================

8.4 iref monitor
----------------

The iref monitor's devices are listed below. Its trip point is 0.344,
0.382 and 0.266 V on the pin at tt, slow and fast (sabinamp design notes,
section 15).

==================  ==============================  ============================================================
Device              Size                            Reason
==================  ==============================  ============================================================
XMswitch            pmos 0.15u/1u                   opens the pull-up in power-down, whatever the pin does
XMstarve            nmos 0.15u/10u                  diode that starves the pull-up, an NMOS so that power-down has an operating point
XMpullup_1, 2       pmos 0.15u/10u each             gated by the pin, 0.34 nA with 200 nA of iref, 17 nA at fast
XMsense_1, 2        nmos 0.15u/0.13u each           gated by the pin, shortest and stacked for the highest trip point
XMreset             nmos 0.15u/0.13u                holds flag low in power-down
XMdrain             nmos 0.15u/0.13u                pulls out below the span once flagged, 0.3 nA of leakage at fast
==================  ==============================  ============================================================

9. Layout and area
==================

The difference amplifier (A3 with its quad) is drawn by
layout/sabinamp_diffamp.py with the kit's PCells. It is 157.5 um by
122.3 um, 19269 um2 (block run). The quad stands in one row of 32 units
interleaved ABCD DCBA with a dummy at each end, A3's input pair is drawn
ABBA with dummies, and the two sides of the composite mirror are
interdigitated.

.. image:: sabinamp_diffamp_layout.png

The rest of the channel is not drawn. Its area is estimated from the drawn
block as follows. The op-amp with its MIM takes about 94.5 um by 122.3 um
(11600 um2) of the drawn block, and the quad about 6400 um2 of rhigh. A1
and A2 are taken at the same 11600 um2 each. The gain network's 40 units of
1.4u x 47u at the quad's pitch take about 3400 um2, and the bias tree's
23 devices about 1000 um2, and the iref monitor's eight small devices
under 100 um2. With 15 % more for the wiring between blocks,
the channel comes to about 54000 um2 (0.054 mm2). The estimate is not a
drawn figure.

10. What was not run
====================

The following were not run, or not run in full.

- A1, A2, the gain network and the bias tree are not drawn, so they are
  simulated as schematics with estimated wire loads.
- The offset, power and noise benches, the ac bench's mismatch rows, the
  model bench and the overdrive bench were not run at the crossing
  corners; the cmrr and headroom benches were, over 30 samples (the
  sabinamp crossing runs list what was).
- The recorded runs of section 6.2 and the typical curves of section 5 are
  outside CI and were run once each, before the iref monitor was added,
  except the open iref record.
- The chopped mode's full section (timing of clk, chop and sample, the
  ripple's formula and phase, the chopped noise curve and the offset
  histograms of both modes) is not written; section 4.4 lists the chopped
  figures measured so far. The clock logic's bench around the model, its
  reset test and the flow bench are not written (pending).
- The full run was repeated with the iref monitor in place. Only the
  current with pd high moved at the precision shown (16.4 nA at fast).
- The diffamp_loop bench's source impedances, which stand in for A1 and A2,
  were fitted at tt only, with the op-amps at 167 nA, and leave out the far
  output's movement against the near one, so the bench reads 0.5 to 1.2
  degrees more margin than A3 in the channel (sabinamp design notes,
  section 17).
- The model's noise is white. Its flicker noise below 1 kHz and the
  output's fall during a short power-down are not modelled.
- ngspice has no periodic noise analysis, so every noise figure is from
  ``.noise``, and the chopped mode's noise is an estimate from it that no
  transient noise run checks.
