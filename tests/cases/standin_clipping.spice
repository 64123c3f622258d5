* ----------------------------------------------------------------------------
* standin_clipping.spice    first-order stand-in channel clipped at lo and hi
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn), held between lo and hi, through one lag of tau.
* With pd high the target is ref.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample lo=0.15 hi=0.8 tau=20u
vph     ph     vss   0 ; the clock logic's phase line, at rest
rsample sample vss   1meg ; the strobe, at rest
btarget target vss v = v(pd) < 0.6 ? min(max(v(ref)+20*(v(inp)-v(inn)), {lo}), {hi}) : v(ref)
rlag    target lag   1meg
clag    lag    vss   {tau/1meg}
bout    out    vss   v = v(lag)
riref   iref   vss   1meg
.ends sabinamp
