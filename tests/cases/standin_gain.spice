* ----------------------------------------------------------------------------
* standin_gain.spice    stand-in channel, out = ref + 20 (inp - inn)
* ----------------------------------------------------------------------------
* With pd high out rests at ref and the supply draws 1 uA for every 50 mV of
* inp above 0.35 V, so that each bridge setting leaks a different current.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample
vph     ph     vss   0 ; the clock logic's phase line, at rest
vphb    phb    vss   {vdd} ; its complement, at rest
rsample sample vss   1meg ; the strobe, at rest
bgain  target vss v = v(pd) < 0.6 ? v(ref) + 20*(v(inp)-v(inn)) : v(ref)
rgain  target out 1meg
bleak  vdd vss i = v(pd) > 0.6 ? 1u*(v(inp)-0.35)/0.05 : 0
.ends sabinamp
