* ----------------------------------------------------------------------------
* standin_chopped_unknown.spice    the chopped stand-in with an unknown core output
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn + 0.3 mV) + 1 mV while ph is high and - 1 mV
* while it is low: an offset of 0.3 mV, a ripple of 2 mV peak to peak and a
* split of 2 mV between the two phases' strobes. ph runs at clk / 4 of
* 1.2 MHz from 0.6 us, high in the second half of each chop period, and
* sample strobes the middle of each half period. The core is a cell whose
* inner net unknown rises to vdd at 48 us, inside the offset bench's window.

.subckt standin_core vss
vunknown unknown vss pwl(0 0 48u 0 48.01u 1.2)
.ends standin_core

.subckt sabinamp_icarus vdd vss inp inn ref out iref pd clk chop sample
.param tchop = 3.333332u
xcore   vss standin_core
vph     ph     vss pulse(0 {vdd} {0.6u+tchop/2} 50n 50n {tchop/2-50n} {tchop})
vsample sample vss pulse(0 {vdd} {0.6u+tchop/4} 1n 1n 0.2u {tchop/2})
bout    target vss v = v(ref) + 20*(v(inp)-v(inn)+0.3m) + 2m*v(ph)/v(vdd) - 1m
rout    target out 1k
.ends sabinamp_icarus
