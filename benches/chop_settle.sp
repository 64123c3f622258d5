* ----------------------------------------------------------------------------
* chop_settle.sp    settling after mode changes in the chopped mode, core in Icarus
* ----------------------------------------------------------------------------
* The bridge at the low full-scale end (12.5 C), where a change of mode
* moves the gain as well as the offset, and clk at 1.2 MHz throughout. One
* run from the continuous mode's operating point: chop rises at 0.6 us,
* falls at 60 us and rises again at 120 us, and pd is high from 180 to
* 190 us with chop high. benches/chop_settle.py reads the written waveforms
* and prints, for each change, the time from it until out stays within 1 mV
* of its final value: at the strobes in the chopped mode (each phase against
* its own final value) and everywhere in the continuous mode, the final
* value taken over the last two chop periods before the next change.

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc
.include benches/channel_icarus.inc

rntc bh bp {rntc}

* pd pulse with 1 us edges
vpd  pds 0 pwl(0 0 180u 0 181u {vdd} 190u {vdd} 191u 0)
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop_seq sample sabinamp_icarus

* chop up, down and up again, 10 ns edges, in place of the fixture's step
* (whose node chop is left without a load)
vchop_seq chop_seq 0 pwl(0 0 0.6u 0 0.61u {vdd} 60u {vdd} 60.01u 0 120u 0 120.01u {vdd})

* As benches/chop_icarus.inc. Without these settings the operating point
* at fast fell back to ngspice's transient op, which left out 13 mV from its
* settled value, and the drift back was read as settling after chop rose.
.option method=gear reltol=1e-3 klu pivrel=1e-2 rshunt=1e12
.nodeset v(xdut.vcas)=0.2

.control
set num_threads=1
alterparam clk_on = 1
alterparam tntc = 12.5
reset
save v(out) v(ref) v(sample) v(xdut.ph) v(chop_seq) v(pd) v(xdut.xcore.unknown)
tran 5n 290u 0 200n
wrdata chop_settle.txt v(out) v(ref) v(sample) v(xdut.ph) v(chop_seq) v(pd) v(xdut.xcore.unknown)
.endc
.end
