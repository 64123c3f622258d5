==============================
sabinamp design notes
==============================

Each note below records a failure met while building the channel, with its
cause and the fix that was kept. Figures are from the schematic, and each
names the bench and corner that gave it. "Full run" means ``signoff run
signoff/sabinamp.toml`` on the committed design.

1. Input pair noise
===================

The pair's flicker noise was taken from a one-device ``.noise`` run before
the pair was sized (``make pair-noise``, deck ``benches/design/pair_noise.sp``,
typical models, 400 nA, vds 0.5 V). The run gives the following input-referred
noise of one device.

=================  ===============  ===============  ================
Device             10 Hz            1 kHz            100 kHz (floor)
=================  ===============  ===============  ================
20u/2u, ng=2       1145 nV/rtHz     122 nV/rtHz      44 nV/rtHz
30u/3u, ng=4       768 nV/rtHz      88 nV/rtHz       43 nV/rtHz
20u/4.5u, ng=4     778 nV/rtHz      90 nV/rtHz       47 nV/rtHz
=================  ===============  ===============  ================

At the planned 40 um2 the flicker part at 1 kHz is 114 nV/rtHz, well above
the 60 nV/rtHz first assumed for it, and the flicker corner lies near 7 kHz.
The noise bench read 259 nV/rtHz at tt with that pair (first full run),
inside the specification's 300 but far from the 150 stretch. The pair was
enlarged to 30u/3u (90 um2), which read 194 nV/rtHz in the full run. A1 and
A2 now carry the same area at 20u/4.5u for headroom at 85 C (section 19.9),
and the noise row reads 202.2 nV/rtHz (clean-clone CI run at 0d60974). The
stretch row is still missed in the continuous mode, in which it is read.

2. Loaded open-loop gain of the buffers
=======================================

Each op-amp is meant to give 66 dB of open-loop gain at every corner with
its real load, so that the channel's gain error stays well inside 0.4 dB.
A2 sees the heavier load, because its quad leg ends on A3's inverting input
(a virtual ground), so it drives 333 kOhm against A1's 400 kOhm. The attempts
so far are listed below, with A2's figure from the ac bench.

==  ===========================================  =======  =======  =======
#   Change                                       tt       slow     fast
==  ===========================================  =======  =======  =======
1   plain NMOS mirror, L = 10 um, first stage    44 dB    not run  not run
2   composite mirror, 40u/2u over 3 x 4.5u/10u   64.5 dB  68.2 dB  58.2 dB
3   input pair 20u/2u to 30u/3u                  66.2 dB  69.9 dB  59.8 dB
4   gain network units 25 kOhm to 46 kOhm        67.7 dB  71.1 dB  61.9 dB
==  ===========================================  =======  =======  =======

Attempt 4 was the committed design until the power change of section 13
(full run). It also carries the wider
mirror stack of section 7, which alone costs A2 0.6 dB at fast. The
heavier gain network halves the part of the load that it draws, so A2 now
drives about 500 kOhm. The gain row is met at every corner (25.90 dB at
fast in the full run), and the aim stays on the pending list with its best
figure.

Split at the first-stage output, A2 gives 54.5 dB in its first stage and
11.7 dB in its second at tt, and 52.9 dB and 7.0 dB at fast (ac bench with
both stages printed, scratch copy). The first stage holds its 50 dB aim, and
the shortfall is the second stage, which drives a resistive load with the
13 uS that 1.6 uA gives it at fast. A wider second-stage NMOS would raise
gm6 only by lowering its vgs, which is the first-stage output that must stay
at 0.2 V or more at fast. Doubling gm6 at the same vgs needs about twice the
second-stage current in all three op-amps, about 15.4 uW for the channel
against the specification's 12 uW.

Two other changes were tried and dropped. A narrower top device in the
composite mirror (20 um and 10 um instead of 40 um), meant to give it more
saturation margin at fast, lowered A2's fast figure to 58.7 and 56.9 dB. A
longer pair (40u/4u) gave 67.3 dB at tt but left A3 with 53.9 degrees of
phase margin at tt.

The power change of section 13 runs every op-amp at 0.84 of the former
current, and A2 read 67.0, 70.4 and 60.9 dB at tt, slow and fast (full
run). The gain row read 25.89 dB at fast.

The fifth attempt is the chopped buffer (sections 16 and 19). Its PMOS
cascodes leave the first stage's output resistance to the NMOS composite
alone, and A2 read 73.6, 75.4 and 69.1 dB at tt, slow and fast (``signoff
sim signoff/sabinamp.toml ac --samples 0`` at each corner), so the row is
met. With the 20u/4.5u pairs of section 19.9 it reads 72.3, 74.0 and
68.0 dB (clean-clone CI run at 0d60974).

3. Second-stage current
=======================

The second stage was first biased at 1.2 uA (six units), as budgeted. With
the 30u/3u pair that bias gives pm_diffamp of 55.0 degrees at tt and 50.5
degrees at fast, and the saturation margin at fast falls to -29.5 mV (ac and
stability benches at tt and fast). The load was raised to eight units
(1.6 uA), which the budget had allowed for stability at full scale. Power
rises from the budgeted 8.2 uW to 9.65 uW (power bench, tt), inside the 12 uW
of the specification. Section 13 later scaled every op-amp's current by
0.84, so the second stage now runs at 1.34 uA. The channel then drew
8.12 uW, and with the chopped buffers of section 19 it draws 9.02 uW
(power bench, tt, clean-clone CI run at 0d60974).

4. Nulling resistor
===================

The first cut of Rz was 60 um of rppd (about 31 kOhm), near 1/gm6 at
balance. That leaves no room for the second-stage gate and load capacitance,
and at full scale a buffer sources current into its loads, so gm6 falls and
the zero moves toward the right half-plane. With the committed design and
that Rz, the stability bench reads 32 to 38 degrees at tt and fast (worst
of balance and both full-scale ends). Rz was lengthened to 240 um
(125 kOhm), which gives 57.7 degrees or more on every loop in the full run.
It was raised again to 360 um (187 kOhm) for a margin of 60 degrees, as
section 8 describes.

5. Bench faults
===============

Several faults of the benches were found while they were built. The
table below gives each with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Symptom
     - Cause
     - Fix
   * - The phase margin read 445 degrees.
     - The continuous phase (cph) can start a whole turn away.
     - The margin is folded into -180 to 180 degrees.
   * - The first cut of the power bench read an iref of 401 nA at tt.
     - The bench mirror's own diode current was counted with the channel's.
     - The bench mirror is metered apart (vmir), and only viref counts as iref.
   * - The noise figure was missing.
     - ``meas`` does not run on a noise plot.
     - The figure is read from the ``noise1`` plot at one frequency.
   * - The common-mode gain was divided by a stale vector.
     - A vector belongs to the plot that made it.
     - The differential gain is addressed by its plot name.
   * - Power used the deck's vdd parameter.
     - A ``.param`` is not visible to control statements.
     - The supply is read as the average of v(vdd).
   * - Sample 11 of the cmrr run at slow gave no value, and sample 2 found
       its operating point only through the transient fallback, which moved
       its figure by 0.07 dB.
     - Newton iterations from the default start do not converge on those
       mismatch samples.
     - A ``.nodeset`` of out at 0.45 V and iref at 0.66 V is placed in the
       fixture.
   * - The function bench stopped at 50 us at slow.
     - The time step collapsed on the pd edge.
     - The step is limited to 0.5 us.
   * - An unreadable device line still gave a plausible power figure.
     - ngspice drops such a line with only a warning when a deck runs alone.
     - ``signoff`` rejects a run with that warning, and the bench test of a garbled input uses a stand-in whose port list ngspice rejects.

6. Power-down leakage
=====================

With pd high the channel draws 0.96 nA at tt, 0.06 nA at slow and 19.0 nA
at fast (startup bench, full run), counted from vdd, iref and ref together.
The own row holds it below 50 nA, so a stuck series switch or a missing
pull-up, which leaves hundreds of nA flowing, fails it.

7. Saturation margin at the fast corner
=======================================

XMoutt, the top device of the composite mirror's output side, had 2.9 mV
of vds above vdsat in A3 at fast (ac bench, full run), and 30 mismatch
samples at fast read -2.1 to 6.3 mV. At ff, 85 C the triode stack under
it drops 202 mV, and the first-stage output (the second-stage vgs) sits at
only 344 mV. The own row saturation now asks for 20 mV at every corner,
and the row saturation_mismatch holds every sample of a 30-sample run at
fast above 0 mV. The changes tried are listed below (ac and stability
benches at fast, scratch copies).

==  ==================================  ===========  =========  ============
#   Change                              saturation   A2 gain    pm_diffamp
==  ==================================  ===========  =========  ============
1   second stage 2u/8u to 1.5u/8u       40.1 mV      57.4 dB    54.3 deg
2   second stage 2u/8u to 2u/10u        28.2 mV      58.2 dB    54.6 deg
3   mirror stack 4.5 um to 6 um wide    27.4 mV      59.3 dB    57.0 deg
==  ==================================  ===========  =========  ============

A weaker second stage lifts the first-stage output but loses gm6, and with
it phase margin and gain. Change 3 was kept, because the wider stack drops
less and costs little else. The full run gives 27.4 mV at fast, and the
mismatch run 22.3 to 30.9 mV (mean 26.9 mV, sigma 2.0 mV).

8. Phase margin of 60 degrees
=============================

A3 had 57.7 degrees at fast, at the full-scale end where it sources current
into the quad (stability bench, full run). The quad's 500 kOhm at A3's
inputs and the input pair's gate capacitance put a pole near 1 MHz in A3's
loop, and the second stage's pole into 2 pF lies nearby. Each change below
was tried on top of section 7's change 3 (stability and ac benches at
fast, scratch copies).

==  ==========================  ============  ==========  ==========
#   Change                      pm_diffamp    lowest GBW  bandwidth
==  ==========================  ============  ==========  ==========
1   Rz 240 um to 300 um          62.7 deg      268 kHz     15.1 kHz
2   Rz 240 um to 360 um          68.1 deg      277 kHz     14.9 kHz
3   Cc 4.0 pF to 5.0 pF          63.2 deg      219 kHz     12.1 kHz
==  ==========================  ============  ==========  ==========

