* ----------------------------------------------------------------------------
* standin_clip.spice    stand-in channel with clipping and one pole
* ----------------------------------------------------------------------------
* out = ref + 20 (inp - inn + offset), clamped between clamp_low and clamp_high, and
* 0.3 V with pd high. 5 MOhm into the bench's 2 pF puts the pole at 15.9 kHz
* (10 us), and that resistor is the only noise of the channel.

.param clamp_low = 0.05 clamp_high = 1.15 offset = 0

.subckt sabinamp vdd vss inp inn ref out iref pd clk chop sample
vph     ph     vss   0 ; the clock logic's phase line, at rest
rsample sample vss   1meg ; the strobe, at rest
riref  iref   vss 1meg
bgain  target vss v = v(pd) < 0.6 ? min(max(v(ref)+20*(v(inp)-v(inn)+offset), clamp_low), clamp_high) : 0.3
rgain  target out 5meg
.ends sabinamp
