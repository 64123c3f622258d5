* ----------------------------------------------------------------------------
* sabinamp_chopper.spice    four-switch chopper, pass or swap
* ----------------------------------------------------------------------------
* phb high passes a to ya and b to yb, ph high swaps them. The switches are
* NMOS, so vdd is not used. Each place of use sets w and l: minimum size at
* the pair's gates, where the charge injection mismatch must stay near
* 0.1 fC, 1u/0.5u at the pair's drains, where a minimum switch reads
* 300 kOhm to 1.7 MOhm at 0.55 V in the slow corner.

.subckt sabinamp_chopper a b ya yb ph phb vdd vss w=0.15u l=0.13u

* pass
XMpass_a  a  phb  ya  vss  sg13_lv_nmos w={w} l={l}
XMpass_b  b  phb  yb  vss  sg13_lv_nmos w={w} l={l}

* swap
XMswap_a  a  ph   yb  vss  sg13_lv_nmos w={w} l={l}
XMswap_b  b  ph   ya  vss  sg13_lv_nmos w={w} l={l}

.ends sabinamp_chopper
