* ballast30x2_slow_two: the same folded ballast as two rppd instances of w=30u l=0.5u (check of the m=2 form), 0.15 A, res_wcs, T=125 C
.lib cornerRES.lib res_wcs
.temp 125
XR1 a b 0 rppd w=30u l=0.5u
XR2 a b 0 rppd w=30u l=0.5u
I1 b a dc 0.15
Vb b 0 0
.control
set num_threads=1
op
let rb = v(a)/0.15
print v(a) rb
.endc
.end
