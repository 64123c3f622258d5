* ----------------------------------------------------------------------------
* sabinamp_chopdrive.spice    always-on stage of the chopper clock
* ----------------------------------------------------------------------------
* Sizes follow from the leakage at ff and 85 C with pd high. The kit's halo
* implants reverse the usual trend: an off NMOS leaks least at the minimum
* length (1.8 nA/um at 0.13u, 12.8 nA/um at 0.5u) and an off PMOS least when
* long (4.1 nA/um at 0.13u, 0.33 nA/um at 0.5u). Every device that is off in
* power-down is therefore a short NMOS or a long PMOS, the drivers included.
* The capacitor needs cornerCAP.lib beside cornerMOSlv.lib.

.subckt sabinamp_chopdrive pd chop phase strobe resetn ph phb sample vddl vdd vss

* ----------------------------------------------------------------------------
* run = chop and not pd
* ----------------------------------------------------------------------------
XMchop_p     chop_n     chop       vdd        vdd  sg13_lv_pmos w=0.15u l=0.5u  ; off with chop high, long for leakage
XMchop_n     chop_n     chop       vss        vss  sg13_lv_nmos w=0.15u l=0.13u ; off with chop low, short for leakage
XMrun_p1     run_mid    pd         vdd        vdd  sg13_lv_pmos w=0.3u  l=0.5u  ; off in power-down, long for leakage
XMrun_p2     run        chop_n     run_mid    vdd  sg13_lv_pmos w=0.3u  l=0.5u
XMrun_n1     run        pd         vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMrun_n2     run        chop_n     vss        vss  sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* vddl header and clamp
* ----------------------------------------------------------------------------
* The header is two long PMOS in series, so in power-down the lower one sees
* a lowered source and a reverse vgs. The clamp holds vddl at vss while pd is
* high, so no core node floats and the sensor never sees vddl halfway up.
XMheader_1   header     pd         vdd        vdd  sg13_lv_pmos w=48u   l=0.5u ng=6 ; 5.6 nA at fast, wide for the core's clock edges
XMheader_2   vddl       pd         header     vdd  sg13_lv_pmos w=48u   l=0.5u ng=6
XMclamp      vddl       pd         vss        vss  sg13_lv_nmos w=0.5u  l=0.13u ; holds vddl within 1 mV of vss
XCdecouple   vddl       vss                        cap_cmim w=20u   l=20u       ; 0.6 pF, droop at fast 0.12 V instead of 0.18 V

* ----------------------------------------------------------------------------
* vddl sensor and core reset
* ----------------------------------------------------------------------------
* ready_n = not (run and vddl), with the trip on vddl raised by a strong PMOS
* against a weak long NMOS. run enables the sensor, so in power-down it is a
* stack of two off NMOS. The weak pull-up on resetn holds the core's release
* back until vddl is within about 30 mV of vdd.
XMsense_p    ready_n    vddl       vdd        vdd  sg13_lv_pmos w=1u    l=0.13u ; strong, raises the trip
XMenable_p   ready_n    run        vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u
XMsense_n    ready_n    vddl       sense      vss  sg13_lv_nmos w=0.15u l=2u    ; weak, raises the trip
XMenable_n   sense      run        vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMreset_p    resetn     ready_n    vdd        vdd  sg13_lv_pmos w=0.15u l=1u    ; slow release, off in power-down
XMreset_n    resetn     ready_n    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u ; fast assertion

* ----------------------------------------------------------------------------
* ph and phb
* ----------------------------------------------------------------------------
* ph, phb and sample are gated by resetn, which is low whenever run is low.
* This also hides any glitch of phase while vddl rises.
XMgate_p1    phase_n    phase      vdd        vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMgate_p2    phase_n    resetn     vdd        vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMgate_n1    phase_n    phase      gate_mid   vss  sg13_lv_nmos w=0.5u  l=0.13u
XMgate_n2    gate_mid   resetn     vss        vss  sg13_lv_nmos w=0.5u  l=0.13u

* matched paths
* The transmission gate copies the inverter's devices, so both drivers see
* the same delay and load.
XMpass_n     drive_ph   vdd        phase_n    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMpass_p     drive_ph   vss        phase_n    vdd  sg13_lv_pmos w=0.6u  l=0.5u
XMsplit_p    drive_phb  phase_n    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.5u  ; off in power-down, long for leakage
XMsplit_n    drive_phb  phase_n    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u

* drivers
XMph_p       ph         drive_ph   vdd        vdd  sg13_lv_pmos w=2u    l=0.5u  ; off in power-down, 0.3 ns edge into 12 gates at slow
XMph_n       ph         drive_ph   vss        vss  sg13_lv_nmos w=0.3u  l=0.13u ; about as fast as the PMOS
XMphb_p      phb        drive_phb  vdd        vdd  sg13_lv_pmos w=2u    l=0.5u
XMphb_n      phb        drive_phb  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u ; off in power-down, short for leakage

* ----------------------------------------------------------------------------
* sample
* ----------------------------------------------------------------------------
XMstrobe_p1  strobe_n   strobe     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMstrobe_p2  strobe_n   resetn     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMstrobe_n1  strobe_n   strobe     strobe_mid vss  sg13_lv_nmos w=0.3u  l=0.13u
XMstrobe_n2  strobe_mid resetn     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsample_p   sample     strobe_n   vdd        vdd  sg13_lv_pmos w=0.6u  l=0.5u  ; off in power-down, long for leakage
XMsample_n   sample     strobe_n   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

.ends sabinamp_chopdrive
