* ----------------------------------------------------------------------------
* blocks.inc    channel wired from its blocks, with probes and holds
* ----------------------------------------------------------------------------
* As in sabinamp.spice, with a probe at each op-amp output (a series source
* for voltage injection and a shunt source for current injection, both on
* the load side) and a hold source in series with ph and phb. The holds add
* nothing until they are set to vdd, which turns ph high and phb low with
* the clock logic at rest.
xbias  iref pd ref ib_a1 ib_a2 ib_a3 vcas vdd 0 sabinamp_bias
xcore  clk resetn phase strobe vddl 0 sabinamp_chopcore
xdrive pd chop phase strobe resetn ph_drive phb_drive sample vddl vdd 0 sabinamp_chopdrive
vhold_ph  ph  ph_drive  dc 0
vhold_phb phb_drive phb dc 0
xa1    inp fbp a1o ib_a1 vcas ph phb vdd 0 sabinamp_opamp_chop
xa2    inn fbn a2o ib_a2 vcas ph phb vdd 0 sabinamp_opamp_chop
xgain  outp fbp fbn outn 0 sabinamp_gainnet
xdiff  outp outn ref out fb ib_a3 vdd 0 sabinamp_diffamp
xmonitor iref pd out vdd 0 sabinamp_irefmonitor

vprp a1o outp dc 0 ac 0
iprp 0   outp dc 0 ac 0
vprn a2o outn dc 0 ac 0
iprn 0   outn dc 0 ac 0
vpr3 out fb   dc 0 ac 0
ipr3 0   fb   dc 0 ac 0

* wire loads, as in sabinamp.spice
cw_outp  outp  0 40f
cw_outn  outn  0 40f
cw_fbp   fbp   0 20f
cw_fbn   fbn   0 20f
cw_ib_a1 ib_a1 0 20f
cw_ib_a2 ib_a2 0 20f
cw_ib_a3 ib_a3 0 20f
cw_vcas  vcas  0 20f
cw_out   out   0 30f
