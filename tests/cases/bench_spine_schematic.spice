* The spine network of designs/spine.yaml, written by hand in ngspice form
* for the benches until the post-layout netlist exists. Devices are the kit's
* model subcircuits (sg13_lv_nmos/pmos, rppd, cap_cmim, dantenna,
* diodevdd_2kv/diodevss_2kv with pins VDD PAD VSS).
* Pad: the kit's bondpad model is empty, so the pad is a plain capacitor here:
* 10.2 fF is the extracted figure of a 40 x 40 um TopMetal2-only pad in the
* kit notes (Models). The post-layout netlist carries its own extracted figure.
.subckt spine PAD T VDD VSS
* dual-diode finger: PAD -> VDD and VSS -> PAD
XDUP VDD PAD VSS diodevdd_2kv
XDDN VDD PAD VSS diodevss_2kv
* clamp finger 1: rppd ballast from VDD to the drain (w 20u, l 0.5u), nmos 200u/0.13u, 20 fingers
XRB1 VDD DB1 VSS rppd w=20u l=0.5u
XMC1 DB1 G VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20
* clamp finger 2
XRB2 VDD DB2 VSS rppd w=20u l=0.5u
XMC2 DB2 G VSS VSS sg13_lv_nmos w=200u l=0.13u ng=20
* RC detector: rppd about 10 kOhm from VDD to X, two 5 pF cap_cmim plates from X to VSS
XRD VDD X VSS rppd w=1u l=38.65u
XCD1 X VSS cap_cmim w=57.7u l=57.7u
XCD2 X VSS cap_cmim w=57.7u l=57.7u
* inverter X -> G
XMIP G X VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XMIN G X VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* antenna diode on X (anode substrate, cathode X)
XDA VSS X dantenna w=0.78u l=0.78u
* trigger PMOS M_T between T and G, gate X, bulk VDD
XMT T X G VDD sg13_lv_pmos w=10u l=0.13u ng=2
* pad
CPAD PAD VSS 10.2f
.ends spine
