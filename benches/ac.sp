* ----------------------------------------------------------------------------
* ac.sp    channel gain and bandwidth into 2 pF
* ----------------------------------------------------------------------------

.include spice/sabinamp.spice
.include spice/sabinamp_diffamp.spice
.include benches/fixture.inc

rntc bh bp {rntc}
vpd  pds 0 0
rpd  pds pd 10k
xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp

* A looser pivot threshold keeps the solver from reordering at every point,
* which the core's flops in reset, with nodes held only by leakage, caused.
* With it alone one mismatch sample at slow found no operating point, and a
* 1 TOhm shunt on every node brings it back.
.option pivrel=1e-2 rshunt=1e12

* A3's saturation replicas
* Extraction renumbers A3's devices, so each one that must stay saturated
* has a replica of its size, without mismatch, on copies of A3's nets. The
* copies load nothing, and the replicas sit after the channel so that the
* channel's mismatch draws stay as they were.
erep_vdd    rep_vdd    0 vdd                  0 1
erep_ibias  rep_ibias  0 xdut.ib_a3           0 1
erep_tail   rep_tail   0 xdut.xdiff.xa3_tail  0 1
erep_pmid   rep_pmid   0 xdut.xdiff.pmid      0 1
erep_nmid   rep_nmid   0 xdut.xdiff.nmid      0 1
erep_first  rep_first  0 xdut.xdiff.xa3_first 0 1
erep_mirror rep_mirror 0 xdut.xdiff.xa3_mirror 0 1
erep_out1   rep_out1   0 xdut.xdiff.xa3_out1  0 1
erep_out    rep_out    0 out                  0 1
xrep_tail rep_tail   rep_ibias  rep_vdd  rep_vdd  sg13_lv_pmos w=8u   l=10u ng=4 mm_ok=0
xrep_load rep_out    rep_ibias  rep_vdd  rep_vdd  sg13_lv_pmos w=16u  l=10u ng=8 mm_ok=0
xrep_inp  rep_first  rep_pmid   rep_tail rep_tail sg13_lv_pmos w=30u  l=3u  ng=4 mm_ok=0
xrep_inn  rep_mirror rep_nmid   rep_tail rep_tail sg13_lv_pmos w=30u  l=3u  ng=4 mm_ok=0
xrep_outt rep_first  rep_mirror rep_out1 0        sg13_lv_nmos w=40u  l=2u  ng=4 mm_ok=0
xrep_cs   rep_out    rep_first  0        0        sg13_lv_nmos w=1.7u l=8u       mm_ok=0

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
let v1st_a1 = v(xdut.xa1.first)
let v1st_a2 = v(xdut.xa2.first)
let v1st_a3 = v(xdut.xdiff.xa3_first)
print bridge_mv v1st_a1 v1st_a2 v1st_a3
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v
let v1st_min_v = min(v1st_a1, min(v1st_a2, v1st_a3))
print v1st_min_v

* saturation: vds less vdsat of each device that must be saturated,
* leaving out the triode devices under each composite mirror device
let sat_margin_mv = 1e6
foreach amp xa1 xa2
  foreach dev xmtail xmload xminp xminn xmcasp xmcasn
    let margin = @n.xdut.{$amp}.{$dev}.nsg13_lv_pmos[vds]-@n.xdut.{$amp}.{$dev}.nsg13_lv_pmos[vdss]
    let sat_margin_mv = min(sat_margin_mv, 1000*margin)
  end
  foreach dev xmoutt xmcs
    let margin = @n.xdut.{$amp}.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.{$amp}.{$dev}.nsg13_lv_nmos[vdss]
    let sat_margin_mv = min(sat_margin_mv, 1000*margin)
  end
end
foreach dev xma1_c xma2_c xma3_c xma1_1 xma2_1 xma3_1
  let margin = @n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]-@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss]
  let sat_margin_mv = min(sat_margin_mv, 1000*margin)
end

* A3's margins from its replicas
let sat_a3_mv = 1e6
foreach dev xrep_tail xrep_load xrep_inp xrep_inn
  let margin = @n.{$dev}.nsg13_lv_pmos[vds]-@n.{$dev}.nsg13_lv_pmos[vdss]
  let sat_a3_mv = min(sat_a3_mv, 1000*margin)
end
foreach dev xrep_outt xrep_cs
  let margin = @n.{$dev}.nsg13_lv_nmos[vds]-@n.{$dev}.nsg13_lv_nmos[vdss]
  let sat_a3_mv = min(sat_a3_mv, 1000*margin)
end
print sat_a3_mv
let sat_margin_mv = min(sat_margin_mv, sat_a3_mv)
print sat_margin_mv

alter vsig ac = 1
ac dec 20 1 10meg

* differential gain and its -3 dB point
let gain = v(out)/(v(inp)-v(inn))
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
let g3 = gain_db - 3
meas ac f3db when gain_mag=g3 fall=1
let bw_khz = f3db/1000
print gain_db bw_khz

* each op-amp's open-loop gain in place
let aol1 = db(v(xdut.outp)/(v(inp)-v(xdut.fbp)))
let aol2 = db(v(xdut.outn)/(v(inn)-v(xdut.fbn)))
let aol3 = db(v(out)/(v(xdut.xdiff.pmid)-v(xdut.xdiff.nmid)))
meas ac aol_a1_db find aol1 at=10
meas ac aol_a2_db find aol2 at=10
meas ac aol_a3_db find aol3 at=10
let aol_buffer_db = min(aol_a1_db, aol_a2_db)
print aol_buffer_db

* each op-amp's unity-gain frequency
meas ac f0_a1 when aol1=0 fall=1
meas ac f0_a2 when aol2=0 fall=1
meas ac f0_a3 when aol3=0 fall=1
let gbw_min_khz = min(f0_a1, min(f0_a2, f0_a3))/1000
print gbw_min_khz
.endc
.end
