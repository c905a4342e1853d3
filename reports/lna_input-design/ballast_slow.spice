* ballast_slow: one clamp finger's rppd ballast (w=40u l=0.5u) at 0.15 A, res_wcs, T=125 C
.lib cornerRES.lib res_wcs
.temp 125
XR a b 0 rppd w=40u l=0.5u
I1 b a dc 0.15
Vb b 0 0
.control
set num_threads=1
op
let rb = v(a)/0.15
print v(a) rb
.endc
.end
