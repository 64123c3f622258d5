=========================
sabinamp crossing runs
=========================

The channel is signed off at three locked corners, in which supply,
temperature and the passive corners move together with the MOS process.
The specification's ranges (supply 1.14 to 1.26 V, temperature -20 to
85 C) also allow them to cross. Each block's shortest benches were run once
at five of these crossings, outside CI, and the CMRR limit is also held in
CI at two of them. The figures below are from one ``make crossings`` at
commit c10f6c1, with the difference amplifier as its extracted layout, and
the target passed. Section 5 keeps the phase margins of the schematic from
before the block was drawn.

1. Crossing corners
===================

The crossings are listed below. Slow and cold is the locked slow corner
(ss, 1.14 V, -20 C, slow passives), so it is not repeated. The hbt setting
follows the MOS process and has no effect, because the channel has no
bipolar device.

=======================  =======  ======  ===========  ==========
Name                     Process  Supply  Temperature  res, cap
=======================  =======  ======  ===========  ==========
fast_low_supply          ff       1.14 V  85 C         bcs
slow_fast_passives       ss       1.14 V  -20 C        bcs
fast_slow_passives       ff       1.14 V  85 C         wcs
slow_hot                 ss       1.14 V  85 C         wcs
typical_hot_high_supply  tt       1.26 V  85 C         typical
=======================  =======  ======  ===========  ==========

2. Configurations and runs
==========================

The corners are kept in ``crossings/corners.toml``, which is only included
and is not a configuration of its own. ``crossings/sabinamp.toml`` includes
``signoff/sabinamp.toml`` with these corners, and
``crossings/sabinamp_diffamp.toml`` includes the drawn block's
configuration ``signoff/sabinamp_diffamp.toml`` with them. Both stay out
of ``signoff/``, so CI does not run them. signoff refuses a corner that
changes a locked one, so the crossings can only be added under new names.
``signoff/sabinamp_crossing.toml`` also includes the corners and holds
three rows, which CI runs with the other configurations: the binding CMRR
limit of 65 dB over 30 samples at fast_slow_passives
(cmrr_fast_slow_passives) and at slow_hot (cmrr_slow_hot), and the
headroom bench's saturation at the full-scale ends over 30 samples at
slow_hot (sat_end_mismatch_slow_hot).

``make crossings`` builds the layout, runs every bench once at every
crossing as ``signoff sim CONFIG BENCH --corner NAME --samples N`` and
keeps each output in ``build/crossings/BENCH.NAME.log``. A missed row is
printed and does not stop the target. A row with no value, or a run that
signoff stops, fails it. The benches, their configurations and their
samples are given below. The run at c10f6c1 took 26 minutes, sharing
the eight cores with a CI run.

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
Each is held to the locked row or own row named beside it. The columns
are fast_low_supply (FLS), slow_fast_passives (SFP), fast_slow_passives
(FSP), slow_hot (SH) and typical_hot_high_supply (THH).

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
gain_db          gain, 25.6 to 26.4 dB (locked)  25.96 dB   25.97 dB   25.98 dB   25.97 dB   25.97 dB
bw_khz           bandwidth, 5 kHz min (locked)   16.5 kHz   22.6 kHz   14.5 kHz   14.0 kHz   15.4 kHz
sat_margin_mv    saturation, 20 mV min (own)     32.3 mV    83.1 mV    33.7 mV    51.4 mV    54.2 mV
v1st_min_v       first_stage, 0.2 V min (own)    0.343 V    0.431 V    0.345 V    0.418 V    0.381 V
aol_buffer_db    aol_buffer, 66 dB min (own)     67.9 dB    70.1 dB    71.8 dB    69.0 dB    69.1 dB
aol_a3_db        aol_diffamp, 66 dB min (own)    68.1 dB    72.8 dB    70.2 dB    69.9 dB    69.3 dB
gbw_min_khz      gbw, 200 kHz min (own)          261 kHz    415 kHz    263 kHz    251 kHz    256 kHz
===============  ==============================  =========  =========  =========  =========  =========