Change 2 was kept (187 kOhm). It moves the compensation zero down to about
300 kHz, so it cancels more of the second pole and costs no area. A larger
MIM would have taken 700 um2 more and brought the lowest GBW close to its
200 kHz row. The full run with every change of sections 7 to 9 gives the
following margins, each the worst of the bench's loop breaks at balance
and at both full-scale ends.

=================  =========  =========  =========
Loop               tt         slow       fast
=================  =========  =========  =========
inp buffer         73.4 deg   70.1 deg   72.8 deg
inn buffer         74.3 deg   70.6 deg   73.6 deg
A3                 72.9 deg   74.3 deg   68.0 deg
=================  =========  =========  =========

The margins at the crossings of the supply, temperature and passive
corners are in the sabinamp crossing runs.

9. Gain spread over mismatch
============================

The gain network's 16.8 um2 units left a DC gain of 19.53 to 20.24 over the
offset bench's 30 samples at tt (sigma 0.207, about 1 %), mostly from R1's
two units. The ac bench's 30 samples at fast gave 25.598 dB at 3 sigma below
the mean. The own row gain_spread now holds ac.gain_db at 3 sigma about the
mean of 30 samples within the specification's 25.6 to 26.4 dB, at tt, slow
and fast. The units tried are listed below (ac bench with 30 samples at
fast, and the stability bench at the three corners, scratch copies, with
sections 7 and 8 in place).

==  =====================  ========  ========  ===========  ===============
#   Unit (rhigh)           mean      sigma     mean less    lowest buffer
                                               3 sigma      margin
==  =====================  ========  ========  ===========  ===============
1   1u x 16.8u, 25 kOhm    25.85 dB  0.089 dB  25.59 dB     83.2 deg
2   2u x 33.6u, 25 kOhm    25.85 dB  0.045 dB  25.72 dB     81.2 deg
3   1.4u x 47u, 46 kOhm    25.90 dB  0.046 dB  25.76 dB     70.1 deg
4   2u x 67.2u, 46 kOhm    25.90 dB  0.033 dB  25.80 dB     63.1 deg
==  =====================  ========  ========  ===========  ===============

Unit 3 was kept. It has the matching area of unit 2 and lightens the buffers'
load, which lifts the mean gain at fast by 0.05 dB. Its larger R2 and
R2's own capacitance lower the buffers' margins, and unit 4, with twice
that capacitance, brings them near 60 degrees. The full run gives a gain
spread of 25.76 to 26.12 dB at 3 sigma over the three corners, and the
offset bench's 30 samples at tt now give a DC gain of 19.69 to 20.05
(sigma 0.107). The quad was left as it is, since its legs mismatch by about
0.14 % each and the spread is now set by R1.

10. Drawn difference amplifier
==============================

The difference amplifier is drawn by layout/sabinamp_diffamp.py and is
simulated as its extracted layout (capacitance only) in every bench of the
channel. The points below were met while it was drawn and brought into the
channel.

- The input pair had three fingers a side, which cannot share one centroid.
  The pair is now drawn as two halves a side in ABBA order, so each device
  has four fingers of 7.5 um (ng=4). The one-device noise run reads the same
  at ng=4 (``make pair-noise``), and A3's open-loop gain moved from 72.84 to
  72.87 dB at tt (ac bench).
- The ac bench stopped with "no such device" once A3 was extracted, because
  extraction renumbers the devices and flattens A3's nets (xa3.first
  becomes xa3_first). The saturation margin of A3 then took each vds from
  A3's nets and each vdsat from A1's twin device, which carried the same
  current. At fast it read 27.395 mV, against 27.393 mV from A3's own
  devices on the schematic (ac bench, full runs before and after). Once A1
  became the chopped cell it was no longer A3's twin, and the bench now
  reads A3's margins from replicas of its devices (section 19.9).
- The extraction adds 1086 fF, of which 752 fF sits on the floating nodes
  that Magic makes for the bodies of the 34 rhigh units and 8 rppd segments.
  Each such node couples about 0.05 fF to the resistor's ends. pmid and
  nmid get about 20 fF each, as the wire loads that the schematic carried
  before.
- Extraction costs A3 1.3 degrees at fast, both in the channel (68.5 to
  67.2 degrees, stability bench) and alone (69.3 to 68.0 degrees,
  diffamp_loop bench), each against the schematic without wire loads
  (``signoff sim ... --schematic``). With the former 20 fF wire loads on
  pmid and nmid the schematic read 68.0 degrees in the channel.
- The offset sigma reads 0.49 mV in the full run with A3 extracted,
  against 0.71 mV before. The same 30 samples on the schematic read
  0.50 mV with the pair at four fingers and 0.71 mV at three
  (``signoff sim ... offset --samples 30 --schematic`` at tt). With 100
  samples the two read 0.56 and 0.62 mV, so most of the drop comes from
  another set of 30 draws and not from the design. The sigma of 30
  samples is uncertain by about 13 %.
