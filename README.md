# ziguard

ziguard is a Python compiler, built on klayout.db, for RF-input ESD protection
networks on the IHP SG13G2 kit (sg13_lv devices, 1.2 V). It tiles its own leaf
cells — a dual-diode finger, a ballasted sg13_lv_nmos clamp finger, the trigger
PMOS, an RC detector (rppd and cap_cmim), guard-ring segments and a
top-metal-only RF pad — into a protection network, writes its GDS, a PNG of it
and the SPICE view that LVS compares against, signs it off with the kit's
KLayout DRC and LVS and rules of its own,
extracts its R and C with Magic (and a second tool where Magic gives no
figure), simulates the post-layout netlist in ngspice at three corners, and
holds every figure to the specification's table.

The user's text is the ziguard specification; the reference client and the
network follow "A 56-67 GHz Low-Noise Amplifier with 5.1-dB NF and 2.5-kV HBM
ESD Protection in 65-nm CMOS", Section II.A and Fig. 1.

## Two commands for a fresh machine

The machine needs the kit under `$PDK_ROOT` (`ihp-sg13g2`), `$PYTHON_EXE` (the
Python that runs the kit's `run_drc.py` and `run_lvs.py`), KLayout, Magic and
ngspice 45 on the PATH.

Main job — compile, sign off and measure the default network, the use-case-1
network `designs/lna_input.yaml` (its sizes come from the analysis in
`reports/lna_input-design.md`):

    python3 -m pip install -r requirements.txt && make DESIGN=lna_input

`make DESIGN=spine` runs the same flow on the spine, the small network the
flow was first built on.

Tests:

    python3 -m pip install -r requirements.txt && PYTHONPATH=src python3 -m pytest -q tests

`.ci/run` runs both with an empty HOME (the flows of lna_input and of the
spine and the tests side by side, each with its own log) and fails on any
DRC violation, LVS
mismatch, missing report, crash or unparsed output. Every make stage prints
what it runs and its time (`ziguard.stage`). `make help` lists the targets;
every target is a file under `build/<design>/`.

## Design file

A design file `designs/<name>.yaml` names its design `<name>` (make compiles
`designs/$(DESIGN).yaml` into `build/$(DESIGN)/$(DESIGN).gds`). Every numeric
field has a lower and an upper bound, next to its field in the parameter class
that reads it (the design file's blocks in `compile.py`, each leaf's in its
cell module), each from a kit rule, a kit PCell's limit or a bound of the
compiler's own, stated as such. The compile checks them all when it loads the
file, before it draws or writes anything; a bad file gets one line naming the
field, its value as written and the bound, and exit 1. YAML 1.1 reads a number
with an exponent only with a point and a signed exponent: `2.44e+9`, not
`2.44e9` (text, refused with that hint).

## Floor plan

One row of fingers in the placer's common-centroid order (clamp and dual-diode
fingers interleaved), the trigger PMOS and the RC detector at its right end.
Below the row, Metal3 channel tracks for G, X and T and the VDD and VSS rails
(Metal3 with Metal5 over it), sized by `rail_width_um`; every leaf port reaches
its track by a Metal4 strap. The VDD and VSS pins are squares of the rail's
width at both ends of each Metal5 rail (`Metal5.pin`, a pin text on each):
the chip joins the cell there, as a pad ring's supply rails abut a pad cell
from both sides, and nowhere else. The rail between its two ends is the
cell's own wiring: it enters the post-layout netlist as extracted, and the
benches join the supply at those pins only.

The PAD net goes up: a short via stack at the centre of each ESD stripe
(`pad_stack_um`), a TopMetal1 plate with TopVia2, and in TopMetal2 a drop per
stripe and a bar across the finger's two drops. Where the pad goes is the
design file's `pad_place`. `above` (lna_input): the pad above the row,
centred on the diode fingers; each bar's stub rises into one TopMetal2
header under the pad (`pad_bus_um` tall) and a neck, at least the kit's
exit length Pad.fR tall, joins the header to the pad's bottom edge: the
shortest PAD net, for rows whose header R to the outer fingers stays small.
`left` (the spine, and any long row): the pad left of the row, each finger's
stub rising to its own lane from the pad's edge. The pin is the pad's
TopMetal2. The PAD metal lies above the clamp fingers, never over one; rule
ZG.pad_clear holds the whole PAD net off every clamp finger, the trigger and
the detector. The compile step prints the bounding box and the share of it
the leaf cells cover; the extraction report gives the PAD net's wiring C
(Magic) apart from the ESD diodes' junction C (ngspice on the kit's ESD
models).

