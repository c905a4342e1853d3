# spine: figures of one flow run

Run: `make DESIGN=spine` on commit 99e57b1, 2026-12-17; benches in their short form on the post-layout netlist (LVS-extracted devices with the extracted R and C) at the corners tt, slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V) and fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The ESD diode models have no corners: they are the same at every corner. HBM figures come from a stated model (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays; the kit's device models, which hold no breakdown or snapback), not from silicon.

## The specification's rows

| row | kind | limit | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- | --- |
| hbm_gate_peak_ps | binding | <= 5.00 V | 12.25 V | 12.63 V | 12.13 V | missed |
| hbm_gate_peak_ns | binding | <= 5.00 V | 7.66 V | 7.61 V | 7.68 V | missed |
| ramp_clamp_peak | binding | <= 2 mA | 4.73 uA | 11.6 uA | 2.3 uA | met |
| cesd | binding | <= 250.0 fF | 161.2 fF | 164.4 fF | 158.2 fF | met |
| clamp_leakage | stretch | <= 0.1 uA | 0.0845 uA | 0.572 uA | 0.0202 uA | missed |

Other rows measured in the run:

- signoff_laid_out_whole (check): true, met
- signoff_drc (check): 0, met
- signoff_lvs (check): true, met
- signoff_extraction (check): true, met
- placer_common_centroid (check): true, met
- view_gds (view): true, met
- view_spice (view): true, met
- fault_guard_segment_deleted (fault): true, met
- fault_device_missized (fault): true, met
- fault_net_shorted (fault): true, met
- fault_net_opened (fault): true, met
- fault_spacing_cut (fault): true, met
- fault_wl_past_tolerance (fault): true, met
- fault_ports_swapped (fault): true, met

Not built yet (30, on the unmet list): lna_s11, lna_nf, lna_s21, lna_supply_current, tlp_clamp_triggers, hbm_2kv_survives, nf_rise, lna_bias_settle, client_lna_laid_out, client_inductors_resonate, datasheet_hbm_model, signoff_post_layout, router_equal_resistance, view_lef, view_veriloga, view_datasheet, sweep_drc_lvs, sweep_cesd_vs_plate, sweep_finger_sharing, sweep_sharing_mc, pad_forms_written, cpad_ratio, stacked_pad_fails_cesd, fault_half_clamp_fingers, fault_detector_cap_cut, fault_pad_stacked, ci_runtime, next_sg13hv_pads, next_analog_mux_pad, next_npn13g2_triggers.

## Extraction

Capacitance (magic), to VSS: PAD 58.9 fF, T 11.6 fF, VDD 288.3 fF; coupling: PAD|VDD 50.3 fF, T|VDD 8.2 fF.

Route resistance, a star per pin net (pin to each device terminal), and the tool that gave it:

- PAD -> $4.E (diodevss_2kv terminal E; device on PAD VDD VSS): 3.29 ohm (klayout.pex RNetExtractor)
- PAD -> $5.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 3.17 ohm (klayout.pex RNetExtractor)
- VDD -> $10.S (sg13_lv_pmos terminal S; device on $6 $8 VDD): 7.53 ohm (magic extresist)
- VDD -> $2.rppd_1 (rppd terminal rppd_1; device on $8 VDD VSS): 11.14 ohm (magic extresist)
- VDD -> $4.C (diodevss_2kv terminal C; device on PAD VDD VSS): 1.48 ohm (klayout.pex RNetExtractor)
- VDD -> $5.B (diodevdd_2kv terminal B; device on PAD VDD VSS): 1.55 ohm (klayout.pex RNetExtractor)
- VDD -> $6.rppd_1 (rppd terminal rppd_1; device on $I4 VDD VSS): 1.38 ohm (magic extresist)
- VDD -> $7.rppd_1 (rppd terminal rppd_1; device on $I5 VDD VSS): 1.38 ohm (magic extresist)
- VSS -> $1.mim_btm (cap_cmim terminal mim_btm; device on $8 VSS): 6.56 ohm (magic extresist)
- VSS -> $12.S (sg13_lv_nmos terminal S; device on $6 $8 VSS): 7.96 ohm (magic extresist)
- VSS -> $4.B (diodevss_2kv terminal B; device on PAD VDD VSS): 1.89 ohm (klayout.pex RNetExtractor)
- VSS -> $5.C (diodevdd_2kv terminal C; device on PAD VDD VSS): 1.81 ohm (klayout.pex RNetExtractor)
- VSS -> $8.S (sg13_lv_nmos terminal S; device on $6 $I4 VSS): 5.09 ohm (magic extresist)
- VSS -> $9.S (sg13_lv_nmos terminal S; device on $6 $I5 VSS): 5.11 ohm (magic extresist)
- T -> $3.S (sg13_lv_pmos terminal S; device on $6 $8 T VDD): 33.91 ohm (magic extresist)

Why: Magic extresist where it ran and reported the terminal; klayout.pex RNetExtractor (metal and via sheet/cut resistance from the kit's ITF, ports at the pin label and at each terminal's contacts or plate) for every other terminal: Magic crashes with dantenna present and does not recognise the ESD diodes, so it has no terminal there. Substrate/well terminals (MOS bulk, resistor body tie, antenna anode) get no series R. One star per net: pin -> each device terminal, each the effective resistance with the other terminals open.

- Magic resistor-body nodes (the rppd body) have their C split half to each resistor terminal: ['a_14606_452#', 'a_29854_895#', 'a_306_452#']
- Magic's C run reads a copy without the diffusion and contacts of the 2 ESD PAD stripe(s): the kit's ESD diode models hold that junction C (DEV_A, cj0), so it is not counted again as a parasitic
- Magic extresist on the layout as drawn failed: magic extresist exited -11 (segmentation fault)

## L_ESD

Sized by the reference paper's equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A) from C_ESD and C_MT measured in the same run at tt: C_MT 26.26 fF, L_eq 26.4 nH, L_ESD 188.4 nH (an ideal bench inductor with the stated Q, outside the laid-out cell).
