* ----------------------------------------------------------------------------
* standin_chopclk.spice    stand-in clock logic with known edges
* ----------------------------------------------------------------------------
* The core is idle and the drive plays the edges that the logic must give
* in the chopclk sequence: ph high for two clk periods from clk edge 14, a
* whole first half period after pd is released (edge 31), phb lagging each
* ph rise by rise_lag and each fall by fall_lag, sample rising strobe_shift
* after the middle of each half period, and ph falling exit_lag after chop
* falls and after pd rises. The drive draws 12 nA with pd high, 100 nA with
* chop low and 400 nA in the chopped mode.

.subckt sabinamp_chopcore clk resetn phase strobe vddl vss
rphase  phase  vss 1meg
rstrobe strobe vss 1meg
.ends sabinamp_chopcore

.subckt sabinamp_chopdrive pd chop phase strobe resetn ph phb sample vddl vdd vss
+ rise_lag=1n fall_lag=0.5n strobe_shift=2n exit_lag=3n
.param r1 = {100n + 14*period}
.param f1 = {100n + 16*period}
.param r2 = {100n + 18*period}
.param f2 = {100n + 20*period}
.param r3 = {100n + 22*period}
.param f3 = {19.605u + exit_lag}
.param r4 = {100n + 27*period}
.param f4 = {23.805u + exit_lag}
.param r5 = {100n + 31*period}
.param f5 = {100n + 33*period}
.param s1 = {0.5*(r1 + f1) + strobe_shift}
.param s2 = {0.5*(f1 + r2) + strobe_shift}
.param s3 = {0.5*(r2 + f2) + strobe_shift}

vph ph vss pwl(0 0  {r1-0.5n} 0 {r1+0.5n} {vdd}  {f1-0.5n} {vdd} {f1+0.5n} 0
+                   {r2-0.5n} 0 {r2+0.5n} {vdd}  {f2-0.5n} {vdd} {f2+0.5n} 0
+                   {r3-0.5n} 0 {r3+0.5n} {vdd}  {f3-0.5n} {vdd} {f3+0.5n} 0
+                   {r4-0.5n} 0 {r4+0.5n} {vdd}  {f4-0.5n} {vdd} {f4+0.5n} 0
+                   {r5-0.5n} 0 {r5+0.5n} {vdd}  {f5-0.5n} {vdd} {f5+0.5n} 0)
vphb phb vss pwl(0 {vdd}
+   {r1+rise_lag-0.5n} {vdd} {r1+rise_lag+0.5n} 0  {f1+fall_lag-0.5n} 0 {f1+fall_lag+0.5n} {vdd}
+   {r2+rise_lag-0.5n} {vdd} {r2+rise_lag+0.5n} 0  {f2+fall_lag-0.5n} 0 {f2+fall_lag+0.5n} {vdd}
+   {r3+rise_lag-0.5n} {vdd} {r3+rise_lag+0.5n} 0  {f3+fall_lag-0.5n} 0 {f3+fall_lag+0.5n} {vdd}
+   {r4+rise_lag-0.5n} {vdd} {r4+rise_lag+0.5n} 0  {f4+fall_lag-0.5n} 0 {f4+fall_lag+0.5n} {vdd}
+   {r5+rise_lag-0.5n} {vdd} {r5+rise_lag+0.5n} 0  {f5+fall_lag-0.5n} 0 {f5+fall_lag+0.5n} {vdd})
vsample sample vss pwl(0 0  {s1-0.5n} 0 {s1+0.5n} {vdd}  {s1+period} {vdd} {s1+period+1n} 0
+                           {s2-0.5n} 0 {s2+0.5n} {vdd}  {s2+period} {vdd} {s2+period+1n} 0
+                           {s3-0.5n} 0 {s3+0.5n} {vdd}  {s3+period} {vdd} {s3+period+1n} 0)

* supply current by mode
bload vdd vss i = v(pd) > 0.5*v(vdd) ? 12n : (v(chop) > 0.5*v(vdd) ? 400n : 100n)
rvddl vddl vss 1meg
rresetn resetn vss 1meg
.ends sabinamp_chopdrive

.subckt sabinamp_chopper a b ya yb ph phb vdd vss w=0.15u l=0.13u
.ends sabinamp_chopper

.subckt sabinamp_chopper_p a b ya yb ph phb vdd vss w=1u l=0.13u
.ends sabinamp_chopper_p
