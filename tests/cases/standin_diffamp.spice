* ----------------------------------------------------------------------------
* standin_diffamp.spice    stand-in difference amplifier with a two-pole loop
* ----------------------------------------------------------------------------
* The loop gain is 1e4 / ((1 + s/w1)(1 + s/w2)) with f1 = 19.9 Hz. The second
* pole is rout against the bench's 2 pF, and rout changes with out by slope
* over the 0.24 V half range, so each output setting has its own margin.

.subckt sabinamp_diffamp inp inn ref out fb ibias vdd vss slope=0.5

* first stage, 10 mS into 1 MOhm
btarget target vss v = v(ref) + v(inp) - v(inn)
gfirst  vss    first  target fb 10m
rfirst  first  vss    1meg
cfirst  first  vss    8n

* second pole
esecond second vss first vss 1
bout    second out i = (v(second)-v(out))/(230k*(1+slope*(v(out)-0.45)/0.24))

* loads on fb and the bias pin
rfb   fb   vss   1g
rbias vdd  ibias 1meg

.ends sabinamp_diffamp
