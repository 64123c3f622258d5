* ----------------------------------------------------------------------------
* noise.sp    input-referred noise at 1 kHz, bridge included, and the
*             chopped mode's estimate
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
.option pivrel=1e-2

.control
op
let bridge_mv = 1000*(v(inp)-v(inn))
print bridge_mv
* the clock logic's phase line, low in the continuous mode
let ph_v = v(xdut.ph)
print ph_v

* vsig is the differential input, so inoise is input-referred
noise v(out) vsig lin 1 1k 1k 1
setplot noise1
let vn_1k_nv = 1e9*inoise_spectrum

* poly resistors must be noisy: R1 of the gain network and A1's Rz
let gain1k = onoise_spectrum/inoise_spectrum
let vn_rhigh_r1_nv = 1e9*sqrt(onoise_n.xdut.xgain.xr1a.nr1^2+onoise_n.xdut.xgain.xr1b.nr1^2)/gain1k
let vn_rppd_rz_nv = 1e9*onoise_n.xdut.xa1.xrz.nr1/gain1k
print vn_1k_nv vn_rhigh_r1_nv vn_rppd_rz_nv

* Chopped mode, an estimate from .noise
* Chopping moves the flicker noise of the devices between the choppers (each
* buffer's pair and its mirror's two triode stacks) to the odd harmonics of
* fchop, and folds back to 1 kHz 2 (2/(pi k))^2 of their flicker density at
* each odd harmonic k fchop; their white noise folds back to itself. The
* estimate takes the chopped devices' flicker out of the density at 1 kHz
* and adds the folded flicker, summed to the 49th harmonic, with the flicker
* density following the slope that .noise gives between 100 Hz and 1 kHz.
* fchop is taken at its lowest, 200 kHz at clk of 0.8 MHz. Each density here
* is referred to the input through the gain at its own frequency. Each PSP
* device lists a vector named _flicker twice, one of them zero; the name
* reads the density here, and a sum that is zero, or no larger at 100 Hz
* than at 1 kHz, leaves the estimate unprinted.
set chopped_p = ( xa1.xminp xa1.xminn xa2.xminp xa2.xminn )
set chopped_n = ( xa1.xma1 xa1.xma2 xa1.xma3 xa1.xmb1 xa1.xmb2 xa1.xmb3 xa2.xma1 xa2.xma2 xa2.xma3 xa2.xmb1 xa2.xmb2 xa2.xmb3 )
let flk_1k = 0
foreach dev $chopped_p
  let flk_1k = flk_1k + onoise_n.xdut.{$dev}.nsg13_lv_pmos_flicker^2
end
foreach dev $chopped_n
  let flk_1k = flk_1k + onoise_n.xdut.{$dev}.nsg13_lv_nmos_flicker^2
end
let flk_1k = flk_1k/gain1k^2
set noise1k = $curplot

* the run's spectral densities are the current plot
noise v(out) vsig lin 1 100 100 1
let gain100 = onoise_spectrum/inoise_spectrum
let flk_100 = 0
foreach dev $chopped_p
  let flk_100 = flk_100 + onoise_n.xdut.{$dev}.nsg13_lv_pmos_flicker^2
end
foreach dev $chopped_n
  let flk_100 = flk_100 + onoise_n.xdut.{$dev}.nsg13_lv_nmos_flicker^2
end
let flk_100 = flk_100/gain100^2
set noise100 = $curplot
setplot $noise1k
let flk_100 = {$noise100}.flk_100

if flk_1k le 0 or flk_100 le flk_1k or flk_1k ge inoise_spectrum^2
  echo "chopped devices' flicker not read: $&flk_1k at 1 kHz, $&flk_100 at 100 Hz"
else
  let flicker_slope = log10(flk_100/flk_1k)
  let fchop = 200k
  let folded = 0
  let k = 1
  while k le 49
    let folded = folded + 2*(2/(pi*k))^2*flk_1k*(1k/(k*fchop))^flicker_slope
    let k = k + 2
  end
  let vn_chop_flicker_nv = 1e9*sqrt(flk_1k)
  let vn_chop_folded_nv = 1e9*sqrt(folded)
  let vn_chop_estimate_nv = 1e9*sqrt(inoise_spectrum^2 - flk_1k + folded)
  print flicker_slope vn_chop_flicker_nv vn_chop_folded_nv vn_chop_estimate_nv
end
.endc
.end
