* ----------------------------------------------------------------------------
* sabinamp_opamp.spice    two-stage Miller op-amp, PMOS input
* ----------------------------------------------------------------------------
* Operating points at tt, 27 C, 1.2 V, balanced bridge, in A1.

.subckt sabinamp_opamp inp inn out ibias vdd vss

* bias diode and current sources
XMbias  ibias  ibias  vdd   vdd  sg13_lv_pmos w=2u   l=10u ng=1 ; 200 nA, vsg 481 mV, unit of the mirrors
XMtail  tail   ibias  vdd   vdd  sg13_lv_pmos w=8u   l=10u ng=4 ; 4 units, 800 nA, vsd 485 mV against vdsat 167 mV
XMload  out    ibias  vdd   vdd  sg13_lv_pmos w=16u  l=10u ng=8 ; 8 units, 1.6 uA, ro 55 MOhm

* input pair
XMinp   first  inp    tail  tail sg13_lv_pmos w=30u  l=3u  ng=3 ; 90 um2 for offset and flicker, gm/id 27.5, gm 11.0 uS
XMinn   mirror inn    tail  tail sg13_lv_pmos w=30u  l=3u  ng=3 ; body on tail to keep vsg at 315 mV

* mirror load
* Each side is one composite device: the wide top transistor in weak
* inversion cascodes the three long ones below, which set the current and
* the matching (135 um2) and run in triode. A plain L = 10 um NMOS gives
* only 5 MOhm here, which held the first stage to 44 dB. The lower
* three are 6 um wide so that their drop leaves XMoutt saturated at ff.
XMdiot  mirror mirror dio1  vss  sg13_lv_nmos w=40u  l=2u  ng=4 ; vgs 130 mV, gm/id 31.5
XMdio1  dio1   mirror dio2  vss  sg13_lv_nmos w=6u   l=10u      ; stack drop 151 mV, 202 mV at ff 85 C
XMdio2  dio2   mirror dio3  vss  sg13_lv_nmos w=6u   l=10u
XMdio3  dio3   mirror vss   vss  sg13_lv_nmos w=6u   l=10u
XMoutt  first  mirror out1  vss  sg13_lv_nmos w=40u  l=2u  ng=4 ; vds 240 mV against vdsat 108 mV, 27 mV spare at ff 85 C
XMout1  out1   mirror out2  vss  sg13_lv_nmos w=6u   l=10u
XMout2  out2   mirror out3  vss  sg13_lv_nmos w=6u   l=10u
XMout3  out3   mirror vss   vss  sg13_lv_nmos w=6u   l=10u

* second stage
* Sized for 1.6 uA at a vgs 90 mV above the mirror's, so the first-stage
* output (394 mV at tt, 351 mV at ff 85 C) keeps XMoutt saturated at every
* corner. The systematic offset this leaves is 0.2 mV.
XMcs    out    first  vss   vss  sg13_lv_nmos w=2u   l=8u       ; gm 15.3 uS, ro 3.1 MOhm, cgg 117 fF

* compensation
XRz     first  zc     vss   rppd w=0.5u l=360u                  ; 187 kOhm, zero near 300 kHz for A3's 2 pF and quad
XCc     zc     out    cap_cmim w=51.6u l=51.6u                  ; 4.0 pF, GBW 440 kHz
.ends sabinamp_opamp
