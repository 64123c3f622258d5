* ----------------------------------------------------------------------------
* sabinamp_chopcore_icarus.spice    clock core gate netlist in Icarus
* ----------------------------------------------------------------------------
* Include this file from the bench deck and keep it out of [library] cells.
* signoff replaces $ROOT only in the deck and in the files that the deck
* includes, and links the compiled file into the run folder, since ngspice
* lowers the case of a sim_args path. By hand, replace $ROOT with the path of
* the checkout.

.subckt sabinamp_chopcore_icarus clk resetn phase strobe vddl vss

* Input bridges
* One threshold at half of vdd. A window between two levels hands the flops
* an unknown clock while clk crosses it.
ainputs  [%vd(clk vss) %vd(resetn vss)] [clk_d resetn_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* Gate netlist
acore    [clk_d resetn_d] [phase_d strobe_d unknown_d] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/icarus/sabinamp_chopcore.vvp"]

* Output bridges
* unknown is vdd while phase or strobe is x or z, which read as mid-rail and
* 0 V here, so a bench must fail while v(xcore.unknown) is high.
aoutputs [phase_d strobe_d unknown_d] [%vd(phase vss) %vd(strobe vss) %vd(unknown vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

* vddl draws nothing in this view. The resistor keeps it defined when it is open.
rvddl    vddl vss 1e12

.ends
