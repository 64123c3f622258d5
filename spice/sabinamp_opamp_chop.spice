* ----------------------------------------------------------------------------
* sabinamp_opamp_chop.spice    chopped two-stage Miller op-amp, PMOS input
* ----------------------------------------------------------------------------
* Operating points at tt, 27 C, 1.2 V, in A1 with ph low and vcas at
* 0.205 V from the bias tree. The pair, its cascodes and CH2 share one NWell
* on vdd. The body effect lifts the pair's sources by about 95 mV over a well
* on tail, which gives the cascodes the headroom that they lacked at fast.

.subckt sabinamp_opamp_chop inp inn out ibias vcas ph phb vdd vss

* bias diode and current sources
XMbias  ibias  ibias  vdd   vdd  sg13_lv_pmos w=2u   l=10u ng=1 ; 167 nA, unit of the mirrors
XMtail  tail   ibias  vdd   vdd  sg13_lv_pmos w=12u  l=10u ng=6 ; 6 units, 1.0 uA, half again the plain cell's for the white floor
XMload  out    ibias  vdd   vdd  sg13_lv_pmos w=16u  l=10u ng=8 ; 8 units, 1.34 uA, as in sabinamp_opamp

* input chopper and pair
xch1    inp    inn    gatep  gaten  ph phb vdd vss sabinamp_chopper w=0.15u l=0.13u
* The pair has the area of sabinamp_opamp's at W/L 4.4, not 10: the higher
* vsg lifts tail by 26 mV at tt (23 mV at ss, -20 C and 31 mV at ss and ff,
* 85 C), which the pair keeps as vsd above the cascodes' sources. At W/L 10
* it keeps only 5 UT of vsd at 85 C, where its mismatch lets the common mode
* through.
XMinp   drainp gatep  tail   vdd    sg13_lv_pmos w=20u  l=4.5u ng=4 ; 90 um2, vsg 419 mV, vsd 193 mV, gm/id 22.9, gm 11.5 uS
XMinn   drainn gaten  tail   vdd    sg13_lv_pmos w=20u  l=4.5u ng=4

* drain chopper and cascodes
* CH2 is a PMOS chopper: the pair's drains sit at 0.54 to 0.70 V, which an
* NMOS switch gated from 1.14 V no longer passes at slow. The cascodes run in
* weak inversion, where 4 UT of vsd saturates them. They are 2 um long: at
* 1 um their mismatch let the output's common-mode swing reach the inputs
* unequally, and the channel's CMRR fell to 62.5 dB in a sample at fast.
xch2    drainp drainn casp   casn   ph phb vdd vss sabinamp_chopper_p w=1u l=0.13u ; 12 mV less drop at fast than 1u/0.5u; an off switch sees only mV
XMcasp  first  vcas   casp   vdd    sg13_lv_pmos w=20u  l=2u  ng=2
XMcasn  mirror vcas   casn   vdd    sg13_lv_pmos w=20u  l=2u  ng=2

* mirror: fixed top devices, chopped triode stacks
* The composite of sabinamp_opamp at half again its width, so the stack's
* drop and the first-stage node stay where they were at 1.5 times the current.
XMdiot  mirror mirror dio1   vss  sg13_lv_nmos w=60u  l=2u  ng=6
XMoutt  first  mirror out1   vss  sg13_lv_nmos w=60u  l=2u  ng=6 ; vds 253 mV, 176 mV at ff 85 C
xch3    dio1   out1   stacka stackb ph phb vdd vss sabinamp_chopper w=0.3u l=0.13u
XMa1    stacka mirror a2     vss  sg13_lv_nmos w=9u   l=10u      ; 270 um2 a side for the mirror's offset
XMa2    a2     mirror a3     vss  sg13_lv_nmos w=9u   l=10u
XMa3    a3     mirror vss    vss  sg13_lv_nmos w=9u   l=10u
XMb1    stackb mirror b2     vss  sg13_lv_nmos w=9u   l=10u
XMb2    b2     mirror b3     vss  sg13_lv_nmos w=9u   l=10u
XMb3    b3     mirror vss    vss  sg13_lv_nmos w=9u   l=10u

* second stage, as in sabinamp_opamp
XMcs    out    first  vss   vss  sg13_lv_nmos w=1.7u l=8u

* compensation
XRz     first  zc     vss   rppd w=0.5u l=480u                  ; 250 kOhm, for the pole at the cascodes' sources
XCc     zc     out    cap_cmim w=51.6u l=51.6u                  ; 4.0 pF
.ends sabinamp_opamp_chop
