* ----------------------------------------------------------------------------
* chop_offset.sp    chopped offset and ripple at balance, core in Icarus
* ----------------------------------------------------------------------------
* The bridge at balance, clk at 1.2 MHz. Raising chop from the continuous
* mode's operating point steps the mean of out by the buffers' offset times
* 20, which decays with the buffers' closed-loop time constant, about 9 us
* at tt. The window opens 45 us in, about 4.6 time constants after the first
* half period, where less than 1 % of the step is left (5 uV at the input
* for the continuous offset's sigma of 0.5 mV); drift_uv shows what is left.

.control
set ntc = 25
let period = 833.333n
let from_clk = 54
.endc

.include benches/chop_icarus.inc
.end
