* ----------------------------------------------------------------------------
* standin_diffamp_open.spice    stand-in difference amplifier that ignores fb
* ----------------------------------------------------------------------------

.subckt sabinamp_diffamp inp inn ref out fb ibias vdd vss

bout  target vss v = v(ref) + v(inp) - v(inn)
rout  target out 230k
rfb   fb     vss 1meg
rbias vdd ibias 1meg

.ends sabinamp_diffamp
