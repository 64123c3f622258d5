* ----------------------------------------------------------------------------
* sabinamp.spice    three-op-amp instrumentation amplifier channel
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn). A1 and A2 buffer the bridge with gain 20 through
* the shared R2-R1-R2 network, A3 subtracts and adds ref.

.subckt sabinamp vdd vss inp inn ref out iref pd

* bias tree
xbias iref pd ib_a1 ib_a2 ib_a3 vdd vss sabinamp_bias

* input buffers
xa1 inp fbp outp ib_a1 vdd vss sabinamp_opamp
xa2 inn fbn outn ib_a2 vdd vss sabinamp_opamp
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
cw_out   out   vss 30f

.ends sabinamp
