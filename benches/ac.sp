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

* A3 is extracted, and extraction renumbers its devices, so each vds comes
* from A3's nets and each vdsat from A1's twin, which carries the same
* current at nearly the same terminal voltages.
let vds_a3 = vector(6)
let vds_a3[0] = v(vdd)-v(xdut.xdiff.xa3_tail)
let vds_a3[1] = v(vdd)-v(out)
let vds_a3[2] = v(xdut.xdiff.xa3_tail)-v(xdut.xdiff.xa3_first)
let vds_a3[3] = v(xdut.xdiff.xa3_tail)-v(xdut.xdiff.xa3_mirror)
let vds_a3[4] = v(xdut.xdiff.xa3_first)-v(xdut.xdiff.xa3_out1)
let vds_a3[5] = v(out)
let vdsat_a1 = vector(6)
let vdsat_a1[0] = @n.xdut.xa1.xmtail.nsg13_lv_pmos[vdss]
let vdsat_a1[1] = @n.xdut.xa1.xmload.nsg13_lv_pmos[vdss]
let vdsat_a1[2] = @n.xdut.xa1.xminp.nsg13_lv_pmos[vdss]
let vdsat_a1[3] = @n.xdut.xa1.xminn.nsg13_lv_pmos[vdss]
let vdsat_a1[4] = @n.xdut.xa1.xmoutt.nsg13_lv_nmos[vdss]
let vdsat_a1[5] = @n.xdut.xa1.xmcs.nsg13_lv_nmos[vdss]
let sat_a3_mv = 1000*vecmin(vds_a3-vdsat_a1)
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
