* ballast30x2_tt_postsim: one clamp finger's folded ballast, two rppd w=30u l=0.5u in parallel (as LVS writes it, m=2), at 0.15 A, res_typ, T=27 C, postsim=1 (as the post-layout netlist writes it: the model leaves the contacts out of its head R)
.lib cornerRES.lib res_typ
.temp 27
XR a b 0 rppd w=30u l=0.5u m=2 postsim=1
I1 b a dc 0.15
Vb b 0 0
.control
set num_threads=1
op
let rb = v(a)/0.15
print v(a) rb
.endc
.end
