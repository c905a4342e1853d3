* ballast30x2_fast: one clamp finger's folded ballast, two rppd w=30u l=0.5u in parallel (as LVS writes it, m=2), at 0.15 A, res_bcs, T=-40 C
.lib cornerRES.lib res_bcs
.temp -40
XR a b 0 rppd w=30u l=0.5u m=2
I1 b a dc 0.15
Vb b 0 0
.control
set num_threads=1
op
let rb = v(a)/0.15
print v(a) rb
.endc
.end
