* a device parameter that no default or instance binds
.subckt dut a b g vss w=0.15u
XMsw a g b vss sg13_lv_nmos w={w} l={length}
.ends dut
