# ziguard

ziguard is a Python compiler, built on klayout.db, for RF-input ESD protection
networks on the IHP SG13G2 kit (sg13_lv devices, 1.2 V). It tiles its own leaf
cells — a dual-diode finger, a ballasted sg13_lv_nmos clamp finger, the trigger
PMOS, an RC detector (rppd and cap_cmim), guard-ring segments and a
top-metal-only RF pad — into a protection network, writes its GDS and the SPICE
view that LVS compares against, signs it off with the kit's KLayout DRC and LVS,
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

Main job — compile, sign off and measure the default network (`designs/spine.yaml`):

    python3 -m pip install -r requirements.txt && make DESIGN=spine

Tests:

    python3 -m pip install -r requirements.txt && PYTHONPATH=src python3 -m pytest -q tests

`.ci/run` runs both with an empty HOME and fails on any DRC violation, LVS
mismatch, missing report, crash or unparsed output. `make help` lists the
targets; every target is a file under `build/<design>/`.

## Flow

    designs/<name>.yaml -> compile (GDS, SPICE) -> DRC, own rules, LVS -> extraction (Magic C and R,
    second-tool R) -> post-layout netlist -> ngspice benches at tt, slow, fast -> checker (unmet list)

Each stage reads only the files the stage before it wrote under `build/<name>/`.

| stage | module | output |
| --- | --- | --- |
| compile | `ziguard.compile` | `<name>.gds`, `<name>.spice` |
| kit DRC | `ziguard.signoff.drc` | `drc/report.json` |
| own layout rules | `ziguard.signoff.own_rules` | `own_rules/report.json` |
| kit LVS and port order | `ziguard.signoff.lvs` | `lvs/report.json` |
| extraction | `ziguard.signoff.extract` | `extract/report.json`, `extract/<name>.post.spice` |
| benches | `ziguard.benches` | `bench/<bench>.json` |
| sign-off rows | `ziguard.signoff.summary` | `rows/signoff.json` |
| planted faults | `ziguard.signoff.faults` | `rows/faults.json`: LVS must fail W/L and diode-area copies just past the deck's tolerance, swapped ports, a dropped pin, a mis-sized clamp, a short and an open; the kit's DRC a spacing cut; our own rule a deleted guard-ring segment |
| checker | `ziguard.check` | `check.json` and the unmet list |

A short report of one run's figures, naming the command and the commit it ran
on, is written from a finished build with

    PYTHONPATH=src python3 -m ziguard.report build/spine --design spine --out reports/spine.md

`reports/spine.md` is the committed copy.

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
