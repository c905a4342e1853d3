# lna_input: the design analysis behind the sizes

This is the analysis behind the sizes in `designs/lna_input.yaml`, the network of the ziguard specification's section "Use cases, 1". That network is the RF-pad network of "A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS" (Section II.A, equations (1) to (3)), rebuilt from the kit's ESD diodes and an RC-triggered power clamp in IHP SG13G2.

Sources of the figures:

- **Final run.** `make DESIGN=lna_input` on commit beb5c98, 2026-12-17 (clamp ballast rppd 60 x 0.5 um, stripe-to-base-ring gap 2.0 um). Benches ran in their short form on the post-layout netlist at three corners: tt; slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V); fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The extraction is typical at every corner (one ITF). Files read: `compile.json`, `extract/report.json`, `bench/*.json`, `rows/signoff.json`, `rows/faults.json` and `check.json`.
- **Previous run.** `make DESIGN=lna_input` on commit 17e97d5, 2026-12-17 (ballast rppd 40 x 0.5 um, gap 1.2 um), with the same benches and corners. Its figures are one step of the history in section 5; they can be reproduced from that commit.
- **Schematic study.** The study made today with ngspice 45 that chose the topology and the sizes, attempt D1_final: 6 clamp fingers of 200 um, with no route R unless stated.
- **Simulations run for this document.** These ran in a separate study folder (ngspice 45, PDK=ihp-sg13g2, the kit's `.spiceinit`, `set num_threads=1`). Each deck is named where it is used. The `beb5c98/pl_*` decks are copies of the final run's own HBM decks at slow (`deck.sp` with `dut.spice`, from `bench/runs/hbm_ps_slow_*` and `hbm_ns_slow_*`). They reproduce its rows to every printed digit (4.45936 V PS, -3.09937 V NS) and also write node voltages. The `pl_*` decks without that prefix are the same copies of the 17e97d5 run's decks. A `_r137` suffix marks a copy with every extracted route resistor (`Rpar*`) scaled by 1.37.
- **Intermediate layout.** These figures were measured while the layout was being drawn and cannot be reproduced from a commit.

HBM figures come from a stated model: the benches' HBM source and the kit's device models. They do not come from silicon.

## 1. HBM peak current and its share

| quantity | figure | source |
|---|---|---|
| HBM source into a short, 1 kV | 0.605 A at 18.0 ns | `hbm_short.spice` (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays, as in the project's hbm_source bench); the kit notes, section "ESD behaviour", give 0.60 A |
| source current into the network, final run | 0.602 A (PS 0.6019 A, NS 0.6027 A, all corners) | `bench/hbm_ps.json`, `hbm_ns.json` (`i_src_max` / `i_src_min`) |
| per up-stripe (PS), 3 stripes | analysis 0.20 A; post-layout 0.196 A (0.589 A in the m=3 device) | `diode_peak`, hbm_ps, tt/slow/fast |
| per down-stripe (NS), 3 stripes | analysis 0.20 A; post-layout 0.201 A (0.603 A) | `diode_peak`, hbm_ns |
| per clamp finger (PS), 4 fingers | analysis 0.15 A; post-layout 0.145 / 0.144 / 0.156 / 0.157 A at slow (within 9 %; 17e97d5 run with the 40 um ballast: within 6 %) | `clamp_finger_peak`, hbm_ps |

The schematic study had 6 fingers, so each one carried 0.10 A there. In PS about 13 mA of the source current does not pass through the up-diodes: it goes to the 10 pF stray, the gate load and the T branch. The finger currents spread more than in the 17e97d5 run because the ballast is lower (3.49 ohm against 5.24 ohm at slow): the difference in clamp route R between the fingers (0.99 to 1.29 ohm on the VDD side) weighs more.

## 2. The 5.0 V budget at the slow corner

**Up- and down-stripe drops.** `stripe_dc_{tt,slow,fast}.spice` forces a DC current through one diodevdd_2kv stripe and one diodevss_2kv stripe of the kit's models. The ESD diodes have no process corners, so only the temperature changes between the decks.

| stripe drop at 0.20 A | tt (27 C) | slow (125 C) | fast (-40 C) |
|---|---|---|---|
| diodevdd_2kv (up) | 2.670 V | 2.600 V | 2.711 V |
| diodevss_2kv (down) | 2.207 V | 2.143 V | 2.246 V |

**Route resistance.** The route R comes from `extract/report.json`, a star of one resistor per pin net. LVS combines each diode kind into one device with m=3. The figures are:

- PAD to the up-diodes' terminals: 1.132 ohm (17e97d5 run: 1.074 ohm).
- PAD to the down-diodes' terminals: 1.154 ohm (1.093 ohm).
- Up-diode ring to the VDD pin: 0.313 ohm (0.369 ohm).
- Down-diode ring to the VSS pin: 0.424 ohm (0.521 ohm).

The PAD routes are higher than in the 17e97d5 run, as the longer row would give (section 5); the ring routes are lower. Neither change was traced to its shapes.

These were computed by klayout.pex RNetExtractor, because Magic does not recognise the ESD diodes.

The clamp routes were computed by Magic extresist:

- VDD pin to each finger's ballast: 0.99 to 1.29 ohm.
- Each finger's source to the VSS pin: 0.59 to 0.92 ohm.

The extraction is typical. The kit notes (section "Wiring R across corners") give about 1.37 x the wiring R at 125 C, before any process spread. The right-hand column applies that factor to the route terms.

The clamp terms are node voltages from `beb5c98/pl_ps_slow`, read at the PAD peak (18.0 ns), for finger 0 (0.145 A; its routes are 1.29 ohm on the VDD side and 0.87 ohm on the VSS side, the longest VDD route). The ballast agrees with `ballast60_slow.spice`: rppd 60 x 0.5 um is 3.49 ohm at res_wcs and 125 C, which gives 0.505 V at 0.145 A. The same deck gives 3.33 ohm at res_typ and 27 C (the 3.3 ohm of the kit PCell formula) and 3.17 ohm at res_bcs and -40 C (`ballast60_tt`, `ballast60_fast`). The 40 um ballast of the 17e97d5 run was 5.24 ohm at slow (`ballast_slow.spice`).

**PS at slow (PAD -> up-diodes -> VDD -> clamp -> VSS):**

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| up-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.600 V | 2.600 V |
| PAD route, 1.132 ohm x 0.589 A | 0.667 V | 0.913 V |
| up-diode ring -> VDD pin, 0.313 ohm x 0.589 A | 0.184 V | 0.253 V |
| clamp routes, VDD side 1.29 ohm + VSS side 0.87 ohm, x 0.145 A | 0.312 V | 0.427 V |
| ballast, 3.49 ohm x 0.145 A | 0.505 V | 0.505 V |
| clamp channel (with the 0.07 ohm source strap) | 0.223 V | 0.223 V |
| **sum (analysis)** | **4.491 V** | **4.921 V** |
| post-layout row, slow (final run, commit beb5c98) | **4.459 V** | **4.868 V** (`beb5c98/pl_ps_slow_r137`) |

In the final run, VDD at the PAD peak was 1.040 V at slow (`vdd_vmax`: 0.956 / 1.040 / 0.918 V at tt / slow / fast; the 17e97d5 run had 1.186 / 1.266 / 1.140 V). That VDD is the sum of the clamp's route, ballast and channel terms above (0.312 + 0.505 + 0.223 V). In the schematic study, VDD at the PAD peak was 0.783 V at slow (0.512 V at tt): 6 fingers at 0.10 A, a ballast of about 1 ohm, and no routes.

The analysis with typical R is 0.7 % above the row. That difference is about the current: the stripes carry 0.196 A, not 0.20 A. The post-layout up-diode drop is 2.569 V.

With the route R scaled by 1.37, PS at slow stays under the 5.0 V limit. The analysis gives 4.92 V. The simulation with every extracted route resistor scaled by 1.37 (`beb5c98/pl_ps_slow_r137`, slow corner, copy of the final run's deck) gave 4.868 V: met, with 0.13 V of margin. In it VDD at the peak was 1.138 V, and finger 0 carried 0.143 A. The analysis is 1.1 % above it, again mostly because the stripes carry 0.196 A. On the 17e97d5 run the same simulation gave 5.092 V (`pl_ps_slow_r137`), over the limit; that result is the reason for the change (section 5). The row as signed off still uses typical wiring R, as the project's benches do at every corner; the x1.37 figure is from this document's simulation, not from the flow.

**NS at slow (VSS -> down-diodes -> PAD).** VSS is the return, and each clamp finger carries 21 uA.

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| down-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.143 V | 2.143 V |
| PAD route, 1.154 ohm x 0.603 A | 0.696 V | 0.953 V |
| down-diode ring -> VSS pin, 0.424 ohm x 0.603 A | 0.255 V | 0.350 V |
| **sum (analysis)** | **3.094 V** | **3.446 V** |
| post-layout row, slow (final run, commit beb5c98) | **3.099 V** | **3.450 V** (`beb5c98/pl_ns_slow_r137`) |

The analysis is 0.2 % below the row: the down-stripes carry 0.201 A, and the post-layout down-diode drop is 2.148 V. NS is met with 1.55 V of margin at slow with the route R x 1.37 (17e97d5 run: 3.480 V, `pl_ns_slow_r137`).

## 3. C_ESD budget (2.44 GHz, PAD at 0.5 V, VDD at the corner voltage)

The junction term is the operating C at the PAD terminal, computed by `stripe_ac_{tt,slow,fast}.spice`:

- The diodevdd junction is reverse-biased by VDD - 0.5 V: 0.70 V at tt, 0.58 V at slow, 0.82 V at fast.
- The diodevss junction is reverse-biased by 0.5 V.

The extraction's `pad_c` section simulates both junctions at 0.5 V reverse and 27 C. It gives 25.35 fF (diodevdd) and 27.87 fF (diodevss), 159.6 fF for all six stripes.

Magic's PAD C is 80.6 fF: 61.4 fF to VSS plus 19.2 fF to VDD, typical at every corner (17e97d5 run: 78.4 fF, 56.7 fF plus 21.7 fF). The pad is 40 x 40 um of TopMetal2 only; the kit notes (section "Models") give 10.2 fF for it. So the wiring is 80.6 - 10.2 = 70.4 fF. The wider stripe gap lowered the C to VDD by 2.5 fF, but the C to VSS rose by 4.7 fF; section 5 gives the likely cause, the longer row.

| term | tt | slow | fast |
|---|---|---|---|
| pad, 40 x 40 um TopMetal2-only (kit notes) | 10.2 fF | 10.2 fF | 10.2 fF |
| wiring: Magic PAD C less the pad | 70.4 fF | 70.4 fF | 70.4 fF |
| 3 x diodevdd_2kv (24.05 / 25.97 / 22.34 fF each) | 72.2 fF | 77.9 fF | 67.0 fF |
| 3 x diodevss_2kv (27.86 / 29.20 / 26.57 fF each) | 83.6 fF | 87.6 fF | 79.7 fF |
| **sum (analysis)** | **236.3 fF** | **246.1 fF** | **227.3 fF** |
| cesd bench, final run (commit beb5c98) | 236.3 fF | 246.1 fF | 227.3 fF |
| specification's limit | 250 fF | 250 fF | 250 fF |

The analysis and the bench agree to within 0.1 fF. The margin at slow is 3.9 fF (6.1 fF in the 17e97d5 run). Equations (1) to (3) of the reference paper turn these figures into the bench inductor:

- C_MT is 49.6 fF at tt.
- L_eq (equation (1)) is 18.0 nH.
- L_ESD (equation (2)) is 103.9 nH; the HBM benches used it.

## 4. Where the analysis and the figures differ by more than 20 %

The budgets in sections 2 and 3 agree with the post-layout rows to within 1 %. The schematic study does not. Compared with the post-layout run at slow:

- PS is 3.37 V in the study against 4.46 V here (+32 %).
- NS is 2.15 V against 3.10 V (+44 %).
- The tt C_ESD is 166 fF against 236 fF (+42 %).

The causes are:

- **No route R in the study.** Here the route IR is 0.85 V in PS (PAD route plus ring route) and 0.95 V in NS. That accounts for all of the NS difference.
- **The clamp.** Four fingers with a 60 um wide ballast replaced six fingers with a 200 um wide one. At the PS peak, the ballast drops 0.50 V where the study's dropped about 0.1 V, and the clamp routes add 0.31 V. VDD at the peak went from 0.78 V to 1.04 V. Route IR and VDD together account for the PS difference (0.85 + 0.26 V against 1.09 V).
- **The star-R model.** The post-layout netlist is a star of one resistor per pin net. Diode-to-clamp current therefore leaves the diode ring, goes to the VDD pin point and goes back out to each finger. On the drawn 16 um rails, part of it would flow along the rail directly. So the 0.184 V ring term and the clamp route terms are an upper bound, and the post-layout PS figure is pessimistic by an amount that was not computed.
- **Wiring C.** The study's C_ESD had no wiring: it was the pad plus the junctions. Here the wiring adds 70 fF.

## 5. Layout decisions and what each was for

Figures in this section are from the intermediate layout unless a row names a commit: they were measured while the layout was drawn and cannot be reproduced from a commit. The rows of the runs on commits 17e97d5 and beb5c98 (`make DESIGN=lna_input`) can be reproduced from those commits. The PAD C is Magic's C of the PAD node, with the same extraction setup. The HBM figures are post-layout bench runs at tt / slow / fast.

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
| stripe-to-ring gap 1.2 -> 2.0 um and 60 um ballasts (row 89.6 um longer), final run on commit beb5c98 | 80.6 fF (`extract/report.json`) |

- **One dual-diode finger alone:**
  - 21 fF with full stripe Metal2 and a 0.6 um gap;
  - 15.7 fF with Metal2 at 6 um;
  - 12.0 fF with the gap also at 1.2 um;
  - 11.1 fF with a 2.0 um gap.

  The 17e97d5 design kept 1.2 um; the final design (commit beb5c98) uses 2.0 um. In the whole cell the PAD C did not fall: it rose from 78.4 to 80.6 fF (C to VDD -2.5 fF, C to VSS +4.7 fF). The cell is 556.2 um long against 466.6 um, 89.6 um more. That matches 20 um more per clamp finger (the rppd ballast's width lies along the row) and 3.2 um more per diode finger (four gaps of 0.8 um more). The TopMetal2 PAD bus runs along the row, past three of the four clamp fingers, so it is longer too, and so are the PAD routes (1.07 -> 1.13 ohm). The longer bus is the likely cause of the rise. Its share and the gap's saving were not computed separately.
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
| the same sizes, final run on commit beb5c98 | 4.446 / 4.459 / 4.449 V; NS 3.163 / 3.099 / 3.202 V; C_ESD 236.3 / 246.1 / 227.3 fF; ramp 104 / 237 / 57 uA. With route R x 1.37 at slow: PS 4.868 V (`beb5c98/pl_ps_slow_r137`), NS 3.450 V |

  The first figure was high because LVS had combined three stripes into one ESD device (m=3), and the extraction took that device's ports from one stripe only. That gave a 2.7 ohm PAD route. The 17e97d5 run had 1.07 ohm, the final run 1.13 ohm.
- **Ballast 40 -> 60 um and stripe gap 1.2 -> 2.0 um (commit beb5c98).** The 17e97d5 design met PS at slow with typical wiring R (4.683 V), but the kit notes (section "Wiring R across corners") give about 1.37 x the wiring R at 125 C, and with it PS at slow was 5.092 V, over the 5.0 V limit. The ballast was the largest term that was not a diode drop: 5.24 ohm at slow, 0.77 V at the PS peak. At 60 um it is 3.49 ohm at slow (3.3 ohm by the kit PCell formula) and drops 0.505 V. PS at slow fell by 0.224 V, to 4.459 V with typical wiring R and 4.868 V with x 1.37, which is under the limit. The smaller ballast left the clamp fingers sharing within 9 % instead of 6 % (section 1); the ramp row did not change (237 uA at slow in both runs). The wider ballast also made each clamp finger 20 um longer along the row (80 um for the row), which adds PAD C (see PAD C above). The stripe gap went to 2.0 um to take back some of that C: 0.9 fF per finger in the intermediate layout. In the final run C_ESD is still 2.2 fF above the 17e97d5 run's (246.1 fF at slow, 3.9 fF of margin).
- **Hold-on.** M_T (40u, ng 8) is fed from the pad side through L_ESD. It keeps the clamp gate up while the up-diodes conduct. In the final run the gate was at 1.82 V at the slow PS peak (`beb5c98/pl_ps_slow`; 2.05 V in the 17e97d5 run, `pl_ps_slow`). Without M_T, the schematic study's plain inverter released at about 100 ns, and VDD rose to 5.8 V (attempt A3).
- **Inverter pull-down 4 um, not 1 um.** In the schematic study, 1 um let a 1 V RF swing on the pad turn the clamp on: 11 mA at slow. 4 um kept it off, with 2 uA at 1 V and 4 uA at 1.5 V. The HBM figures were the same for 1, 4 and 12 um.

## 6. Rows of the final run (`make DESIGN=lna_input`, commit beb5c98)

| row | kind | limit | tt | slow | fast | status, margin at the worst corner |
|---|---|---|---|---|---|---|
| hbm_gate_peak_ps | binding | <= 5.0 V | 4.446 V | 4.459 V | 4.449 V | met, 0.54 V (slow); with wiring R x 1.37 at slow 4.868 V, 0.13 V (section 2) |
| hbm_gate_peak_ns | binding | <= 5.0 V | 3.163 V | 3.099 V | 3.202 V | met, 1.80 V (fast); with wiring R x 1.37 at slow 3.450 V |
| ramp_clamp_peak | binding | <= 2 mA | 104 uA | 237 uA | 57 uA | met, 1.76 mA (slow) |
| cesd | binding | <= 250 fF | 236.3 fF | 246.1 fF | 227.3 fF | met, 3.9 fF (slow) |
| clamp_leakage | stretch | <= 0.1 uA | 0.381 uA | 2.54 uA | 0.089 uA | **missed** at tt and slow (met at fast) |
| detector_tau (res_typ, cap_typ, 27 C) | check | 0.1 us +/- 10 % (the issue's band) | 99.4 ns | - | - | met |

None of this issue's binding rows is missed in the final run. All HBM runs passed their start and convergence checks:

- The tester read +/-1000.0 V at t = 0.
- The tt base and tight settings agreed to 1e-5 (relative change 9.0e-6 in PS, 6.3e-6 in NS).

Clamp leakage is the stretch row. It is missed by the 1600 um clamp at 125 C, and at tt as well; the figures are the same as in the 17e97d5 run (the ballast does not set them). The clamp devices' own current is 379 / 2510 / 85 nA. That is above the kit notes' per-um figures for the schematic device, which give 104 / 736 / 22 nA for 1600 um. The cause (for example, the extracted drain and source areas of the post-layout devices) was not investigated.

The cell's bounding box is 556.2 x 119.1 um (66 230 um2), and the leaf cells fill 33 % of it (`compile.json`; the 17e97d5 run had 466.6 x 119.1 um and 34 %).

The sign-off rows in `rows/signoff.json` were read:

- DRC 0;
- LVS true;
- laid out whole;
- extraction true;
- common-centroid placement;
- GDS and SPICE views.

`check.json` was also read; the checker exited with code 0. In it:

- The four binding rows of this issue are met.
- detector_tau is met.
- The seven sign-off and view rows are met.
- The eight planted faults are all caught, ZG.pad_clear's fault_pad_over_clamp among them.
- clamp_leakage is printed as missed, with its worst figure of 2.54 uA at slow.
- 30 rows are not built yet: the LNA client, the sweeps, the pad forms and the other stretch rows.
- The checker counts 23 release-blocking rows. All of them are rows that are not built yet.

## 7. Not done or not modelled

- **No snapback.** The MOS models hold no snapback or breakdown. Figures above 5 to 6 V are outside what they represent (kit notes, "ESD behaviour").
- **Typical wiring R only.** The extraction has no wiring-R corners (typical ITF only). The slow rows therefore use 27 C wiring R. The effect of the 1.37 factor is estimated in section 2 and simulated on copies of the slow PS and NS decks only (4.868 V and 3.450 V). It is not part of the flow. The factor is for temperature alone; process spread of the wiring R is not included.
- **Star model of route R.** Route R is one resistor per pin to each terminal, and the m=3 ESD devices are lumped. Current sharing between individual stripes, and rail-to-rail current paths, are not modelled.
- **HBM source.** The HBM figures come from the stated HBM source of the benches, not from silicon. Only 1 kV was run, in the PS and NS modes.
- **Not run on this layout:**
  - 2 kV HBM;
  - the TLP-like edge;
  - the RF-swing check (run only in the schematic study);
  - Monte Carlo.
- **ESD diode models.** These have no process corners; only their temperature changes between corners.
