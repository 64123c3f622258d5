=========================
sabinamp crossing runs
=========================

The channel is signed off at three locked corners, in which supply,
temperature and the passive corners move together with the MOS process.
The specification's ranges (supply 1.14 to 1.26 V, temperature -20 to
85 C) also allow them to cross. Each block's shortest benches were run once
at these crossings, outside CI, and the CMRR limit is also held in CI at
one of them. The figures below are from ``make crossings`` on the cells of
commit 20d9fdf, with the difference amplifier as its extracted layout.
Section 5 keeps the phase margins of the schematic from before the block
was drawn.

1. Crossing corners
===================

The crossings are listed below. Slow and cold is the locked slow corner
(ss, 1.14 V, -20 C, slow passives), so it is not repeated. The hbt setting
follows the MOS process and has no effect, because the channel has no
bipolar device.

====================  =======  ======  ===========  ==========
Name                  Process  Supply  Temperature  res, cap
====================  =======  ======  ===========  ==========
fast_low_supply       ff       1.14 V  85 C         bcs
slow_fast_passives    ss       1.14 V  -20 C        bcs
fast_slow_passives    ff       1.14 V  85 C         wcs
====================  =======  ======  ===========  ==========

2. Configurations and runs
==========================

The corners are kept in ``crossings/corners.toml``, which is only included
and is not a configuration of its own. ``crossings/sabinamp.toml`` includes
``signoff/sabinamp.toml`` with these corners, and
``crossings/sabinamp_diffamp.toml`` includes the drawn block's
configuration ``signoff/sabinamp_diffamp.toml`` with them. Both stay out
of ``signoff/``, so CI does not run them. signoff refuses a corner that
changes a locked one, so the crossings can only be added under new names.
``signoff/sabinamp_crossing.toml`` also includes the corners and holds one
row, cmrr_fast_slow_passives: the binding CMRR limit of 65 dB over 30
samples at fast_slow_passives, which CI runs with the other
configurations.

``make crossings`` builds the layout, runs every bench once at every
crossing as ``signoff sim CONFIG BENCH --corner NAME --samples N`` and
keeps each output in ``build/crossings/BENCH.NAME.log``. A missed row is
printed and does not stop the target. A row with no value, or a run that
signoff stops, fails it. The benches, their configurations and their
samples are given below.

============  ===============================  =======  =======================
Bench         Configuration                    Samples  Block
============  ===============================  =======  =======================
ac            crossings/sabinamp.toml          none     channel, A3 extracted
stability     crossings/sabinamp.toml          none     channel, A3 extracted
startup       crossings/sabinamp.toml          none     channel, A3 extracted
function      crossings/sabinamp.toml          none     channel, A3 extracted
headroom      crossings/sabinamp.toml          30       channel, A3 extracted
cmrr          crossings/sabinamp.toml          30       channel, A3 extracted
diffamp_loop  crossings/sabinamp_diffamp.toml  none     difference amplifier
                                                        alone, extracted
============  ===============================  =======  =======================

3. Channel
==========

The ac bench figures below come from
``signoff sim crossings/sabinamp.toml ac --corner NAME --samples 0``.
Each is held to the locked row or own row named beside it.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
gain_db          gain, 25.6 to 26.4 dB (locked)  25.96 dB         25.98 dB            25.98 dB
bw_khz           bandwidth, 5 kHz min (locked)   19.0 kHz         26.5 kHz            16.5 kHz
sat_margin_mv    saturation, 20 mV min (own)     30.8 mV          66.8 mV             31.4 mV
v1st_min_v       first_stage, 0.2 V min (own)    0.343 V          0.431 V             0.345 V
aol_buffer_db    aol_buffer, 66 dB min (own)     69.0 dB          71.6 dB             73.0 dB
aol_a3_db        aol_diffamp, 66 dB min (own)    68.1 dB          72.8 dB             70.2 dB
gbw_min_khz      gbw, 200 kHz min (own)          261 kHz          414 kHz             263 kHz
===============  ==============================  ===============  ==================  ==================

The stability bench figures below come from
``signoff sim crossings/sabinamp.toml stability --corner NAME --samples 0``.
Each margin is the worst of the op-amp's loop breaks at balance and at
both full-scale ends. The buffers' margins with ph held high and the
signed gains of both phases read the same as with ph low.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
pm_buffer_p_deg  pm_buffer_p, 55 deg min         67.2 deg         60.6 deg            68.5 deg
                 (locked)
pm_buffer_n_deg  pm_buffer_n, 55 deg min         70.0 deg         62.0 deg            69.2 deg
                 (locked)
pm_diffamp_deg   pm_diffamp, 55 deg min          64.2 deg         66.1 deg            72.7 deg
                 (locked)
gain_inp_ph_low  chop_gain_inp_ph_low, 19.06     19.87            19.91               19.92
                 to 20.89 (own)
===============  ==============================  ===============  ==================  ==================

The startup bench figures below come from
``signoff sim crossings/sabinamp.toml startup --corner NAME --samples 0``.
Settling and the final gains are the worst of balance and both
full-scale ends.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
settle_us        startup, 500 us max (locked)    51.9 us          39.3 us             58.3 us
final_gain_low   startup_final_low, 19.06 to     19.77            19.87               19.82
                 20.89 (own)
final_gain_high  startup_final_high, 19.06 to    19.95            19.94               20.00
                 20.89 (own)
