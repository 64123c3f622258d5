* ----------------------------------------------------------------------------
* fixture.inc    bridge, reference, bias and load around the channel
* ----------------------------------------------------------------------------
* Each deck adds the NTC arm (bh to bp), the pd drive and the channel itself.
* The NTC temperature tntc is a bench parameter apart from the die's.

.param tntc = 25
.param rntc = '100k*exp(3450*(1/(273.15+tntc)-1/298.15))'

* supply
vdd vdd 0 {vdd}

* quarter bridge, 0.35 to 0.45 V
vbh  bh  0  0.45
vbl  bl  0  0.35
rbp  bp  bl 100k
rbt  bh  bn 100k
rbb  bn  bl 100k
vsig bp  inp dc 0 ac 0
vinn bn  inn dc 0

* ref through 100 Ohm
vref refs 0 0.45
rref refs ref 100

* iref from a PMOS mirror on vdd, metered apart from the channel
vmir  vdd  vddm 0
iref  nref 0    200n
xmir0 nref nref vddm vddm sg13_lv_pmos w=2u l=10u
xmir1 irefm nref vddm vddm sg13_lv_pmos w=2u l=10u
viref irefm iref 0

* Some mismatch samples at the slow corner find no operating point from the
* default start, or only through ngspice's transient fallback.
.nodeset v(out)=0.45 v(iref)=0.66

* ADC sampling capacitor
cload out 0 2p

* Clock and mode: the continuous mode by default, with clk held low through
* its source resistance. A bench runs clk at 1.2 MHz with alterparam
* clk_on = 1, from clk_start for clk_count cycles, and raises chop at
* chop_at, each followed by reset. An idle clk starts 10 s late, after any
* run ends, since a pulse source breaks the time steps at its edges even at
* zero amplitude.
.param clk_on = 0
.param clk_start = 100n
.param clk_period = 833.333n
.param clk_count = 1e7
.param chop_at = 10
vclk    clks   0 pulse(0 {vdd} {clk_start+10*(1-clk_on)} 10n 10n {clk_period/2-10n} {clk_period} {clk_count})
rclk    clks   clk 1k
vchop   chop   0 pwl(0 0 {chop_at} 0 {chop_at+10n} {vdd})
csample sample 0 10f
