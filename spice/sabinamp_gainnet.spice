* ----------------------------------------------------------------------------
* sabinamp_gainnet.spice    R2-R1-R2 gain network, rhigh units
* ----------------------------------------------------------------------------
* Every resistor is one unit Ru = 46 kOhm (rhigh, w 1.4u l 47u, 65.8 um2), so
* the buffer gain 1 + 2 R2 / R1 = 1 + 2 * 19 / 2 = 20 is a pure unit count.
* Unit sigma is 0.6 % (4.8 % um), so the ratio holds to about 0.45 %, 0.04 dB.
* The 16.8 um2 unit of the first cut spread the gain by 0.09 dB (sigma), and
* 46 kOhm rather than 25 kOhm lightens the buffers' load by half.

.subckt sabinamp_gainnet outp fbp fbn outn vss

* R2 top, outp to fbp, 19 units
xr2p01 outp  p01  vss rhigh w=1.4u l=47u b=0
xr2p02 p01   p02  vss rhigh w=1.4u l=47u b=0
xr2p03 p02   p03  vss rhigh w=1.4u l=47u b=0
xr2p04 p03   p04  vss rhigh w=1.4u l=47u b=0
xr2p05 p04   p05  vss rhigh w=1.4u l=47u b=0
xr2p06 p05   p06  vss rhigh w=1.4u l=47u b=0
xr2p07 p06   p07  vss rhigh w=1.4u l=47u b=0
xr2p08 p07   p08  vss rhigh w=1.4u l=47u b=0
xr2p09 p08   p09  vss rhigh w=1.4u l=47u b=0
xr2p10 p09   p10  vss rhigh w=1.4u l=47u b=0
xr2p11 p10   p11  vss rhigh w=1.4u l=47u b=0
xr2p12 p11   p12  vss rhigh w=1.4u l=47u b=0
xr2p13 p12   p13  vss rhigh w=1.4u l=47u b=0
xr2p14 p13   p14  vss rhigh w=1.4u l=47u b=0
xr2p15 p14   p15  vss rhigh w=1.4u l=47u b=0
xr2p16 p15   p16  vss rhigh w=1.4u l=47u b=0
xr2p17 p16   p17  vss rhigh w=1.4u l=47u b=0
xr2p18 p17   p18  vss rhigh w=1.4u l=47u b=0
xr2p19 p18   fbp  vss rhigh w=1.4u l=47u b=0

* R1, fbp to fbn, 2 units
xr1a   fbp   mid  vss rhigh w=1.4u l=47u b=0
xr1b   mid   fbn  vss rhigh w=1.4u l=47u b=0

* R2 bottom, fbn to outn, 19 units
xr2n01 fbn   n01  vss rhigh w=1.4u l=47u b=0
xr2n02 n01   n02  vss rhigh w=1.4u l=47u b=0
xr2n03 n02   n03  vss rhigh w=1.4u l=47u b=0
xr2n04 n03   n04  vss rhigh w=1.4u l=47u b=0
xr2n05 n04   n05  vss rhigh w=1.4u l=47u b=0
xr2n06 n05   n06  vss rhigh w=1.4u l=47u b=0
xr2n07 n06   n07  vss rhigh w=1.4u l=47u b=0
xr2n08 n07   n08  vss rhigh w=1.4u l=47u b=0
xr2n09 n08   n09  vss rhigh w=1.4u l=47u b=0
xr2n10 n09   n10  vss rhigh w=1.4u l=47u b=0
xr2n11 n10   n11  vss rhigh w=1.4u l=47u b=0
xr2n12 n11   n12  vss rhigh w=1.4u l=47u b=0
xr2n13 n12   n13  vss rhigh w=1.4u l=47u b=0
xr2n14 n13   n14  vss rhigh w=1.4u l=47u b=0
xr2n15 n14   n15  vss rhigh w=1.4u l=47u b=0
xr2n16 n15   n16  vss rhigh w=1.4u l=47u b=0
xr2n17 n16   n17  vss rhigh w=1.4u l=47u b=0
xr2n18 n17   n18  vss rhigh w=1.4u l=47u b=0
xr2n19 n18   outn vss rhigh w=1.4u l=47u b=0

.ends sabinamp_gainnet
