* ----------------------------------------------------------------------------
* sabinamp_opamp.spice    two-stage Miller op-amp, PMOS input
* ----------------------------------------------------------------------------
* Operating points at tt, 27 C, 1.2 V, balanced bridge, in A1.

.subckt sabinamp_opamp inp inn out ibias vdd vss

* bias diode and current sources
XMbias  ibias  ibias  vdd   vdd  sg13_lv_pmos w=2u   l=10u ng=1 ; 167 nA, vsg 466 mV, unit of the mirrors
XMtail  tail   ibias  vdd   vdd  sg13_lv_pmos w=8u   l=10u ng=4 ; 4 units, 670 nA, vsd 492 mV against vdsat 159 mV
XMload  out    ibias  vdd   vdd  sg13_lv_pmos w=16u  l=10u ng=8 ; 8 units, 1.34 uA, ro 64 MOhm

* input pair
* Four fingers a side, because the layout draws each side as two halves in
* ABBA order about one centroid, and three fingers cannot share one.
XMinp   first  inp    tail  tail sg13_lv_pmos w=30u  l=3u  ng=4 ; 90 um2 for offset and flicker, gm/id 28.1, gm 9.4 uS
XMinn   mirror inn    tail  tail sg13_lv_pmos w=30u  l=3u  ng=4 ; body on tail to keep vsg at 308 mV

* mirror load
* Each side is one composite device: the wide top transistor in weak
* inversion cascodes the three long ones below, which set the current and
* the matching (135 um2) and run in triode. A plain L = 10 um NMOS gives
* only 5 MOhm here, which held the first stage to 44 dB. The lower
* three are 6 um wide so that their drop leaves XMoutt saturated at ff.
XMdiot  mirror mirror dio1  vss  sg13_lv_nmos w=40u  l=2u  ng=4 ; vgs 121 mV, gm/id 31.5
XMdio1  dio1   mirror dio2  vss  sg13_lv_nmos w=6u   l=10u      ; stack drop 146 mV, 169 mV at ff 85 C
XMdio2  dio2   mirror dio3  vss  sg13_lv_nmos w=6u   l=10u
XMdio3  dio3   mirror vss   vss  sg13_lv_nmos w=6u   l=10u
XMoutt  first  mirror out1  vss  sg13_lv_nmos w=40u  l=2u  ng=4 ; vds 245 mV against vdsat 108 mV, 33 mV spare at ff 85 C
XMout1  out1   mirror out2  vss  sg13_lv_nmos w=6u   l=10u
XMout2  out2   mirror out3  vss  sg13_lv_nmos w=6u   l=10u
XMout3  out3   mirror vss   vss  sg13_lv_nmos w=6u   l=10u

* second stage
* Sized for 1.34 uA at a vgs 127 mV above the mirror diode's, so the
* first-stage output (394 mV at tt, 352 mV at ff 85 C) keeps XMoutt
* saturated at every corner. The channel's systematic offset is 21 uV,
* input-referred.
XMcs    out    first  vss   vss  sg13_lv_nmos w=1.7u l=8u       ; gm 12.9 uS, ro 3.7 MOhm, cgg 100 fF

* compensation
XRz     first  zc     vss   rppd w=0.5u l=360u                  ; 187 kOhm, zero near 300 kHz for A3's 2 pF and quad
XCc     zc     out    cap_cmim w=51.6u l=51.6u                  ; 4.0 pF, GBW 375 kHz
.ends sabinamp_opamp