The stability bench figures below come from
``signoff sim crossings/sabinamp.toml stability --corner NAME --samples 0``.
Each margin is the worst of the op-amp's loop breaks at balance and at
both full-scale ends. The buffers' margins with ph held high and the
signed gains of both phases read the same as with ph low.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
pm_buffer_p_deg  pm_buffer_p, 55 deg min         66.0 deg   61.0 deg   68.6 deg   69.0 deg   68.1 deg
                 (locked)
pm_buffer_n_deg  pm_buffer_n, 55 deg min         68.6 deg   62.4 deg   69.3 deg   69.8 deg   69.6 deg
                 (locked)
pm_diffamp_deg   pm_diffamp, 55 deg min          64.1 deg   66.1 deg   72.7 deg   72.1 deg   68.3 deg
                 (locked)
gain_inp_ph_low  chop_gain_inp_ph_low, 19.06     19.86      19.89      19.91      19.88      19.88
                 to 20.89 (own)
===============  ==============================  =========  =========  =========  =========  =========

The startup bench figures below come from
``signoff sim crossings/sabinamp.toml startup --corner NAME --samples 0``.
Settling and the final gains are the worst of balance and both
full-scale ends.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
settle_us        startup, 500 us max (locked)    54.6 us    41.1 us    62.1 us    65.1 us    58.7 us
final_gain_low   startup_final_low, 19.06 to     19.75      19.85      19.82      19.81      19.80
                 20.89 (own)
final_gain_high  startup_final_high, 19.06 to    19.94      19.93      19.99      19.93      19.94
                 20.89 (own)
===============  ==============================  =========  =========  =========  =========  =========

The function bench figures below come from
``signoff sim crossings/sabinamp.toml function --corner NAME --samples 0``.
The gain is taken between the full-scale ends of the bridge sweep.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
gain_db          function, 25.6 to 26.4 dB       25.95 dB   25.97 dB   25.98 dB   25.96 dB   25.96 dB
                 (locked)
gain_end_low     function_end_low, 19.06 to      19.75      19.85      19.82      19.81      19.80
                 20.89 (own)
gain_end_high    function_end_high, 19.06 to     19.94      19.93      19.99      19.93      19.94
                 20.89 (own)
===============  ==============================  =========  =========  =========  =========  =========

The headroom bench figures below come from
``signoff sim crossings/sabinamp.toml headroom --corner NAME --samples 30``.
Each is the smallest vds less vdsat of both buffers' pairs and cascodes in
both static phases, and the mismatch row is the worst of 30 samples.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
sat_balance_mv   chop_sat_balance, 20 mV min     54.2 mV    83.1 mV    54.9 mV    51.4 mV    54.2 mV
                 (own)
sat_end_mv       chop_sat_end, 0 mV min          20.9 mV    72.4 mV    36.1 mV    40.7 mV    43.5 mV
                 (own)
sat_end_mv       chop_sat_end_mismatch, 0 mV     17.0 mV,   70.6 mV,   32.9 mV,   39.1 mV,   41.9 mV,
                 min over 30 samples (own)       sample 16  sample 30  sample 19  sample 30  sample 30
===============  ==============================  =========  =========  =========  =========  =========

The cmrr bench figures below come from
``signoff sim crossings/sabinamp.toml cmrr --corner NAME --samples 30``.
Each is the worst of 30 samples, with the number of samples below the
stretch row's 80 dB.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
cmrr_db          cmrr, 65 dB min (locked)        72.9 dB,   73.3 dB,   72.6 dB,   70.8 dB,   72.4 dB,
                                                 sample 24  sample 16  sample 24  sample 12  sample 10
cmrr_db          cmrr_stretch, 80 dB min         16 of 30   13 of 30   16 of 30   18 of 30   16 of 30
                 (stretch)                       below      below      below      below      below
===============  ==============================  =========  =========  =========  =========  =========

