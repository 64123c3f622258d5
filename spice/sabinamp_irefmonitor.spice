* ----------------------------------------------------------------------------
* sabinamp_irefmonitor.spice    open-iref detector that pulls out low
* ----------------------------------------------------------------------------
* Operating points at 1.2 V, 27 C and tt unless a corner is named. While iref
* flows, the sense stack holds flag at vss. Below 0.34 V on the pin (2 nA of
* iref) flag rises, and XMdrain holds out below the output span.

.subckt sabinamp_irefmonitor iref pd out vdd vss

* pull-up, weakened by the pin
XMswitch   top    pd     vdd    vdd sg13_lv_pmos w=0.15u l=1u  ; opens the pull-up in power-down, whatever the pin does
XMstarve   top    top    starve vss sg13_lv_nmos w=0.15u l=10u ; NMOS diode, since a PMOS one leaves no operating point in power-down at slow
XMpullup_1 middle iref   starve vdd sg13_lv_pmos w=0.15u l=10u ; long pair, 0.34 nA with the pin at 663 mV, 17 nA at fast
XMpullup_2 flag   iref   middle vdd sg13_lv_pmos w=0.15u l=10u

* sense
XMsense_1  flag   iref   stack  vss sg13_lv_nmos w=0.15u l=0.13u ; shortest for the highest threshold, trip 0.34 V
XMsense_2  stack  iref   vss    vss sg13_lv_nmos w=0.15u l=0.13u ; stacked to lift the trip above the open pin at slow

* power-down and output
XMreset    flag   pd     vss    vss sg13_lv_nmos w=0.15u l=0.13u ; holds flag low in power-down
XMdrain    out    flag   vss    vss sg13_lv_nmos w=0.15u l=0.13u ; 44 uA once flagged, off leakage 0.3 nA at fast, least of any length

.ends sabinamp_irefmonitor
