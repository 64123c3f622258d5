* ----------------------------------------------------------------------------
* sabinamp_chopper_p.spice    four-switch PMOS chopper, pass or swap
* ----------------------------------------------------------------------------
* ph low passes a to ya and b to yb, ph high swaps them, in step with
* sabinamp_chopper on the same ph and phb. For nodes too high for an NMOS
* switch: CH2 at the chopped buffer's pair drains, 0.65 to 0.75 V, where an
* NMOS gated from 1.14 V at slow no longer conducts. The bodies sit on vdd,
* the well of the pair that the switches serve.

.subckt sabinamp_chopper_p a b ya yb ph phb vdd vss w=1u l=0.13u

* pass
XMpass_a  a  ph   ya  vdd  sg13_lv_pmos w={w} l={l}
XMpass_b  b  ph   yb  vdd  sg13_lv_pmos w={w} l={l}

* swap
XMswap_a  a  phb  yb  vdd  sg13_lv_pmos w={w} l={l}
XMswap_b  b  phb  ya  vdd  sg13_lv_pmos w={w} l={l}

.ends sabinamp_chopper_p
