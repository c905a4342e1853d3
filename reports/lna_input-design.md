# lna_input: the design analysis behind the sizes

This is the analysis behind the sizes in `designs/lna_input.yaml`, the network of the ziguard specification's section "Use cases, 1". That network is the RF-pad network of "A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS" (Section II.A, equations (1) to (3)), rebuilt from the kit's ESD diodes and an RC-triggered power clamp in IHP SG13G2.

Sources of the figures:

- **Final run.** `make DESIGN=lna_input` on commit 17e97d5, 2026-12-17. Benches ran in their short form on the post-layout netlist at three corners: tt; slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V); fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The extraction is typical at every corner (one ITF). Files read: `compile.json`, `extract/report.json`, `bench/*.json`, `rows/signoff.json` and `check.json`.
- **Schematic study.** The study made today with ngspice 45 that chose the topology and the sizes, attempt D1_final: 6 clamp fingers of 200 um, with no route R unless stated.
- **Simulations run for this document.** These ran in a separate study folder (ngspice 45, PDK=ihp-sg13g2, the kit's `.spiceinit`, `set num_threads=1`). Each deck is named where it is used. The `pl_*` decks are copies of the final run's own HBM decks (`deck.sp` with `dut.spice`). They reproduce its rows to every printed digit and also write node voltages.
- **Intermediate layout.** These figures were measured while the layout was being drawn and cannot be reproduced from a commit.

HBM figures come from a stated model: the benches' HBM source and the kit's device models. They do not come from silicon.

## 1. HBM peak current and its share

| quantity | figure | source |
|---|---|---|
| HBM source into a short, 1 kV | 0.605 A at 18.0 ns | `hbm_short.spice` (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays, as in the project's hbm_source bench); the kit notes, section "ESD behaviour", give 0.60 A |
| source current into the network, final run | 0.602 A (PS and NS, all corners) | `bench/hbm_ps.json`, `hbm_ns.json` (`i_src_max` / `i_src_min`) |
| per up-stripe (PS), 3 stripes | analysis 0.20 A; post-layout 0.196 A (0.589 A in the m=3 device) | `diode_peak`, hbm_ps, tt/slow/fast |
| per down-stripe (NS), 3 stripes | analysis 0.20 A; post-layout 0.201 A (0.603 A) | `diode_peak`, hbm_ns |
| per clamp finger (PS), 4 fingers | analysis 0.15 A; post-layout 0.146 / 0.146 / 0.154 / 0.155 A at slow (within 6 %) | `clamp_finger_peak`, hbm_ps |

The schematic study had 6 fingers, so each one carried 0.10 A there. In PS about 12 mA of the source current does not pass through the up-diodes: it goes to the 10 pF stray, the gate load and the T branch.

## 2. The 5.0 V budget at the slow corner

**Up- and down-stripe drops.** `stripe_dc_{tt,slow,fast}.spice` forces a DC current through one diodevdd_2kv stripe and one diodevss_2kv stripe of the kit's models. The ESD diodes have no process corners, so only the temperature changes between the decks.

| stripe drop at 0.20 A | tt (27 C) | slow (125 C) | fast (-40 C) |
|---|---|---|---|
| diodevdd_2kv (up) | 2.670 V | 2.600 V | 2.711 V |
| diodevss_2kv (down) | 2.207 V | 2.143 V | 2.246 V |

**Route resistance.** The route R comes from `extract/report.json`, a star of one resistor per pin net. LVS combines each diode kind into one device with m=3. The figures are:

- PAD to the up-diodes' terminals: 1.074 ohm.
- PAD to the down-diodes' terminals: 1.093 ohm.
- Up-diode ring to the VDD pin: 0.369 ohm.
- Down-diode ring to the VSS pin: 0.521 ohm.

These were computed by klayout.pex RNetExtractor, because Magic does not recognise the ESD diodes.

The clamp routes were computed by Magic extresist:

- VDD pin to each finger's ballast: 1.02 to 1.25 ohm.
- Each finger's source to the VSS pin: 0.56 to 0.82 ohm.

The extraction is typical. The kit notes (section "Wiring R across corners") give about 1.37 x the wiring R at 125 C, before any process spread. The right-hand column applies that factor to the route terms.

The clamp terms are node voltages from `pl_ps_slow`, read at the PAD peak (18.0 ns). The ballast agrees with `ballast_slow.spice`: rppd 40 x 0.5 um is 5.24 ohm at res_wcs and 125 C, which gives 0.770 V at 0.147 A.

**PS at slow (PAD -> up-diodes -> VDD -> clamp -> VSS):**

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| up-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.600 V | 2.600 V |
| PAD route, 1.074 ohm x 0.589 A | 0.632 V | 0.866 V |
| up-diode ring -> VDD pin, 0.369 ohm x 0.589 A | 0.217 V | 0.297 V |
| clamp routes, VDD side 1.25 ohm + VSS side 0.78 ohm, x 0.147 A | 0.298 V | 0.408 V |
| ballast, 5.24 ohm x 0.147 A | 0.769 V | 0.769 V |
| clamp channel | 0.199 V | 0.199 V |
| **sum (analysis)** | **4.715 V** | **5.139 V** |
| post-layout row, slow (final run) | **4.683 V** | 5.092 V (`pl_ps_slow_r137`) |

In the final run, VDD at the PAD peak was 1.266 V at slow (`vdd_vmax`: 1.186 / 1.266 / 1.140 V at tt / slow / fast). That VDD is the sum of the clamp's route, ballast and channel terms above. In the schematic study, VDD at the PAD peak was 0.783 V at slow (0.512 V at tt): 6 fingers at 0.10 A, a ballast of about 1 ohm, and no routes.

The analysis with typical R is 0.7 % above the row. That difference is about the current: the stripes carry 0.196 A, not 0.20 A. The post-layout up-diode drop is 2.568 V.

With the route R scaled by 1.37, PS at slow goes over the 5.0 V limit. The analysis gives 5.14 V. A simulation with every extracted route resistor scaled by 1.37 gave 5.09 V (`pl_ps_slow_r137`). The row as signed off uses typical wiring R. The row is met with typical wiring R, and the project's benches use typical wiring R at every corner. With the wiring R expected at 125 C, it has no margin.

**NS at slow (VSS -> down-diodes -> PAD).** VSS is the return, and the clamp carries 22 uA.

| term | typical wiring R | wiring R x 1.37 |
|---|---|---|
| down-diode drop, 0.20 A per stripe (`stripe_dc_slow`) | 2.143 V | 2.143 V |
| PAD route, 1.093 ohm x 0.603 A | 0.659 V | 0.903 V |
| down-diode ring -> VSS pin, 0.521 ohm x 0.603 A | 0.314 V | 0.430 V |
| **sum (analysis)** | **3.116 V** | **3.476 V** |
| post-layout row, slow (final run) | **3.121 V** | 3.480 V (`pl_ns_slow_r137`) |

## 3. C_ESD budget (2.44 GHz, PAD at 0.5 V, VDD at the corner voltage)

The junction term is the operating C at the PAD terminal, computed by `stripe_ac_{tt,slow,fast}.spice`:

- The diodevdd junction is reverse-biased by VDD - 0.5 V: 0.70 V at tt, 0.58 V at slow, 0.82 V at fast.
- The diodevss junction is reverse-biased by 0.5 V.

The extraction's `pad_c` section simulates both junctions at 0.5 V reverse and 27 C. It gives 25.35 fF (diodevdd) and 27.87 fF (diodevss), 159.6 fF for all six stripes.

Magic's PAD C is 78.4 fF: 56.7 fF to VSS plus 21.7 fF to VDD, typical at every corner. The pad is 40 x 40 um of TopMetal2 only; the kit notes (section "Models") give 10.2 fF for it. So the wiring is 78.4 - 10.2 = 68.2 fF.

| term | tt | slow | fast |
|---|---|---|---|
| pad, 40 x 40 um TopMetal2-only (kit notes) | 10.2 fF | 10.2 fF | 10.2 fF |
| wiring: Magic PAD C less the pad | 68.2 fF | 68.2 fF | 68.2 fF |
| 3 x diodevdd_2kv (24.05 / 25.97 / 22.34 fF each) | 72.2 fF | 77.9 fF | 67.0 fF |
| 3 x diodevss_2kv (27.86 / 29.20 / 26.57 fF each) | 83.6 fF | 87.6 fF | 79.7 fF |
| **sum (analysis)** | **234.2 fF** | **243.9 fF** | **225.1 fF** |
| cesd bench, final run | 234.1 fF | 243.9 fF | 225.1 fF |
| specification's limit | 250 fF | 250 fF | 250 fF |

The analysis and the bench agree to within 0.1 fF. Equations (1) to (3) of the reference paper turn these figures into the bench inductor:

- C_MT is 49.6 fF at tt.
- L_eq (equation (1)) is 18.2 nH.
- L_ESD (equation (2)) is 104 nH; the HBM benches used it.

## 4. Where the analysis and the figures differ by more than 20 %

The budgets in sections 2 and 3 agree with the post-layout rows to within 1 %. The schematic study does not. Compared with the post-layout run at slow:

- PS is 3.37 V in the study against 4.68 V here (+39 %).
- NS is 2.15 V against 3.12 V (+45 %).
- The tt C_ESD is 166 fF against 234 fF (+41 %).

The causes are:

- **No route R in the study.** Here the route IR is 0.85 V in PS (PAD route plus ring route) and 0.97 V in NS. That accounts for all of the NS difference.
- **The clamp.** Four fingers with a 40 um wide ballast replaced six fingers with a 200 um wide one. At the PS peak, the ballast drops 0.77 V where the study's dropped about 0.1 V, and the clamp routes add 0.30 V. VDD at the peak went from 0.78 V to 1.27 V.
- **The star-R model.** The post-layout netlist is a star of one resistor per pin net. Diode-to-clamp current therefore leaves the diode ring, goes to the VDD pin point and goes back out to each finger. On the drawn 16 um rails, part of it would flow along the rail directly. So the 0.217 V ring term and the clamp route terms are an upper bound, and the post-layout PS figure is pessimistic by an amount that was not computed.
- **Wiring C.** The study's C_ESD had no wiring: it was the pad plus the junctions. Here the wiring adds 68 fF.

## 5. Layout decisions and what each was for

All figures in this section are from the intermediate layout: they were measured while the layout was drawn and cannot be reproduced from a commit. The PAD C is Magic's C of the PAD node, with the same extraction setup. The HBM figures are post-layout bench runs at tt / slow / fast.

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
| final run, 4 fingers of 400 um (longer row) | 78.4 fF (`extract/report.json`) |

- **One dual-diode finger alone:**
  - 21 fF with full stripe Metal2 and a 0.6 um gap;
  - 15.7 fF with Metal2 at 6 um;
  - 12.0 fF with the gap also at 1.2 um;
  - 11.1 fF with a 2.0 um gap.

  The design keeps 1.2 um.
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
| clamp fingers 300 -> 400 um, final run | 4.674 / 4.683 / 4.669 V, C_ESD 234.1 / 243.9 / 225.1 fF |

  The first figure was high because LVS had combined three stripes into one ESD device (m=3), and the extraction took that device's ports from one stripe only. That gave a 2.7 ohm PAD route. The final run has 1.07 ohm.
- **Hold-on.** M_T (40u, ng 8) is fed from the pad side through L_ESD. It keeps the clamp gate up while the up-diodes conduct. In the final run the gate was at 2.05 V at the slow PS peak (`pl_ps_slow`). Without M_T, the schematic study's plain inverter released at about 100 ns, and VDD rose to 5.8 V (attempt A3).
- **Inverter pull-down 4 um, not 1 um.** In the schematic study, 1 um let a 1 V RF swing on the pad turn the clamp on: 11 mA at slow. 4 um kept it off, with 2 uA at 1 V and 4 uA at 1.5 V. The HBM figures were the same for 1, 4 and 12 um.

## 6. Rows of the final run (`make DESIGN=lna_input`, commit 17e97d5)

| row | kind | limit | tt | slow | fast | status, margin at the worst corner |
|---|---|---|---|---|---|---|
| hbm_gate_peak_ps | binding | <= 5.0 V | 4.674 V | 4.683 V | 4.669 V | met, 0.32 V (slow); see section 2 for wiring R at 125 C |
| hbm_gate_peak_ns | binding | <= 5.0 V | 3.185 V | 3.121 V | 3.224 V | met, 1.78 V (fast) |
| ramp_clamp_peak | binding | <= 2 mA | 104 uA | 237 uA | 57 uA | met, 1.76 mA (slow) |
| cesd | binding | <= 250 fF | 234.1 fF | 243.9 fF | 225.1 fF | met, 6.1 fF (slow) |
| clamp_leakage | stretch | <= 0.1 uA | 0.381 uA | 2.54 uA | 0.089 uA | **missed** at tt and slow (met at fast) |
| detector_tau (res_typ, cap_typ, 27 C) | check | 0.1 us +/- 10 % (the issue's band) | 99.4 ns | - | - | met |

None of this issue's binding rows is missed in the final run. All HBM runs passed their start and convergence checks:

- The tester read +/-1000.0 V at t = 0.
- The tt base and tight settings agreed to 1e-5.

Clamp leakage is the stretch row. It is missed by the 1600 um clamp at 125 C, and at tt as well. The clamp devices' own current is 379 / 2510 / 85 nA. That is above the kit notes' per-um figures for the schematic device, which give 104 / 736 / 22 nA for 1600 um. The cause (for example, the extracted drain and source areas of the post-layout devices) was not investigated.

The cell's bounding box is 466.6 x 119.1 um (55 560 um2), and the leaf cells fill 34 % of it (`compile.json`).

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
- **Typical wiring R only.** The extraction has no wiring-R corners (typical ITF only). The slow rows therefore use 27 C wiring R. The effect of the 1.37 factor is estimated in section 2 and simulated on copies of the slow decks only. It is not part of the flow.
- **Star model of route R.** Route R is one resistor per pin to each terminal, and the m=3 ESD devices are lumped. Current sharing between individual stripes, and rail-to-rail current paths, are not modelled.
- **HBM source.** The HBM figures come from the stated HBM source of the benches, not from silicon. Only 1 kV was run, in the PS and NS modes.
- **Not run on this layout:**
  - 2 kV HBM;
  - the TLP-like edge;
  - the RF-swing check (run only in the schematic study);
  - Monte Carlo.
- **ESD diode models.** These have no process corners; only their temperature changes between corners.
