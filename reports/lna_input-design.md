# lna_input: the design analysis behind the sizes

This is the analysis behind the sizes in `designs/lna_input.yaml`, the network of the ziguard specification's section "Use cases, 1": the RF-pad network of "A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS" (Section II.A, equations (1) to (3)), rebuilt from the kit's ESD diodes and an RC-triggered power clamp in IHP SG13G2. It is written for the sign-off on the parasitics a designer signs: each corner simulated on its own extraction corner, every net (the rails included) in the post-layout netlist as its extracted R network, the supply joined at the pins at both ends of each rail.

HBM figures come from a stated model (the benches' HBM source and the kit's device models), not from silicon.

## Sources

- **Final run.** `make DESIGN=lna_input` on commit c030447, 2026-12-18, from a fresh copy of the tree, with the design file as committed in bd5a222 (unchanged at c030447). The checker exited 0. Files read: `compile.json`, `extract/report.json` (the per-corner sections `corners.tt/slow/fast`, and `paths`, `magic_r`, `crosscheck`), `bench/{cesd,hbm_ps,hbm_ns,ramp,leakage,tau,sharing}.json`, `rows/signoff.json`, `rows/faults.json`, `check.json`. Benches in their short form, each corner on its own post-layout netlist (`src/ziguard/spec/corners.yaml`): tt (mos_tt, res_typ, cap_typ, 27 C, 1.2 V; Magic `ngspice()`, the target sheet and via R at 27 C); slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V; Magic `ngspice(hrhc)`, the max column of the SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14, at 125 C with its temperature coefficients); fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V; Magic `ngspice(lrlc)`, the min column at -40 C). The ESD diodes run at dio_tt everywhere (they have no corners).
- **Earlier runs of the same design file.** `make DESIGN=lna_input` on commit 77a7e59 (the header planner measuring the outer fingers' header R from the neck's edge): used in section 5 only. The run on commit bd5a222 was stopped during its benches and is not used.
- **The old design on the new extraction.** `make DESIGN=lna_input` with the design file of commit 8f364e1 on the code of commit 0318d1b (Magic C on a copy of the layout without the ESD stripes): the "8f364e1, flow" row of section 4.
- **Attempts.** Each attempt is a design file that differs from the one of commit 8f364e1 in the fields that section 4 names. Each was compiled, checked by the kit's LVS, extracted at the three corners (Magic's R run left out) and benched in the short form (cesd, hbm_ps, hbm_ns, ramp) by the flow's own modules from a scratch folder, on the code of the working tree at that time. They cannot be reproduced from a commit. Code states, from the files' times: a1, a2 between commits 0318d1b and e29d755 (Magic C on the copy without the stripes); b0, b2, b4 after e29d755 and c1 to c3 before e0eb662 (Magic C on the layout as drawn); c4 to c6 between e0eb662 and bd5a222; c7 at the time of bd5a222. Up to c3 each rppd head's contact R is counted twice, in the extraction and in the model (the attempts' slow netlists: 0.482 ohm from ballast to clamp, no `postsim`); c4 to c6 count it in the model only (0.369 ohm). The final code (77a7e59 onwards) counts the head's contacts in the extraction and sets the model's `postsim=1`, which takes the contacts' share out of its head R.
- **Simulations for this document.** ngspice 45, PDK=ihp-sg13g2, the kit's `.spiceinit` beside each deck, `set num_threads=1`. Decks written for this analysis, in `reports/lna_input-design/`: `hbm_short.spice`, `stripe_dc_{tt,slow,fast}.spice`, `stripe_ac_{tt,slow,fast}.spice` (rerun for this version, same figures as before) and `ballast30x2_{tt,slow,fast}_postsim.spice` (new). `ps_breakdown.sh` reruns a flow HBM PS run's own deck and post-layout netlist and prints the node voltages at the PAD's peak and the PS terms; it was run on the final run's `bench/runs/hbm_ps_slow_*` and on the slow PS runs of attempts b0, c1 and c4, and reproduces each row to the printed digit (4.69167, 5.20150, 5.00122, 4.67515 V). The other decks in that folder belong to the earlier analysis.
- **Earlier history.** The schematic study that chose the topology (six fingers of 200 um, no route R), the ballast steps (40 um, 60 um, then folded into two rppd of 30 x 0.5 um), the 10 um rails, the trigger M_T that holds the clamp on (40 um, ng 8, fed from the pad side through L_ESD) and the inverter pull-down of 4 um (1 um let a 1 V RF swing turn the clamp on in that study) are in the versions of this document up to commit c82a7f5, with the runs of commits 17e97d5, beb5c98, 2e2628a and aa93d01. Those figures were taken with typical wiring R at every corner and a star model of the route R; they are not repeated here.

