* ----------------------------------------------------------------------------
* standin_monitor.spice    stand-in channel whose out drops without iref
* ----------------------------------------------------------------------------
* The pin sinks iref into 3.3 MOhm and 1 pF (0.66 V at 200 nA). With pd low
* and the pin below 0.3 V, out falls to 0.1 V through 10 MOhm into the
* bench's 2 pF (tau 20 us), and otherwise rests at ref.

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample
vph     ph     vss   0 ; the clock logic's phase line, at rest
rsample sample vss   1meg ; the strobe, at rest
riref   iref   vss 3.3meg
ciref   iref   vss 1p
btarget target vss v = v(pd) < 0.6 && v(iref) < 0.3 ? 0.1 : v(ref)
rlag    target out 10meg
.ends sabinamp