- The tests of tests/kit_rules.py showed two cases that the kit's DRC deck
  passes (the kit's ``run_drc.py`` on the shape cases, one thread). Two
  0.5 um Metal1 lines 0.20 um apart pass, because the deck checks the space
  beside a wide line but not between two wide lines. An N+ area of which
  only a part lies within 20 um of a tie passes LU.b, because the deck
  judges each area as a whole. The script checks both, and reads 14.6 um
  at most and no wide-line violation on the drawn block (``make
  kit-rules``).

11. Real-number model
=====================

The model (model/sabinamp.sv) solves the two buffers on the gain network and
A3 on the quad in closed form at every 0.5 us step, and then applies the
output limits, the overdrive hold, a first-order response at the channel's
bandwidth and the slew limits. Its parameters come from the block decks of
the model bench at each corner. The points below were met while it was
built.

- ``ref`` is a SystemVerilog keyword, so Icarus refuses a port of that name
  with ``-g2012``. The port keeps the name as the escaped identifier
  ``\ref``, and an instance connects it as ``.\ref (...)``.
- The first dynamics deck woke the channel at balance only and read a wake
  time of 8.7 us at tt, because the power-down level (0.447 V) is within
  3 mV of the balanced output. The startup bench reads 55 to 61 us at the
  full-scale ends. The deck now releases pd once at 12.5 C and once at
  38.5 C and keeps the worse, 55.3 us at tt and 61.0 us at fast before
  the power change of section 13 (65.0 and 72.5 us after it).
- The noise deck stopped on ``setplot noise1``, because the plot names
  follow the analyses run before it. The deck now reads the noise plot that
  the analysis leaves current.
- The power-down pulse of the full bridge sweep first sat at 25 C, where the
  running output is within a few millivolts of the power-down level. A
  scratch model whose output ignores pd then failed only through its noise.
  The pulse now sits at 30 C, where the output is about 0.54 V.
- The model's own tests first took the model's defaults, and failed once the
  defaults were set to the typical corner's figures. Every test now writes
  each parameter that its worked answer depends on.

The sweep testbench was run once on scratch copies of the model that are
not part of the project (``sabinamp_sweep_tb`` with the placeholder
parameters that the model carried before its defaults were set to the
typical corner). The results are listed below.

=====================================================  =============  ==========================================
Scratch copy                                           Failed checks  First failure
=====================================================  =============  ==========================================
outp and outn swapped into the quad (sign inverted)    12254          out 1.140 V at -20 C, not below 0.25 V
output ignores pd                                      1000           out 0.544 V in power-down, not 0.450 V
pd held high inside the model                          12116          out 0.450 V at -20 C, not below 0.25 V
=====================================================  =============  ==========================================

12. Overdrive
=============

The overdrive bench sweeps the NTC from -20 to 85 C in 0.5 C steps. At the
slow corner the clipped output falls by up to 32 uV a step above 75 C, about
0.5 mV in all. The own row overdrive_foldback holds the largest fall to 1 mV, and the bench prints
the figure in mV without a prefix, so the bench entry lists it under
``as_printed``. The fall happens above 1.1 V, far outside the output span
of 0.21 to 0.69 V, so a clipped reading cannot be taken for a temperature
in range.

13. Power budget
================

The plan budgets the channel at 8.2 uW at tt. With the second stages at
1.6 uA (section 3) the channel drew 9.65 uW (power bench, tt), inside the
specification's 12 uW but above the budget. Every op-amp current is a copy
of iref, so the budget is met by copying less of it rather than by
resizing each op-amp.

The first try narrowed only the bias tree's output legs, from 2 um to
1.7 um a device, so that each leg sinks 0.84 of iref (167 nA). Every
op-amp current falls by the same factor, but the second-stage NMOS kept its
2u/8u and so ran at a lower vgs, which pulled the first-stage output down.
The saturation margin at fast fell to 13.3 mV against the own row's 20 mV
(ac bench, fast, scratch copy).

The second try kept the narrower legs and narrowed XMcs from 2u/8u to
1.7u/8u, the same ratio, so that its vgs and the first-stage output stay
where they were. This is the committed design. Its figures, from the full
run of the test command, against the former design's are listed below.

==========================================  ==============  ==============
Figure                                      1.6 uA stage    1.34 uA stage
==========================================  ==============  ==============
Channel power, tt                           9.65 uW         8.12 uW
Saturation margin, fast                     27.4 mV         32.6 mV
A2 loaded open-loop gain, fast              61.9 dB         60.9 dB
Gain at 10 Hz, fast                         25.90 dB        25.89 dB
Bandwidth, fast                             16.25 kHz       13.64 kHz
Lowest unity-gain frequency, fast           304 kHz         244 kHz
Phase margin, difference amplifier, fast    67.2 deg        64.1 deg
Noise at 1 kHz, tt                          195.7 nV/rtHz   200.1 nV/rtHz
Offset sigma, tt                            0.49 mV         0.50 mV
Lowest CMRR sample, fast                    73.8 dB         73.7 dB
Start-up, fast                              61.0 us         72.5 us
==========================================  ==============  ==============

The trade is 1 dB more shortfall on the buffers' open-loop gain aim, which
was already missed and stays on the pending list, and 4 nV/rtHz more
noise, for a channel inside the plan's power budget. Every row of the
specification is still met, with 0.28 dB to spare on the gain rows. The
drawn difference amplifier was redrawn with the narrower XMcs, and its
block run passes DRC and LVS.

Two failures were met on the way.

- The first full run after the change stopped in its faults check: the
  planted faults rz_tenth and pd_ignored are patches whose context lines
  carry the device comments, and the new operating points in those
  comments no longer matched, so rz_tenth did not apply (pd_ignored
  applied only with fuzz). Both patches were made again against the
  present files, and the next full run caught all four faults.
- The loop bench of the drawn block alone (diffamp_loop) still sank
  200 nA from the block's ibias pin, while the channel now gives each
  op-amp 167 nA, so it judged the block at a bias that the channel never
  gives it. It now sinks 167 nA and reads pm_diffamp of 65.1 degrees at
  fast (block run), against 64.1 degrees for A3 in the channel. Its source
  impedances are those fitted before the change and were not fitted again.

14. Chopper clock logic
=======================

The clock logic (``rtl/sabinamp_chopclk.sv``) divides clk by four for the
chopped mode. pd low and chop high together form the run signal, which
enables the clock gate and releases the asynchronous reset of a two-flop
synchroniser. The synchroniser's second flop holds the divider in reset, so
ph first rises at the third gated clk edge with a full half period. The
divider toggles a middle flop on every edge, and the phase flop
(``sg13g2_dfrbp_1``) drives ph from Q and phb from Q_N through two
``sg13g2_buf_2``. The sample flop takes the middle flop's state, so sample
rises at the edge between the two clk cycles of each half period and falls
at the next ph edge.

``make logic`` runs the stock OpenROAD flow (``flow/chopclk.sh``, slow and
fast Liberty, 600 ns period, 5 % derates) and writes the routed netlist
``6_final.v`` as kit cells into ``spice/sabinamp_chopclk.spice``
(``flow/gates_to_spice.py``). The routed result is listed below.

=====================================  ==========================
Figure                                 Routed result
=====================================  ==========================
Detailed-route violations              0
Antenna violations                     0
Worst setup slack, slow / fast         478.67 ns / 479.14 ns
Worst hold slack, slow / fast          0.291 ns / 0.123 ns
Cells, fill excluded                   16
Cell area                              344.7 um2
Die                                    95 x 95 um
=====================================  ==========================

``make chopclk-check`` simulates that netlist on the kit's cell transistors
(``benches/design/chopclk.sp``, clk at 1.2 MHz through 1 kOhm with 10 ns
edges, 15 fF on ph and on phb). It gives the following figures.

=====================================  ==========  ==========  ==========
Figure                                 tt          slow        fast
=====================================  ==========  ==========  ==========
fchop                                  300 kHz     300 kHz     300 kHz
ph duty cycle                          50.00 %     50.00 %     50.00 %
ph to phb edge skew                    0.013 ns    0.020 ns    0.010 ns
sample rise from mid half period       -0.08 ns    -0.10 ns    -0.06 ns
Start after chop rises                 1.68 clk    1.68 clk    1.68 clk
ph fall after pd rises                 1.2 ns      2.0 ns      0.75 ns
Current, pd high, clk running          3.2 nA      0.22 nA     168 nA
Current, chop low, clk running         3.2 nA      0.25 nA     165 nA
Current, chopped                       364 nA      303 nA      716 nA
=====================================  ==========  ==========  ==========

The outputs rest within 0.01 mV of their rails with pd high, with chop low,
and after pd rises, with clk running. The deck's chop rises while clk is
high, which is the case where the clock gate passes an early edge, and the
first half period is still full.

The failures met on the way are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The kit's latch clock gate (``sg13g2_lgcp_1``) alone drew 61 nA
       from a 1.2 MHz clk with 10 ns edges while its enable was low (tt).
     - Its clock input drives two inverters, which switch on every edge
       and conduct through the slow edges.
     - A static AND (``sg13g2_and2_1``) gates clk, with run on A and clk on
       B, and clk has no other load. With run low its NMOS stack is open
       (0.12 nA from a running clk). The AND can pass an early edge only
       while run changes, which is when every flop enters or leaves reset,
       and the synchroniser absorbs it.
   * - The flow's power grid skipped the gate and the phase buffers.
     - ``global_connect`` skips a cell marked do not touch.
     - The flow connects the supplies before it marks those cells.
   * - Clock tree synthesis stopped with ODB-0370.
     - The phase flop was marked do not touch, so the tree could not
       reach its clock pin.
     - Only the gate and the two phase buffers are marked. The phase flop
       has no other cell with Q_N that the flow may use.
   * - The power grid stopped with PDN-0185.
     - The stock TopMetal1 straps need a core about 54 um wide.
     - The core is set to 60 x 60 um, at about 10 % utilisation.
   * - Flops flipped at clk's falling edges in the transient, and with gear
       integration the slow corner stopped with a timestep too small.
     - Default tolerances and 5 ns steps, and gear's step control, on the
       flops' internal nodes.
     - The deck uses trapezoidal integration with reltol 1e-4, abstol 1e-13,
       vntol 1e-7 and chgtol 1e-16 and a 2 ns step limit. On an earlier
       version of the deck, gear with a 0.5 ns step limit gave the same
       edges at tt in three times the run time.
   * - The current with pd high read 7.8 nA at tt.
     - Its averaging window held chop's falling edge, whose charge was
       spread over the window.
     - The window ends before the edge.

Two points are still open.

- With pd high the logic leaks 168 nA at fast (ff, 1.26 V, 85 C), against
  the channel's 50 nA pd_current row, which the channel without the logic
  meets at 19.0 nA (section 6). In an operating point with clk low, the
  five flops leak 97 nA, the three clock tree buffers 31 nA and the phase
  buffers 17 nA. Gating the clock cannot
  remove leakage. Meeting the row needs a low-leakage supply switch ahead
  of the logic, with outputs held by pd on the ungated supply, and that is
  not built. The check of ``make chopclk-check`` fails at fast for this
  reason.
- The chopped mode draws 364 nA at tt (0.44 uW), against the plan's 0.2 uW
  for the logic. The clock tree that the flow builds for five flops (three
  buffers and one dummy load) is part of it.

Icarus Verilog 13 does not compile the kit's cell models (``ifnone`` with
an edge-sensitive path), so a simulation of the RTL needs stand-in models
of ``sg13g2_and2_1``, ``sg13g2_buf_2`` and ``sg13g2_dfrbp_1``.

15. Open iref
=============

With the iref pin open and pd low, no current reaches the mirror tree and
every op-amp is off. out then rests near ref through the quad and the gain
network, and the iref_open bench read 0.449 V at tt, 0.450 V at slow and
0.456 V at fast on a scratch copy without the fix. The ADC takes that for a
balanced bridge near 25 C, so a lost reference passed as a valid reading.

The fix is the cell sabinamp_irefmonitor, which watches the pin and pulls
out below the span. Two long PMOS in series, gated by the pin and starved
by an NMOS diode, pull flag up against a stack of two short NMOS that are
also gated by the pin. While iref flows, the pin sits at 0.53 to 0.79 V,
the NMOS stack holds flag at vss and the pull-up carries almost nothing.
Once the pin falls below the trip point, flag rises and XMdrain pulls out
to under 1 mV. The monitor takes only gate current from the pin, so the
bias is unchanged, and pd turns the pull-up off and holds flag low. The
short NMOS have the kit's highest threshold, which keeps the trip point
above the level of an open pin at slow. The figures at each corner are
listed below.

====================================  =============  =============  =============
Figure                                tt             slow           fast
====================================  =============  =============  =============
Pin with 200 nA flowing               0.663 V        0.787 V        0.530 V
Lowest pin in a normal start-up       0.530 V        0.646 V        0.428 V
Trip point                            0.344 V        0.382 V        0.266 V
Trip point sigma, 30 samples          16 mV          14 mV          18 mV
iref that holds the pin at the trip   2.0 nA         0.32 nA        3.6 nA
Open pin 1 ms after release           0.229 V        0.280 V        0.167 V
Monitor current, iref flowing         0.34 nA        0.002 nA       17 nA
====================================  =============  =============  =============

The trip point is the pin voltage at which XMdrain sinks 100 nA from out
held at 0.45 V, from a DC sweep of the monitor alone, and its sigma comes
from the same sweep with the kit's mismatch models (scratch decks). The pin
figures, the start-up dip and the iref at the trip come from the channel
with the bench fixture (scratch decks), and the open pin from the
iref_open bench. The trip point lies 0.16 V or more below the lowest pin of
a start-up and 0.10 V or more above the open pin at every corner, which is
at least five sigma of its mismatch.

The own row iref_open holds the highest out from 500 us after release to
0.21 V. The bench opens the pin with a bench switch on the pd edge, so the
pin floats from vdd, as a source lost in power-down would leave it. An open
pin in power-down has no operating point at slow. ``signoff sim
signoff/sabinamp.toml iref_open --corner tt,slow,fast`` gives the figures
below.

====================================  =============  =============  =============
Figure                                tt             slow           fast
====================================  =============  =============  =============
Highest out from 500 us on            0.30 mV        0.32 mV        0.53 mV
Release to out below the span         1.0 us         2.6 us         0.8 us
====================================  =============  =============  =============

Two other cases were run on scratch decks at 38.5 C. With the source lost
after 250 us of normal operation, out left the span 2.5, 10.4 and 1.1 us
later at tt, slow and fast. With 1 pF on the open pin, out left the span
23, 125 and 13 us after release. The recorded 2 s run (iref_open_long,
formerly iref_open) holds out at 0.30, 0.32 and 0.53 mV to its end. The
planted fault monitor_off ties XMdrain's gate to vss, and the row then reads
0.450 to 0.453 V (``signoff sim`` of the iref_open bench on a patched
scratch copy).

The first cut starved the pull-up with a PMOS diode. The startup bench then
read 65.7 nA with pd high at slow, against the own row's 50 nA. The diode's
node carries no current in power-down, so the operating point failed at
slow, and ngspice's transient fallback left the op-amps' second stages
partly on for the whole power-down. An NMOS diode in its place converges at
every corner and bridge setting.