The router gives every finger the same path R to the pad and to its rail
(row router_equal_resistance). Classes of finger terminal: the up- and
down-diodes' stripes from the pad, their base rings from their rail, the clamp
fingers' ballast heads (the ballast left out) and sources from their rail.
Each finger of a kind gets the same straps to its rail. With the pad left of
the row the PAD lanes are sized so that every stripe's path from the pad is
the same: the nearest finger's lane lowest and narrowest, the farthest
finger's `pad_bus_um` wide, a TopVia2 cut or two taken from the plates of a
finger too near the pad for the narrowest lane. With the pad above, the stubs
of the fingers nearer the pad are narrowed towards the farthest finger's R
as far as the kit's TopMetal2 minimum allows; what they cannot take (the
header's R to the outer fingers) stays in the router's estimate and in the
row's spread. The router's own estimate of each path (the kit's sheet
and via R from its ITF file) goes to `compile.json`; the extraction stage
proves it with klayout.pex RNetExtractor on the layout, from the pad's pin
shape and from each rail's whole Metal5 box (the router's promise is the same
path to the rail; the rail's own R, from its end pins, is in the post-layout
netlist) to each finger's port and to its device's contacts.

## Flow

    designs/<name>.yaml -> compile (GDS, SPICE) -> DRC, own rules, LVS -> extraction at each corner's
    extraction corner (Magic C, R networks, Magic R) -> a post-layout netlist per corner -> ngspice
    benches, each corner on its own netlist -> checker (unmet list)

