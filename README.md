# Putra

Putra is a Python library of matched layout primitives for the IHP SG13G2 1.2 V CMOS process. Each
primitive is a plain function of sizes that draws the kit's own PCells in KLayout and writes a GDS
file, a SPICE subcircuit and a pin list. The library is proved by one block, `fc_ota`, a fully
differential folded-cascode OTA with common-mode feedback for switched-capacitor front ends.

This release holds the primitives (differential pair, cascode mirror, capacitor array, resistor
array and guard ring) with the own layout checks that guard them, and the hand sizing of the OTA
with its rendered schematic. The OTA's benches and layout are not built yet, and every part of the
plan that is missing stands as a row in `signoff/pending`.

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
| `make tables` | 840 ngspice sweeps into the gm/ID tables in `build/gmid` (about 400 MB) | 74 s |
| `make sizing` | the tables, then the topology decision, `designs/fc_ota.toml`, `cells/fc_ota.spice` and `doc/sizing.md` | 2 min 43 s, 12.5 core-minutes |

The costs were measured with `/usr/bin/time -v make sizing` on the commit that took the body-bias axis to 0.6 V.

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

## Cascode mirror

`putra.primitives.cascode_mirror.cascode_mirror(name, kind, w, l, cascode_w, cascode_l, ratio, dummies)`
draws a reference and one or more outputs in identical two-finger units of width `w`, with `ratio`
giving the units of each (for example `(1, 3)`). The mirror row shares its source diffusion and holds
the units as a palindrome in which the reference and the outputs alternate, so every output's
centroid sits on the reference's; a group with an odd count takes the centre, and when more than
one count is odd all are doubled. The cascode row above repeats the order in separate units, and
both rows end in dummies. The mirror dummies are tied to S and the cascode dummies to VBC.

| pin | layer | meaning |
|---|---|---|
| DR | Metal3 | reference drain, at the top of its cascode |
| DO1, DO2, ... | Metal3 | output drains |
| G | Metal3 | mirror gates; tie to DR for a low-voltage cascode mirror |
| VBC | Metal3 | cascode gates |
| S | Metal3 | sources, tied to the guard ring (n-well for PMOS, substrate for NMOS) |

Each inner node has one Metal2 bus for the mirror drains and one for the cascode sources, joined
on Metal3 at both ends of the array, because the two rows lie at different pitches.

## Capacitor and resistor arrays

`putra.primitives.cap_array.cap_array(name, unit_w, unit_l, units, dummy_ring)` draws two
capacitors A and B of `units` cmim units each in a common-centroid array inside a ring of dummy
units, whose plates are on VSS. Both plates of each capacitor come down to Metal3 pins (AT, AB, BT,
BB) through via stacks inside the array. A unit side is at least 2.4 um, because the kit's cmim
PCell fails TM1.a below that.

`putra.primitives.res_array.res_array(name, unit_w, unit_l, units, dummies)` draws two resistors A
and B of `units` rppd units in series, side by side in an ABAB order that is mirrored at the middle,
so both share one centroid, with dummy units at both ends tied to VSS. The ends are the Metal2 pins
A1, A2, B1 and B2. Both arrays sit in a ptap ring labelled VSS, and both need an even unit count.

## Gallery

`make primitives` builds every gallery cell, and `signoff run` judges each in drc, lvs and pex.
`make primitives-doc` writes `doc/primitives.md`, which gives each cell's sizes, area, centroid
offset and, for the arrays, the drawn value against the kit's nominal. The gallery holds four
differential pairs (the OTA's input pair, its split form, the CMFB pair and one more PMOS size),
five cascode mirrors (1:1, 1:2, 1:3, 1:2:2 and the OTA's PMOS source mirror), five capacitor arrays
(including the OTA's 0.25 pF sense capacitors) and four resistor arrays (including a pair of 1 MOhm
and the OTA's 4 MOhm sense resistors).

## Own layout checks

`make check-layout` runs five checks on every GDS in `build/gds`. They read only the kit's layers,
so they judge any cell.

| check | fails when |
|---|---|
| centroid | the centroids of two matched groups differ by more than 1 nm; groups are the two sides of a pair, the reference and outputs of a mirror (in both rows), or the two capacitors or resistors of an array |
| dummies | a row of matched devices or units lacks a dummy at either end, or a capacitor array's dummy ring is incomplete |
| ring closed | the ntap or ptap shapes do not form one closed loop around every device of their kind |
| latchup | any part of N+ Activ outside an n-well lies more than 20 um from a contacted substrate tie (LU.b) |
| wide_metal | the space beside a wide line is under its limit (M1.e, M1.f, M2.e to M5.f, TM2.bR) |

The wide-metal check also judges two wide lines that face each other. The kit's own DRC deck
passes such a pair on Metal1 and Metal3 at a space under the limit, because its separation check
shields them, so this check is the one that covers that case.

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

On this machine (8 cores), `.ci/run` on a clean clone with an empty HOME took 158 s of wall time
and 9.4 core-minutes (user plus system time), measured on the commit that added the capacitor and
resistor arrays. Most of it is the unit tests, which build the gallery, sweep small gm/ID tables and
run the sized schematic once, and the sign-off run, whose two faults rebuild and recheck every
gallery cell. `make sizing` is not part of `.ci/run`. The OTA's benches will dominate once they
exist, and the time will then be taken again on two cores.
