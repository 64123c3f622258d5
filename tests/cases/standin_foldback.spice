* ----------------------------------------------------------------------------
* standin_foldback.spice    stand-in channel that folds back beyond full scale
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn), clipped at 0.69 V. Once inp - inn passes 30 mV
* (near 62 C) out drops by 30 mV and stays there.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample
vph     ph     vss   0 ; the clock logic's phase line, at rest
rsample sample vss   1meg ; the strobe, at rest
btarget target vss v = v(inp)-v(inn) > 30m ? 0.66 : min(max(v(ref)+20*(v(inp)-v(inn)), 0.21), 0.69)
rout    target out   1k
riref   iref   vss   1meg
.ends sabinamp
