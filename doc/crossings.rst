=========================
sabinamp crossing runs
=========================

The channel is signed off at three locked corners, in which supply,
temperature and the passive corners move together with the MOS process.
The specification's ranges (supply 1.14 to 1.26 V, temperature -20 to
85 C) also allow them to cross. Each block's shortest benches were run once
at these crossings, outside CI. The figures below are from ``make
crossings`` on the committed cells, with the difference amplifier as its
extracted layout, run after the power change of the sabinamp design notes,
section 13. The diffamp_loop figures come from the same three ``signoff
sim`` commands run again after that bench's bias was set to the channel's
167 nA. Section 5 keeps the phase margins of the schematic from before the
block was drawn.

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
of ``signoff/``, so CI, which runs every configuration there, does not run
them. signoff refuses a corner that changes a locked one, so the crossings
can only be added under new names.

``make crossings`` builds the layout, runs every bench once at every
crossing as ``signoff sim CONFIG BENCH --corner NAME --samples 0`` and
keeps each output in ``build/crossings/BENCH.NAME.log``. A missed row is
printed and does not stop the target. A row with no value, or a run that
signoff stops, fails it. The benches and their configurations are given
below.

============  ===============================  ============================
Bench         Configuration                    Block
============  ===============================  ============================
ac            crossings/sabinamp.toml          channel, A3 extracted
stability     crossings/sabinamp.toml          channel, A3 extracted
startup       crossings/sabinamp.toml          channel, A3 extracted
function      crossings/sabinamp.toml          channel, A3 extracted
diffamp_loop  crossings/sabinamp_diffamp.toml  difference amplifier alone,
                                               extracted
============  ===============================  ============================

3. Channel
==========

The ac bench figures below come from
``signoff sim crossings/sabinamp.toml ac --corner NAME --samples 0``.
Each is held to the locked row or own row named beside it.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
gain_db          gain, 25.6 to 26.4 dB (locked)  25.89 dB         25.95 dB            25.93 dB
bw_khz           bandwidth, 5 kHz min (locked)   13.6 kHz         19.6 kHz            12.0 kHz
sat_margin_mv    saturation, 20 mV min (own)     32.3 mV          115.8 mV            33.7 mV
v1st_min_v       first_stage, 0.2 V min (own)    0.343 V          0.431 V             0.345 V
aol_buffer_db    aol_buffer, 66 dB min (own)     60.9 dB, missed  66.5 dB             65.0 dB, missed
aol_a3_db        aol_diffamp, 66 dB min (own)    68.1 dB          72.9 dB             70.2 dB
gbw_min_khz      gbw, 200 kHz min (own)          243 kHz          412 kHz             251 kHz
===============  ==============================  ===============  ==================  ==================

The stability bench figures below come from
``signoff sim crossings/sabinamp.toml stability --corner NAME --samples 0``.
Each margin is the worst of the op-amp's loop breaks at balance and at
both full-scale ends.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
pm_buffer_p_deg  pm_buffer_p, 55 deg min         69.0 deg         69.1 deg            76.2 deg
                 (locked)
pm_buffer_n_deg  pm_buffer_n, 55 deg min         69.6 deg         70.9 deg            77.0 deg
                 (locked)
pm_diffamp_deg   pm_diffamp, 55 deg min          64.1 deg         66.0 deg            72.6 deg
                 (locked)
===============  ==============================  ===============  ==================  ==================

The startup bench figures below come from
``signoff sim crossings/sabinamp.toml startup --corner NAME --samples 0``.
Settling and the final gains are the worst of balance and both
full-scale ends.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
settle_us        startup, 500 us max (locked)    72.9 us          52.2 us             81.3 us
pd_current_na    pd_current, 50 nA max (own)     15.8 nA          0.05 nA             15.7 nA
final_gain_low   startup_final_low, 19.06 to     19.58            19.80               19.70
                 20.89 (own)
final_gain_high  startup_final_high, 19.06 to    19.77            19.87               19.88
                 20.89 (own)
===============  ==============================  ===============  ==================  ==================

The function bench figures below come from
``signoff sim crossings/sabinamp.toml function --corner NAME --samples 0``.
The gain is taken between the full-scale ends of the bridge sweep.

===============  ==============================  ===============  ==================  ==================
Figure           Row and limit                   fast_low_supply  slow_fast_passives  fast_slow_passives
===============  ==============================  ===============  ==================  ==================
gain_db          function, 25.6 to 26.4 dB       25.88 dB         25.95 dB            25.93 dB
                 (locked)
gain_end_low     function_end_low, 19.06 to      19.58            19.80               19.70
                 20.89 (own)
gain_end_high    function_end_high, 19.06 to     19.77            19.87               19.88
                 20.89 (own)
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
pm_deg           pm_diffamp, 55 deg min          65.1 deg         66.7 deg            73.4 deg
                 (locked, block alone)
fu_balance_khz   none                            151 kHz          219 kHz             133 kHz
fu_low_khz       none                            135 kHz          220 kHz             119 kHz
fu_high_khz      none                            148 kHz          214 kHz             131 kHz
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

No locked row misses at any crossing. The own row aol_buffer misses at
fast_low_supply (60.9 dB, as at the fast corner) and at fast_slow_passives
(65.0 dB). It stands on the pending list with its attempts (sabinamp
design notes, section 2).

The design aims hold at every crossing. Every phase margin is at least
64.1 degrees against an aim of 60, the gain lies between 25.88 and
25.95 dB, the saturation margin is at least 32.3 mV against 20 mV, and
startup takes at most 81.3 us against 500 us.

The mismatch rows (saturation_mismatch, gain_spread, cmrr, offset) and the
cmrr, offset, power and noise benches were not run at the crossings.
