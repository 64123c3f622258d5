* ----------------------------------------------------------------------------
* quad.sp    quad taps against its four ends, A3 off
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}

* ibias at vdd turns A3 off, as in power-down, so each end is driven alone
vbias ibias vdd 0
vinp  inp   0 dc 0.4  ac 0
vinn  inn   0 dc 0.4  ac 0
vref  ref   0 dc 0.45 ac 0
vfb   fb    0 dc 0.45 ac 0
cload out   0 2p
xdiff inp inn ref out fb ibias vdd 0 sabinamp_diffamp

.control
alter vinp ac = 1
ac lin 1 10 10
let pmid_pin = real(v(xdiff.pmid))
print pmid_pin

alter vinp ac = 0
alter vref ac = 1
ac lin 1 10 10
let pmid_ref = real(v(xdiff.pmid))
print pmid_ref

alter vref ac = 0
alter vinn ac = 1
ac lin 1 10 10
let nmid_nin = real(v(xdiff.nmid))
print nmid_nin

alter vinn ac = 0
alter vfb ac = 1
ac lin 1 10 10
let nmid_fb = real(v(xdiff.nmid))
print nmid_fb
.endc
.end
