# Putra

Putra is a Python library of matched layout primitives for the IHP SG13G2 1.2 V CMOS process. Each
primitive is a plain function of sizes that draws the kit's own PCells in KLayout and writes a GDS
file, a SPICE subcircuit and a pin list. The library is proved by one block, `fc_ota`, a fully
differential folded-cascode OTA with common-mode feedback for switched-capacitor front ends.

This release holds the first primitives, the differential pair and its guard ring, with the own
layout checks that guard them, and the hand sizing of the OTA with its rendered schematic. The
OTA's benches and layout are not built yet, and every part of the plan that is missing stands as a
row in `signoff/pending`.

## Setting up

You need the machine's EDA tools on the PATH (KLayout, ngspice, Magic, netgen), the kit
`ihp-sg13g2` under `$PDK_ROOT`, Python 3.11 with the packages of `pyproject.toml` (numpy, scipy,
pytest, gdstk, jinja2 and the klayout module), and the sign-off command `signoff`. The project
writes no check of its own where `signoff` makes one, and a design is signed off only when the last
line of `signoff run signoff/fc_ota.toml` reads `SIGNOFF PASS`.

Two commands build and test everything:

```
make          # every layout and netlist
make test     # unit tests, own layout checks, then signoff run
```

Layouts go to `build/`, and the schematic `cells/fc_ota.spice` is rendered from the committed
sizes in `designs/fc_ota.toml`. Two more targets rebuild the sizing from the kit's models:

| target | what it does | cost on this machine |
|---|---|---|
| `make tables` | 630 ngspice sweeps into the gm/ID tables in `build/gmid` (about 300 MB) | 53 s, about 6 core-minutes |
| `make sizing` | the tables, then the topology decision, `designs/fc_ota.toml`, `cells/fc_ota.spice` and `doc/sizing.md` | 2 min 12 s, 9.2 core-minutes |

The costs were measured with `/usr/bin/time -v make sizing` on the commit that added the sizing.

`.ci/run` installs what is missing, calls `make test` and prints `signoff/pending` at the end.

## Differential pair

`putra.primitives.diff_pair.diff_pair(name, kind, w, l, fingers, rows, dummies, split)` draws a
PMOS or NMOS pair of total width `w` per side. Every unit is a two-finger PCell, drain in the
middle and sources at both ends, and neighbouring units share their source diffusion. Each row is a
palindrome that holds both sides equally often (ABBA, or ABAB BABA for longer rows), so both sides
share one centroid in x and in y, and every row ends in a dummy unit whose gate, drain and source
are tied to the common source. With `split=True` each side is divided into two halves with their own
drains (DA1, DA2, DB1, DB2), all four in one common-centroid array, for the recycling folded
cascode.

| pin | layer | meaning |
|---|---|---|
| DA, DB (DA1, DA2, DB1, DB2 when split) | Metal3 | drains |
| GA, GB | Metal3 | gates |
| S | Metal3 | common source, also the n-well of a PMOS pair |
| VSS | Metal1 | substrate ring of an NMOS pair |

Drains and the common source run on Metal2 buses below each row, gates on Metal2 buses above it,
and Metal3 straps at both sides join the rows. A PMOS pair sits in its own n-well inside a closed
ntap ring that ties the well to S, so VSG sees no body effect. An NMOS pair sits inside a closed
ptap ring labelled VSS.

`putra.primitives.guard_ring.guard_ring(name, box, kind, net)` draws such a ring on its own.

Every generator refuses any kit but `ihp-sg13g2` before it writes a file.

## Gallery

`make primitives` builds these cells, and `signoff run` judges each in drc, lvs and pex.

| cell | device | W per side | L | fingers per side | rows |
|---|---|---|---|---|---|
| dp_p100 | pmos | 100 um | 0.5 um | 40 | 5 |
| dp_p100_split | pmos, split in halves | 100 um | 0.5 um | 40 | 5 |
| dp_n_cmfb | nmos | 10 um | 1 um | 8 | 2 |
| dp_p40 | pmos | 40 um | 1 um | 16 | 2 |

## Own layout checks

`make check-layout` runs three checks on every GDS in `build/gds`. They read only the kit's layers,
so they judge any cell.

| check | fails when |
|---|---|
| centroid | the gate-area centroids of two drain groups of a cell differ by more than 1 nm |
| dummies | a row of devices lacks a dummy at either end |
| ring closed | the ntap or ptap shapes do not form one closed loop around every device of their kind |

Two faults in `signoff/fc_ota.toml` plant a bug in a copy of the project and must be caught by these
checks: `centroid_swap` swaps one A and B unit, and `ring_broken` cuts a gap in every guard ring.

## Hand sizing

`putra.gmid` sweeps sg13_lv_nmos and sg13_lv_pmos over VGS, VDS, L (0.13 to 4 um) and reverse body
bias at the five process corners and at -25, 27 and 85 C, and stores ID/W, gm/ID, gm/gds, vdss,
VTH, Cgg and Cdd per width. A lookup outside the swept range raises an error and never extrapolates.

`putra.sizing` sizes every device of the OTA from its gm/ID target, current and length, for the
conventional folded cascode and the recycling form with K of 2 and 3, over sink lengths of 2 to 4 um,
NMOS cascode lengths of 0.5 to 2 um and two pair currents. Every candidate is judged on the tables at
the 20 binding points. No conventional or recycling candidate holds 55 dB of gain everywhere, so the
gain-boosted NMOS cascode is brought forward, and it is the chosen form. Each NMOS cascode's gate is
driven by a one-transistor booster whose gate is the folding node. The report `doc/sizing.md` holds
the decision, the budgets at every point, the chosen VCM at each supply, the operating point of the
rendered schematic in ngspice, the four textbook relations against that operating point, and every
miss.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V; the substrate is VSS |
| INP, INN | input | differential input at 0.15 V common mode |
| OUTP, OUTN | output | differential output |
| VCM | input | output common mode: 0.605 V at 1.08 V and 0.727 V at 1.32 V |
| IBIAS | input | 10 uA sourced into the block |

## Continuous integration time

On this machine (8 cores), `.ci/run` on a clean clone with an empty HOME took 60 s of wall time
and 2.9 core-minutes (user plus system time), measured on the commit that added the hand sizing.
Most of it is the unit tests, which sweep small gm/ID tables and run the sized schematic once, and
the sign-off run with its two faults. `make sizing` is not part of `.ci/run`. The OTA's benches
will dominate once they exist, and the time will then be taken again on two cores.
