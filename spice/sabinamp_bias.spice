* ----------------------------------------------------------------------------
* sabinamp_bias.spice    power-down bias mirror tree
* ----------------------------------------------------------------------------
* Operating points at tt, 27 C, 1.2 V. Each ib line copies iref at 0.84,
* which holds the channel near 8.1 uW. vcas is the chopped buffers'
* cascode gate line.

.subckt sabinamp_bias iref pd ib_a1 ib_a2 ib_a3 vcas vdd vss

* power-down inverter
XMinv_p   enable pd vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak and long, it drives only gates
XMinv_n   enable pd vss vss sg13_lv_nmos w=0.15u l=1u  ; drives only gates, leaks 0.05 nA with pd low

* reference leg
XMswitch  iref         pd           cascode_gate vdd sg13_lv_pmos w=1u   l=0.5u ; vds 5 mV at 200 nA, iref pin at 663 mV
XMshift   cascode_gate cascode_gate mirror_gate  vss sg13_lv_nmos w=0.5u l=4u  ; W/L 1/8 lifts the cascode gates 336 mV
XMref_1   mirror_gate  mirror_gate  ref_s1       vss sg13_lv_nmos w=2u   l=10u ; composite of three, 60 um2 for 1:1 matching
XMref_2   ref_s1       mirror_gate  ref_s2       vss sg13_lv_nmos w=2u   l=10u ; lower two in triode, stack vgs 322 mV
XMref_3   ref_s2       mirror_gate  vss          vss sg13_lv_nmos w=2u   l=10u
XMclamp   mirror_gate  pd           enable       vss sg13_lv_nmos w=0.3u l=0.5u ; holds the mirror gates at vss in power-down

* output legs
XMa1_c    ib_a1 cascode_gate a1_c  vss sg13_lv_nmos w=0.5u l=4u  ; vds 400 mV against vdsat 136 mV at tt
XMa1_1    a1_c  mirror_gate a1_s1 vss sg13_lv_nmos w=1.7u l=10u ; the reference's composite at 1.7u of 2u, 167 nA
XMa1_2    a1_s1 mirror_gate a1_s2 vss sg13_lv_nmos w=1.7u l=10u
XMa1_3    a1_s2 mirror_gate vss   vss sg13_lv_nmos w=1.7u l=10u

XMa2_c    ib_a2 cascode_gate a2_c  vss sg13_lv_nmos w=0.5u l=4u
XMa2_1    a2_c  mirror_gate a2_s1 vss sg13_lv_nmos w=1.7u l=10u
XMa2_2    a2_s1 mirror_gate a2_s2 vss sg13_lv_nmos w=1.7u l=10u
XMa2_3    a2_s2 mirror_gate vss   vss sg13_lv_nmos w=1.7u l=10u

XMa3_c    ib_a3 cascode_gate a3_c  vss sg13_lv_nmos w=0.5u l=4u
XMa3_1    a3_c  mirror_gate a3_s1 vss sg13_lv_nmos w=1.7u l=10u
XMa3_2    a3_s1 mirror_gate a3_s2 vss sg13_lv_nmos w=1.7u l=10u
XMa3_3    a3_s2 mirror_gate vss   vss sg13_lv_nmos w=1.7u l=10u

* cascode gate line
* vcas is a copy of iref through a poly resistor, so it is referred to vss.
* With the pair and cascodes on a vdd well, the chopped buffers keep every
* pair and cascode saturated at both full-scale ends for vcas from 0.165 to
* 0.225 V at fast, and over a wider window at tt and slow. rppd reads 9 %
* high at slow and 9 % low at fast, but the copy moves the other way (165 nA
* at slow, 229 nA at fast), so vcas is 0.195 V at tt, 0.176 V at slow and
* 0.204 V at fast.
XMv_c     pbias cascode_gate v_c   vss sg13_lv_nmos w=0.5u l=4u  ; as the output legs' cascodes
XMv_1     v_c   mirror_gate  v_s1  vss sg13_lv_nmos w=0.5u l=10u ; the reference's composite at 0.5u of 2u, 50 nA
XMv_2     v_s1  mirror_gate  v_s2  vss sg13_lv_nmos w=0.5u l=10u
XMv_3     v_s2  mirror_gate  vss   vss sg13_lv_nmos w=0.5u l=10u
XMv_dio   pbias pbias        vdd   vdd sg13_lv_pmos w=1u   l=10u ; one unit, 50 nA
XMv_out   vcas  pbias        vdd   vdd sg13_lv_pmos w=4u   l=10u ng=4 ; four units, 200 nA, so the resistor stays near 1 MOhm
XRv       vcas  vss          vss   rppd w=0.5u l=1925u           ; 1.0 MOhm; ties vcas to vss in power-down

* bias line pull-ups
XMpull_a1 ib_a1 enable vdd vdd sg13_lv_pmos w=0.3u l=2u ; off in operation (0.4 pA), turns the op-amp PMOS off in power-down
XMpull_a2 ib_a2 enable vdd vdd sg13_lv_pmos w=0.3u l=2u
XMpull_a3 ib_a3 enable vdd vdd sg13_lv_pmos w=0.3u l=2u
XMpull_v  pbias enable vdd vdd sg13_lv_pmos w=0.3u l=2u ; holds the vcas mirror off in power-down

.ends sabinamp_bias