The normal rows before and after the monitor are listed below, each the
worst corner, from ``signoff sim signoff/sabinamp.toml ac stability power
startup function --corner tt,slow,fast --samples 0`` and ``signoff sim
signoff/sabinamp.toml noise offset --corner tt --samples 0``. Power at
fast rises by the monitor's 17 nA, and the pd current by XMdrain's
leakage. The overdrive and model benches (``signoff sim
signoff/sabinamp.toml overdrive model --corner tt,slow,fast --samples 0``)
read as before at the precision of the results tables, except the model's
power-down level at fast, which falls from the full run's 0.421 V to
0.420 V with the same leakage. The rows with samples and the full run were not repeated.

==========================================  ==============  ==============
Figure                                      Before          After
==========================================  ==============  ==============
Gain at 10 Hz, fast                         25.887 dB       25.887 dB
Bandwidth, fast                             13.645 kHz      13.645 kHz
Phase margin, inp buffer, fast              69.09 deg       69.09 deg
Phase margin, inn buffer, fast              69.62 deg       69.62 deg
Phase margin, difference amplifier, fast    64.08 deg       64.08 deg
Power, tt                                   8.117 uW        8.118 uW
Power, fast                                 8.680 uW        8.702 uW
Noise at 1 kHz, tt                          200.1 nV/rtHz   200.1 nV/rtHz
Systematic offset, tt                       20.9 uV         20.9 uV
Full-scale sweep gain, fast                 25.880 dB       25.880 dB
Start-up, fast                              72.54 us        72.53 us
Current with pd high, fast                  16.06 nA        16.39 nA
Saturation margin, fast                     32.58 mV        32.56 mV
A2 loaded open-loop gain, fast              60.93 dB        60.93 dB
Lowest unity-gain frequency, fast           244.3 kHz       244.3 kHz
==========================================  ==============  ==============

16. Chopped buffers, first cut
==============================

This section records the first cut of the chopped buffer
``sabinamp_opamp_chop`` and the chopper ``sabinamp_chopper``, before they
entered the channel. Section 19 gives the changes that brought them in. The cell puts a PMOS cascode
pair between the input pair and the mirror, CH1 on the pair's gates, CH2
between the pair's drains and the cascodes' sources, and CH3 between the
mirror's fixed top devices and its two triode stacks. The tail carries six
units (1.0 uA) instead of four, and the mirror is half again as wide so
that its stack drop and the first-stage node stay where they were.

The figures below come from scratch runs of the channel with both buffers
replaced by the chopped cell, ph held low, and vcas first from an ideal
source and then from a replica leg in the bias tree. They were taken
during design and are not figures of the signed-off channel.

==============================================  ==========  ==========  ==========
Figure, ph low                                  tt          slow        fast
==============================================  ==========  ==========  ==========
Loaded open-loop gain, weaker buffer, ideal     73.4 dB     75.2 dB     67.2 dB
Gain at 10 Hz, ideal vcas                       25.99 dB    25.99 dB    25.95 dB
Pair vsd, ideal vcas                            161 mV      152 mV      161 mV
Cascode vsd, ideal vcas                         166 mV      201 mV      115 mV
Phase margin, worse buffer, replica vcas        63.9 deg    62.7 deg    62.0 deg
==============================================  ==========  ==========  ==========

"Ideal" means vcas held at 0.20 V by a source, and the phase margins come
from the stability bench with the replica leg whose PMOS diode sits in its
own well.

The loaded open-loop gain of 67.2 dB at fast is the fifth attempt at the
aol_buffer row (66 dB), and the cascodes are what raise it: the first
stage's output resistance is now set by the NMOS composite alone. At tt
the channel drew 9.12 uW with the logic held in reset, and the static
phase's .noise gave 193.9 nV/rtHz at 1 kHz, of which 159 nV/rtHz is the
flicker of the chopped devices. Taking that flicker out and adding it back
folded from the odd harmonics of a 200 kHz chopper gives an estimate of
111 nV/rtHz. Both ph phases gave a signed buffer gain of 19.93 and a
margin of 67.2 deg at tt.

The work stopped at the following failures, each met in a scratch run at
the corner named.

