* ----------------------------------------------------------------------------
* standin_load.spice    stand-in channel drawing known currents
* ----------------------------------------------------------------------------
* 6.0 uA from vdd, the bench mirror's 200 nA into iref, 100 nA out of ref.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample
vph     ph     vss   0 ; the clock logic's phase line, at rest
rsample sample vss   1meg ; the strobe, at rest
rsupply vdd  vss 200k
riref   iref vss 1meg
rref    ref  vss 4.5meg
rout    out  ref 1meg
.ends sabinamp