Corners (`src/ziguard/spec/corners.yaml`, loaded and checked by
`ziguard.corners`): each pairs the kit's device corner sections, temperature
and supply with an extraction corner. tt: the typical extraction (Magic
`ngspice()`, the process specification's target sheet and via R at 27 C);
slow (mos_ss, 125 C, 1.08 V): Magic's high-R high-C variant `ngspice(hrhc)`
and the max sheet and via R at 125 C; fast (mos_ff, -40 C, 1.32 V): the
low-R low-C variant `ngspice(lrlc)` and the min R at -40 C. The second tool's
sheet and via R per corner are read from the SG13G2 Process Specification
(sections 2.13 and 2.14, with the temperature coefficients of section 2.13
and Attachment A.af; vias and contacts have none) by `ziguard.stack`; a
test holds them and the Magic variants to that document.

Each stage reads only the files the stage before it wrote under `build/<name>/`.

| stage | module | output |
| --- | --- | --- |
| compile | `ziguard.compile` | `<name>.gds`, `<name>.spice`, `compile.json` (bounding box, area share of the cells) |
| picture | `ziguard.png` | `<name>.png` (KLayout in batch, the kit's layer colours) |
| kit DRC | `ziguard.signoff.drc` | `drc/report.json` |
| own layout rules | `ziguard.signoff.own_rules` | `own_rules/report.json`: ZG.esd_stripe_area (each ESD stripe's width and length exactly the model's, the cell named), ZG.guard_ring_closed (every device inside a closed ring; every ring a leaf declares whole on Activ, its implant, Metal1 and its contact row, a gap of one grid step named by ring, leaf and layer), ZG.pad_clear |
| kit LVS and port order | `ziguard.signoff.lvs` | `lvs/report.json` |
| extraction | `ziguard.signoff.extract` | `extract/report.json` and `extract/<name>.<corner>.post.spice` for tt, slow and fast, and `extract/<name>.tt.one_end.post.spice`. Per corner: Magic C at its extraction corner's style on the layout as drawn (`ziguard.signoff.magic`), the PAD net's wiring C apart from the ESD diodes' junction C at the corner's temperature (`ziguard.signoff.junction`), every net's R network by klayout.pex RNetExtractor at the corner's stack, contact R included, reduced onto its pin shapes and device terminals (`ziguard.signoff.rnet`), each terminal's route R from its net's pin shapes and each rail's R from end pin to end pin. Magic extresist once, on the layout as drawn (its end recorded; extresist reads a copy of Magic's .ext whose antenna-diode records carry the substrate token its reader expects, since the record as written crashed it; where it still crashes, a copy of the layout without Recog.diode gives figures for the comparison only), its R taken from the pin shapes too; the two tools' figures compared (`ziguard.signoff.crosscheck`); each finger's path R per class (`ziguard.signoff.paths`). Each netlist's first line names its corner, extraction corner, Magic style, R column, wiring temperature and feed (`both`: each net's pin shapes all join its port; `one_end`: only the first, a sensitivity) |
| benches | `ziguard.benches` (`python3 -m ziguard.benches build/<name>/extract ...`) | `bench/<bench>.json`, each corner run on its own post-layout netlist, whose header must name that corner and its pair in corners.yaml (else the bench fails), recorded per corner under `netlists`: C_ESD, HBM PS and NS (tester charge at t = 0 checked, one corner per mode repeated ten times tighter, per-finger peak currents), supply ramp (whole clamp circuit), leakage, the detector's tau from the SPICE view, and the clamp fingers' current sharing under HBM PS with its fixed-seed Monte Carlo of device mismatch (8 samples in the short form, 64 in the full) and, printed only, its figure with the supply joined at one end of each rail (the tt one-end netlist). Every stimulus (1 kV, 100 pF, 1.5 kOhm, the 0 to 1.2 V ramp in 1 us, 2.44 GHz) is read from the specification's table and written into the bench's JSON |
| sign-off rows | `ziguard.signoff.summary` | `rows/signoff.json`: signoff_extraction (every corner on its own extraction corner, Magic C at its style, its netlist's header), extraction_magic_r_as_drawn (Magic's R run on the layout as drawn ended ok: unmet while it crashes), extraction_r_tools_agree (the two tools' R within the table's factor), router_equal_resistance (limits read from the table) among them |
| planted faults | `ziguard.signoff.faults` | `rows/faults.json`: LVS must fail W/L and diode-area copies just past the deck's tolerance, swapped ports, a dropped pin, a mis-sized clamp, a short and an open; the kit's DRC a spacing cut; ZG.guard_ring_closed a deleted guard-ring segment; ZG.pad_clear a PAD strap drawn over a clamp finger; ZG.esd_stripe_area sixteen stripes one grid step off (both forms, each edge, out and in); ZG.guard_ring_closed thirty-six ring gaps (one grid step and 2 um, Activ and Metal1, every ring role); and the fixed cases of `tests/cases/survivors.yaml` (the survivors of a random draw of planted faults, rebuilt on the current layout), each a row `fault_<name>`. Each case records the cause its gate gave (`cause`) and counts as caught only for the causes that fit the fault (`expect_cause`: a device parameter, device, net, pin or port-order mismatch in LVS, the rule planted in DRC, the ring or finger in our own rules); a crash, a time-out or an unreadable report is undecided and fails the stage |
| checker | `ziguard.check` | `check.json` and the unmet list |

A short report of one run's figures, naming the command and the commit it ran
on, is written from a finished build with

    PYTHONPATH=src python3 -m ziguard.report build/lna_input --design lna_input --out reports/lna_input.md

`reports/lna_input.md` and `reports/spine.md` are the committed copies.

## The specification's table

`src/ziguard/spec/table.yaml` holds every row of the specification (binding,
stretch, the use-case 2 and 3 checks, the planted faults, the views, the LNA
client and the next-release cells), each with its limit, unit, sense, corners
and bench. The checker prints one unmet list: rows measured and missed (worst
figure and corner), rows not built yet, and stretch rows (printed, gating
nothing). A binding row once met is recorded in `reports/met.json` and fails CI
when missed later. No release is cut while the list holds a row.

## Packages

numpy, scipy, scikit-rf, jinja2, pyyaml and pytest from PyPI, as the
specification names them; klayout from PyPI for klayout.db.
