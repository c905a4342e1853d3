# lna_input: the design analysis behind the sizes

This is the analysis behind the sizes in `designs/lna_input.yaml`, the network of the ziguard specification's section "Use cases, 1". That network is the RF-pad network of "A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS" (Section II.A, equations (1) to (3)), rebuilt from the kit's ESD diodes and an RC-triggered power clamp in IHP SG13G2.

Sources of the figures:

- **Final run.** `make DESIGN=lna_input` on commit 2e2628a, 2026-12-17 (clamp ballast folded: two rppd of 30 x 0.5 um in parallel per finger, `ballast_segments: 2`; VDD and VSS rails 10 um wide; stripe-to-base-ring gap 2.0 um). Benches ran in their short form on the post-layout netlist at three corners: tt; slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V); fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The extraction is typical at every corner (one ITF). Files read: `compile.json`, `extract/report.json`, `bench/*.json`, `rows/signoff.json`, `rows/faults.json` and `check.json`.
- **Previous runs.** `make DESIGN=lna_input` on commit beb5c98, 2026-12-17 (one rppd ballast of 60 x 0.5 um per finger, 16 um rails, gap 2.0 um), and on commit 17e97d5, 2026-12-17 (ballast rppd 40 x 0.5 um, 16 um rails, gap 1.2 um), with the same benches and corners. Their figures are steps of the history in section 5; they can be reproduced from those commits.
- **Schematic study.** The study made today with ngspice 45 that chose the topology and the sizes, attempt D1_final: 6 clamp fingers of 200 um, with no route R unless stated.
- **Simulations run for this document.** ngspice 45 with PDK=ihp-sg13g2, the kit's `.spiceinit` beside each deck and `set num_threads=1`. The hand-written decks (`hbm_short`, `stripe_dc_*`, `stripe_ac*`, `ballast*`) are committed in `reports/lna_input-design/`; run each from a folder holding it and the kit's `.spiceinit` (its model path finds the kit's libraries). The `pl_*` decks are copies of a flow run's own HBM decks with its post-layout netlist (`deck.sp` with `dut.spice` from `build/lna_input/bench/runs/hbm_ps_slow_*` and `hbm_ns_slow_*`, and for PS also the tt and fast runs); being extraction output they are not committed. The `2e2628a/pl_*` copies reproduce the final run's rows to every printed digit (4.38013 V PS and -3.04475 V NS at slow, 4.3634 V and 4.36464 V PS at tt and fast) and also write node voltages; the `beb5c98/pl_*` copies reproduced that run's 4.45936 V PS and -3.09937 V NS; the `pl_*` copies without a prefix are those of the 17e97d5 run. A `_r137` suffix marks a copy with every extracted route resistor (`Rpar*`) scaled by 1.37 and nothing else changed.
- **Intermediate layout and intermediate runs.** These figures were computed while the layout was being drawn, some by `make DESIGN=lna_input` with the code of a later commit run from a scratch folder; they cannot be reproduced from a commit. Section 5 names each one.

HBM figures come from a stated model: the benches' HBM source and the kit's device models. They do not come from silicon.

## 1. HBM peak current and its share

| quantity | figure | source |
|---|---|---|
| HBM source into a short, 1 kV | 0.605 A at 18.0 ns | `hbm_short.spice` (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays, as in the project's hbm_source bench); the kit notes, section "ESD behaviour", give 0.60 A |
| source current into the network, final run (2e2628a) | 0.602 A (PS 0.6020 A, NS 0.6027 A, all corners) | `bench/hbm_ps.json`, `hbm_ns.json` (`i_src_max` / `i_src_min`) |
| per up-stripe (PS), 3 stripes | analysis 0.20 A; post-layout 0.196 A (0.589 A in the m=3 device) | `diode_peak`, hbm_ps, tt/slow/fast |
| per down-stripe (NS), 3 stripes | analysis 0.20 A; post-layout 0.201 A (0.603 A) | `diode_peak`, hbm_ns |
| per clamp finger (PS), 4 fingers | analysis 0.15 A; post-layout 0.143 / 0.143 / 0.158 / 0.158 A at slow (largest 10.5 % above smallest; 12.2 % at fast, 11.6 % at tt). beb5c98 run: 9 % at slow; 17e97d5 run with the 40 um ballast: 6 % | `clamp_finger_peak`, hbm_ps |

The schematic study had 6 fingers, so each one carried 0.10 A there. In PS about 13 mA of the source current does not pass through the up-diodes: it goes to the 10 pF stray, the gate load and the T branch. The finger currents spread more than in the 17e97d5 run because the ballast is lower (3.49 ohm against 5.24 ohm at slow): the difference in clamp route R between the fingers weighs more. In the 2e2628a run fingers 0 and 1 (the bench's numbering) have 1.82 ohm of clamp route (VDD side plus VSS side) and carry 0.143 A, fingers 2 and 3 have 1.17 to 1.18 ohm and carry 0.158 A; in the beb5c98 run the two pairs had 2.16 to 2.19 and 1.58 to 1.62 ohm. The gap between the pairs grew from about 0.57 to 0.64 ohm against the same ballast, hence the wider spread.

## 2. The 5.0 V budget at the slow corner

**Up- and down-stripe drops.** `stripe_dc_{tt,slow,fast}.spice` forces a DC current through one diodevdd_2kv stripe and one diodevss_2kv stripe of the kit's models. The ESD diodes have no process corners, so only the temperature changes between the decks.

| stripe drop at 0.20 A | tt (27 C) | slow (125 C) | fast (-40 C) |
|---|---|---|---|
| diodevdd_2kv (up) | 2.670 V | 2.600 V | 2.711 V |
| diodevss_2kv (down) | 2.207 V | 2.143 V | 2.246 V |

**Route resistance.** The route R comes from `extract/report.json` of the final run (commit 2e2628a), a star of one resistor per pin net. LVS combines each diode kind into one device with m=3. The figures, with the beb5c98 run's in brackets, are:

- PAD to the up-diodes' terminals: 1.063 ohm (1.132 ohm).
- PAD to the down-diodes' terminals: 1.085 ohm (1.154 ohm).
- Up-diode ring to the VDD pin: 0.335 ohm (0.313 ohm).
- Down-diode ring to the VSS pin: 0.402 ohm (0.424 ohm).

The PAD routes fell by 0.07 ohm with the row 102.6 um shorter (the TopMetal2 PAD bus runs along the row; section 5). The up-diode ring route rose by 0.022 ohm and the down-diode ring route fell by 0.022 ohm, with the rails narrower (10 um against 16 um) and shorter at once; neither ring change was traced to its shapes.

These were computed by klayout.pex RNetExtractor, because Magic does not recognise the ESD diodes.

The clamp routes were computed by Magic extresist (the flow's run with the diode recognition layer removed, as its report states):

- VDD pin to each finger's ballast: 0.64 to 1.00 ohm (beb5c98 run: 0.99 to 1.29 ohm).
- Each finger's VSS-side terminal to the VSS pin: 0.49 to 0.86 ohm (0.59 to 0.92 ohm).

The extraction is typical. The kit notes (section "Wiring R across corners") give about 1.37 x the wiring R at 125 C, before any process spread. The right-hand column applies that factor to the route terms.

The clamp terms are node voltages from `2e2628a/pl_ps_slow`, read at the PAD peak (18.05 ns), for finger 0 (0.143 A; its routes are 1.00 ohm on the VDD side, the longest VDD route, and 0.81 ohm on the VSS side). The ballast is now two rppd of 30 x 0.5 um in parallel per finger, which LVS writes as one rppd with m=2. `ballast30x2_slow.spice` computes it at 3.490 ohm at res_wcs and 125 C, which gives 0.500 V at 0.143 A; the same deck with two separate instances (`ballast30x2_slow_two.spice`) gives the same 3.490 ohm, so the m=2 form changes nothing. At res_typ and 27 C it is 3.333 ohm (the 3.3 ohm of the kit PCell formula) and at res_bcs and -40 C 3.172 ohm (`ballast30x2_tt`, `ballast30x2_fast`). These are the figures of the single 60 x 0.5 um rppd of the beb5c98 run to 0.001 ohm (`ballast60_{tt,slow,fast}.spice`: 3.334 / 3.491 / 3.172 ohm). The 40 um ballast of the 17e97d5 run was 5.24 ohm at slow (`ballast_slow.spice`).

**PS at slow (PAD -> up-diodes -> VDD -> clamp -> VSS):**

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| up-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.600 V | 2.600 V |
| PAD route, 1.063 ohm x 0.589 A | 0.626 V | 0.858 V |
| up-diode ring -> VDD pin, 0.335 ohm x 0.589 A | 0.198 V | 0.271 V |
| clamp routes, VDD side 1.00 ohm + VSS side 0.81 ohm, x 0.143 A | 0.260 V | 0.356 V |
| ballast (folded, 2 x 30 um), 3.49 ohm x 0.143 A | 0.500 V | 0.500 V |
| clamp channel (with the 0.07 ohm source strap; node voltages of `2e2628a/pl_ps_slow`) | 0.227 V | 0.227 V |
| **sum (analysis)** | **4.411 V** | **4.812 V** |
| VDD at the PAD peak (clamp routes + ballast + channel) | 0.987 V | 1.065 V (`2e2628a/pl_ps_slow_r137`) |
| post-layout row, slow (final run, commit 2e2628a) | **4.380 V** | **4.758 V** (`2e2628a/pl_ps_slow_r137`) |
| margin to the 5.0 V limit | 0.620 V | 0.242 V |

In the final run, VDD at the PAD peak was 0.900 / 0.987 / 0.860 V at tt / slow / fast (node voltages of `2e2628a/pl_ps_{tt,slow,fast}`; beb5c98 run 0.956 / 1.040 / 0.918 V; 17e97d5 run 1.186 / 1.266 / 1.140 V). At slow it is the sum of the clamp's route, ballast and channel terms above (0.260 + 0.500 + 0.227 V). The flow's `vdd_vmax` prints 0.900 / 1.012 / 0.860 V. At slow its maximum is not at the PAD peak: it is an early peak of 1.012 V at 0.77 ns, while the clamp gate is still coming up (0.58 V at 0.72 ns) and the PAD is at 2.1 V. The beb5c98 deck has the same early peak (1.017 V at 0.76 ns, `beb5c98/pl_ps_slow`), below its 1.040 V at the PAD peak, so there `vdd_vmax` was the PAD-peak figure. In the schematic study, VDD at the PAD peak was 0.783 V at slow (0.512 V at tt): 6 fingers at 0.10 A, a ballast of about 1 ohm, and no routes.

The analysis with typical R is 0.7 % above the row. That difference is about the current: the stripes carry 0.196 A, not 0.20 A. The post-layout up-diode drop is 2.569 V (node voltages of `2e2628a/pl_ps_slow`).

With the route R scaled by 1.37, PS at slow stays under the 5.0 V limit. The analysis gives 4.81 V. The simulation with every extracted route resistor scaled by 1.37 (`2e2628a/pl_ps_slow_r137`, slow corner, copy of the final run's deck; its unscaled copy `2e2628a/pl_ps_slow` gives the row's 4.38013 V) gave 4.758 V: met, with 0.24 V of margin. In it finger 0 carried 0.141 A. The analysis is 1.1 % above it, again mostly because the stripes carry 0.196 A. The same simulation gave 4.868 V on the beb5c98 run (`beb5c98/pl_ps_slow_r137`, 0.13 V of margin) and 5.092 V on the 17e97d5 run (`pl_ps_slow_r137`), over the limit; that result was the reason for the 60 um ballast (section 5). The row as signed off still uses typical wiring R, as the project's benches do at every corner; the x1.37 figure is from this document's simulation, not from the flow.

**NS at slow (VSS -> down-diodes -> PAD).** VSS is the return, and each clamp finger carries 23 uA (final run, slow; 21 uA in the beb5c98 run).

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| down-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.143 V | 2.143 V |
| PAD route, 1.085 ohm x 0.603 A | 0.654 V | 0.896 V |
| down-diode ring -> VSS pin, 0.402 ohm x 0.603 A | 0.242 V | 0.332 V |
| **sum (analysis)** | **3.039 V** | **3.371 V** |
| post-layout row, slow (final run, commit 2e2628a) | **3.045 V** | **3.376 V** (`2e2628a/pl_ns_slow_r137`) |
| margin to the 5.0 V limit | 1.955 V | 1.624 V |

The analysis is 0.2 % below the row (0.1 % below with x1.37): the down-stripes carry 0.201 A, and the post-layout down-diode drop is 2.148 V (node voltages of `2e2628a/pl_ns_slow`). The unscaled copy `2e2628a/pl_ns_slow` gives the row's -3.04475 V. NS at slow with the route R x 1.37 is met with 1.62 V of margin (beb5c98 run: 3.450 V, `beb5c98/pl_ns_slow_r137`; 17e97d5 run: 3.480 V, `pl_ns_slow_r137`). The worst NS corner of the row is fast (3.147 V, 1.85 V of margin).

## 3. C_ESD budget (2.44 GHz, PAD at 0.5 V, VDD at the corner voltage)

The junction term is the operating C at the PAD terminal, computed by `stripe_ac_{tt,slow,fast}.spice`:

- The diodevdd junction is reverse-biased by VDD - 0.5 V: 0.70 V at tt, 0.58 V at slow, 0.82 V at fast.
- The diodevss junction is reverse-biased by 0.5 V.

The extraction's `pad_c` section (final run, commit 2e2628a) simulates both junctions at 0.5 V reverse and 27 C. It gives 25.35 fF (diodevdd) and 27.87 fF (diodevss), 159.6 fF for all six stripes.

Magic's PAD C in the same section (`pad_c.wiring`) is 74.5 fF: 55.3 fF to VSS plus 19.2 fF to VDD, typical at every corner (beb5c98 run: 80.6 fF, 61.4 fF plus 19.2 fF; 17e97d5 run: 78.4 fF, 56.7 fF plus 21.7 fF). The pad is 40 x 40 um of TopMetal2 only; the kit notes (section "Models") give 10.2 fF for it. So the wiring is 74.5 - 10.2 = 64.3 fF. The whole fall of 6.1 fF from the beb5c98 run is in the C to VSS. The two intermediate runs of section 5 (folded ballast with 16 um and with 10 um rails) give the same C_ESD to 0.1 fF, so none of the fall comes from the narrower rails; it comes with the folded ballast, that is the shorter row and PAD bus.

| term | tt | slow | fast |
|---|---|---|---|
| pad, 40 x 40 um TopMetal2-only (kit notes) | 10.2 fF | 10.2 fF | 10.2 fF |
| wiring: Magic PAD C less the pad | 64.3 fF | 64.3 fF | 64.3 fF |
| 3 x diodevdd_2kv (24.05 / 25.97 / 22.34 fF each) | 72.2 fF | 77.9 fF | 67.0 fF |
| 3 x diodevss_2kv (27.86 / 29.20 / 26.57 fF each) | 83.6 fF | 87.6 fF | 79.7 fF |
| **sum (analysis)** | **230.3 fF** | **240.0 fF** | **221.3 fF** |
| cesd bench, final run (commit 2e2628a) | 230.3 fF | 240.0 fF | 221.3 fF |
| specification's limit | 250 fF | 250 fF | 250 fF |
| margin | 19.7 fF | 10.0 fF | 28.7 fF |

The analysis and the bench agree to within 0.1 fF. C_ESD is met at every corner; the margin at slow, the worst corner, is 10.0 fF (3.9 fF in the beb5c98 run, 6.1 fF in the 17e97d5 run). Equations (1) to (3) of the reference paper turn these figures into the bench inductor (final run, tt):

- C_MT is 49.6 fF at tt.
- L_eq (equation (1)) is 18.5 nH.
- L_ESD (equation (2)) is 104.3 nH; the HBM, ramp and leakage benches used it (beb5c98 run: 18.0 nH and 103.9 nH).

## 4. Where the analysis and the figures differ by more than 20 %

The budgets in sections 2 and 3 agree with the post-layout rows to within 1.1 %. The schematic study does not. Compared with the final run (commit 2e2628a) at slow:

- PS is 3.37 V in the study against 4.38 V here (+30 %).
- NS is 2.15 V against 3.05 V (+42 %).
- The tt C_ESD is 166 fF against 230 fF (+39 %).

The causes are:

- **No route R in the study.** Here the route IR is 0.82 V in PS (PAD route plus ring route) and 0.90 V in NS. That accounts for all of the NS difference (0.90 V against 0.89 V).
- **The clamp.** Four fingers, each with a folded ballast of two 30 um wide rppd (3.49 ohm at slow), replaced six fingers with a 200 um wide one. At the PS peak, the ballast drops 0.50 V where the study's dropped about 0.1 V, and the clamp routes add 0.26 V. VDD at the peak went from 0.78 V to 0.99 V. Route IR and VDD together account for the PS difference (0.82 + 0.20 V against 1.01 V).
- **The star-R model.** The post-layout netlist is a star of one resistor per pin net. Diode-to-clamp current therefore leaves the diode ring, goes to the VDD pin point and goes back out to each finger. On the drawn 10 um rails, part of it would flow along the rail directly. So the 0.198 V ring term and the clamp route terms are an upper bound, and the post-layout PS figure is pessimistic by an amount that was not computed.
- **Wiring C.** The study's C_ESD had no wiring: it was the pad plus the junctions. Here the wiring adds 64 fF, which is the whole difference (166 + 64 fF against 230 fF).

## 5. Layout decisions and what each was for

Figures in this section are from the intermediate layout unless a row names a commit: they were computed while the layout was drawn and cannot be reproduced from a commit. The rows of the runs on commits 17e97d5, beb5c98 and 2e2628a (`make DESIGN=lna_input`) can be reproduced from those commits. The PAD C is Magic's C of the PAD node, with the same extraction setup. The HBM figures are post-layout bench runs at tt / slow / fast.

- **PAD net off the spine.** The PAD bus was a Metal3 bus under the clamp fingers. It was replaced by:
  - a via stack on each diode stripe;
  - TopMetal1/TopMetal2 straps;
  - a TopMetal2 bus above the row, never over a clamp finger or the detector (rule ZG.pad_clear checks this).
- **PAD C, step by step:**

| layout | PAD wiring C |
|---|---|
| full-length PAD stack on each stripe | 189 fF (C_ESD 280 fF at tt, over the 250 fF limit) |
| stack shortened to 6 um at the stripe centre | 125 fF |
| stripe Metal2 only at the centre (6 um); 4 clamp fingers of 300 um instead of 6 of 200 um (shorter row and bus) | 102 fF |
| stripe-to-ring gap 0.6 -> 1.2 um; bus 10 -> 6 um | 81 fF |
| stack and stripe Metal2 4 um | 76 fF (3 um: 73 fF; 8 um: 86 fF) |
| 4 fingers of 400 um (longer row), run on commit 17e97d5 | 78.4 fF |
| stripe-to-ring gap 1.2 -> 2.0 um and 60 um ballasts (row 89.6 um longer), run on commit beb5c98 | 80.6 fF (`extract/report.json`) |
| ballast folded into two 30 um rppd per finger (row 102.6 um shorter) and 10 um rails, final run on commit 2e2628a | 74.5 fF (55.3 fF to VSS, 19.2 fF to VDD; `extract/report.json`) |

- **One dual-diode finger alone:**
  - 21 fF with full stripe Metal2 and a 0.6 um gap;
  - 15.7 fF with Metal2 at 6 um;
  - 12.0 fF with the gap also at 1.2 um;
  - 11.1 fF with a 2.0 um gap.

  The 17e97d5 design kept 1.2 um; the designs of commits beb5c98 and 2e2628a use 2.0 um. In the whole cell (run on beb5c98) the PAD C did not fall: it rose from 78.4 to 80.6 fF (C to VDD -2.5 fF, C to VSS +4.7 fF). The cell is 556.2 um long against 466.6 um, 89.6 um more. That matches 20 um more per clamp finger (the rppd ballast's width lies along the row) and 3.2 um more per diode finger (four gaps of 0.8 um more). The TopMetal2 PAD bus runs along the row, past three of the four clamp fingers, so it is longer too, and so are the PAD routes (1.07 -> 1.13 ohm). The longer bus is the likely cause of the rise. Its share and the gap's saving were not computed separately.
- **Rejected:**
  - Widening the stack beyond the stripe (more vias) added 30 fF.
  - Two columns of TopVia2 added 4.4 fF to save about 0.09 ohm.
- **PS peak on the post-layout netlist:**

| step | PS peak, tt / slow / fast |
|---|---|
| first extraction | 6.42 V (see below) |
| with every stripe's terminal (fixed in the extraction) | 4.86 / 4.89 / 4.85 V |
| Metal5 over the VDD and VSS rails, and a taller clamp VDD port | 4.73 / 4.76 / 4.72 V |
| clamp fingers 300 -> 400 um, intermediate run | 4.67 / 4.68 / 4.67 V, C_ESD 234 / 244 / 225 fF |
| clamp fingers 300 -> 400 um, run on commit 17e97d5 | 4.674 / 4.683 / 4.669 V; NS 3.185 / 3.121 / 3.224 V; C_ESD 234.1 / 243.9 / 225.1 fF; ramp 104 / 237 / 57 uA. With route R x 1.37 at slow: PS 5.092 V (`pl_ps_slow_r137`), over 5.0 V |
| ballast 40 -> 60 um, stripe gap 1.2 -> 2.0 um, intermediate run (same layout code, run from a scratch folder, not a commit) | 4.447 / 4.459 / 4.449 V; NS 3.163 / 3.099 / 3.202 V; C_ESD 236.3 / 246.1 / 227.3 fF |
| the same sizes, run on commit beb5c98 | 4.446 / 4.459 / 4.449 V; NS 3.163 / 3.099 / 3.202 V; C_ESD 236.3 / 246.1 / 227.3 fF; ramp 104 / 237 / 57 uA; area share 33 %. With route R x 1.37 at slow: PS 4.868 V (`beb5c98/pl_ps_slow_r137`), NS 3.450 V |
| ballast folded (two rppd of 30 x 0.5 um per finger), 16 um rails, intermediate run (the 2e2628a code with 16 um rails, run from a scratch folder, not a commit) | 4.321 / 4.338 / 4.321 V; NS 3.113 / 3.049 / 3.152 V; C_ESD 230.3 / 240.0 / 221.3 fF; area share 35.4 % |
| rails 16 -> 10 um, intermediate run (same code, scratch folder) | 4.363 / 4.380 / 4.365 V; C_ESD 230.3 / 240.0 / 221.3 fF; area share 39.3 % |
| the same sizes, final run on commit 2e2628a | 4.363 / 4.380 / 4.365 V; NS 3.108 / 3.045 / 3.147 V; C_ESD 230.3 / 240.0 / 221.3 fF; ramp 104 / 237 / 57 uA; area share 39.3 %. With route R x 1.37 at slow: PS 4.758 V (`2e2628a/pl_ps_slow_r137`), NS 3.376 V (`2e2628a/pl_ns_slow_r137`) |

  The first figure was high because LVS had combined three stripes into one ESD device (m=3), and the extraction took that device's ports from one stripe only. That gave a 2.7 ohm PAD route. The 17e97d5 run had 1.07 ohm, the beb5c98 run 1.13 ohm, the final run (2e2628a) 1.06 ohm.
- **Ballast 40 -> 60 um and stripe gap 1.2 -> 2.0 um (commit beb5c98).** The 17e97d5 design met PS at slow with typical wiring R (4.683 V), but the kit notes (section "Wiring R across corners") give about 1.37 x the wiring R at 125 C, and with it PS at slow was 5.092 V, over the 5.0 V limit. The ballast was the largest term that was not a diode drop: 5.24 ohm at slow, 0.77 V at the PS peak. At 60 um it is 3.49 ohm at slow (3.3 ohm by the kit PCell formula) and drops 0.505 V. PS at slow fell by 0.224 V, to 4.459 V with typical wiring R and 4.868 V with x 1.37, which is under the limit. The smaller ballast left the clamp fingers sharing within 9 % instead of 6 % (section 1); the ramp row did not change (237 uA at slow in both runs). The wider ballast also made each clamp finger 20 um longer along the row (80 um for the row), which adds PAD C (see PAD C above). The stripe gap went to 2.0 um to take back some of that C: 0.9 fF per finger in the intermediate layout. In the beb5c98 run C_ESD was still 2.2 fF above the 17e97d5 run's (246.1 fF at slow, 3.9 fF of margin); the folded ballast below took that length back.
- **Ballast folded: two rppd of 30 x 0.5 um per finger (commit 2e2628a).** The 60 um ballast's width lay along the row, so it set the clamp finger's length (63.1 um in the beb5c98 run). The folded ballast keeps the resistance and puts the width across: two rppd of 30 x 0.5 um in parallel (`ballast_segments: 2`), the second mirrored under the first. Their VDD terminals face each other and form the finger's VDD port; the second one's drain terminal reaches the drain bus by Metal1 bars on both sides. The kit's LVS writes the two segments as one rppd with m=2. The resistance is the same: 3.333 / 3.490 / 3.172 ohm at tt / slow / fast (`ballast30x2_{tt,slow,fast}.spice`), against 3.334 / 3.491 / 3.172 ohm for the single 60 um rppd (about 3.3 ohm by the kit PCell formula in both). The clamp finger is 37.4 um long (leaf-cell box in the 2e2628a run's GDS) instead of 63.1 um (the beb5c98 row, with the same diode fingers, was 102.6 um longer over four clamp fingers), so the row is 453.6 um long against 556.2 um, and shorter than the 17e97d5 row (466.6 um) as well. What the shorter row gave, intermediate run with 16 um rails against the beb5c98 run: PS at slow 4.459 -> 4.338 V (-0.121 V), NS at slow 3.099 -> 3.049 V, C_ESD at slow 246.1 -> 240.0 fF (margin 3.9 -> 10.0 fF), area share 33 -> 35.4 %. In the final run the PAD routes are 0.07 ohm lower (1.13 -> 1.06 ohm to the up-diodes), the clamp VDD routes 0.99 to 1.29 -> 0.64 to 1.00 ohm, and the PAD C to VSS 61.4 -> 55.3 fF (section 3); the rails are 102.6 um shorter, and the TopMetal2 PAD bus, which runs from the pad past three clamp fingers to the last diode finger (230.2 um long in `compile.json`), about 77 um shorter. The finger sharing at slow went from within 9 % to within 10.5 % (section 1).
- **Rails 16 -> 10 um (commit 2e2628a).** The VDD and VSS rails under the row (Metal3 with Metal5 over it) were narrowed from 16 um to 10 um, for area: the cell's height fell from 119.1 to 107.1 um and the cells' share of the bounding box rose from 35.4 % to 39.3 % (intermediate runs; beb5c98 run: 33 %). The cost, between the two intermediate runs: PS +0.042 V at slow (4.338 -> 4.380 V), +0.042 / +0.044 V at tt / fast; C_ESD unchanged to 0.1 fF at every corner. The final run's NS (3.108 / 3.045 / 3.147 V) is within 0.005 V of the 16 um intermediate run's. The Magic C between VDD and VSS fell from 1.035 pF (beb5c98 run) to 0.760 pF (2e2628a run), from the narrower and shorter rails together. With the rails at 10 um, PS at slow keeps 0.62 V of margin with typical wiring R and 0.24 V with x1.37 (section 2).
- **Hold-on.** M_T (40u, ng 8) is fed from the pad side through L_ESD. It keeps the clamp gate up while the up-diodes conduct. In the final run (2e2628a) the gate was at 1.77 V at the slow PS peak (`2e2628a/pl_ps_slow`; 1.82 V in the beb5c98 run, `beb5c98/pl_ps_slow`; 2.05 V in the 17e97d5 run, `pl_ps_slow`). Without M_T, the schematic study's plain inverter released at about 100 ns, and VDD rose to 5.8 V (attempt A3).
- **Inverter pull-down 4 um, not 1 um.** In the schematic study, 1 um let a 1 V RF swing on the pad turn the clamp on: 11 mA at slow. 4 um kept it off, with 2 uA at 1 V and 4 uA at 1.5 V. The HBM figures were the same for 1, 4 and 12 um.

## 6. Rows of the final run (`make DESIGN=lna_input`, commit 2e2628a)

| row | kind | limit | tt | slow | fast | status, margin at the worst corner |
|---|---|---|---|---|---|---|
| hbm_gate_peak_ps | binding | <= 5.0 V | 4.363 V | 4.380 V | 4.365 V | met, 0.62 V (slow); with wiring R x 1.37 at slow 4.758 V, 0.24 V (section 2) |
| hbm_gate_peak_ns | binding | <= 5.0 V | 3.108 V | 3.045 V | 3.147 V | met, 1.85 V (fast); with wiring R x 1.37 at slow 3.376 V, 1.62 V |
| ramp_clamp_peak | binding | <= 2 mA | 104 uA | 237 uA | 57 uA | met, 1.76 mA (slow) |
| cesd | binding | <= 250 fF | 230.3 fF | 240.0 fF | 221.3 fF | met, 10.0 fF (slow) |
| clamp_leakage | stretch | <= 0.1 uA | 0.381 uA | 2.54 uA | 0.089 uA | **missed** at tt and slow (met at fast, 0.011 uA); worst 2.54 uA at slow, 25 x the limit |
| detector_tau (res_typ, cap_typ, 27 C) | check | 0.1 us +/- 10 % (the issue's band) | 99.4 ns | - | - | met, 0.6 ns from the centre, 9.4 ns inside the band |

None of this issue's binding rows is missed in the final run. All HBM runs passed their start and convergence checks:

- The tester read +/-1000.0 V at t = 0.
- The tt base and tight settings agreed to 2e-5 (relative change 1.1e-5 in PS, 6.4e-6 in NS; the bench's limit is 0.02).

Clamp leakage is the stretch row. It is missed by the 1600 um clamp at 125 C, and at tt as well; the figures are the same as in the beb5c98 and 17e97d5 runs (the ballast and the rails do not set them). The clamp devices' own current is 379 / 2510 / 85 nA. That is above the kit notes' per-um figures for the schematic device, which give 104 / 736 / 22 nA for 1600 um. The cause (for example, the extracted drain and source areas of the post-layout devices) was not investigated.

The cell's bounding box is 453.6 x 107.1 um (48 574 um2), and the leaf cells' boxes, merged, fill 19 111 um2 of it: 39.3 % (`compile.json`, final run on commit 2e2628a; the beb5c98 run had 556.2 x 119.1 um and 33 %, the 17e97d5 run 466.6 x 119.1 um and 34 %). The target that the cells fill at least half the bounding box is **not met**: 39.3 % against 50 %, 10.7 points short; the box would have to lose about 10 350 um2 (to 38 222 um2) at the same cells. Where the area goes, computed from the leaf-cell boxes of the run's GDS:

- The RC detector with its 10 pF MIM (two cap_cmim plates of 57.67 x 57.67 um) is one cell of 119.7 x 73.1 um, 8 751 um2: 46 % of all the cells' area, more than the seven row fingers together (8 182 um2: four clamp fingers of 37.4 x 30.8 um, three dual-diode fingers of 28.0 x 42.5 um). The pad cell is 2 080 um2, the trigger 98 um2.
- The detector's height (73.1 um) sets the top of the box. Over the row, whose cells are 30.8 um (clamp) and 42.5 um (diode) tall, that leaves 11 282 um2 with no leaf cell (23 % of the box); the TopMetal2 PAD bus runs there.
- The rails and channel tracks under the row (VDD and VSS, 10 um each, and the G, X and T tracks) are a band 34.0 um tall across the whole width, 15 423 um2 with no leaf cell (32 % of the box).
- The pad's column at the left end, including the clearance between the pad and the first clamp finger, holds 2 685 um2 with no leaf cell (6 % of the box).

The sign-off rows in `rows/signoff.json` were read:

- DRC 0;
- LVS true;
- laid out whole;
- extraction true;
- common-centroid placement;
- GDS and SPICE views.

`check.json` of the final run (commit 2e2628a) was also read; the checker exited with code 0. In it:

- The four binding rows of this issue are met.
- detector_tau is met.
- The seven sign-off and view rows are met.
- The eight planted faults are all caught, ZG.pad_clear's fault_pad_over_clamp among them.
- clamp_leakage is printed as missed, with its worst figure of 2.54 uA at slow.
- 30 rows are not built yet: the LNA client, the sweeps, the pad forms and the other stretch rows.
- The checker counts 23 release-blocking rows. All of them are rows that are not built yet.

## 7. Not done or not modelled

- **No snapback.** The MOS models hold no snapback or breakdown. Figures above 5 to 6 V are outside what they represent (kit notes, "ESD behaviour").
- **Typical wiring R only.** The extraction has no wiring-R corners (typical ITF only). The slow rows therefore use 27 C wiring R. The effect of the 1.37 factor is estimated in section 2 and simulated on copies of the final run's slow PS and NS decks only (4.758 V and 3.376 V). It is not part of the flow. The factor is for temperature alone; process spread of the wiring R is not included.
- **Folded ballast as one device.** LVS writes each finger's two ballast segments as one rppd with m=2, so the post-layout netlist has one route R from the VDD pin to that device and one 0.070 ohm resistor from the ballast to the clamp device. The two segments are simulated as equal and in parallel; a different route to each segment (the second one's drain terminal reaches the drain bus by Metal1 bars) is not modelled, and whether those bars are in the 0.070 ohm was not traced.
- **Area share under half.** The leaf cells fill 39.3 % of the bounding box (final run, commit 2e2628a); the target of at least half is not met. The detector's 10 pF MIM cell alone is 8 751 um2, taller than the row, and the rails and tracks under the row and the pad's clearance column hold no leaf cell (section 6). No other floor plan (for example the detector beside the pad or under the PAD bus, or the channel tracks under the cells) was computed for this document.
- **Star model of route R.** Route R is one resistor per pin to each terminal, and the m=3 ESD devices are lumped. Current sharing between individual stripes, and rail-to-rail current paths, are not modelled.
- **Early VDD peak.** At slow the flow's `vdd_vmax` (1.012 V) is an early peak at 0.77 ns, before the clamp is on, not the VDD at the PAD peak (0.987 V). The beb5c98 deck has it too (1.017 V at 0.76 ns); its cause was not traced. It does not set the PAD peak, and it is far below the 5.0 V limit.
- **HBM source.** The HBM figures come from the stated HBM source of the benches, not from silicon. Only 1 kV was run, in the PS and NS modes.
- **Not run on this layout:**
  - 2 kV HBM;
  - the TLP-like edge;
  - the RF-swing check (run only in the schematic study);
  - Monte Carlo.
- **ESD diode models.** These have no process corners; only their temperature changes between corners.

## 8. Equal path resistance (commit aa93d01)

The router now gives every finger the same path R to the pad and to its rail (row router_equal_resistance; the issue "Equal path resistance, proven by an independent extraction; clamp current sharing with fixed-seed Monte Carlo; gates that judge the cause" sets its limits: at most 5 % spread per class, the router's estimate within 10 %). Sections 1 to 7 describe the 2e2628a run and are left as they were; this section gives what changed and the figures of `make DESIGN=lna_input` on commit aa93d01 (the CI run on a fresh clone, tt, slow and fast as in section 6).

What changed in the layout:

- **Pins.** VDD and VSS are the Metal5 rails along their whole length (`Metal5.pin`); the chip's supply rails run over them. Each clamp finger and each diode finger of a kind has the same straps, so its path to its rail is its own straps. PAD is the pad's TopMetal2.
- **PAD feed.** The TopMetal2 bus along the row, which gave the diode finger nearest the pad 0.26 ohm less than the farthest one (2.72 against 2.98 ohm to the stripe's contacts, 9.6 %; the path extraction run from a scratch folder on the layout of commit e2f3532 with the pin shapes added), is replaced by one TopMetal2 lane per diode finger from the pad's edge, sized by the router: the nearest finger's lane lowest and narrowest (2.14 um, with one row of TopVia2 taken from its plates), the farthest one 4 um wide (`pad_bus_um`). Each stripe has a TopMetal1 plate with 2 x 2 TopVia2 and a 2 um TopMetal2 drop; the finger's two drops meet in a bar and a stub up to the lane, so both stripes of a finger see the same lane.
- **No pad tab.** The lanes start at the pad's edge.

Attempts for the PAD feed, each compiled from the working tree before commit aa93d01 in a scratch folder and its PAD node's C taken by Magic the way the extraction stage does (the flattened GDS without the ESD stripes); the R is the router's estimate from the pad's edge to a stripe's Metal2:

| PAD feed | PAD wiring C (Magic) | path R, pad edge to stripe Metal2 |
|---|---|---|
| the bus of commit e2f3532 (one 6 um TopMetal2 bus along the row) | 74.5 fF | no estimate (the extraction: 2.72 to 2.98 ohm to the contacts, 9.6 % spread) |
| a lane per finger, the farthest lowest; TopMetal1 drops under the lanes, 3 x 3 TopVia2 landing, lanes up to 6 um | 90.4 fF | 2.31 ohm |
| a lane per finger, the nearest lowest; all TopMetal2 above the plates, 3.86 um drops, lanes up to 6 um | 83.2 fF | 2.36 ohm |
| the same, lanes above the diode fingers' top edge | 89.5 fF | 2.47 ohm |
| the same, 2 um drops, 2 x 2 TopVia2, lanes up to 6 um | 81.9 fF | 2.50 ohm |
| the same, lanes up to 4 um (chosen) | 78.5 fF | 2.68 ohm |
| the same, lanes up to 3 um | 77.5 fF | 3.24 ohm |
| one column of TopVia2 and 2 um drops, lanes up to 6 um | 75.3 fF | 3.00 ohm |

The chosen feed costs 4.0 fF of PAD C against the e2f3532 bus (78.5 against 74.5 fF; in the aa93d01 run 78.5 fF, 57.9 fF to VSS plus 20.6 fF to VDD). Its stripe path to the contacts is 3.00 to 3.01 ohm, about the bus's farthest one (2.98 ohm). The lanes' C is mostly their edges and their run over the row: their widths change it less than their number.

Figures of the aa93d01 run:

| row | tt | slow | fast | 2e2628a run (tt / slow / fast) |
|---|---|---|---|---|
| hbm_gate_peak_ps (<= 5.0 V) | 4.173 V | 4.196 V | 4.173 V | 4.363 / 4.380 / 4.365 V |
| hbm_gate_peak_ns (<= 5.0 V) | 3.009 V | 2.946 V | 3.048 V | 3.108 / 3.045 / 3.147 V |
| cesd (<= 250 fF) | 234.3 fF | 244.0 fF | 225.3 fF | 230.3 / 240.0 / 221.3 fF |
| ramp_clamp_peak (<= 2 mA) | 104 uA | 237 uA | 57 uA | the same |
| sweep_finger_sharing (<= 0.2) | 0.00021 | 0.00020 | 0.00023 | clamp fingers within about 10 % (section 1) |
| sweep_sharing_mc (<= 0.2, 8 seeds) | 0.0085 (seed 6) | - | - | not run |

C_ESD at slow keeps 6.0 fF of margin (10.0 fF in the 2e2628a run). PS fell by 0.18 to 0.19 V: the clamp fingers no longer differ in route R (their VSS paths were 0.49 to 0.86 ohm in the 2e2628a run's star; every finger now has 0.273 ohm from the rail to its sources and 0.403 ohm to its ballast head), and the post-layout netlist gives each finger and each ESD stripe its own path instead of a star from the pin text at the row's centre. The PS run with the wiring R x 1.37 (section 2) was not repeated on this layout.

Router row, from the extraction report (`extract/report.json`, `paths`): per class the spread of the paths to the device's contacts and to the router's ports, and the router's estimate against the extraction:

| class | path to the contacts (ohm) | spread | router's estimate, worst |
|---|---|---|---|
| PAD@up | 3.000 to 3.010 | 0.30 % | -0.4 % |
| PAD@down | 2.999 to 3.008 | 0.30 % | -0.4 % |
| VDD@up | 0.753 | 0.00 % | +3.1 % |
| VSS@down | 0.963 | 0.00 % | +2.5 % |
| VDD@clamp | 0.403 | 0.08 % | +1.2 % |
| VSS@clamp | 0.273 to 0.274 | 0.28 % | +1.5 % |

What this section does not cover: the planted router faults (one finger's strap narrowed, one per class) run on the spine in the tests (`tests/test_finger_paths.py`), not on this network; finger counts other than 3 and 4 were compiled and their router estimates compared (tests/test_router.py: 1 x 1, 2 x 16, 16 x 2 and 16 x 64 diode x clamp fingers), and a 16 x 2 array was run through the kit's DRC and LVS once from a scratch folder (see the closing lines of this section), but none of them was extracted.

The 16 x 2 array (16 diode and 2 clamp fingers, the lna_input design file with the counts changed) was compiled by the final code of this change and run through the kit's DRC (main, extra and antenna rules: 0 violations) and LVS (match) from a scratch folder. A version of the router before it drew one lane 35.7 um wide there and broke Slt.c.TM2 (TopMetal2 wider than 30 um needs slits); the lanes are now held to the kit's Slt.c. Earlier still, the lanes' stub into the pad beyond its edge broke Pad.fR_TM2 (the TopMetal2 exit length); the lanes beyond the pad's edge now start from a header at least that long.

