# lna_input: figures of one flow run

Run: `make DESIGN=lna_input` on commit 5d26e5c, 2026-12-17; benches in their short form on the post-layout netlist (LVS-extracted devices with the extracted R and C) at the corners tt, slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V) and fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.32 V). The ESD diode models have no corners: they are the same at every corner. HBM figures come from a stated model (100 pF, 1.5 kOhm, 7.5 uH, 1 pF and 10 pF strays; the kit's device models: the ESD diode models hold reverse breakdown, about 11.8 V for diodevdd and 11.3 V for diodevss with a 10 V substrate diode, the MOS models no breakdown and no model snapback; kit notes, ESD behaviour), not from silicon.

## The specification's rows

| row | kind | limit | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- | --- |
| hbm_gate_peak_ps | binding | <= 5.00 V | 4.17 V | 4.20 V | 4.17 V | met |
| hbm_gate_peak_ns | binding | <= 5.00 V | 3.01 V | 2.95 V | 3.05 V | met |
| ramp_clamp_peak | binding | <= 2 mA | 104 uA | 237 uA | 57.2 uA | met |
| cesd | binding | <= 250.0 fF | 234.3 fF | 244.0 fF | 225.3 fF | met |
| clamp_leakage | stretch | <= 0.1 uA | 0.381 uA | 2.54 uA | 0.0886 uA | missed |

Other rows measured in the run:

- detector_tau (check): 9.93671e-08 s, met
- signoff_laid_out_whole (check): true, met
- signoff_drc (check): 0, met
- signoff_lvs (check): true, met
- signoff_extraction (check): true, met
- placer_common_centroid (check): true, met
- router_equal_resistance (check): true, met
- view_gds (view): true, met
- view_spice (view): true, met
- sweep_finger_sharing (check): tt 0.000213, slow 0.000199, fast 0.000233, met
- sweep_sharing_mc (check): tt 0.00847, met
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

Floor plan: bounding box 440.6 x 107.1 um; the leaf cells cover 39.5 % of it (18631 of 47182 um2).

PAD net: wiring and pad metal 78.5 fF (magic); ESD diodes' junction C 159.6 fF at 0.5 V reverse and 2.44 GHz (ngspice .ac on the kit's ESD models (sg13g2_esd.lib); {'diodevss_2kv': 3, 'diodevdd_2kv': 3}).

Capacitance (magic), to VSS: PAD 57.9 fF, T 6.3 fF, VDD 761.7 fF; coupling: PAD|VDD 20.6 fF, T|VDD 5.8 fF.

Route resistance, a star per pin net (pin to each device terminal), and the tool that gave it:

- PAD -> $4.E (diodevss_2kv terminal E; device on PAD VDD VSS): 1.01 ohm (klayout.pex RNetExtractor)
- PAD -> $5.E (diodevdd_2kv terminal E; device on PAD VDD VSS): 1.01 ohm (klayout.pex RNetExtractor)
- VDD -> $14.S (sg13_lv_pmos terminal S; device on $4 $6 VDD): 7.68 ohm (magic extresist)
- VDD -> $2.rppd_1 (rppd terminal rppd_1; device on $6 VDD VSS): 10.76 ohm (magic extresist)
- VDD -> $4.C (diodevss_2kv terminal C; device on PAD VDD VSS): 0.44 ohm (klayout.pex RNetExtractor)
- VDD -> $5.B (diodevdd_2kv terminal B; device on PAD VDD VSS): 0.34 ohm (klayout.pex RNetExtractor)
- VDD -> $6.rppd_1 (rppd terminal rppd_1; device on $I20 VDD VSS): 0.56 ohm (magic extresist)
- VDD -> $7.rppd_1 (rppd terminal rppd_1; device on $I21 VDD VSS): 1.52 ohm (magic extresist)
- VDD -> $8.rppd_1 (rppd terminal rppd_1; device on $I22 VDD VSS): 1.20 ohm (magic extresist)
- VDD -> $9.rppd_1 (rppd terminal rppd_1; device on $I23 VDD VSS): 0.88 ohm (magic extresist)
- VSS -> $1.mim_btm (cap_cmim terminal mim_btm; device on $6 VSS): 6.36 ohm (magic extresist)
- VSS -> $10.D (sg13_lv_nmos terminal D; device on $4 $I20 VSS): 0.48 ohm (magic extresist)
- VSS -> $11.D (sg13_lv_nmos terminal D; device on $4 $I21 VSS): 1.45 ohm (magic extresist)
- VSS -> $12.D (sg13_lv_nmos terminal D; device on $4 $I22 VSS): 1.12 ohm (magic extresist)
- VSS -> $13.D (sg13_lv_nmos terminal D; device on $4 $I23 VSS): 0.80 ohm (magic extresist)
- VSS -> $16.S (sg13_lv_nmos terminal S; device on $4 $6 VSS): 8.45 ohm (magic extresist)
- VSS -> $4.B (diodevss_2kv terminal B; device on PAD VDD VSS): 0.40 ohm (klayout.pex RNetExtractor)
- VSS -> $5.C (diodevdd_2kv terminal C; device on PAD VDD VSS): 0.56 ohm (klayout.pex RNetExtractor)
- T -> $3.S (sg13_lv_pmos terminal S; device on $4 $6 T VDD): 25.78 ohm (magic extresist)

Why: Magic extresist where it ran and reported the terminal; klayout.pex RNetExtractor (metal and via sheet/cut resistance from the kit's ITF, ports at the pin label and at each terminal's contacts or plate) for every other terminal: Magic crashes with dantenna present and does not recognise the ESD diodes, so it has no terminal there. Substrate/well terminals (MOS bulk, resistor body tie, antenna anode) get no series R. One star per net: pin -> each device terminal, each the effective resistance with the other terminals open.

- Magic resistor-body nodes (the rppd body) have their C split half to each resistor terminal: ['a_15034_388#', 'a_15034_932#', 'a_29326_388#', 'a_29326_932#', 'a_43618_388#', 'a_43618_932#', 'a_57710_695#', 'a_742_388#', 'a_742_932#']
- Magic's C run reads a copy without the diffusion and contacts of the 6 ESD PAD stripe(s): the kit's ESD diode models hold that junction C (DEV_A, cj0), so it is not counted again as a parasitic
- Magic extresist on the layout as drawn failed: magic extresist exited -11: crashed (signal 11, segmentation fault)
- R VDD->$2.rppd_1: magic 10.8 ohm vs klayout 5.13 ohm differ by more than 2x
- R VDD->$8.rppd_1: magic 1.2 ohm vs klayout 0.537 ohm differ by more than 2x
- R VSS->$11.D: magic 1.45 ohm vs klayout 0.721 ohm differ by more than 2x
- R VSS->$12.D: magic 1.12 ohm vs klayout 0.431 ohm differ by more than 2x

## L_ESD

Sized by the reference paper's equations (1) to (3) (A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM ESD Protection in 65-nm CMOS, Section II.A) from C_ESD and C_MT measured in the same run at tt: C_MT 35.98 fF, L_eq 18.2 nH, L_ESD 136.4 nH (an ideal bench inductor with the stated Q, outside the laid-out cell).