* The cascode gate line. A replica leg (a copy of the second stage's
  current density in three long NMOS, less one PMOS vsg at a thirtieth of
  the cascodes' density) kept the cascodes at about 4 UT of vsd at every
  corner. With the PMOS diode in a well of its own tied to its source,
  ngspice found no operating point at the slow corner at either full-scale
  end, and an ideal vcas at the same level converged. With the diode's
  body on vdd the operating point converged, but vcas fell by about
  0.1 V and the cascodes left saturation at fast (-22 mV of margin,
  67.1 dB). No leg that converges and keeps both the pair and the
  cascodes saturated at every corner has been found yet.
* The clock logic at the slow corner. With the routed logic in the channel
  as transistors, the operating point at ss, -20 C, 1.14 V failed with
  the logic in reset, while the same channel with tie cells in place of the
  logic converged. In reset, each ``sg13g2_dfrbpq_1`` holds two internal
  nodes (net8 and net9) between transistors that are both off, so at
  -20 C only leakage defines them. rshunt of 100 GOhm on every node
  brought back some operating points and not others.
* Chopped transients. Gear integration stopped with "timestep too small"
  at flop edges. Trapezoidal integration with abstol 1e-14, vntol 1e-8,
  chgtol 1e-17 and a 20 ns step limit ran both full-scale ends at tt and
  fast, and failed at slow. A chopped microsecond cost 2.7 to 4 s of CPU,
  almost all of it at clk edges, so 30-sample rows of the chopped mode
  would cost about 2 hours of CPU and must be cut to the fewest chop
  periods.
* Leakage in power-down. The logic leaks 168 nA at fast with every flop in
  reset, against the 50 nA pd_current row. A header on the logic's supply,
  opened by pd, cut this to 25.6 nA, but it let ph and phb fall to vss,
  which opened every chopper switch and left each buffer's first stage
  floating up, so 134 nA ran from ref through the quad. A pull-up on vcas
  in power-down stopped that current and, like the header's gate on the
  pd pin, broke the slow corner's operating point.

The next attempt should start from the slow corner: a cascode leg without
an isolated well, the logic's reset nodes given a DC path that the kit's
cells allow (a logic supply that is cut and clamped in power-down, with
isolation on ph and phb that holds phb high), and then the chopped benches
at all three corners before any mismatch run.

17. Loop bench source impedances
=================================

The diffamp_loop bench drives the drawn difference amplifier from two
passive networks that stand in for A1 and A2. They had been fitted with the
op-amps at 200 nA of bias and were kept after the bias legs were cut to
167 nA (section 13). At 167 nA the impedance that A1 presents at outp is
1.60 kOhm at DC, against the old network's 1.44 kOhm, and it keeps rising
from 35 kOhm at 40 kHz to 83 kOhm at 1 MHz, while the old network levels
off near 49 kOhm. From 40 kHz to 1 MHz the old network was off by -41 to
+1 % in magnitude and -18 to +26 degrees in phase.

The impedance was read at tt from 10 Hz to 10 MHz on a scratch deck of the
channel's schematic with the bench fixture, an ac current into outp and a
zero-volt meter in A1's output, so the quad's own load is left out. A refit
of the old form R0 + (L || R1) still misses the second rise above 100 kHz
by -26 to +38 % and up to 21 degrees, so a second L || R section was added
in series. The fit is on the complex logarithm of the impedance, with the
40 kHz to 1 MHz band weighted three times. Both sides of the bench take the
values below.

================================  ===================  ===================
Element or error                  Before               After
================================  ===================  ===================
R0                                1.44 kOhm            1.6 kOhm
L1 parallel to R1                 0.12 H, 48 kOhm      0.33 H, 34 kOhm
L2 parallel to R2                 none                 21 mH, 60 kOhm
Magnitude, 40 kHz to 1 MHz        -41 to +1 %          0 to +6.2 %
Phase, 40 kHz to 1 MHz            -18 to +26 deg       -0.2 to +1.1 deg
================================  ===================  ===================

Below 40 kHz the new network holds to 0.8 % and 0.2 degrees. Above 1 MHz
it reads up to 36 % low, because the measured impedance keeps rising to
149 kOhm at 10 MHz, well above A3's unity-gain frequency. The networks were
not fitted at slow or fast.

The same scratch deck gives the far output's movement. A current into outp
moves outn against outp by 0.90 of it at DC and by 0.66 at A3's unity-gain
frequency of 170 kHz, where it lags opposition by 52 degrees. Two separate
networks cannot show this coupling. A3's margin was read at the balanced
bridge on the channel's schematic, once with the buffers and once with the
new networks in place of A1, A2 and the gain network. The networks read
74.2, 76.4 and 70.3 degrees at tt, slow and fast, against 73.4, 75.9 and
69.1 degrees with the buffers, so the bench reads 0.5 to 1.2 degrees more
margin than the channel.

The bench's row on the extracted cell before and after the refit is listed
below. The before figures are from ``signoff sim
signoff/sabinamp_diffamp.toml diffamp_loop --corner tt,slow,fast --samples
0`` on the old network, and the after figures from the same command run
once per corner on the new one, all after one ``make layout``.

==========================================  ==============  ==============
Figure                                      Before          After
==========================================  ==============  ==============
pm_diffamp, tt                              70.33 deg       70.51 deg
pm_diffamp, slow                            73.18 deg       73.31 deg
pm_diffamp, fast                            65.12 deg       65.29 deg
==========================================  ==============  ==============

18. Clock logic split at its supply
===================================

The clock logic is now two cells on two supplies. The core
(``rtl/sabinamp_chopcore.sv``) holds the two-flop reset synchroniser, the
divide-by-4 and the strobe, gated by a static AND on resetn ahead of every
flop. It runs on vddl, which is cut and clamped to vss while pd is high, so
its 163 nA of leakage at fast no longer reaches the pd current. The
always-on stage (``spice/sabinamp_chopdrive.spice``) is hand-written on kit
MOS and runs on vdd. ``rtl/sabinamp_chopclk.sv`` keeps the whole logic for
Icarus, the core with a gate-level description of the always-on stage, in
which resetn follows run because vddl has no logic view. The ports of the
two cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Cell
     - Ports
     - Contents
   * - sabinamp_chopcore
     - clk resetn phase strobe vddl vss
     - routed core, 13 kit cells on vddl
   * - sabinamp_chopdrive
     - pd chop phase strobe resetn ph phb sample vddl vdd vss
     - run, header and clamp, vddl sensor, resetn, gated drivers of ph,
       phb and sample

``make logic`` runs the stock OpenROAD flow on the core
(``flow/chopcore.sh``) and writes its routed netlist twice, as kit cell
transistors in ``spice/sabinamp_chopcore.spice`` and as Verilog in
``spice/sabinamp_chopcore.v`` (``flow/gates_to_spice.py``). The routed
result of that run is listed below.

=====================================  ==========================
Figure                                 Routed result
=====================================  ==========================
Detailed-route violations              0
Antenna violations                     0
Worst setup slack, slow / fast         478.843 ns / 479.209 ns
Worst hold slack, slow / fast          0.291 ns / 0.122 ns
Cells, fill excluded                   13
Cell area                              313.9 um2
Die                                    95 x 95 um
=====================================  ==========================

18.1 Always-on stage
--------------------

run is a NOR of pd and the inverted chop. Two PMOS in series (48u/0.5u
each, six fingers) switch vdd onto vddl, an NMOS clamp (0.5u/0.13u) ties
vddl to vss while pd is high, and a 0.6 pF cap_cmim holds vddl up through
the core's clock edges. A NAND of run and vddl senses the supply, with its
trip raised by a strong PMOS against a weak 2 um NMOS, and it is enabled by
run, so in power-down it is a stack of two off NMOS. A weak pull-up on
resetn holds the core's release back until vddl is within about 30 mV of
vdd. ph, phb and sample are gated by resetn, which is low whenever run is
low and also hides the core's outputs while vddl rises. One NAND of phase
and resetn feeds ph's driver through a transmission gate and phb's driver
through an inverter of the same devices, so the two paths match, and the
two drivers are equal (PMOS 2u/0.5u, NMOS 0.3u/0.13u).

The kit's halo implants reverse the usual length trend of leakage. At ff
and 85 C an off NMOS leaks 1.8 nA/um at 0.13 um and 12.8 nA/um at 0.5 um,
and an off PMOS 4.1 nA/um at 0.13 um and 0.33 nA/um at 0.5 um (one-device
scratch decks). Every device that is off in power-down is therefore a
short NMOS or a long PMOS, and only the drivers' PMOS are long.

The current from vdd with pd and chop high and clk high is split by block
below, from an operating point of the clock logic with its core as
transistors and each block fed through its own 0 V source (scratch deck
at fast, ff, 1.26 V, 85 C).

==========================================  ============
Block                                       Current
==========================================  ============
Header, two 48u/0.5u PMOS in series         6.01 nA
phb driver, 0.40 nA of it the switch gates  1.23 nA
ph driver                                   0.95 nA
NAND, transmission gate and inverter        0.68 nA
sample gate and driver                      0.47 nA
vddl sensor and resetn                      0.40 nA
run logic                                   0.002 nA
Core on its clamped supply                  0 (the clk pin gives 0.13 nA)
Total from vdd                              9.74 nA
==========================================  ============

The same operating point gives 0.29 nA at tt and 0.033 nA at slow. The
chopclk bench reads 9.69 nA at fast with clk running, against the own row
chopclk_pd_current of 25 nA, so the channel's 16.4 nA leaves the pd_current
row about 24 nA of room.

18.2 The core's two views and their benches
-------------------------------------------

The core has two views with one set of pins. ``sabinamp_chopcore`` is the
routed netlist as the kit's standard-cell transistors.
``sabinamp_chopcore_icarus`` runs the same routed netlist in Icarus inside
ngspice (d_cosim), on the kit's cell models with their specify blocks
removed and each delayed input tied to its pin (``flow/icarus_cells.py``,
``make icarus``). Its bridges switch at half of the corner's vdd and drive
the corner's vdd, and its node unknown rises while phase or strobe is
unknown. Both benches include one sequence (``benches/chopclk_sequence.inc``)
with the always-on stage as transistors, clk at 1.2 MHz through 1 kOhm with
10 ns edges, and twelve switch gates of the choppers on each phase line.
The sequence holds pd high, then chop low, with clk running and stopped,
enters the chopped mode while clk is high, leaves it on chop and on pd
while ph is high, and releases pd with chop high. Its figures from
``signoff sim signoff/sabinamp.toml chopclk --corner tt,slow,fast
--samples 0`` and ``signoff sim signoff/sabinamp.toml chopclk_icarus
--corner tt`` are listed below.

=========================================  ==========  ==========  ==========  ==========
Figure                                     tt          slow        fast        Icarus, tt
=========================================  ==========  ==========  ==========  ==========
fchop                                      300.0 kHz   300.0 kHz   300.0 kHz   300.2 kHz
Duty cycle                                 50.01 %     50.01 %     50.01 %     49.98 %
First ph edge after chop rises             2.76 clk    2.76 clk    2.76 clk    1.77 clk
First half period, chop rising             100.01 %    100.02 %    100.01 %    100.02 %
First ph edge after pd falls               2.60 clk    2.60 clk    2.60 clk    1.60 clk
First half period, pd released             100.01 %    100.02 %    100.01 %    100.02 %
ph to phb skew, worst edge                 0.39 ns     0.41 ns     0.38 ns     0.39 ns
sample from the middle of a half period    0.22 ns     0.28 ns     0.18 ns     1.25 ns
ph and phb at rest after chop falls        2.55 ns     2.99 ns     2.70 ns     2.43 ns
ph and phb at rest after pd rises          1.06 ns     2.18 ns     0.12 ns     0.94 ns
vddl with pd high                          0.17 mV     0.17 mV     0.21 mV     0.00 mV
Current, pd high, clk running              0.33 nA     0.040 nA    9.69 nA     0.25 nA
Current, chop low, clk running             7.5 nA      1.3 nA      163 nA      4.7 nA
Current, chopped                           363 nA      300 nA      712 nA      42 nA
Failed checks                              0           0           0           0
=========================================  ==========  ==========  ==========  ==========

Both views pass every check. They differ in one place: when resetn rises
while clk is high, the gate passes an early edge, which the zero-delay
Icarus cells take and the transistor flops miss, because their reset is
released by the same slow edge as their clock. The transistor core
therefore starts one clk period later, and both first half periods are
whole. The Icarus view hides the core's supply current and leakage, the
vddl ramp, the timing of resetn against vddl and the cells' real delays, so
every figure of current, power-down or start-up is taken from the
transistor view. Its current figures above are the always-on stage and
the loads alone.

In the clean-clone run of the test command, with the other benches
sharing the machine's eight cores, a 30 us run of the sequence took 128,
134 and 127 s at tt, slow and fast with the core as transistors, and 21 s
with the core in Icarus, of which the core itself takes under 1 s (a
20 us run of the view alone took 0.6 s). The always-on stage and the
switch loads are transistors in both.

The planted fault phb_on_vddl takes the PMOS of phb's driver from vddl. With
pd high phb then falls to within 21 mV of vss at every corner (phb_rest_mv
of 1198, 1119 and 1260 mV at tt, slow and fast), which opens every chopper
switch, and chopclk_checks reads 2 at each corner (``signoff sim`` of the
chopclk bench on the patched tree).

18.3 Failures met on the way
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The divider toggled on both clk edges at fast, so each half period
       was one clk long.
     - With a header of 2 x 8u/0.5u and no capacitor, vddl drooped 450 mV
       at the clk edges.
     - A header of 2 x 48u/0.5u and 0.6 pF on vddl, which hold the droop
       to 120 mV at fast.
   * - The lint of the netlist rules found the header's 48 um finger
       outside the models' range.
     - The first cut drew each header PMOS as one finger.
     - Six fingers of 8 um. The header's leakage at fast reads 6.0 nA
       with fingers, against 0.53 nA for the single finger outside the
       models' range.
   * - At the slow corner the transient stopped with a timestep too small
       at clk's falling edges (node xcore._0_, the inverter ahead of the
       middle flop).
     - The core on a real supply node, with a 2 ns step limit, under gear
       and under trapezoidal integration. rshunt of 1 TOhm let it run but
       added 0.03 nA of false current at slow.
     - Gear with reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-16 and
       a 1 ns step limit, which ran the whole sequence at slow in 152 s.
       Trapezoidal integration with a 0.5 ns limit also ran, in 228 s.
   * - The transistor view failed the exit checks (fchop read 100 kHz).
     - The sequence left the chopped mode at clk edges where ph was high in
       the Icarus view only, since the transistor core starts one clk
       later.
     - chop falls at 19.6 us and pd rises at 23.8 us, where ph is high
       whichever edge the core starts on.
   * - A scratch stand-in of the always-on stage, whose resetn followed run
       at once, read a first half period of 66 % after pd was released
       (tt).
     - The core's flops powered up with resetn already high, while vddl
       was still rising.
     - The vddl sensor and the slow release of resetn.
   * - A core that was never reset read 0 V with unknown low in the Icarus
       view.
     - ivlng passes only value changes made after the simulation starts,
       and the flops' initial unknown comes before that.
     - The wrapper's outputs start high-impedance and are set again at
       time 0.
   * - The wrapper's unknown stayed high with every bit known.
     - ``$isunknown`` of a concatenation returned 1 in Icarus 13.
     - The reduction XOR of the outputs is compared with x.
   * - The view listed as a library cell could not find its compiled file.
     - signoff replaces $ROOT in decks and in the files that they include,
       not in library cells.
     - The benches include the view, and it is not a library cell.

Two points stay open.

- With chop low and pd low, vddl stays on and the core leaks in reset,
  163 nA at fast and 7.5 nA at tt. The channel's power row counts it
  (section 19.10). Cutting vddl whenever run is low would remove it and is
  not built.
