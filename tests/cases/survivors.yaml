# Fixed fault cases: the four planted faults that a random draw of 24 (seed
# 20261217, on the spine at 6996af5) let through the gates (issue "Survivors of a
# random fault draw: the stripe-size rule and the guard-ring rule let real faults
# through; bad design files that still get in", Why). Each is rebuilt by the same
# edit on the current layout of every design, by ziguard.signoff.faults
# (stripe_edge_layout, ring_gap_layout), and must fail its gate for its own
# cause: the stripe edits ZG.esd_stripe_area, the ring gap ZG.guard_ring_closed.
# The faults stage runs them on every design (the Makefile passes this file);
# row fault_<name> of the specification's table holds each.
#
# stripe_edge: the leftmost ESD stripe of the first zg_<form>_* device cell,
#   its <edge> moved out by <steps> grid steps (negative: in), in that cell.
# ring_gap: a gap of gap_um across the bottom side of the first ring declared
#   as <role>, on <layers> (cuts touching the gap removed whole).
- name: survivor_vss_stripe_long
  damage: stripe_edge
  form: diodevss
  edge: top
  steps: 18
  why: "the n+ stripe's top edge in zg_diodevss_2kv_g600_w1200_r480 moved from 33.73 to 33.82 um (+18 grid steps); DRC, LVS and the stripe rule (0.5 % of area and perimeter) passed it"
- name: survivor_vss_stripe_short
  damage: stripe_edge
  form: diodevss
  edge: top
  steps: -14
  why: "the same edge moved to 33.66 um (-14 grid steps); DRC, LVS and the stripe rule passed it"
- name: survivor_vdd_stripe_short
  damage: stripe_edge
  form: diodevdd
  edge: top
  steps: -13
  why: "the p+ stripe's top edge in zg_diodevdd_2kv_g600_w1200_r480 moved from 33.52 to 33.455 um (-13 grid steps); DRC, LVS and the stripe rule passed it"
- name: survivor_base_ring_open
  damage: ring_gap
  role: diodevdd.base
  layers: [Metal1, Cont, Metal2, Via1]
  gap_um: 2.0
  why: "a 2 um gap cut through the diodevdd finger's inner (base) ring on Metal1 and Metal2 with its contacts and vias passed LVS and the ring rule (any closed ring around a device passed it); only a Via2 enclosure error in DRC gave it away, by accident of the strap above"
