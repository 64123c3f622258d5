* ----------------------------------------------------------------------------
* channel_icarus.inc    the channel with its clock core in Icarus
* ----------------------------------------------------------------------------
* As sabinamp.spice, pin for pin and net for net, but the core is its routed
* gate netlist in Icarus (sabinamp_chopcore_icarus), for the long chopped
* runs. The always-on stage, the choppers and every analog block stay
* transistors. tests/test_cells.py holds this wiring to the channel's.

.include spice/sabinamp_chopcore_icarus.spice

.subckt sabinamp_icarus vdd vss inp inn ref out iref pd clk chop sample
xbias    iref pd ref ib_a1 ib_a2 ib_a3 vcas vdd vss sabinamp_bias
xcore    clk resetn phase strobe vddl vss sabinamp_chopcore_icarus
xdrive   pd chop phase strobe resetn ph phb sample vddl vdd vss sabinamp_chopdrive
xa1      inp fbp outp ib_a1 vcas ph phb vdd vss sabinamp_opamp_chop
xa2      inn fbn outn ib_a2 vcas ph phb vdd vss sabinamp_opamp_chop
xgain    outp fbp fbn outn vss sabinamp_gainnet
xdiff    outp outn ref out out ib_a3 vdd vss sabinamp_diffamp
xmonitor iref pd out vdd vss sabinamp_irefmonitor

* wire loads, as in sabinamp.spice
cw_outp  outp  vss 40f
cw_outn  outn  vss 40f
cw_fbp   fbp   vss 20f
cw_fbn   fbn   vss 20f
cw_ib_a1 ib_a1 vss 20f
cw_ib_a2 ib_a2 vss 20f
cw_ib_a3 ib_a3 vss 20f
cw_vcas  vcas  vss 20f
cw_out   out   vss 30f
.ends sabinamp_icarus
