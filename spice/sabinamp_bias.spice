* ----------------------------------------------------------------------------
* sabinamp_bias.spice    power-down bias mirror tree
* ----------------------------------------------------------------------------
* Operating points at tt, 27 C, 1.2 V. Each ib line copies iref at 0.84,
* which holds the channel near 8.1 uW. vcas is the chopped buffers'
* cascode gate line.

.subckt sabinamp_bias iref pd ref ib_a1 ib_a2 ib_a3 vcas vdd vss

* power-down inverter
XMinv_p   enable pd vdd vdd sg13_lv_pmos w=2u    l=0.5u ; stiff for the solver, which lost enable at slow when weaker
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
* vcas is a tap of ref, 5 of 11 equal rhigh units, 0.205 to 0.207 V. At ff
* and 85 C the buffers keep their pairs and cascodes saturated only for vcas
* from about 0.19 to 0.24 V, whatever the passives do, and a ratio of like
* resistors holds it there at every corner. The switch sits at the foot,
* since a switch at ref left the solver no operating point at slow with ph
* high. In power-down it opens, and vcas rests at ref with no current.
XRt1      ref   t1     vss rhigh w=0.5u l=150u b=0              ; 6 units, ref to vcas, 84 nA at tt
XRt2      t1    t2     vss rhigh w=0.5u l=150u b=0
XRt3      t2    t3     vss rhigh w=0.5u l=150u b=0
XRt4      t3    t4     vss rhigh w=0.5u l=150u b=0
XRt5      t4    t5     vss rhigh w=0.5u l=150u b=0
XRt6      t5    vcas   vss rhigh w=0.5u l=150u b=0
XRb1      vcas  b1     vss rhigh w=0.5u l=150u b=0              ; 5 units, vcas to the switch
XRb2      b1    b2     vss rhigh w=0.5u l=150u b=0
XRb3      b2    b3     vss rhigh w=0.5u l=150u b=0
XRb4      b3    b4     vss rhigh w=0.5u l=150u b=0
XRb5      b4    foot   vss rhigh w=0.5u l=150u b=0
XMvcas    foot  enable vss   vss sg13_lv_nmos w=0.5u l=4u       ; 24 kOhm on, long for its leakage in power-down

* bias line pull-ups
XMpull_a1 ib_a1 enable vdd vdd sg13_lv_pmos w=0.3u l=2u ; off in operation (0.4 pA), turns the op-amp PMOS off in power-down
XMpull_a2 ib_a2 enable vdd vdd sg13_lv_pmos w=0.3u l=2u
XMpull_a3 ib_a3 enable vdd vdd sg13_lv_pmos w=0.3u l=2u

.ends sabinamp_bias
