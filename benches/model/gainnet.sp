* ----------------------------------------------------------------------------
* gainnet.sp    gain network taps against its two ends
* ----------------------------------------------------------------------------

* the buffers' outputs at the input common mode
voutp outp 0 dc 0.4 ac 0
voutn outn 0 dc 0.4 ac 0
xnet  outp fbp fbn outn 0 sabinamp_gainnet

.control
alter voutp ac = 1
ac lin 1 10 10
let fbp_outp = real(v(fbp))
let fbn_outp = real(v(fbn))
print fbp_outp fbn_outp

alter voutp ac = 0
alter voutn ac = 1
ac lin 1 10 10
let fbp_outn = real(v(fbp))
let fbn_outn = real(v(fbn))
print fbp_outn fbn_outn
.endc
.end
