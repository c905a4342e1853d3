# lna_input: figures of one flow run

Run: `make DESIGN=lna_input` on commit c030447, 2026-12-18; benches in their short form, each corner on its own post-layout netlist (LVS-extracted devices with the R and C extracted at the corner's extraction corner) at the corners tt, slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V) and fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The ESD diode models have no corners: they are the same at every corner. HBM figures come from a stated model (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays; the kit's device models: the ESD diode models hold reverse breakdown, about 11.8 V for diodevdd and 11.3 V for diodevss with a 10 V substrate diode, the MOS models no breakdown and no model snapback; kit notes, ESD behaviour), not from silicon.

## The specification's rows

| row | kind | limit | tt (typical) | slow (high_rc) | fast (low_rc) | status |
| --- | --- | --- | --- | --- | --- | --- |
| hbm_gate_peak_ps | binding | <= 5.00 V | 4.05 V | 4.69 V | 3.72 V | met |
| hbm_gate_peak_ns | binding | <= 5.00 V | 2.87 V | 3.38 V | 2.62 V | met |
| ramp_clamp_peak | binding | <= 2 mA | 104 uA | 237 uA | 56.9 uA | met |
| cesd | binding | <= 250.0 fF | 226.6 fF | 242.9 fF | 210.9 fF | met |
| clamp_leakage | stretch | <= 0.1 uA | 0.381 uA | 2.54 uA | 0.0886 uA | missed |

Each column's benches read that corner's own post-layout netlist, by its header line: tt lna_input.tt.post.spice (extraction typical: Magic ngspice(), wiring R from the target column at 27 C); slow lna_input.slow.post.spice (extraction high_rc: Magic ngspice(hrhc), wiring R from the max column at 125 C); fast lna_input.fast.post.spice (extraction low_rc: Magic ngspice(lrlc), wiring R from the min column at -40 C).

Other rows measured in the run:

- detector_tau (check): 9.93671e-08 s, met
- signoff_laid_out_whole (check): true, met
- signoff_drc (check): 0, met
- signoff_lvs (check): true, met
- signoff_extraction (check): true, met
- extraction_magic_r_as_drawn (check): true, met
- extraction_r_tools_agree (check): true, met
- placer_common_centroid (check): true, met
- router_equal_resistance (check): true, met
- view_gds (view): true, met
- view_spice (view): true, met
- sweep_finger_sharing (check): tt 0.0465, slow 0.0625, fast 0.0336, met
- sweep_sharing_mc (check): tt 0.0543, met
- fault_guard_segment_deleted (fault): true, met
- fault_pad_over_clamp (fault): true, met
- fault_device_missized (fault): true, met
- fault_net_shorted (fault): true, met
- fault_net_opened (fault): true, met
- fault_spacing_cut (fault): true, met
- fault_wl_past_tolerance (fault): true, met
- fault_ports_swapped (fault): true, met
- fault_stripe_size (fault): true, met
- fault_ring_gap (fault): true, met
- fault_survivor_vss_stripe_long (fault): true, met
- fault_survivor_vss_stripe_short (fault): true, met
- fault_survivor_vdd_stripe_short (fault): true, met
- fault_survivor_base_ring_open (fault): true, met

Not built yet (27, on the unmet list): lna_s11, lna_nf, lna_s21, lna_supply_current, tlp_clamp_triggers, hbm_2kv_survives, nf_rise, lna_bias_settle, client_lna_laid_out, client_inductors_resonate, datasheet_hbm_model, signoff_post_layout, view_lef, view_veriloga, view_datasheet, sweep_drc_lvs, sweep_cesd_vs_plate, pad_forms_written, cpad_ratio, stacked_pad_fails_cesd, fault_half_clamp_fingers, fault_detector_cap_cut, fault_pad_stacked, ci_runtime, next_sg13hv_pads, next_analog_mux_pad, next_npn13g2_triggers.

## Extraction

Floor plan: bounding box 388.4 x 129.7 um; the leaf cells cover 37.0 % of it (18631 of 50366 um2).

Each corner is extracted at its own extraction corner (corners.yaml): Magic's C at the corner's extraction style, each net's R network by klayout.pex RNetExtractor with the process specification's sheet and via R of the corner's column at the corner's temperature.

### tt: extraction typical: Magic ngspice(), wiring R from the target column at 27 C

Magic's .ext of this corner's C run names style ngspice().

