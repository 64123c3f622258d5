* chopclk_icarus.sp    clock logic, core in Icarus
* The core runs as its routed gate netlist in Icarus inside ngspice, and the
* always-on stage as transistors. Build the compiled core with make icarus
* first.

.include spice/sabinamp_chopcore_icarus.spice
.include spice/sabinamp_chopdrive.spice
.include spice/sabinamp_chopper.spice
.include spice/sabinamp_chopper_p.spice
.param vdd = 1.2

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16

xcore clk resetn phase strobe vddl vss sabinamp_chopcore_icarus

* The view raises its node unknown while phase or strobe is unknown.
eunknown unknown 0 xcore.unknown 0 1

.include benches/chopclk_sequence.inc
.end
