#!/bin/bash
# ps_breakdown.sh RUN_DIR OUT_DIR
# The PS budget of one HBM PS run of the flow (build/<design>/bench/runs/hbm_ps_<corner>_*):
# reruns that run's deck (deck.sp, its dut.spice and the kit's .spiceinit, one thread) with
# the .control block replaced by a transient that writes every PAD, VDD and VSS terminal
# node, the ballast nodes and the probe currents, then prints the node voltages at the
# PAD's peak (OUT_DIR/peak.txt) and the terms of the path from the pad through the outer
# up-diode finger (D0) to each clamp finger: PAD route, up-diode, VDD wiring to the
# ballast head, ballast, ballast-to-clamp wiring, clamp channel, VSS wiring to the pins.
# Needs PDK_ROOT; the run folder is read only.
set -e
R=$(cd "$1" && pwd); O=$2
mkdir -p "$O"; cd "$O"
cp "$R/dut.spice" . ; cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
python3 - "$R" <<'PY'
import sys, re
R = sys.argv[1]
d = open(R + "/deck.sp").read()
head = d[:d.index(".control")]
dut = open("dut.spice").read()
names = sorted(set(re.findall(r"\b((?:PAD|VDD|VSS|n_4|n_I2\d)___\w+|n_I2\d|zgdi\d|zgcl\d)\b", dut)))
ncl = len(set(re.findall(r"\bvzgcl\d+\b", dut)))
ndi = len(set(re.findall(r"\bvzgdi\d+\b", dut)))
nodes = ["pad", "vdd", "t"] + ["xdut." + n.lower() for n in names]
curr = [f"i(v.xdut.vzgcl{k})" for k in range(ncl)] + [f"i(v.xdut.vzgdi{k})" for k in range(ndi)] + ["i(lzghbm)"]
ctl = (".control\nset num_threads=1\ntran 1e-10 1e-06 0 1e-10\nwrdata out.txt "
       + " ".join(f"v({n})" for n in nodes) + " " + " ".join(curr) + "\n.endc\n.end\n")
open("deck.sp", "w").write(head + ctl)
open("nodes.txt", "w").write("\n".join(nodes + curr))
PY
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 300 ngspice -b deck.sp > log 2>&1
python3 - <<'PY'
import re
import numpy as np
a = np.loadtxt("out.txt")
names = open("nodes.txt").read().split("\n")
vals = a[:, 1::2]
k = int(np.argmax(vals[:, 0]))
v = dict(zip(names, vals[k]))
with open("peak.txt", "w") as f:
    f.write(f"t {a[k, 0]}\n")
    for n in names:
        f.write(f"{n:28s} {v[n]:.5f}\n")
g = lambda n: v["xdut." + n] if "xdut." + n in v else v[n]
pad = v["pad"]
print(f"PAD peak {pad:.5f} V at {a[k, 0] * 1e9:.3f} ns; source current {v['i(lzghbm)']:.5f} A; T {v['t']:.5f} V")
print("diode fingers (up-stripe, diodevdd_2kv): PAD route | up-diode | current")
for d in range(3):
    pe, vb = g(f"pad___5_e_d{d}"), g(f"vdd___5_b_d{d}")
    i = v.get(f"i(v.xdut.vzgdi{d + 3})", float("nan"))
    print(f"  D{d}: {pad - pe:.5f} V | {pe - vb:.5f} V | {i:.5f} A")
heads = sorted({int(m) for m in re.findall(r"vdd___(\d+)_rppd_1", " ".join(v)) if int(m) >= 6})
print("clamp fingers (probe k, device $n): VDD wiring from D0's ring | ballast | ballast-to-clamp wiring | channel | VSS wiring | current | sum from the pad")
for k, h in enumerate(heads):
    cl = h + 4
    hv, nb = g(f"vdd___{h}_rppd_1"), g(f"n_i{14 + h}")
    ns, vs = g(f"n_i{14 + h}___{cl}_s"), g(f"vss___{cl}_d")
    i = v[f"i(v.xdut.vzgcl{k})"]
    terms = [pad - g("pad___5_e_d0"), g("pad___5_e_d0") - g("vdd___5_b_d0"), g("vdd___5_b_d0") - hv,
             hv - nb, nb - ns, ns - vs, vs]
    print(f"  {k} (${cl}): {terms[2]:.5f} | {terms[3]:.5f} ({terms[3] / i:.4f} ohm) | {terms[4]:.5f} | "
          f"{terms[5]:.5f} | {terms[6]:.5f} | {i:.5f} A | {sum(terms):.5f} V")
print(f"clamp gate {g('n_4___10_g'):.5f} V; VDD pins {v['vdd']:.5f} V")
PY