PAD net: wiring and pad metal C 70.8 fF (magic: PAD to VSS plus every coupling involving PAD, Magic's run on the layout as drawn (the kit's Magic tech holds no junction C of diffusion): wiring and pad metal); ESD diodes' junction C 159.6 fF at 0.5 V reverse, 2.44 GHz and 27 C (ngspice .ac on the kit's ESD models (sg13g2_esd.lib); diodevdd_2kv x3, diodevss_2kv x3).

Capacitance (magic), to VSS: PAD 51.0 fF, T 6.3 fF, VDD 761.8 fF; coupling: PAD|VDD 19.8 fF, T|VDD 5.8 fF.

Route R of each pin net's device terminals (klayout.pex RNetExtractor, from the net's pin shapes, contact R included); in the extraction's words: klayout.pex RNetExtractor with the corner's stack (the process specification's target column at 27 C; contact R included): effective R from all of the net's pin shapes (shorted) to the device terminal's ports (shorted), every other port open.

- PAD -> $4.E (diodevss_2kv terminal E; device on PAD VDD VSS): 0.616 ohm
- PAD -> $5.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 0.616 ohm
- VDD -> $14.S (sg13_lv_pmos terminal S; device on $4 $6 VDD): 6.803 ohm
- VDD -> $2.rppd_1 (rppd terminal rppd_1; device on $6 VDD VSS): 7.675 ohm
- VDD -> $4.C (diodevss_2kv terminal C; device on PAD VDD VSS): 0.504 ohm
- VDD -> $5.B (diodevdd_2kv terminal B; device on PAD VDD VSS): 0.396 ohm
- VDD -> $6.rppd_1 (rppd terminal rppd_1; device on $I20 VDD VSS): 0.458 ohm
- VDD -> $7.rppd_1 (rppd terminal rppd_1; device on $I21 VDD VSS): 0.632 ohm
- VDD -> $8.rppd_1 (rppd terminal rppd_1; device on $I22 VDD VSS): 0.720 ohm
- VDD -> $9.rppd_1 (rppd terminal rppd_1; device on $I23 VDD VSS): 0.659 ohm
- VSS -> $1.mim_btm (cap_cmim terminal mim_btm; device on $6 VSS): 4.617 ohm
- VSS -> $10.D (sg13_lv_nmos terminal D; device on $4 $I20 VSS): 0.363 ohm
- VSS -> $11.D (sg13_lv_nmos terminal D; device on $4 $I21 VSS): 0.384 ohm
- VSS -> $12.D (sg13_lv_nmos terminal D; device on $4 $I22 VSS): 0.530 ohm
- VSS -> $13.D (sg13_lv_nmos terminal D; device on $4 $I23 VSS): 0.521 ohm
- VSS -> $16.S (sg13_lv_nmos terminal S; device on $4 $6 VSS): 7.174 ohm
- VSS -> $4.B (diodevss_2kv terminal B; device on PAD VDD VSS): 0.468 ohm
- VSS -> $5.C (diodevdd_2kv terminal C; device on PAD VDD VSS): 0.622 ohm
- T -> $3.S (sg13_lv_pmos terminal S; device on $4 $6 T VDD): 25.756 ohm

Rails end to end, pin to pin (klayout.pex RNetExtractor with the corner's stack: the effective R between the net's first and last pin shape from the left, every other port open): VDD 1.148 ohm, VSS 1.082 ohm.

### slow: extraction high_rc: Magic ngspice(hrhc), wiring R from the max column at 125 C

Magic's .ext of this corner's C run names style ngspice(hrhc).

PAD net: wiring and pad metal C 77.4 fF (magic: PAD to VSS plus every coupling involving PAD, Magic's run on the layout as drawn (the kit's Magic tech holds no junction C of diffusion): wiring and pad metal); ESD diodes' junction C 167.6 fF at 0.5 V reverse, 2.44 GHz and 125 C (ngspice .ac on the kit's ESD models (sg13g2_esd.lib); diodevdd_2kv x3, diodevss_2kv x3).

Capacitance (magic), to VSS: PAD 55.1 fF, T 7.1 fF, VDD 839.8 fF; coupling: PAD|VDD 22.3 fF, T|VDD 6.5 fF.

