* ----------------------------------------------------------------------------
* standin_blocks.spice    stand-in blocks with known model figures
* ----------------------------------------------------------------------------
* Each op-amp is an open-loop gain of aol behind 1 kOhm and 1 nF (a pole at
* 159 kHz), clamped between clamp_low and clamp_high, and rests at 0.3 V
* while its ibias line is high. The gain network is ideal 46 kOhm units and
* the quad ideal 1 MOhm legs. The iref monitor draws nothing and never acts.
* The chopped buffers are the same op-amp, and the clock logic rests with ph
* low and phb high.

.param aol = 1000 clamp_low = 0.05 clamp_high = 1.15

.subckt sabinamp_opamp inp inn out ibias vdd vss
bopen target vss v = v(ibias) > 0.6 ? 0.3 : min(max(0.4+aol*(v(inp)-v(inn)), clamp_low), clamp_high)
rpole target out 1k
cpole out    vss 1n
.ends sabinamp_opamp

.subckt sabinamp_opamp_chop inp inn out ibias vcas ph phb vdd vss
bopen target vss v = v(ibias) > 0.6 ? 0.3 : min(max(0.4+aol*(v(inp)-v(inn)), clamp_low), clamp_high)
rpole target out 1k
cpole out    vss 1n
.ends sabinamp_opamp_chop

.subckt sabinamp_bias iref pd ref ib_a1 ib_a2 ib_a3 vcas vdd vss
riref iref vss 1meg
bib1  ib_a1 vss v = v(pd)
bib2  ib_a2 vss v = v(pd)
bib3  ib_a3 vss v = v(pd)
rvcas vcas  vss 1meg
.ends sabinamp_bias

.subckt sabinamp_chopcore clk resetn phase strobe vddl vss
rphase  phase  vss 1meg
rstrobe strobe vss 1meg
.ends sabinamp_chopcore

.subckt sabinamp_chopdrive pd chop phase strobe resetn ph phb sample vddl vdd vss
rph     ph     vss 1meg
bphb    phb    vss v = v(vdd)
rsample sample vss 1meg
rvddl   vddl   vss 1meg
rresetn resetn vss 1meg
.ends sabinamp_chopdrive

.subckt sabinamp_gainnet outp fbp fbn outn vss
r2p outp fbp 874k
r1  fbp  fbn 92k
r2n fbn  outn 874k
.ends sabinamp_gainnet

.subckt sabinamp_diffamp inp inn ref out fb ibias vdd vss
rpin  inp  pmid 1meg
rpref pmid ref  1meg
rnin  inn  nmid 1meg
rnfb  nmid fb   1meg
xa3   pmid nmid out ibias vdd vss sabinamp_opamp
.ends sabinamp_diffamp

.subckt sabinamp_irefmonitor iref pd out vdd vss
.ends sabinamp_irefmonitor
