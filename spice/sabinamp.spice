* ----------------------------------------------------------------------------
* sabinamp.spice    three-op-amp instrumentation amplifier channel
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn). A1 and A2 buffer the bridge with gain 20 through
* the shared R2-R1-R2 network, A3 subtracts and adds ref. With chop high A1
* and A2 chop at clk / 4 and sample strobes the middle of each half period;
* with chop low (or pd high) ph rests low and phb high, the choppers pass,
* and the channel is the continuous one.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample

* bias tree and cascode gate line
xbias iref pd ref ib_a1 ib_a2 ib_a3 vcas vdd vss sabinamp_bias

* chopper clock: the core on vddl, cut and clamped in power-down, and the
* always-on stage that gates ph, phb and sample with run = chop and not pd
xcore  clk resetn phase strobe vddl vss sabinamp_chopcore
xdrive pd chop phase strobe resetn ph phb sample vddl vdd vss sabinamp_chopdrive

* input buffers
xa1 inp fbp outp ib_a1 vcas ph phb vdd vss sabinamp_opamp_chop
xa2 inn fbn outn ib_a2 vcas ph phb vdd vss sabinamp_opamp_chop
xgain outp fbp fbn outn vss sabinamp_gainnet

* difference amplifier, out joined to fb
xdiff outp outn ref out out ib_a3 vdd vss sabinamp_diffamp

* open-iref monitor on out
xmonitor iref pd out vdd vss sabinamp_irefmonitor

* wire loads
cw_outp  outp  vss 40f
cw_outn  outn  vss 40f
cw_fbp   fbp   vss 20f
cw_fbn   fbn   vss 20f
cw_ib_a1 ib_a1 vss 20f
cw_ib_a2 ib_a2 vss 20f
cw_ib_a3 ib_a3 vss 20f
cw_vcas  vcas  vss 20f
cw_out   out   vss 30f

.ends sabinamp