Route R of each pin net's device terminals (klayout.pex RNetExtractor, from the net's pin shapes, contact R included); in the extraction's words: klayout.pex RNetExtractor with the corner's stack (the process specification's max column at 125 C; contact R included): effective R from all of the net's pin shapes (shorted) to the device terminal's ports (shorted), every other port open.

- PAD -> $4.E (diodevss_2kv terminal E; device on PAD VDD VSS): 1.241 ohm
- PAD -> $5.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 1.242 ohm
- VDD -> $14.S (sg13_lv_pmos terminal S; device on $4 $6 VDD): 12.522 ohm
- VDD -> $2.rppd_1 (rppd terminal rppd_1; device on $6 VDD VSS): 13.239 ohm
- VDD -> $4.C (diodevss_2kv terminal C; device on PAD VDD VSS): 0.842 ohm
- VDD -> $5.B (diodevdd_2kv terminal B; device on PAD VDD VSS): 0.682 ohm
- VDD -> $6.rppd_1 (rppd terminal rppd_1; device on $I20 VDD VSS): 0.854 ohm
- VDD -> $7.rppd_1 (rppd terminal rppd_1; device on $I21 VDD VSS): 1.138 ohm
- VDD -> $8.rppd_1 (rppd terminal rppd_1; device on $I22 VDD VSS): 1.273 ohm
- VDD -> $9.rppd_1 (rppd terminal rppd_1; device on $I23 VDD VSS): 1.174 ohm
- VSS -> $1.mim_btm (cap_cmim terminal mim_btm; device on $6 VSS): 8.635 ohm
- VSS -> $10.D (sg13_lv_nmos terminal D; device on $4 $I20 VSS): 0.603 ohm
- VSS -> $11.D (sg13_lv_nmos terminal D; device on $4 $I21 VSS): 0.634 ohm
- VSS -> $12.D (sg13_lv_nmos terminal D; device on $4 $I22 VSS): 0.865 ohm
- VSS -> $13.D (sg13_lv_nmos terminal D; device on $4 $I23 VSS): 0.850 ohm
- VSS -> $16.S (sg13_lv_nmos terminal S; device on $4 $6 VSS): 12.976 ohm
- VSS -> $4.B (diodevss_2kv terminal B; device on PAD VDD VSS): 0.802 ohm
- VSS -> $5.C (diodevdd_2kv terminal C; device on PAD VDD VSS): 1.026 ohm
- T -> $3.S (sg13_lv_pmos terminal S; device on $4 $6 T VDD): 54.247 ohm

Rails end to end, pin to pin (klayout.pex RNetExtractor with the corner's stack: the effective R between the net's first and last pin shape from the left, every other port open): VDD 1.854 ohm, VSS 1.738 ohm.

### fast: extraction low_rc: Magic ngspice(lrlc), wiring R from the min column at -40 C

Magic's .ext of this corner's C run names style ngspice(lrlc).

PAD net: wiring and pad metal C 64.2 fF (magic: PAD to VSS plus every coupling involving PAD, Magic's run on the layout as drawn (the kit's Magic tech holds no junction C of diffusion): wiring and pad metal); ESD diodes' junction C 151.8 fF at 0.5 V reverse, 2.44 GHz and -40 C (ngspice .ac on the kit's ESD models (sg13g2_esd.lib); diodevdd_2kv x3, diodevss_2kv x3).

Capacitance (magic), to VSS: PAD 46.8 fF, T 5.6 fF, VDD 683.2 fF; coupling: PAD|VDD 17.4 fF, T|VDD 5.2 fF.