===============  ==============================  ===============  ==================  ==================

The function bench figures below come from
``signoff sim crossings/sabinamp.toml function --corner NAME --samples 0``.
The gain is taken between the full-scale ends of the bridge sweep.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
gain_db          function, 25.6 to 26.4 dB       25.96 dB         25.98 dB            25.98 dB
                 (locked)
gain_end_low     function_end_low, 19.06 to      19.77            19.87               19.82
                 20.89 (own)
gain_end_high    function_end_high, 19.06 to     19.95            19.94               20.00
                 20.89 (own)
===============  ==============================  ===============  ==================  ==================

The headroom bench figures below come from
``signoff sim crossings/sabinamp.toml headroom --corner NAME --samples 30``.
Each is the smallest vds less vdsat of both buffers' pairs and cascodes in
both static phases, and the mismatch row is the worst of 30 samples.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
sat_balance_mv   chop_sat_balance, 20 mV min     30.8 mV          66.8 mV             31.4 mV
                 (own)
sat_end_mv       chop_sat_end, 0 mV min          20.0 mV          56.1 mV             20.7 mV
                 (own)
sat_end_mv       chop_sat_end_mismatch, 0 mV     17.2 mV,         54.3 mV,            19.2 mV,
                 min over 30 samples (own)       sample 19        sample 30           sample 30
===============  ==============================  ===============  ==================  ==================

The cmrr bench figures below come from
``signoff sim crossings/sabinamp.toml cmrr --corner NAME --samples 30``.
Each is the worst of 30 samples, with the number of samples below the
stretch row's 80 dB.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
cmrr_db          cmrr, 65 dB min (locked)        67.6 dB,         73.1 dB,            67.6 dB,
                                                 sample 10        sample 16           sample 10
cmrr_db          cmrr_stretch, 80 dB min         21 of 30 below   15 of 30 below      18 of 30 below
                 (stretch)
===============  ==============================  ===============  ==================  ==================

4. Difference amplifier alone
=============================

The diffamp_loop bench drives sabinamp_diffamp into 2 pF, with 167 nA
(the channel's bias) sunk from its ibias pin by a cascoded NMOS mirror and ref held at 0.45 V
through 100 Ohm. Each input is fed through 1.44 kOhm in series with
0.12 H parallel to 48 kOhm, fitted to the output impedance of A1 in the
channel at tt before the power change. The loop is broken between out and fb by double injection.
The inputs sit around 0.40 V, with inp - inn at 0 V and at -0.24 V and
+0.24 V for the ends of the 0.21 to 0.69 V output range. pm_deg is the
worst margin of the three settings.

The figures below come from
``signoff sim crossings/sabinamp_diffamp.toml diffamp_loop --corner NAME --samples 0``
on the extracted cell.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
pm_deg           pm_diffamp, 55 deg min          65.3 deg         67.0 deg            73.4 deg
                 (locked, block alone)
fu_balance_khz   none                            151 kHz          220 kHz             133 kHz
fu_low_khz       none                            135 kHz          220 kHz             119 kHz
fu_high_khz      none                            148 kHz          215 kHz             131 kHz
out_balance_v    none                            0.451 V          0.450 V             0.451 V
out_low_v        none                            0.212 V          0.211 V             0.212 V
out_high_v       none                            0.690 V          0.690 V             0.691 V
===============  ==============================  ===============  ==================  ==================

5. Phase margins on the schematic
=================================

Before the block was drawn, the same crossings were run on the schematic,
with 20 fF wire loads on A3's inputs, the input pair at three fingers and
the second stages at 1.6 uA, before the power change.
The stability bench and the diffamp_loop bench on the block's schematic
gave the margins below.

====================  ===============  ==================  ==================
Loop                  fast_low_supply  slow_fast_passives  fast_slow_passives
====================  ===============  ==================  ==================
inp buffer            72.7 deg         70.3 deg            77.7 deg
inn buffer            73.6 deg         71.5 deg            78.4 deg
A3 in the channel     68.0 deg         69.4 deg            76.1 deg
A3 alone              68.8 deg         69.7 deg            76.8 deg
====================  ===============  ==================  ==================

Every loop held 60 degrees or more at every crossing on the schematic, as
at the three locked corners. These figures are of the former design and
are kept for the record. The drawn cell's cost cannot be read off against
the tables above, because the power change lies between them; the
schematic of the present design was not run at the crossings.

6. Misses
=========

No row, locked or own, misses at any crossing in the runs above. The
binding CMRR limit holds over 30 samples at every crossing, with 67.6 dB
at worst at fast_low_supply and at fast_slow_passives. At
fast_slow_passives CI holds it too, in the row cmrr_fast_slow_passives
(67.58 dB at sample 10 in the clean-clone CI run at 20d9fdf). The stretch
CMRR row misses at every crossing, as at the locked corners, in 15 to 21
samples of 30.

The design aims hold at every crossing. The smallest phase margin is
60.6 degrees (the inp buffer at slow_fast_passives) against an aim of 60,
the gain lies between 25.96 and 25.98 dB, the saturation margin is at
least 30.8 mV against 20 mV, and startup takes at most 58.3 us against
500 us.

The offset, power, noise, pd, overdrive, iref_open, model, clock logic and
chopped benches were not run at the crossings, nor the ac bench's mismatch
rows (saturation_mismatch and gain_spread).