## 1. HBM peak current and its share (final run)

| quantity | tt | slow | fast | source |
|---|---|---|---|---|
| HBM source into a short, 1 kV | 0.6046 A at 17.97 ns | | | `hbm_short.spice` (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays, as the benches' source) |
| source current into the network, PS / NS | 0.6022 / 0.6029 A | 0.6018 / 0.6026 A | 0.6024 / 0.6030 A | `hbm_ps.json` `i_src_max`, `hbm_ns.json` `i_src_min` |
| per up-stripe, PS (D0 / D1 / D2) | 0.1977 / 0.1974 / 0.1977 A | 0.1974 / 0.1968 / 0.1974 A | 0.1979 / 0.1978 / 0.1979 A | `hbm_ps.json` `diode_peak` |
| per down-stripe, NS (D0 / D1 / D2) | 0.2021 / 0.1991 / 0.2016 A | 0.2024 / 0.1984 / 0.2018 A | 0.2019 / 0.1996 / 0.2015 A | `hbm_ns.json` `diode_peak` |
| per clamp finger, PS (C0 / C1 / C2 / C3) | 0.1542 / 0.1479 / 0.1473 / 0.1527 A | 0.1553 / 0.1469 / 0.1462 / 0.1534 A | 0.1532 / 0.1487 / 0.1483 / 0.1521 A | `hbm_ps.json` `clamp_finger_peak` |

The bench names the clamp fingers by device: XMn_26 is C0, XMn_86 C1, XMn_66 C2 and XMn_46 C3 (the extraction report's `paths.devices`). The up-stripes share within 0.29 % at slow and the down-stripes within 1.98 % (`sharing.json`, `diode_sharing`). At the PAD's peak at slow (17.995 ns, `ps_breakdown.sh`) the source carries 0.6018 A and the three up-stripes 0.5915 A; the other 10.3 mA equals (4.692 - 2.533 V) / 210 ohm, the current through the series R of the bench's L_ESD (Q 10 at 2.44 GHz) into T. The four clamp fingers carry 0.6017 A together at that instant. In NS the clamp fingers carry 21 to 22 uA each at slow.

## 2. The PS budget at slow (wiring R at 125 C, rails as drawn)

The slow netlist holds every net's R network at the process specification's max column at 125 C: the PAD route from the pad's pin to the three up-stripes together is 1.242 ohm (0.616 at tt, 0.318 at fast), the VDD rail 1.854 ohm from end pin to end pin (1.148 / 0.721) and the VSS rail 1.738 ohm (1.082 / 0.681) (`extract/report.json`, `route_ohm` and `rail_end_to_end_ohm`). In PS, VDD is not supplied: the current leaves the up-stripes' VDD rings, runs along the VDD rail to the clamp fingers' ballast heads, and leaves through the VSS rail to the VSS pins at both ends.

**Breakdown.** Node voltages at the PAD's peak, final run, slow (`ps_breakdown.sh` on `bench/runs/hbm_ps_slow_*`, 4.69167 V, the row's figure), along the path through the outer up-stripe D0 and, in turn, the largest clamp finger C0 and the smallest C2:

| term | via C0 (0.1553 A) | via C2 (0.1462 A) |
|---|---|---|
| PAD route, pad to D0's up-stripe terminal (the whole stripe's contacts) | 0.737 V | 0.737 V |
| up-diode D0, diodevdd_2kv at 125 C, 0.1974 A (`stripe_dc_slow`: 2.600 V at 0.20 A) | 2.578 V | 2.578 V |
| VDD wiring, D0's ring to the ballast head (rail as drawn, head contacts included) | 0.429 V | 0.399 V |
| ballast, two rppd 30 x 0.5 um as one device with m=2, 3.354 ohm (`ballast30x2_slow_postsim`: 3.354 ohm) | 0.521 V | 0.490 V |
| ballast to clamp wiring (0.482 ohm) | 0.075 V | 0.070 V |
| clamp channel, gate at 1.821 V | 0.232 V | 0.228 V |
| VSS wiring, clamp terminal to the VSS pins | 0.120 V | 0.189 V |
| **PS at slow** | **4.692 V** | **4.692 V** |
| margin to the specification's 5.0 V | 0.308 V | |

