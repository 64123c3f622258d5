* parametrised switch cell, one instance too short for the models
.subckt dut a b g vss w=0.15u l=0.13u
XMsw a g b vss sg13_lv_nmos w={w} l={l}
.ends dut
.subckt sabinamp a b g vss
xok  a b g vss dut w=1u l=0.5u
xbad a b g vss dut w=1u l=0.05u
.ends sabinamp