4. Difference amplifier alone
=============================

The diffamp_loop bench drives sabinamp_diffamp into 2 pF, with 167 nA
(the channel's bias) sunk from its ibias pin by a cascoded NMOS mirror and
ref held at 0.45 V through 100 Ohm. Each input is fed through 1.6 kOhm in
series with 0.33 H parallel to 34 kOhm and 21 mH parallel to 60 kOhm,
fitted to the output impedance of A1 in the channel at tt (sabinamp design
notes, section 17). The loop is broken between out and fb by double
injection. The inputs sit around 0.40 V, with inp - inn at 0 V and at
-0.24 V and +0.24 V for the ends of the 0.21 to 0.69 V output range.
pm_deg is the worst margin of the three settings.

The figures below come from
``signoff sim crossings/sabinamp_diffamp.toml diffamp_loop --corner NAME --samples 0``
on the extracted cell.

===============  ==============================  =========  =========  =========  =========  =========
Figure           Row and limit                   FLS        SFP        FSP        SH         THH
===============  ==============================  =========  =========  =========  =========  =========
pm_deg           pm_diffamp, 55 deg min          65.3 deg   67.0 deg   73.4 deg   73.0 deg   69.3 deg
                 (locked, block alone)
fu_balance_khz   none                            151 kHz    220 kHz    133 kHz    131 kHz    141 kHz
fu_low_khz       none                            135 kHz    220 kHz    119 kHz    115 kHz    124 kHz
fu_high_khz      none                            148 kHz    215 kHz    131 kHz    130 kHz    139 kHz
out_balance_v    none                            0.451 V    0.450 V    0.451 V    0.451 V    0.451 V
out_low_v        none                            0.212 V    0.211 V    0.212 V    0.211 V    0.211 V
out_high_v       none                            0.690 V    0.690 V    0.691 V    0.690 V    0.690 V
===============  ==============================  =========  =========  =========  =========  =========

5. Phase margins on the schematic
=================================

Before the block was drawn, the first three crossings were run on the
schematic, with 20 fF wire loads on A3's inputs, the input pair at three
fingers and the second stages at 1.6 uA, before the power change.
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
binding CMRR limit holds over 30 samples at every crossing, with 70.8 dB
at worst at slow_hot. CI holds it at slow_hot and at fast_slow_passives
too, in the rows cmrr_slow_hot (70.81 dB at sample 12) and
cmrr_fast_slow_passives (72.61 dB at sample 24), and the saturation at the
ends over 30 samples at slow_hot in sat_end_mismatch_slow_hot (39.08 mV at
sample 30), all in the clean-clone CI run at c10f6c1. The stretch CMRR row
misses at every crossing, as at the locked corners, in 13 to 18 samples of
30.

The design aims hold at every crossing. The smallest phase margin is
61.0 degrees (the inp buffer at slow_fast_passives) against an aim of 60,
the gain lies between 25.96 and 25.98 dB, the saturation margin is at
least 32.3 mV against 20 mV, and startup takes at most 65.1 us against
500 us.

Beyond the five crossings, the cmrr bench was run over 30 samples on a
grid of ss, tt and ff at 1.14 and 1.26 V and at -20, 27 and 85 C with
each process's own passives (slow with ss, typical with tt, fast with ff),
and with ss and fast passives, ff and slow passives, and tt with slow and
with fast passives at both supplies and both temperature ends: 34 corners
in a scratch configuration under build/, not committed, on the cells of
8425e74. The worst sample reads 70.35 dB (ss, 1.14 V, 85 C, fast
passives). In the first pass the cmrr bench had no start for vcas, and
one sample at ss, 1.14 V, 27 C found no operating point; that corner was
run again with the committed bench and reads 73.06 dB at worst.

The offset, power, noise, pd, overdrive, iref_open, model, clock logic and
chopped benches were not run at the crossings, nor the ac bench's mismatch
rows (saturation_mismatch and gain_spread), nor the headroom bench on the
grid.