The wiring takes 1.361 V of the 4.692 V through C0 (PAD route, VDD, ballast-to-clamp and VSS wiring), the diode 2.578 V, the clamp finger with its ballast 0.753 V. D1, the centre finger, has 0.731 V of PAD route (section 5). The VDD pins float at 1.075 V, which is also the bench's `vdd_vmax` at slow.

**What each lever bought.** The same breakdown on the attempts' slow PS runs (section 4 names each attempt):

| design | PAD route to D0 | up-diode D0 | VDD wiring to C0 | ballast + wiring to C0 | channel + VSS wiring, C0 | PS at slow | PAD route R (pin to the three up-stripes) |
|---|---|---|---|---|---|---|---|
| b0: the 8f364e1 design, pad left of the row, 4 um stack | 1.242 V | 2.568 V | 0.427 V | 0.616 V | 0.348 V | 5.202 V | 2.097 ohm |
| c1: pad above the row, 10 um header | 1.043 V | 2.567 V | 0.427 V | 0.616 V | 0.348 V | 5.001 V | 1.748 ohm |
| c4: c1 with a 6 um stack (the committed file) | 0.734 V | 2.570 V | 0.419 V | 0.599 V | 0.354 V | 4.675 V | 1.221 ohm |
| final run (c4's file, code of c030447) | 0.737 V | 2.578 V | 0.429 V | 0.596 V | 0.353 V | 4.692 V | 1.242 ohm |

The levers act on the PAD route: the pad above the row took 0.199 V off it, the 6 um stack another 0.310 V; the other terms moved by at most 0.021 V. From b0 to the final run PS at slow fell by 0.510 V, of which 0.505 V in the PAD route. b0 and c1 count each ballast head's contacts twice (0.021 V more in the ballast at 0.155 A: 3.490 against 3.354 ohm); c4 counts them in the model only (0.010 V less VDD wiring, 0.004 V more in the ballast path than the final code). From c4 to the final run PS rose by 0.017 V: the head contacts (+0.010 V VDD wiring, -0.004 V ballast path), and the header planner of c030447, which takes four TopVia2 cuts off the centre finger's plates (8 of 12 left, counted in the final GDS) so that D0 and D2 carry more (+0.008 V up-diode, +0.003 V PAD route); the channel took 0.001 V less. Levers without a breakdown, from section 4's table: stack and stripe Metal2 at 8 um (c2) 4.511 V, at 12 um (c3) 4.364 V; clamp fingers of 600 um (c5) -0.069 V against c4; ballast rppd 40 um wide (c6) -0.106 V; five clamp fingers with a 6 um stack, pad left (b4) 4.906 V; an 8 um stack over 4 um of stripe Metal2 (a1, with 20 um rails and 45 um ballast) only 5.148 V, while 8 um of Metal2 under the same stack (a2) gave 4.552 V.

**NS at slow** is 3.380 V (1.620 V of margin); the down-stripes carry 0.198 to 0.202 A and VDD dips to -0.141 V (`hbm_ns.json`).

## 3. The C_ESD budget at high C (2.44 GHz, PAD at 0.5 V, VDD at the corner's voltage)

**PAD wiring C** (Magic at the corner's style on the layout as drawn, the pad's own TopMetal2 included; `pad_c.wiring`): 70.81 / 77.37 / 64.21 fF at tt / slow / fast, of it 50.96 / 55.11 / 46.77 fF to VSS and 19.84 / 22.25 / 17.44 fF to VDD. The high-C variant adds 6.56 fF (9.3 %) to the tt figure. The 40 x 40 um TopMetal2-only pad is 10.2 fF at tt (kit notes, "IHP SG13G2 on this machine", section "Models").

**Junction C** (`pad_c.junction`: the kit's ESD models at 0.5 V reverse and the corner's temperature): diodevdd_2kv 25.35 / 26.66 / 24.03 fF and diodevss_2kv 27.86 / 29.20 / 26.57 fF per stripe, 159.63 / 167.59 / 151.79 fF for the six. In operation the diodevdd stripe is reverse-biased by VDD - 0.5 V (0.70 / 0.58 / 0.82 V), where `stripe_ac_{tt,slow,fast}.spice` gives 24.05 / 25.97 / 22.34 fF per stripe; the diodevss figures stay.

| term | tt | slow | fast |
|---|---|---|---|
| PAD wiring C (Magic) | 70.81 fF | 77.37 fF | 64.21 fF |
| 3 x diodevss_2kv, 0.5 V reverse | 83.59 fF | 87.60 fF | 79.70 fF |
| 3 x diodevdd_2kv, VDD - 0.5 V reverse | 72.16 fF | 77.90 fF | 67.03 fF |
| **sum** | **226.56 fF** | **242.87 fF** | **210.95 fF** |
| cesd bench, final run | 226.56 fF | 242.87 fF | 210.95 fF |
| margin to the specification's 250 fF | 23.44 fF | 7.13 fF | 39.05 fF |

The sum and the bench agree to 0.01 fF. From the bench (tt): C_MT 36.0 fF, L_eq 18.8 nH (equation (1)), L_ESD 137.0 nH (equation (2)), the inductor of the HBM, ramp and leakage benches.

**The Magic measurement change.** Magic's C now reads the layout as drawn; before commit e29d755 it read a copy without the ESD stripes. On the same layout (the 8f364e1 design) the PAD wiring C was 78.55 / 85.19 / 71.83 fF on that copy (flow run on 0318d1b) and 69.59 / 75.62 / 63.52 fF as drawn (attempt b0): 8.96 / 9.57 / 8.31 fF less, and C_ESD at slow 250.7 against 241.1 fF. Magic runs on that layout by another analysis of this change (a scratch folder, not committed) gave the same totals (78.546 and 69.593 fF at tt, 85.186 and 75.616 fF at slow). The evidence that the layout as drawn is the right one is `tests/test_magic_junction_c.py` (2 passed, run for this document): a p+ stripe 23 um long instead of 5 um gains less than 5 % of the 19 fF a junction model would add for the added area, so the kit's Magic tech holds no junction C of diffusion (the ESD models hold it); and with the stripe's diffusion removed its Metal1 is counted against the well, at least its area C more. The ESD junction C is therefore counted once, from the models.

**What the pad above the row and the stack length cost or saved** (PAD wiring C tt / slow; section 4's attempts):

- Pad above the row with a 10 um header, against the pad left of the row with the 4 um lanes (b0 to c1): -4.46 / -4.58 fF, C_ESD at slow 241.1 to 236.5 fF, PS at slow -0.201 V. The header runs under the pad, centred on the diode fingers; each finger's stub rises into it and a 30 um neck, taller than the kit's TopMetal2 exit length (rule Pad.fR), joins it to the pad (`compile.json` straps: header 144.92 x 10 um, neck 30 x 13.89 um).
- PAD via stack and stripe Metal2 with the pad above: 4 to 6 um (c1 to c4) +6.21 / +6.94 fF and PS -0.326 V; 6 to 8 um (c4 to c2) +6.21 / +6.93 fF and -0.164 V; 8 to 12 um (c2 to c3) +12.41 / +13.83 fF and -0.147 V. Each 2 um of stack costs about 7 fF at slow; what it buys in PS falls from 0.047 V/fF (4 to 6 um) to 0.024 V/fF (6 to 8 um) and 0.011 V/fF (8 to 12 um).
- The final code's planner, four TopVia2 cuts fewer on the centre finger: -0.53 / -0.61 fF against c4.

## 4. The trade and the chosen point

PS at slow wants a low PAD route R, which the stack's vias set; C_ESD at slow wants little PAD metal, which the stack adds. Attempts (figures at slow unless named; the PAD wiring C of a1 and a2 is from the copy without the stripes, which read 9.57 fF above the layout as drawn at slow on the 8f364e1 layout, section 3):

| attempt | change against the design of commit 8f364e1 | PAD wiring C tt / slow | C_ESD | PS | NS | ramp |
|---|---|---|---|---|---|---|
| 8f364e1, flow (0318d1b) | none (pad left, 4 um lanes, 4 um stack) | 78.55 / 85.19 fF | **250.7 fF** | **5.201 V** | 3.894 V | 237.4 uA |
| b0 | none | 69.59 / 75.62 fF | 241.1 fF | **5.202 V** | 3.894 V | 237.6 uA |
| a1 | rails 20 um, ballast 45 um, stack 8 um | 81.97 / 88.73 fF | **254.2 fF** | **5.148 V** | 4.057 V | 238.2 uA |
| a2 | a1 and stripe Metal2 8 um | 94.25 / 102.48 fF | **268.0 fF** | 4.552 V | 3.434 V | 238.4 uA |
| b2 | stack and stripe Metal2 8 um | 81.57 / 88.92 fF | **254.4 fF** | 4.721 V | 3.393 V | 237.4 uA |
| b4 | five clamp fingers, stack and stripe Metal2 6 um | 76.80 / 83.38 fF | 248.9 fF | 4.906 V | 3.769 V | 322.3 uA |
| c1 | pad above the row, header 10 um | 65.13 / 71.04 fF | 236.5 fF | **5.001 V** | 3.685 V | 237.6 uA |
| c2 | c1, stack and stripe Metal2 8 um | 77.55 / 84.91 fF | **250.4 fF** | 4.511 V | 3.175 V | 237.5 uA |
| c3 | c1, stack and stripe Metal2 12 um | 89.96 / 98.74 fF | **264.2 fF** | 4.364 V | 3.023 V | 237.6 uA |
| c4 | c1, stack and stripe Metal2 6 um | 71.34 / 77.98 fF | 243.5 fF | 4.675 V | 3.368 V | 237.4 uA |
| c5 | c4, clamp fingers 600 um | 73.86 / 80.44 fF | 245.9 fF | 4.606 V | 3.390 V | 436.7 uA |
| c6 | c4, ballast rppd 40 um wide | 73.28 / 80.05 fF | 245.6 fF | 4.569 V | 3.392 V | 237.6 uA |
| c7 | c4, header 6 um | 69.58 / 76.02 fF | 241.5 fF | 4.681 V | 3.374 V | 237.4 uA |
| final run (c030447) | c4's file | 70.81 / 77.37 fF | 242.9 fF | 4.692 V | 3.380 V | 237.3 uA |

Bold: past the specification's limit (C_ESD 250 fF, PS 5.0 V). Sources: each attempt's extraction and bench logs (scratch folders, not committed; the benches print four digits), the flow log of the 8f364e1 run, and the final run's files.

**Why c4.** Four attempts meet both rows at slow: b4 (1.1 fF and 0.094 V of margin), c4 (6.5 fF, 0.325 V), c5 (4.1 fF, 0.394 V) and c6 (4.4 fF, 0.431 V). C_ESD is the nearer row in each (c4: 2.6 % of its limit against 6.5 % for PS), and c4 keeps the largest C_ESD margin of the four, so the largest smaller margin. c5 and c6 buy PS margin with C margin (and c5 nearly doubles the ramp current, c6 lengthens the row by 40 um, `bbox` 427.42 against 387.42 um); the 8 um stack (c2) is over the C_ESD limit by 0.4 fF; the 4 um stack (c1) over the PS limit by 1 mV. The committed design file is c4's (`pad_place: above`, `pad_bus_um: 10`, `pad_stack_um: 6`, `stripe_m2_um: 6`). On the final code it keeps 7.13 fF and 0.308 V (section 6).

## 5. Clamp sharing with the rails, and the router's equal-R row

**Both ends and one end** (`bench/sharing.json`; figure = (largest - smallest) / smallest clamp-finger peak under HBM PS; the specification's 20 %):

| supply joined | tt | slow | fast |
|---|---|---|---|
| at both ends of each rail (the sign-off) | 4.65 % | 6.25 % | 3.36 % |
| Monte Carlo of device mismatch at tt, 8 fixed seeds, worst (seed 4) | 5.43 % | - | - |
| at the first pin of each rail only (the left ends; sensitivity, not judged) | 34.2 % (C0 0.1758 A, C3 0.1309 A); PS 4.189 V against 4.045 V | - | - |

With both ends joined the end fingers carry more: at slow C0 0.1553 A and C3 0.1534 A against C1 0.1469 A and C2 0.1462 A. Their ballast heads sit at 0.948 V (C0, C3) and 0.978 V (C1, C2) at the PS peak, but their VSS terminals at 0.120 / 0.129 V against 0.186 / 0.189 V: the middle fingers' current goes further along the VSS rail to the pins (route R from the pins at slow: 0.603 / 0.634 ohm for C0 / C3, 0.850 / 0.865 ohm for C1 / C2, `route_ohm`). With the supply at the left ends only, the fingers spread 34 %; the sign-off joins it at both ends, where the chip's supply rails abut the cell.

**Router's equal-R row** (`extract/report.json`, `paths`, typical stack; the row's limits: spread at most 5 % per class, the router's estimate within 10 %; met in the final run):

| class | to the device's contacts | spread | to the router's ports | spread | router's estimate, worst |
|---|---|---|---|---|---|
| PAD@up | 1.692 to 1.713 ohm | 1.24 % | 1.477 to 1.498 ohm | 1.42 % | +1.56 % |
| PAD@down | 1.691 to 1.711 ohm | 1.24 % | 1.476 to 1.497 ohm | 1.42 % | +1.56 % |
| VDD@up | 0.753 ohm | 0.00 % | 0.724 ohm | 0.00 % | +3.10 % |
| VSS@down | 0.963 ohm | 0.00 % | 0.932 ohm | 0.00 % | +2.48 % |
| VDD@clamp | 0.403 ohm | 0.08 % | 0.2035 to 0.2039 ohm | 0.19 % | +1.16 % |
| VSS@clamp | 0.273 to 0.274 ohm | 0.28 % | 0.234 to 0.235 ohm | 0.31 % | +1.50 % |

With the pad above the row the centre finger D1 lies under the neck and the outer fingers D0 and D2 reach it along the header, so the header's R is the spread the feed must take up. The stubs and bars are already at the kit's TopMetal2 minimum width (2.0 um, rule TM2.a; every PAD stub and bar in `compile.json` is 2.0 um), so D1's path cannot be raised by a narrower stub; the planner takes TopVia2 cuts off D1's plates instead, one at a time. On this layout the PAD@up spread was 7.15 % to the contacts and 8.26 % to the ports with all twelve cuts (attempt c4's extraction), 4.65 % and 5.36 % on commit 77a7e59 with ten (the header R counted from the neck's edge; the row was not met, `router_equal_resistance: recorded met, missed now`), and 1.24 % and 1.42 % on c030447 with eight (from the neck's centre line). The rails' own R along their length is outside this row (each rail's path is measured from its whole Metal5 box); it is in the post-layout netlist, where the fingers' routes through it differ (the route R above) while their paths in this row agree within 0.28 %.

## 6. Margins of the final run (commit c030447)

| row | kind | limit | tt | slow | fast | margin at the worst corner |
|---|---|---|---|---|---|---|
| hbm_gate_peak_ps | binding | <= 5.0 V | 4.045 V (0.955) | 4.692 V (0.308) | 3.717 V (1.283) | 0.308 V, slow |
| hbm_gate_peak_ns | binding | <= 5.0 V | 2.866 V (2.134) | 3.380 V (1.620) | 2.616 V (2.384) | 1.620 V, slow |
| ramp_clamp_peak | binding | <= 2 mA | 103.6 uA (1.896 mA) | 237.3 uA (1.763 mA) | 56.9 uA (1.943 mA) | 1.763 mA, slow |
| cesd | binding | <= 250 fF | 226.56 fF (23.44) | 242.87 fF (7.13) | 210.95 fF (39.05) | 7.13 fF, slow |
| clamp_leakage | stretch | <= 100 nA | 380.9 nA (missed) | 2543 nA (missed) | 88.6 nA (11.4) | missed at tt and slow, 25 x the limit at slow |
| detector_tau (res_typ, cap_typ, 27 C) | check | 90 to 110 ns | 99.37 ns | - | - | 9.37 ns to the band's lower edge |
| sweep_finger_sharing | check | <= 0.2 | 0.0465 | 0.0625 | 0.0336 | 0.1375, slow |
| sweep_sharing_mc (8 seeds) | check | <= 0.2 | 0.0543 | - | - | 0.1457, tt |
| router_equal_resistance | check | spread <= 5 %, estimate within 10 % | worst spread 1.42 %, worst estimate +3.10 % | | | met |
| extraction_r_tools_agree | check | factor 2 | worst ratio 0.828 (VDD at the detector rppd's head: klayout.pex 7.675 ohm, Magic 9.274 ohm) | | | met |

Every HBM run read its tester at +/-1000.0 V at t = 0, and the tt runs with ten times tighter settings agreed to 9.9e-6 (PS) and 7.0e-6 (NS) relative (the bench's limit 0.02). `rows/signoff.json`: DRC 0 (main, extra and antenna rules), LVS match, laid out whole, signoff_extraction, Magic's R on the layout as drawn, the two tools' R, common-centroid placement, the GDS and SPICE views, router_equal_resistance: all met. `rows/faults.json`: the 14 planted-fault rows caught. `check.json`: exit 0, no error, 31 rows met, 20 release-blocking rows, all of them rows not built yet (the LNA client's six rows, four views, signoff_post_layout, the two sweeps, the three pad-form rows, three planted faults and ci_runtime); clamp_leakage printed as a missed stretch row. The clamp devices' own leakage is 378.6 / 2510 / 84.8 nA, above what the kit notes' per-um figures give for 1600 um (104 / 736 / 22 nA, section "ESD behaviour seen in simulation"); the cause was not investigated.

## 7. Not done or not modelled

- **No snapback.** The MOS models hold no snapback or breakdown; figures above 5 to 6 V are outside what they represent (kit notes, "ESD behaviour seen in simulation").
- **ESD diode models.** No process corners or statistics: only their temperature changes between corners, and the Monte Carlo does not vary them (kit notes, "Models").
- **HBM source.** Figures come from the benches' stated source. Only 1 kV was run, in PS and NS. Not run on this layout: 2 kV HBM, the TLP-like edge, the RF-swing check of the inverter pull-down (run only in the schematic study).
- **Header equalisation.** The PAD feed's stubs and bars are at the kit's TopMetal2 minimum, so the planner can raise the centre finger's path only by whole TopVia2 cuts (each cut a step of R, and PAD R added to the whole net: 1.221 to 1.242 ohm at slow from c4 to the final run); what a step leaves stays in the spread (1.24 %). A longer row, or a header lower than 10 um, has more header R to take up. The 6 um header (c7, on the planner of bd5a222, which took no TopVia2 cuts) gave 1.96 fF less PAD wiring C at slow than c4 and 0.006 V more PS, but its PAD paths spread 8.85 % to the devices' contacts (the router row's 5 % missed; its extraction log); it was not taken for the committed file.
- **Poly contacts.** The MOS gates' poly contacts, and the rppd heads' contacts, take the stack's diffusion-contact R (SG13G2 Process Specification Rev. 1.2, section 2.14: 8 / 17 / 22 ohm per contact, min / target / max) in the R networks, not the poly-contact row of the same section (8 / 15 / 20 ohm).
- **rppd head contacts.** Counted in the extraction, with the model's `postsim=1` taking the contacts' share (rqrc / w) out of its head R; the contacts' R in the network is the diffusion-contact figure above, not the model's rqrc.
- **Folded ballast as one device.** LVS writes each finger's two ballast segments as one rppd with m=2; the network reduces onto one port per terminal, so the two segments are simulated as equal and in parallel.
- **Magic and the ESD diodes.** Magic does not recognise the ESD diodes, so the PAD routes and the diode rings' routes come from klayout.pex alone (the tools' comparison lists them as "only in klayout.pex, not judged"); Magic's extresist reads a copy of the .ext with a substrate token on the antenna diode's record (the extraction report's note).
- **Area share under half.** The leaf cells fill 37.0 % of the bounding box (18 631 of 50 366 um2; 388.39 x 129.68 um), against 39.5 % for the 8f364e1 layout (b0); the pad above the row raised the box's top from 73.08 to 95.68 um. The target of at least half is not met; no other floor plan was computed for this document.