Route R of each pin net's device terminals (klayout.pex RNetExtractor, from the net's pin shapes, contact R included); in the extraction's words: klayout.pex RNetExtractor with the corner's stack (the process specification's min column at -40 C; contact R included): effective R from all of the net's pin shapes (shorted) to the device terminal's ports (shorted), every other port open.

- PAD -> $4.E (diodevss_2kv terminal E; device on PAD VDD VSS): 0.318 ohm
- PAD -> $5.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 0.318 ohm
- VDD -> $14.S (sg13_lv_pmos terminal S; device on $4 $6 VDD): 3.835 ohm
- VDD -> $2.rppd_1 (rppd terminal rppd_1; device on $6 VDD VSS): 4.093 ohm
- VDD -> $4.C (diodevss_2kv terminal C; device on PAD VDD VSS): 0.312 ohm
- VDD -> $5.B (diodevdd_2kv terminal B; device on PAD VDD VSS): 0.241 ohm
- VDD -> $6.rppd_1 (rppd terminal rppd_1; device on $I20 VDD VSS): 0.262 ohm
- VDD -> $7.rppd_1 (rppd terminal rppd_1; device on $I21 VDD VSS): 0.371 ohm
- VDD -> $8.rppd_1 (rppd terminal rppd_1; device on $I22 VDD VSS): 0.427 ohm
- VDD -> $9.rppd_1 (rppd terminal rppd_1; device on $I23 VDD VSS): 0.389 ohm
- VSS -> $1.mim_btm (cap_cmim terminal mim_btm; device on $6 VSS): 2.763 ohm
- VSS -> $10.D (sg13_lv_nmos terminal D; device on $4 $I20 VSS): 0.221 ohm
- VSS -> $11.D (sg13_lv_nmos terminal D; device on $4 $I21 VSS): 0.234 ohm
- VSS -> $12.D (sg13_lv_nmos terminal D; device on $4 $I22 VSS): 0.327 ohm
- VSS -> $13.D (sg13_lv_nmos terminal D; device on $4 $I23 VSS): 0.321 ohm
- VSS -> $16.S (sg13_lv_nmos terminal S; device on $4 $6 VSS): 4.032 ohm
- VSS -> $4.B (diodevss_2kv terminal B; device on PAD VDD VSS): 0.286 ohm
- VSS -> $5.C (diodevdd_2kv terminal C; device on PAD VDD VSS): 0.386 ohm
- T -> $3.S (sg13_lv_pmos terminal S; device on $4 $6 T VDD): 14.612 ohm

Rails end to end, pin to pin (klayout.pex RNetExtractor with the corner's stack: the effective R between the net's first and last pin shape from the left, every other port open): VDD 0.721 ohm, VSS 0.681 ohm.

### Magic's R on the layout as drawn

Magic extresist (style ngspice()) on the layout as drawn: ok; 13 route R figure(s), from the layout as drawn.

Magic runs, in the order run: magic C extraction ngspice(): ok; magic C extraction ngspice(hrhc): ok; magic C extraction ngspice(lrlc): ok; magic extresist: ok.

### The two tools' route R

- R of the two tools from the pin shapes (klayout.pex at tt / Magic extresist): 13 terminal(s) judged within [0.5, 2]: pass
- worst: VDD $2.rppd_1: klayout.pex at tt 7.675 ohm, Magic extresist 9.274 ohm, ratio 0.828
- only in klayout.pex at tt (not judged): PAD $4.E, PAD $5.E, VDD $4.C, VDD $5.B, VSS $4.B, VSS $5.C

Worst terminal: VDD $2.rppd_1: klayout.pex RNetExtractor 7.675 ohm, Magic extresist 9.274 ohm (ratio 0.828; verdict pass at factor 2, 13 terminal(s) judged).

Notes of the extraction:

- Magic's C runs read the layout as drawn: the kit's Magic tech holds no junction C of diffusion (the ESD diode models hold the stripes' junction C), and each stripe's diffusion shields its own Metal1 from the substrate or well
- ngspice(): Magic resistor-body nodes (the rppd body) have their C split half to each resistor terminal: ['a_15034_388#', 'a_15034_932#', 'a_29326_388#', 'a_29326_932#', 'a_43618_388#', 'a_43618_932#', 'a_57710_695#', 'a_742_388#', 'a_742_932#']
- ngspice(hrhc): Magic resistor-body nodes (the rppd body) have their C split half to each resistor terminal: ['a_15034_388#', 'a_15034_932#', 'a_29326_388#', 'a_29326_932#', 'a_43618_388#', 'a_43618_932#', 'a_57710_695#', 'a_742_388#', 'a_742_932#']
- ngspice(lrlc): Magic resistor-body nodes (the rppd body) have their C split half to each resistor terminal: ['a_15034_388#', 'a_15034_932#', 'a_29326_388#', 'a_29326_932#', 'a_43618_388#', 'a_43618_932#', 'a_57710_695#', 'a_742_388#', 'a_742_932#']
- magic_r: extresist read a copy of the .ext whose dsubckt records (dantenna) carry a "None" substrate token (Magic 8.3.629's extresist reader takes the first node as the substrate and crashed on the record as written); ext2spice read the .ext as written (1 record(s))

## L_ESD

Sized by the reference paper's equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A) from C_ESD and C_MT measured in the same run at tt: C_MT 35.98 fF, L_eq 18.8 nH, L_ESD 137.0 nH (an ideal bench inductor with the stated Q, outside the laid-out cell).