- ``rtl/sabinamp_chopclk.sv`` was run once in a scratch Icarus testbench
  from unknown inputs with pd then asserted. It divided clk by 4 with
  sample in the middle of each half period. The self-checking logic bench
  and the reset test are not written (pending).

19. Chopped buffers in the channel
==================================

A1 and A2 are now ``sabinamp_opamp_chop``, and the clock core and its
always-on stage sit beside the bias tree, so the channel gains the pins
clk, chop and sample. With chop low (or pd high) ph rests low and phb high,
the choppers pass, and the channel is the continuous one that the locked
rows judge. Every continuous bench prints ph. A3, its drawn block and its
configuration are unchanged. The first cut of section 16 needed three
changes before it could enter: more headroom at fast, a cascode gate line
that holds the window left, and solver settings that carry the core as
transistors through every bench.

19.1 Headroom at fast
---------------------

The pair and its cascodes need about 4 UT of vsd each, between the pair's
sources (one vsg above the 0.4 V inputs) and the first-stage node. At fast
the node sits 30 mV higher at one full-scale end than at balance, because
the buffer that sinks the gain network's current raises its second stage's
vgs, and the cascodes ran out of room there. Each attempt below was read on
the channel with an ideal source on vcas, swept from 0.10 to 0.36 V, with
the sign-off header of each corner and ph low and high. The window is the
range of vcas in which every pair and cascode keeps 0 mV or more at both
full-scale ends and 20 mV or more at balance.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - tt
     - slow
     - fast
   * - First cut, wells on tail
     - 0.16 to 0.24 V
     - 0.13 to 0.23 V
     - none (best -11 mV)
   * - Pair 15u/6u, same area, wells on tail
     - not read
     - up to 0.23 V
     - 0.26 V and up
   * - Pair and cascode wells on vdd, NMOS CH2
     - 0.10 to 0.24 V
     - 0.10 to 0.18 V
     - 0.18 to 0.22 V
   * - Wells on vdd, CH2 as 2u/0.13u NMOS
     - 0.16 to 0.24 V
     - none
     - 0.18 to 0.22 V
   * - Wells on vdd, CH2 as PMOS 1u/0.13u
     - 0.16 to 0.25 V
     - 0.16 to 0.27 V
     - 0.17 to 0.22 V

The narrower pair raises its vsg, but the cascodes' vsg falls at fast with
the wells on tail, so the windows of slow and fast no longer overlap. With
the pair and its cascodes on a vdd well the body effect lifts the pair's
sources by 95 mV at fast (0.628 to 0.723 V), and the cascodes' vsg moves
with the pair's, so a fixed vcas near 0.19 V serves every corner. The cost
is the tail's headroom: at slow its vsd is 290 mV against a vdsat of
141 mV with the inputs at 0.4 V, and 267 mV with the 20u/4.5u pairs of
section 19.9.

