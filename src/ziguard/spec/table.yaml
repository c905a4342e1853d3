# The specification's table: one row per item of the ziguard specification.
# `text` holds the specification's own words (fragments joined by " ... ");
# `section` names the part of the specification the row comes from.
# Limits are exactly the specification's, in SI units; none is ever revised.
#
# Fields of a row:
#   id        name the benches write results under
#   kind      binding | stretch | check | fault | view | client | next_release
#   limit     the specification's limit (true for bool rows; null where the
#             specification states no tolerance: such a row cannot be judged
#             and fails if a figure arrives before one is stated)
#   unit      V, A, F, dB, s, Hz; "1" for a ratio or fraction; count; null for bool
#   sense     max: figure <= limit; min: figure >= limit;
#             ratio_within: 1/limit <= figure <= limit; within: limit is
#             [low, high], low <= figure <= high; bool: figure is true
#   corners   corners of corners.yaml the figure must come at; [none] for a
#             figure that does not depend on a device corner
#   bench     module that writes the figure, or null
#   built     false until the project has the bench or check that gives the row's figure
#   conditions  the stimulus the specification fixes for the row (SI; the
#             key's suffix names the unit: _v, _s, _f, _ohm, _hz, _a; plain
#             numbers are factors). The benches read their stimuli from here
#             (ziguard.benches.common.row_conditions). A condition that the
#             row's own text does not state is quoted in the row's notes as
#             condition KEY: "the specification's words" (section).
#   judged_with  optional: the id of a row this row is tied to; at each corner
#             this row counts as met only when that row is met at the same
#             corner (ziguard.check)
#
# Items of the specification's CI paragraph that have no row because the
# project has none of the thing they test: memories (write-and-read pattern
# test), SDC and derates, Liberty entries. The test rules of that paragraph
# (cases past each limit, garbled inputs, both orders of min and max) are
# held by the tests, not by rows.
rows:
  # ---- Use case 1, the binding table (after extraction, tt and two extreme corners)
  - id: hbm_gate_peak_ps
    section: "Use cases, 1"
    text: "the protected gate stays at or below 5.0 V peak under a 1 kV HBM pulse (1.5 kOhm, 100 pF) in the PS and NS modes"
    kind: binding
    limit: 5.0
    unit: V
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.hbm
    built: true
    conditions: {mode: PS, hbm_v: 1000.0, hbm_r_ohm: 1500.0, hbm_c_f: 1.0e-10}
    notes: "PS mode: PAD zapped positive, VSS grounded. Figure: peak of the protected gate node over the whole pulse, the largest magnitude of either sign."
  - id: hbm_gate_peak_ns
    section: "Use cases, 1"
    text: "the protected gate stays at or below 5.0 V peak under a 1 kV HBM pulse (1.5 kOhm, 100 pF) in the PS and NS modes"
    kind: binding
    limit: 5.0
    unit: V
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.hbm
    built: true
    conditions: {mode: NS, hbm_v: 1000.0, hbm_r_ohm: 1500.0, hbm_c_f: 1.0e-10}
    notes: "NS mode: PAD zapped negative, VSS grounded. Figure: peak of the protected gate node over the whole pulse, the largest magnitude of either sign (a positive number)."
  - id: ramp_clamp_peak
    section: "Use cases, 1"
    text: "the clamp draws at most 2 mA peak during a 0 to 1.2 V supply ramp of 1 us"
    kind: binding
    limit: 2.0e-3
    unit: A
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.ramp
    built: true
    conditions: {ramp_from_v: 0.0, ramp_to_v: 1.2, ramp_s: 1.0e-6}
    notes: "The ramp is 0 to 1.2 V at every corner (the specification fixes the voltage)."
  - id: cesd
    section: "Use cases, 1"
    text: "C_ESD, pad included, is at most 250 fF"
    kind: binding
    limit: 2.5e-13
    unit: F
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.cesd
    built: true
    conditions: {f0_hz: 2.44e+9}
    notes: "C_ESD's own text names no frequency. condition f0_hz: \"a single-stage cascode LNA at 2.44 GHz\" (Use cases, 1): C_ESD is measured at the reference client's frequency, and in the bench's full form also over the band of row lna_s11. The specification states no bias for C_ESD: the bench holds PAD at the design's bench.pad_bias_v (the LNA input gate bias, a design value, not the specification's) and VDD at the corner's supply, and records both."
  - id: lna_s11
    section: "Use cases, 1"
    text: "S11 is at or below -10 dB over 2.4 to 2.5 GHz"
    kind: binding
    limit: -10.0
    unit: dB
    sense: max
    corners: [tt, slow, fast]
    bench: null
    built: false
    conditions: {band_hz: [2.4e+9, 2.5e+9]}
    notes: "Figure: the largest S11 over the band."
  - id: lna_nf
    section: "Use cases, 1"
    text: "NF is at most 3.5 dB"
    kind: binding
    limit: 3.5
    unit: dB
    sense: max
    corners: [tt, slow, fast]
    bench: null
    built: false
    notes: "The specification names no frequency for NF; the bench must state where it measures (the project takes the worst over the S11 band)."
  - id: lna_s21
    section: "Use cases, 1"
    text: "S21 is at least 12 dB, at no more than 4 mA from the supply"
    kind: binding
    limit: 12.0
    unit: dB
    sense: min
    corners: [tt, slow, fast]
    bench: null
    built: false
    conditions: {supply_current_max_a: 4.0e-3}
    judged_with: lna_supply_current
    notes: "The project takes the least S21 over the S11 band. The specification ties S21 to the supply current: the client bench must measure S21 at the bias whose supply current it reports for row lna_supply_current (at most supply_current_max_a), and at each corner S21 counts as met only when lna_supply_current is met at the same corner (judged_with)."
  - id: lna_supply_current
    section: "Use cases, 1"
    text: "at no more than 4 mA from the supply"
    kind: binding
    limit: 4.0e-3
    unit: A
    sense: max
    corners: [tt, slow, fast]
    bench: null
    built: false
    notes: "The supply current of the bias at which row lna_s21 is measured (lna_s21 is judged_with this row)."

  # ---- Stretch rows: measured and printed, gate nothing
  - id: tlp_clamp_triggers
    section: "Stretch rows"
    text: "the clamp still triggers under a TLP-like pulse with 10 ns rise and 100 ns width"
    kind: stretch
    limit: true
    unit: null
    sense: bool
    corners: [tt, slow, fast]
    bench: null
    built: false
    conditions: {rise_s: 1.0e-8, width_s: 1.0e-7}
  - id: hbm_2kv_survives
    section: "Stretch rows"
    text: "the network survives 2 kV HBM"
    kind: stretch
    limit: true
    unit: null
    sense: bool
    corners: [tt, slow, fast]
    bench: null
    built: false
    conditions: {hbm_v: 2000.0}
    notes: "The kit's models have no breakdown or snapback limits; the bench must state the criterion it uses for survival."
  - id: clamp_leakage
    section: "Stretch rows"
    text: "clamp leakage is at most 100 nA"
    kind: stretch
    limit: 1.0e-7
    unit: A
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.leakage
    built: true
    conditions: {vdd_v: 1.2}
    notes: "The row's own text names no voltage. condition vdd_v: \"with sg13_lv devices at 1.2 V\" (Opening paragraph): the leakage is taken at 1.2 V at every corner (the current at the corner's own supply is recorded beside it)."
  - id: nf_rise
    section: "Stretch rows"
    text: "NF rises by at most 0.5 dB over the unprotected LNA"
    kind: stretch
    limit: 0.5
    unit: dB
    sense: max
    corners: [tt, slow, fast]
    bench: null
    built: false
  - id: lna_bias_settle
    section: "Stretch rows"
    text: "the LNA bias settles within 1 us of power-up"
    kind: stretch
    limit: 1.0e-6
    unit: s
    sense: max
    corners: [tt, slow, fast]
    bench: null
    built: false

  # ---- Use case 1: the reference client and the datasheet statement
  - id: client_lna_laid_out
    section: "Use cases, 1"
    text: "a single-stage cascode LNA at 2.44 GHz as the reference client. Its transistors are laid out."
    kind: client
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    conditions: {f0_hz: 2.44e+9}
  - id: client_inductors_resonate
    section: "Use cases, 1"
    text: "Its inductors are ideal elements with a stated Q, chosen from equations (1) to (3) so that L_eq resonates out C_ESD."
    kind: client
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    notes: "Equations (1) to (3) of the reference paper, Section II.A."
  - id: datasheet_hbm_model
    section: "Use cases, 1"
    text: "The datasheet states that HBM figures come from a stated model, not from silicon."
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: detector_tau
    section: "Use cases, 1"
    text: "R near 10 kOhm and C near 10 pF, so tau = 0.1 us"
    kind: check
    limit: [9.0e-8, 1.1e-7]
    unit: s
    sense: within
    corners: [none]
    bench: ziguard.benches.tau
    built: true
    conditions: {r_ohm: 1.0e+4, c_f: 1.0e-11}
    notes: "Figure: tau = R C as drawn, from the design's SPICE view: R of the rppd from VDD to the detector node, C of the cap_cmim plates on it, both computed by ngspice with res_typ and cap_typ at 27 C. The specification gives tau = 0.1 us with R and C 'near' their values and no tolerance; the band of 10 % around 0.1 us is the issue \"The use-case-1 network\"'s. conditions r_ohm and c_f are the R and C the text names; they are not judged, tau is."

  # ---- Sign-off (use case 1 and the CI paragraph)
  - id: signoff_laid_out_whole
    section: "CI"
    text: "The central block is laid out whole"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: true
  - id: signoff_drc
    section: "CI"
    text: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)"
    kind: check
    limit: 0
    unit: count
    sense: max
    corners: [none]
    bench: ziguard.signoff.drc
    built: true
    notes: "Figure: the violation count of the kit's DRC deck on the block."
  - id: signoff_lvs
    section: "CI"
    text: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.lvs
    built: true
  - id: signoff_extraction
    section: "Use cases, 1"
    text: "extracted for R and C with Magic"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.extract
    built: true
  - id: extraction_magic_r_as_drawn
    section: "Use cases, 1"
    text: "extracted for R and C with Magic"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.extract
    built: true
    notes: "Met when Magic's extresist, run on the layout as drawn (no layer removed), ends ok and gives route R figures from the pin shapes. The issue \"Sign-off on the parasitics a designer would sign: the kit's corner extraction, rails as drawn, and lna_input re-closed on them\" makes it a row of its own: \"a crash of Magic's R run on the layout as drawn is a row of its own that stays unmet while it crashes, instead of passing on a retry with a layer removed\". A run on a copy without the Recog.diode layer gives figures for extraction_r_tools_agree only."
  - id: extraction_r_tools_agree
    section: "Use cases, 1"
    text: "extracted for R and C with Magic"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.extract
    built: true
    conditions: {factor: 2.0}
    notes: "The two extraction tools' route R of each terminal that both report (klayout.pex RNetExtractor at the typical corner, Magic extresist at its typical style), each taken from its net's declared pin shapes, agree within the factor: 1/factor <= klayout / Magic <= factor for every terminal, both sides judged; nothing compared is not met. condition factor, set by the issue \"Sign-off on the parasitics a designer would sign: the kit's corner extraction, rails as drawn, and lna_input re-closed on them\": \"compared in a gate that fails beyond a stated factor (at most 2)\"."
  - id: signoff_post_layout
    section: "CI"
    text: "meets its figures after parasitic extraction"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    notes: "True when the binding rows' figures come from the post-layout netlist."

  # ---- The compiler (opening paragraph)
  - id: placer_common_centroid
    section: "Opening paragraph"
    text: "My own placer interleaves clamp and diode fingers in common-centroid order."
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: true
  - id: router_equal_resistance
    section: "Opening paragraph"
    text: "My own router gives every finger the same path resistance to the pad and the rails."
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.summary
    built: true
    conditions: {spread_max: 0.05, estimate_within: 0.10}
    notes: "The specification states no tolerance for 'the same'; an issue sets both, and each is quoted here: condition spread_max, set by the issue \"Equal path resistance, proven by an independent extraction; clamp current sharing with fixed-seed Monte Carlo; gates that judge the cause\": \"(largest - smallest) / smallest path R at most 5 %\"; condition estimate_within, set by the issue \"Equal path resistance, proven by an independent extraction; clamp current sharing with fixed-seed Monte Carlo; gates that judge the cause\": \"the router's estimate within 10 % of the extraction\". Classes of finger terminal: the up- and down-diodes' stripes from the pad, their base rings from their rail, the clamp fingers' ballast heads (ballast excluded) and sources from their rail. Path: the effective R from the pad's pin, or from the VDD or VSS rail's whole Metal5 box (the same path to the rail; the rail's own R, from the pins at its ends, is in the post-layout netlist), to one finger, the others open, by klayout.pex RNetExtractor on the layout. Met when, in every class, both the paths to the device terminals and the paths to the router's ports keep the spread, and every estimate of the router's is within its 10 %."

  # ---- Views (opening paragraph)
  - id: view_gds
    section: "Opening paragraph"
    text: "GDS built by make"
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: true
  - id: view_spice
    section: "Opening paragraph"
    text: "SPICE"
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: true
  - id: view_lef
    section: "Opening paragraph"
    text: "LEF"
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: view_veriloga
    section: "Opening paragraph"
    text: "a Verilog-A model compiled by OpenVAF"
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: view_datasheet
    section: "Opening paragraph"
    text: "a datasheet"
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false

  # ---- Use case 2: sweep sizes
  - id: sweep_drc_lvs
    section: "Use cases, 2"
    text: "every generated array passes DRC and LVS"
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: sweep_cesd_vs_plate
    section: "Use cases, 2"
    text: "Its extracted C_ESD is checked against an independent parallel-plate estimate from the kit's layer stack, within a factor of 1.5"
    kind: check
    limit: 1.5
    unit: "1"
    sense: ratio_within
    corners: [tt, slow, fast]
    bench: null
    built: false
    notes: "Figure: extracted C_ESD over the estimate; both sides of the factor are judged."
  - id: sweep_finger_sharing
    section: "Use cases, 2"
    text: "In an extracted HBM simulation, current shared across the clamp fingers stays within 20%"
    kind: check
    limit: 0.2
    unit: "1"
    sense: max
    corners: [tt, slow, fast]
    bench: ziguard.benches.sharing
    built: true
    notes: "Reading: the strict one of 'within 20%', every clamp finger within 20% of the weakest. Figure: (largest - smallest) / smallest of the clamp fingers' peak currents in the extracted HBM PS runs (the mode in which the clamp carries the stress) at each corner, read from the HBM PS bench's per-finger ammeters. Fewer than two fingers, a finger with no current or a missing corner gives no figure, and the row fails."
  - id: sweep_sharing_mc
    section: "Use cases, 2; CI"
    text: "current shared across the clamp fingers stays within 20% ... a short fixed-seed Monte Carlo where matching matters"
    kind: check
    limit: 0.2
    unit: "1"
    sense: max
    corners: [tt]
    bench: ziguard.benches.sharing
    built: true
    notes: "Figure: the largest over the Monte Carlo samples of the sweep_finger_sharing figure, (largest - smallest) / smallest of the clamp fingers' peak currents (the strict reading of 'within 20%'), HBM PS on the post-layout netlist at tt with the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch). Fixed seeds, one per sample, recorded in the result: 8 samples in CI's short form, 64 in the full form; worst sample and seed printed. The kit's ESD diodes have no statistical or mismatch section and do not vary; nor do the extracted wiring R and C. Each sample passes the HBM bench's run checks; samples that do not differ, or a first seed that a second run does not reproduce, fail the bench."

  # ---- Use case 3: pad stacks
  - id: pad_forms_written
    section: "Use cases, 3"
    text: "The compiler writes a top-metal-only pad and a pad stacked from lower metals."
    kind: view
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: cpad_ratio
    section: "Use cases, 3"
    text: "I compute the C_pad ratio between the two from the stack, then compare it with the simulated ratio."
    kind: check
    limit: null
    unit: "1"
    sense: ratio_within
    corners: [tt]
    bench: null
    built: false
    notes: "The specification states no tolerance for this comparison; figure: computed ratio over simulated ratio. No limit is set here; the row cannot be judged until one is stated."
  - id: stacked_pad_fails_cesd
    section: "Use cases, 3"
    text: "The stacked pad must fail the C_ESD row."
    kind: check
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false

  # ---- The specification's planted faults (figure: true when the fault is caught)
  - id: fault_half_clamp_fingers
    section: "Planted faults"
    text: "half the clamp fingers removed, which breaks the HBM peak row"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    conditions: {fraction_removed: 0.5}
  - id: fault_detector_cap_cut
    section: "Planted faults"
    text: "the detector capacitor cut twentyfold, so the clamp misses the 10 ns edge"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    conditions: {cap_divisor: 20.0, edge_s: 1.0e-8}
  - id: fault_guard_segment_deleted
    section: "Planted faults"
    text: "a guard-ring segment deleted, which a layout rule of my own must catch"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
  - id: fault_pad_over_clamp
    section: "Planted faults"
    text: "a layout rule of my own must catch"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"The use-case-1 network\", item 3: the PAD net on the upper metals and never over or under a clamp finger or the detector. Caught when ZG.pad_clear (and no other rule) fails a copy with a TopMetal2 PAD strap drawn from the PAD bus across the clamp finger nearest the PAD pin, and names that finger."
  - id: fault_pad_stacked
    section: "Planted faults"
    text: "the RF pad swapped to the stacked form"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    notes: "Caught when the copy with the stacked pad fails the C_ESD row."

  # ---- The CI paragraph's generic planted faults
  - id: fault_device_missized
    section: "CI"
    text: "a key device mis-sized"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
  - id: fault_net_shorted
    section: "CI"
    text: "a net shorted or opened in the layout"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
  - id: fault_net_opened
    section: "CI"
    text: "a net shorted or opened in the layout"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
  - id: fault_spacing_cut
    section: "CI"
    text: "a spacing cut"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
  - id: fault_wl_past_tolerance
    section: "CI"
    text: "one device's W or L just past the setup's tolerance"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "LVS alone must fail the damaged copy."
  - id: fault_ports_swapped
    section: "CI"
    text: "two ports swapped in the subcircuit line"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "LVS alone must fail the damaged copy."
  # ---- The fixed faults of the issue "Survivors of a random fault draw" (every design)
  - id: fault_stripe_size
    section: "CI"
    text: "a key device mis-sized ... fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", item 1: ZG.esd_stripe_area holds each ESD stripe's drawn width and length to the model's exactly (the kit's LVS does not compare the stripe). Sixteen damaged copies: the first stripe of each form (diodevdd, diodevss), each edge (top, bottom: length; left, right: width), one grid step out and one in. Caught when ZG.esd_stripe_area fails every copy with a violation naming the damaged cell and the dimension off by that step."
  - id: fault_ring_gap
    section: "CI"
    text: "a net shorted or opened in the layout ... fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", item 2: ZG.guard_ring_closed holds every ring a leaf declares whole on Activ, its implant, Metal1 and its contact row. Thirty-six damaged copies: each ring role (diodevdd and diodevss base and collector, the diode finger's outer ring, clamp, trigger, detector nmos and pmos), a gap of one grid step and one of 2 um across its bottom side, in Activ and in Metal1. Caught when ZG.guard_ring_closed fails every copy with a violation naming that ring's role, its leaf and the layer cut."
  - id: fault_survivor_vss_stripe_long
    section: "CI"
    text: "fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", items 3 and 4: a survivor of a random draw of planted faults, rebuilt by the same edit on the current layout (the diodevss stripe's top edge 18 grid steps out); its case is the fixed case survivor_vss_stripe_long of the tests' cases (survivors), run by the faults stage on every design. Caught when ZG.esd_stripe_area fails the copy for that damage."
  - id: fault_survivor_vss_stripe_short
    section: "CI"
    text: "fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", items 3 and 4: a survivor of a random draw of planted faults, rebuilt by the same edit on the current layout (the diodevss stripe's top edge 14 grid steps in); its case is the fixed case survivor_vss_stripe_short of the tests' cases (survivors), run by the faults stage on every design. Caught when ZG.esd_stripe_area fails the copy for that damage."
  - id: fault_survivor_vdd_stripe_short
    section: "CI"
    text: "fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", items 3 and 4: a survivor of a random draw of planted faults, rebuilt by the same edit on the current layout (the diodevdd stripe's top edge 13 grid steps in); its case is the fixed case survivor_vdd_stripe_short of the tests' cases (survivors), run by the faults stage on every design. Caught when ZG.esd_stripe_area fails the copy for that damage."
  - id: fault_survivor_base_ring_open
    section: "CI"
    text: "fails unless the specification, LVS and DRC checks catch them"
    kind: fault
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: ziguard.signoff.faults
    built: true
    notes: "Issue \"Survivors of a random fault draw: the stripe-size rule and the guard-ring rule let real faults through; bad design files that still get in\", items 3 and 4: a survivor of a random draw of planted faults, rebuilt by the same edit on the current layout (a 2 um gap across the diodevdd base ring on Metal1, Cont, Metal2 and Via1); its case is the fixed case survivor_base_ring_open of the tests' cases (survivors), run by the faults stage on every design. Caught when ZG.guard_ring_closed fails the copy for that damage."
  - id: ci_runtime
    section: "CI"
    text: "ends within 60 minutes"
    kind: check
    limit: 3600.0
    unit: s
    sense: max
    corners: [none]
    bench: null
    built: false

  # ---- Next release
  - id: next_sg13hv_pads
    section: "Next release"
    text: "sg13_hv pads for 3.3 V pins"
    kind: next_release
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
    conditions: {pin_v: 3.3}
  - id: next_analog_mux_pad
    section: "Next release"
    text: "an analog mux pad cell"
    kind: next_release
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
  - id: next_npn13g2_triggers
    section: "Next release"
    text: "npn13G2 clamp triggers"
    kind: next_release
    limit: true
    unit: null
    sense: bool
    corners: [none]
    bench: null
    built: false
