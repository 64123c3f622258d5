* chopclk.sp    clock logic, core as transistors
* The core runs as the kit's standard-cell transistors on vddl, behind the
* always-on stage's header and clamp.

.include spice/sabinamp_chopcore.spice
.include spice/sabinamp_chopdrive.spice
.include spice/sabinamp_chopper.spice
.include spice/sabinamp_chopper_p.spice
.param vdd = 1.2

* Tight tolerances and a 1 ns step limit. At the slow corner the core's
* flops stopped with a timestep too small at clk's falling edges under a 2 ns
* limit, with gear and with trapezoidal integration.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16

xcore clk resetn phase strobe vddl vss sabinamp_chopcore

* The transistor view has no unknown state.
vunknown unknown 0 0

.include benches/chopclk_sequence.inc
.end