The body effect also lifts the pair's drains to 0.68 V at slow, where an
NMOS switch gated from 1.14 V barely conducts. The NMOS CH2 then closed the
window at slow from above, and a wider, shorter NMOS switch let ngspice find
a second operating point at slow with the tail at 1.09 V and a channel gain
of 0.1. CH2 is now ``sabinamp_chopper_p``, four PMOS switches whose pass
pair conducts while ph is low, in step with the NMOS choppers. At 1u/0.5u
the PMOS switches cost the pair 12 mV at fast (18.6 mV of margin at
balance against the saturation row's 20), so they are 1u/0.13u. An off
switch sees only millivolts across it, so its leakage at the short length
does not matter.

The first clean-clone run of the channel with these buffers missed the
locked CMRR row in one sample of ninety: 62.5 dB at fast, sample 14, with
43 samples below the 80 dB stretch row against 17 before. Each buffer
turned the input common mode into a differential input error (1.5e-4 and
5.6e-4 of it in that sample), which the gain of 20 carries to out, while
A3's quad added little. The attempts on that sample, all read with the
same mismatch draws, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Change
     - CMRR
     - Other effect
   * - Pair's body on tail instead of vdd
     - 32.5 dB
     - the cascodes leave saturation at fast
   * - Pair 15u/6u, body on tail, vcas lowered to fit
     - 56.6 dB
     - fast window 0.14 to 0.165 V
   * - CH2 switches 4u/0.5u
     - 63.7 dB
     - none
   * - CH1 or CH3 switches ten times wider, second stage 17u/80u
     - 62.5 dB
     - none
   * - Cascodes 40u/4u
     - 69.0 dB
     - margin of the inp buffer 52.8 degrees at fast
   * - Cascodes 20u/2u
     - 66.5 dB
     - margin of the inp buffer 56.1 degrees at fast
   * - Cascodes 20u/2u, nulling resistor 250 kOhm
     - 66.5 dB
     - margins 59.0 degrees or more at fast and slow, the design kept

In that sample the first-stage node moved by 9 % of the common mode,
because the outputs follow it and the second stages' currents change with
their load. The longer cascodes were the only change that helped. They keep
the density of the 10u/1u devices, so their vsg and the headroom hold.
Their larger source capacitance costs margin, which the nulling resistor
(187 to 250 kOhm) wins back. The fast corner's 30 samples read 66.45 dB at worst
(``signoff sim signoff/sabinamp.toml cmrr --corner fast --samples 30`` on a
copy of the tree with these sizes).

19.2 Cascode gate line
----------------------

vcas is referred to vss. The window in which every pair and cascode of
both buffers keeps 20 mV over vdsat at balance and 0 mV at both full-scale
ends is listed below for each corner and crossing. Each was read with an
ideal source on vcas, stepped by 10 mV from 0.12 to 0.28 V, in both static
phases, with the sign-off header of the corner (``signoff sim`` of a
scratch deck, not committed). The cascodes set the lower edge and the
pairs the upper.

=======================  ===================  ====================
Corner                   Window               vcas from the tap
=======================  ===================  ====================
tt                       0.12 V or less to    0.2057 V
                         0.26 V
slow                     0.12 V or less to    0.2052 V
                         0.28 V or more
fast                     0.17 to 0.24 V       0.2067 V
fast_low_supply          0.19 to 0.24 V       0.2068 V
slow_fast_passives       0.12 V or less to    0.2057 V
                         0.28 V or more
fast_slow_passives       0.17 to 0.24 V       0.2060 V
slow_hot                 0.16 to 0.24 V       0.2060 V
typical_hot_high_supply  0.15 to 0.24 V       0.2062 V
=======================  ===================  ====================

Every window holds 0.19 to 0.24 V, and the hot ones are the narrow ones.
The windows were read with the 20u/4.5u input pairs of section 19.9.
vcas is therefore a fixed fraction of ref: a string of 11 equal rhigh
units (0.5u by 150u, about 480 kOhm each) from ref to vss, tapped after 6,
gives 0.205 to 0.207 V at every corner and crossing (the right-hand
column, from an operating point of the channel in a second scratch deck).
The ratio does not move with the resistor corner or the MOS corner, and
from rhigh's matching of 4.8 % um over 75 um2 a unit the tap's sigma is
about 0.4 mV, an estimate that no run checked on its own. The string draws
84 nA from ref at tt (60 nA at slow, 131 nA at fast), which the power
bench counts at vdd. An NMOS
switch (0.5u/4u, 24 kOhm) at the foot of the string opens in power-down,
so vcas then rests at ref and the string draws nothing. The tap's source
resistance is about 1.3 MOhm.

The headroom bench reads the smallest margin of both buffers' pairs and
cascodes in each static phase. The figures below are from the clean-clone
CI run at 0d60974, with the 2 um cascodes of section 19.1 and the 20u/4.5u
pairs of section 19.9. Over 30 samples at fast the smallest margin at the
ends is 32.1 mV (sample 16).

=====================================  ==========  ==========  ==========
Margin over vdsat                      tt          slow        fast
=====================================  ==========  ==========  ==========
At balance, both phases                71.3 mV     83.5 mV     55.1 mV
At the full-scale ends, both phases    60.5 mV     72.8 mV     36.1 mV
=====================================  ==========  ==========  ==========

At fast the first stage's NMOS top device XMoutt reads about 0 mV of margin
at one full-scale end, as it did in the plain cell. It is not judged there,
and its margin at balance (47.8 mV) is in the saturation row.

The cascodes raise the buffers' loaded open-loop gain to 72.3, 74.0 and
68.0 dB at tt, slow and fast (same CI run), so aol_buffer is met on the
fifth attempt (section 2).

19.3 Static phases
------------------

Each phase of a chopped buffer is its own circuit, and a chopper in the
wrong order inverts one of them (section 16). The stability and headroom
benches wire the channel from its blocks, as the stability bench always
has, with a source in series with ph and with phb. The sources add nothing
in the continuous mode. Set to vdd, they turn ph high and phb low while the
clock logic rests behind them. The wiring is one include file, and the
netlist tests hold it to ``spice/sabinamp.spice``. The stability bench
reads each buffer's margin over all its loop breaks in both phases, and
the signed gain from each input at 10 Hz with the bridge as the source.
With ph high the bench reads only the loops through both buffers, which
set each buffer's margin in the continuous mode, because the buffers'
loops alone keep more than 120 degrees. The signed gains are read at
balance. Without mismatch both phases give the same figures: with all
three choppers swapped each device takes its mirror image's place, and the
matched pairs make that the same circuit. The figures are listed below
from the clean-clone CI run at 0d60974, with the bench repaired as
section 19.9 describes.

=====================================  ==========  ==========  ==========
Figure, ph low and ph high             tt          slow        fast
=====================================  ==========  ==========  ==========
Margin, inp buffer                     64.38 deg   60.89 deg   66.19 deg
Margin, inn buffer                     65.40 deg   61.33 deg   68.83 deg
Signed gain from inp                   19.915      19.929      19.860
Signed gain from inn                   19.915      19.930      19.860
=====================================  ==========  ==========  ==========

With the 1 um cascodes and the 187 kOhm nulling resistor the margins were
58.95, 57.98 and 57.06 degrees at tt, slow and fast (``signoff sim``).

19.4 The chopped gain
---------------------

``benches/chop.sp`` runs the channel with the core as the kit's cell
transistors, clk at 1.2 MHz through 1 kOhm with 10 ns edges, and chop
raised at 0.6 us, so each transient starts from the continuous operating
point. One transient is run at each full-scale end. The first ph edge comes
near 2.6 us. Entering the chopped mode lowers the gain by 0.06 to 0.18 %, a
step that settles with a time constant of 7.2 to 8.5 us, and it has the
opposite sign at the two ends, so it does not cancel in the gain. The first
cut averaged from 20.5 us, where less than 0.002 dB of the step is left. To
keep CI under 30 minutes averaging now starts at 12.2 us, where less than
0.006 dB is left, and takes out and the bridge voltage at the four strobes
up to 18.9 us, two in each phase. A run that stops early, or that counts a
different number of strobes, prints no gain. A slow run with 12 strobes
from 20 us gave 25.98801 dB, against 25.98814 dB with four from 20.5 us.

The slow corner was closed first, at both ends. The settings tried are
listed below, where "tight" is gear with reltol 1e-4, abstol 1e-13, vntol
1e-7 and chgtol 1e-16.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Setting
     - Corner
     - Outcome
   * - tight, 2 ns step limit (the shared notes' setting for a 20 us run)
     - slow
     - stopped at 1.354 us, a clk falling edge, "timestep too small",
       trouble at node bp
   * - header's gear and reltol only, 1 ns limit
     - slow
     - stopped at 1.355 us, the same message
   * - tight with KLU, 2 ns limit
     - slow
     - stopped at 0.603 us, the chop edge
   * - tight, 1 ns limit
     - slow
     - ran both ends, 25.98814 dB in 10.8 minutes
   * - tight, 1 ns limit
     - tt
     - ran, 25.97942 dB in 20 minutes, 80 of 155 s of a short run spent
       factoring the matrix
   * - tight with KLU, 1.5 ns limit
     - slow
     - ran a 7.2 us run no faster than 1 ns
   * - tight with KLU, 1 ns limit
     - every corner
     - ran, the setting kept: 9 to 10 minutes a corner, and within
       0.00006 dB of the default solver

The figures are listed below from the clean-clone CI run at 0d60974, with
the 20u/4.5u input pairs of section 19.9. With the 1 um cascodes and the
window from 20.5 us, ``signoff sim`` had read 25.979, 25.988 and 25.944 dB
at tt, slow and fast.

=====================================  ==========  ==========  ==========
Figure                                 tt          slow        fast
=====================================  ==========  ==========  ==========
Gain between the full-scale ends       25.975 dB   25.983 dB   25.939 dB
Signed gain at 12.5 C                  19.857      19.879      19.720
Signed gain at 38.5 C                  19.933      19.951      19.909
Strobes averaged at each end           4           4           4
Power, larger of the two ends          9.53 uW     8.74 uW     10.74 uW
=====================================  ==========  ==========  ==========

The power is averaged over the window's two chop periods at each end, with
the clock logic and the switch drive included, and the chopped power row
judges it at tt (11 uW). The first version of this figure printed nothing
at all: in the transient's plot the name vdd means the supply node's
vector, so the product became a vector and no figure line was printed.
The supply is now measured as an average of v(vdd).

19.5 Solver settings for the core
---------------------------------

The core's flops in reset hold nodes that only leakage defines, and with
the core in the channel the continuous benches slowed down or stopped.

- The .op and .ac benches need dynamic gmin stepping at every operating
  point, and the stability bench took 6.5 minutes at tt against 24 s
  before. Sparse 1.3 reordered the matrix at nearly every frequency point
  (0.2 s a point). A relative pivot threshold of 1e-2 cut the ac sweep from
  16 s to 1.5 s and left the margins unchanged to 1e-4 degrees, so the
  .op and .ac decks set ``pivrel=1e-2``. rshunt of 1 TOhm was nearly as
  fast, and KLU helped less. With the threshold alone, slow sample 20 of
  the ac and cmrr benches found no operating point (the second CI run), and
  with rshunt of 1 TOhm beside it the sample converged, so the .op and .ac
  decks other than noise set both.
- The transients stopped with "timestep too small" at pd release, as vddl
  rose through the header in about 60 ns (function at tt and slow, node bp
  or a resistor's thermal node). With the tight tolerances, a 100 ns step
  limit, rshunt of 1 TOhm or a relative pivot threshold of 1e-2 carried
  them through, the last at half the speed of rshunt. rshunt alone, the
  tight tolerances alone or with maxord 2 or trapezoidal integration, and
  a pd ramp broken into 50 ns steps did not. The transient decks set
  abstol 1e-13, vntol 1e-7, chgtol 1e-16 and rshunt 1e12. The power bench
  read 9.2216 uW at tt without the shunts and 9.2217 uW with them.
- The fixture's clk source first had zero amplitude in the continuous
  mode. A pulse source still breaks the time steps at its edges, so every
  transient took 6 to 10 times as long (power from about 13 s to 4.5
  minutes). An idle clk now starts 10 s late, after any run ends.

19.6 Power-down current
-----------------------

The pd bench (``benches/pd.sp``) holds pd high with clk at 1.2 MHz from
0.1 us, as at a chip whose clock runs while the channel sleeps, and
averages the current from vdd (less the bench's iref mirror), iref and ref
over clk periods 4 to 12 at balance and at both full-scale ends. It prints
each part's share at the operating point, and ph's highest and phb's
lowest level with pd high. The startup bench first measured this current
in a window before its release at 200 us, with clk running from 140 us,
and took 11.8 minutes at slow (the clk window was first 200 us long).
With the current in its own bench, the startup bench releases pd at 20 us
after 12 clk cycles and runs to 1020 us, 1000 us after the release as
before. A ``signoff sim`` run of the pd bench took 60 s at fast.

At fast the current is 31.4 nA against the 50 nA row and the aim of
40 nA: 5.6 nA in the header (which feeds the clamp), 3.5 nA in the
always-on stage's other devices on vdd, and 22.4 nA in the rest of the
channel. At tt and slow it is 1.39 and 0.28 nA (clean-clone CI run at
0d60974). Of the channel's share, the vcas tap's switch leaks about
2.4 nA at fast (an operating point in a scratch deck).

19.7 The core in Icarus in the channel
--------------------------------------

The chopped rows over 30 samples and the long settling runs take the core
in Icarus. ``benches/channel_icarus.inc`` is the channel pin for pin, as
``spice/sabinamp.spice``, with the core's Icarus view in place of its
transistors; the always-on stage, the choppers and every analog block stay
transistors, and the netlist tests hold its wiring to the channel's.

ngspice runs the Icarus view once a process. A second transient after
reset warned "mismatched XSPICE/co-simulator input counts: 2/0", and the
core's outputs no longer moved. Each chopped run is therefore one ngspice
process at one NTC temperature: ``benches/chop_icarus.inc`` holds the
run, the offset bench includes it at balance, and ``benches/chop_ends.py``
runs it at each full-scale end as two ngspice runs and takes the gain
between them. The run raises chop at 0.6 us from the continuous operating
point and reads out - ref at the four strobes of a window of two chop
periods, two in each phase. Gear with reltol 1e-3, KLU and a 200 ns step
limit moved the window's mean by less than 2 uV of out against reltol
1e-4, in a third of the time: about 21 s an offset sample at tt and 17.5 s
a gain sample (two runs) at fast.

Raising chop steps the mean of out by the buffers' offset times 20, and the
step decays with the buffers' closed-loop time constant, about 9 us at tt.
The offset bench opens its window at clk period 54 (45.5 to 52.2 us),
where less than 1 % of the step is left, and prints what is left as
drift_uv. The gain bench opens at period 14, as the chop bench does, since
the step is common to both ends and drops out of the gain.

=============================================  ===================  ===============
Figure, core in Icarus                         Result               Limit
=============================================  ===================  ===============
Offset sigma at the strobes, 30 samples, tt    0.0529 mV            at most 0.1 mV
Ripple at out, worst of 30 samples, tt         3.53 mV              at most 8 mV
Gain at 3 sigma, 30 samples, fast              25.831 to 26.065 dB  25.6 to 26.4 dB
=============================================  ===================  ===============

The figures are from the clean-clone CI run at 0d60974. The continuous
offset's sigma is 0.50 mV (offset row, same run), so chopping takes it
down about 9 times. The chop_offset bench's drift_uv read 50.6 uV of out
at most (2.5 uV at the input).

The settling bench (``benches/chop_settle.sp``) runs the low full-scale
end with clk at 1.2 MHz throughout: chop rises at 0.6 us, falls at 60 us
and rises again at 120 us, and pd is high from 180 to 190 us with chop
high. ``benches/chop_settle.py`` reads the written waveforms and takes,
for each change, the time until out stays within 1 mV of its final value,
at the strobes in the chopped mode (each phase against its own final
value) and everywhere in the continuous mode. The figures below come from
the clean-clone CI run at 0d60974. The first version ran to 430 us and
took 150 s at tt, and the run now ends at 290 us, 100 us after the pulse,
in 55 s.

=====================================  ==========  ==========  ==========
Settling to 1 mV at the strobes        tt          slow        fast
=====================================  ==========  ==========  ==========
chop rising, first time                2.84 us     2.84 us     2.84 us
chop falling (continuous)              0 us        0 us        0 us
chop rising again, clk running         2.61 us     2.61 us     2.61 us
After a 10 us pd pulse, chopped        47.9 us     40.4 us     56.3 us
=====================================  ==========  ==========  ==========

Without mismatch the offset's step is small, so each change of mode is
within 1 mV at its first or second strobe; after the pd pulse the channel
starts up as from the startup bench's release. With chop falling the
continuous output is within 1 mV at once. On a chip each change of mode
steps out by 20 times the buffers' continuous offset, and the step
settles with the channel's bandwidth. That settling was not measured over
mismatch.

The 0.8 MHz record (``make records``, bench chop_clk_low, the gain bench
with a clk period of 1.25 us) read 25.977, 25.985 and 25.943 dB between
the full-scale ends at tt, slow and fast (``signoff sim
records/sabinamp.toml chop_clk_low`` on the cells of 0fdf91c), against
25.975, 25.983 and 25.939 dB at 1.2 MHz with the core as transistors
(chop bench, clean-clone CI run at 0d60974).

The strobes do not fall where the ripple crosses its mean. The ripple is
the triangle of the buffers' offset integrated on their compensation
capacitors, but A3 and the output follow it about 0.5 us late, about 54
degrees at fchop of 300 kHz, so the two phases' strobes read different
values: over the 30 samples of the offset row the split between them is
up to 86 % of the ripple, 2.69 mV in the sample of the largest ripple
(3.53 mV, clean-clone CI run at 0d60974). The mean of both phases cancels
it, as the offset row reads; an ADC that converts one strobe alone sees
half the split as an extra offset. Moving the strobe is a change of the clock logic (section
19.10).

19.8 Noise in the chopped mode, an estimate
-------------------------------------------

ngspice has no periodic noise analysis, so the chopped mode's noise is an
estimate from the continuous mode's ``.noise``. Chopping moves the flicker
noise of the devices between the choppers (each buffer's pair and the
mirror's two triode stacks) to the odd harmonics of fchop, and brings back
to 1 kHz 2 (2/(pi k))^2 of their flicker density at each odd harmonic
k fchop; their white noise folds back onto itself. The noise bench takes
the chopped devices' flicker (each device's flicker vector) out of the
input-referred density at 1 kHz, runs a second .noise at 100 Hz for the
flicker's slope, and adds the folded flicker summed to the 49th harmonic,
with fchop at its lowest, 200 kHz. At tt the chopped devices' flicker is
163.5 nV/rtHz at 1 kHz of the 202.2 nV/rtHz in all, the folded flicker
10.7 nV/rtHz, and the estimate 119.4 nV/rtHz against the 130 nV/rtHz
row (clean-clone CI run at 0d60974, with the 20u/4.5u pairs of section
19.9). It leaves out the switches' own noise and the noise that sampling
at the strobes folds, and no transient noise run checks it.

19.9 Failures met on the way
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The stability bench's ph-high phase held ph low: ph_v read 4.4e-8 V
       in phase 1, and the ph-high gains and margins of the clean-clone
       run at 91aee08 were the ph-low figures.
     - ``alter vhold_ph dc = vdd`` ran after the ac analyses of phase 0,
       where the name vdd reads the supply node's small-signal vector, 0.
       The headroom bench, which runs no ac analysis, held ph high.
     - Both benches take the hold level once from ``.csparam`` into a
       variable at the start. The repaired bench reads ph_v 1.2 V in phase 1
       and the same figures in both phases at every corner (section 19.3).
   * - The planted fault ch2_swap_crossed voided the stability run at tt
       instead of failing a row, and a void run is no catch.
     - With one phase inverted, the ph-high loops never crossed 0 dB: the
       failed measures and the bench's own error line voided the run, and
       with it the signed gain of -0.049 that it had printed.
     - The crossing is measured only where one exists, and each margin is
       printed only when all of its loops crossed. A missing crossing
       leaves its row without a value, which fails, and the patched copy
       now fails chop_gain_inp_ph_high at -0.049 (caught in the clean-clone
       CI run at 3a44233).
   * - With the pd current moved to its own bench, the planted fault
       phb_on_vddl, aimed at pd_current, was no catch in the clean-clone
       run at 23062f3.
     - With phb low in power-down every chopper switch opens and each
       first stage floats: the patched pd bench drew 304 and 68 nA at fast
       and slow, but found no operating point at tt, and a run that stops
       voids the row.
     - The fault is aimed at chopclk_checks again, whose rest-state checks
       fail on it, as in the clean-clone run at 91aee08.
   * - A second transient of the Icarus view in one ngspice process found
       the co-simulator with no ports.
     - ngspice's d_cosim for Icarus does not start the co-simulator again
       after reset.
     - One chopped run a process (section 19.7).
   * - The settling bench's first version took 150 s at tt.
     - 140 us of chopped running after the pd pulse, where 100 us show the
       settled strobes.
     - The run ends at 290 us.
   * - The binding CMRR limit over 30 samples read 53.69 dB (sample 14,
       12 of 30 samples below 65 dB) at the crossing fast_slow_passives
       (ff, 1.14 V, 85 C, slow passives), in the row of
       signoff/sabinamp_crossing.toml. The project's crossing runs had
       not been repeated since the chopped buffers entered the channel.
     - vcas was a copy of iref through a 1.0 MOhm rppd. The copy rose
       with the MOS corner (229 nA at fast) while rppd fell with the
       resistor corner, and the two cancelled only while both corners
       moved together. There vcas read 0.249 V against a window of 0.17
       to 0.22 V, the input pairs left saturation, and each buffer's
       common-mode gain grew with its mismatch.
     - vcas is a tap of ref (section 19.2). A first tap with its switch at
       ref left the headroom bench no operating point at slow with ph
       high. With the switch at the foot, one sample of 30 at slow found
       none in the ac, cmrr and offset benches, because dynamic gmin
       stepping pulled down enable, which the 0.15u/10u inverter drove,
       and opened the switch. The inverter's PMOS is now 2u/0.5u, and
       every sample converges. The row read 67.58 dB at worst (sample
       10) in the clean-clone CI run at 20d9fdf, and with the 20u/4.5u
       pairs of the next entry 72.61 dB (sample 24) in the one at
       0d60974.
   * - The binding CMRR limit over 30 samples read 62.87 dB (sample 12,
       1 of 30 below 65 dB) at the crossing slow_hot (ss, 1.14 V, 85 C,
       slow passives), in the row cmrr_slow_hot of
       signoff/sabinamp_crossing.toml. Over a scratch grid of ss, tt and
       ff at both supply ends and -20, 27 and 85 C, ss at 85 C missed at
       every supply and passive corner (62.55 to 63.44 dB), and tt at
       85 C read 65.6 to 66.4 dB. No project run had put slow transistors
       at 85 C.
     - With vcas fixed at 0.206 V the 30u/3u pairs (W/L 10) kept about
       165 mV of vsd at every corner (operating points of a scratch
       deck), 27.7 mV over vdsat and about 5 UT at 85 C, and their
       mismatch let the common mode through.
     - The pairs run at a lower W/L, which raises their vsg and so tail
       and their vsd at every corner read (by 23 to 31 mV), with vcas
       unchanged.
       Attempt 1, 30u/6u (W/L 5, twice the area): 70.2 dB at slow_hot,
       but the buffers' phase margins fell to 52.2 to 54.4 degrees at tt,
       slow and fast, against 55. Attempt 2, kept: 20u/4.5u (90 um2,
       W/L 4.4), 31 mV more vsd and 51.4 mV over vdsat at slow_hot.
       Over the scratch grid the worst sample reads 70.35 dB (ss, 1.14 V,
       85 C, fast passives). gm/id falls from 26.8 to 22.9, so the noise
       at tt reads 202.2 nV/rtHz against 194.2 (``signoff sim`` at tt).
       The grid's runs also found one sample at ss, 1.14 V, 27 C without
       an operating point in the cmrr bench; a nodeset of 0.2 V on vcas
       brings it back, and the slow corner's figures do not move. In the
       clean-clone CI run at 0d60974 cmrr_slow_hot reads 70.81 dB (sample
       12) and the locked CMRR row 72.80 dB (fast, sample 24).
   * - In the clean-clone CI run at 8425e74 the chop_settle bench read
       26.17 us after chop rose at fast, against 2.84 us at tt and slow.
     - The operating point failed gmin and source stepping and fell back
       to ngspice's transient op, whose end left out at 0.2186 V against
       the settled 0.2051 V at the low full-scale end; the channel's drift
       back with its own bandwidth was read as settling. chop_spread's
       sample 11 at fast fell back the same way.
     - chop_settle.sp and chop_icarus.inc take the pivot threshold and the
       1 TOhm shunts of the other benches and a start of 0.2 V for vcas.
       With fewer of the three, one to three samples of chop_spread at tt
       or fast still fell back. With all three no run of chop_settle,
       chop_spread or chop_offset at tt, slow or fast did (``signoff sim``
       of each, 30 samples where the bench draws them).
   * - ``make crossings`` at 8425e74 gave no startup figures at
       typical_hot_high_supply (tt, 1.26 V, 85 C).
     - Each run stopped at 10.83 us, clk's second edge before the
       release, with "timestep too small". The 30u/3u pairs stopped there
       the same way. A copy that ran to 40 us went through, and so did the
       full run with a step limit of 5 or 10 us; pivrel=1e-2 did not help.
     - startup.sp limits the step to 5 us. The bench reads 49.35, 47.80 and
       54.14 us at tt, slow and fast with it (``signoff sim``), against
       53.57, 52.22 and 58.05 us in the CI run at 8425e74 without it.
   * - The ac bench judged A3's saturation against vdsat of the wrong
       devices.
     - Extraction renumbers A3's devices, so the bench took each vdsat from
       A1's device of the same name. Since the chopped buffers A1 carries
       half again A3's tail current, and its pair is 20u/4.5u against
       A3's 30u/3u.
     - Each of A3's checked devices has a replica of its own size in
       ac.sp, without mismatch, on copies of A3's nets. The margin at fast
       moves from 32.57 to 32.56 mV, because the binding device, XMoutt,
       runs at the same current density in both cells (60u/2u at half
       again the current against 40u/2u), and no mismatch sample of
       saturation_mismatch moves by more than 0.03 mV (``signoff sim``).

19.10 Open points
-----------------

- In the continuous mode vddl stays on and the core leaks in reset, 7.4 nA
  at tt and 163 nA at fast (chopclk bench, clean-clone CI run at 0d60974).
  The power row counts it (9.02 uW at tt against 8.12 uW before the
  chopped buffers, whose tail carries half again the plain cell's current).
- The strobes sit about 54 degrees away from the ripple's crossings of
  its mean (section 19.7). A strobe at the crossing, or a second strobe
  per half period, is for the clock logic's next revision.
- The logic bench around the model, the reset test and the flow bench are
  not written (pending), nor the model's chopped mode.
