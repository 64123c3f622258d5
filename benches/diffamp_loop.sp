* ----------------------------------------------------------------------------
* diffamp_loop.sp    difference amplifier alone, loop gain by double injection
* ----------------------------------------------------------------------------

.include spice/sabinamp_diffamp.spice

.param vdiff = 0

* supply
vdd vdd 0 {vdd}

* buffer outputs, common mode 0.40 V
vsp sp 0 {0.40+vdiff/2}
vsn sn 0 {0.40-vdiff/2}

* A1 and A2 as sources
* Each side is R0 + (L1 || R1) + (L2 || R2), fitted at tt to the impedance
* that A1 presents at outp in the channel, with its op-amps at 167 nA. It is
* 1.6 kOhm at DC and rises through the buffer loop to 35 to 83 kOhm from
* 40 kHz to 1 MHz, where the fit holds to 6.2 % in magnitude and 1.1 degrees
* in phase. Above 1 MHz the fit reads up to 36 % low, and it is not fitted at
* slow or fast. In the channel the far output also moves against the near
* one (0.90 of it at DC, 0.66 at 170 kHz), which two separate networks
* cannot show, so this bench reads up to 1.2 degrees more margin than the
* channel's.
rsp0 sp  sp1 1.6k
lsp1 sp1 sp2 0.33
rsp1 sp1 sp2 34k
lsp2 sp2 inp 21m
rsp2 sp2 inp 60k
rsn0 sn  sn1 1.6k
lsn1 sn1 sn2 0.33
rsn1 sn1 sn2 34k
lsn2 sn2 inn 21m
rsn2 sn2 inn 60k

* ref through 100 Ohm
vref refs 0 0.45
rref refs ref 100

* bias from a cascoded NMOS mirror, 167 nA into the diode: the channel's bias
* tree copies its 200 nA reference at 0.84 into each op-amp
iref  vdd   ncas  167n
xcas0 ncas  ncas  nref 0 sg13_lv_nmos w=2u l=10u
xmir0 nref  nref  0    0 sg13_lv_nmos w=2u l=10u
xcas1 ibm   ncas  nmir 0 sg13_lv_nmos w=2u l=10u
xmir1 nmir  nref  0    0 sg13_lv_nmos w=2u l=10u
vibm  ibias ibm   0

xdut inp inn ref out fb ibias vdd 0 sabinamp_diffamp

* probe, series source and shunt source on the load side
vpr out fb dc 0 ac 0
ipr 0   fb dc 0 ac 0

* ADC sampling capacitor
cload out 0 2p

.nodeset v(out)=0.45

.control
let pm_deg = 1000
let settings_measured = 0
let out_balance_v = 0
let out_low_v = 0
let out_high_v = 0
let fu_balance_khz = 0
let fu_low_khz = 0
let fu_high_khz = 0

* balance, then the low and high ends of the output range
foreach setting balance low high
  strcmp is_low $setting low
  strcmp is_high $setting high
  alterparam vdiff = 0
  if $is_low = 0
    alterparam vdiff = -0.24
  end
  if $is_high = 0
    alterparam vdiff = 0.24
  end
  reset
  op
  * op vectors stay in their own plot, so keep them as text
  let vout = v(out)
  let ibias_na = 1e9*i(vibm)
  set vout = "$&vout"
  set ibias_na = "$&ibias_na"

  * voltage injection
  alter vpr ac = 1
  ac dec 20 10 100meg
  set vplot = $curplot
  alter vpr ac = 0

  * current injection
  alter ipr ac = 1
  ac dec 20 10 100meg
  alter ipr ac = 0

  * Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -{$vplot}.v(out)/{$vplot}.v(fb)
  let ti = -i(vpr)/(i(vpr)+1)
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)

  * a failed measure keeps its old value, so clear it first
  unlet fu phase_fu pm
  meas ac fu when loop_db=0 fall=1
  meas ac phase_fu find loop_deg at=fu
  let pm = 180+phase_fu
  * fold into -180..180, since cph may start a turn away
  let pm = pm - 360*floor((pm+180)/360)
  echo "$setting: out $vout V, bias $ibias_na nA, unity at $&fu Hz, margin $&pm deg"

  * figures of this setting
  let out_{$setting}_v = $vout
  let fu_{$setting}_khz = fu/1000
  if pm < pm_deg
    let pm_deg = pm
  end
  * This line fails when pm is missing, so a setting without a crossing
  * is not counted and no figure is printed.
  let settings_measured = settings_measured + 1 + 0*pm
end

if settings_measured = 3
  print out_balance_v out_low_v out_high_v
  print fu_balance_khz fu_low_khz fu_high_khz
  print pm_deg
else
  echo "error: the loop crossed 0 dB at only $&settings_measured of 3 settings"
end
.endc
.end
