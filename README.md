# Putra

Putra is a Python library of matched layout primitives for the IHP SG13G2 1.2 V CMOS process. Each
primitive is a plain function of sizes that draws the kit's own PCells in KLayout and writes a GDS
file, a SPICE subcircuit and a pin list. The library is proved by one block, `fc_ota`, a fully
differential folded-cascode OTA with common-mode feedback for switched-capacitor front ends.

This release holds the primitives (differential pair, cascode mirror and its differential form,
device rows, capacitor array, resistor array and guard ring), the router that joins them, the own
layout checks that guard them, the hand sizing of the OTA with its rendered schematic, the sign-off
benches of every row, and the OTA's layout. On the netlist that signoff extracts from that layout,
with wire resistance and capacitance, every binding row holds at all its points. What the plan still lacks (the own extraction and the
hand-over views) stands as a row in `signoff/pending`.

## Setting up

You need the machine's EDA tools on the PATH (KLayout, ngspice, Magic, netgen), the kit
`ihp-sg13g2` under `$PDK_ROOT` (`/opt/pdk` when it is unset), Python 3.11 with pip, Python 3.12 or
later for klayout-pex (Debian's `/usr/bin/python3.13` or pyenv's 3.12.1), and the sign-off command
`signoff`. Every `make` target installs the package in editable form with its test tools (numpy,
scipy, pytest, gdstk, jinja2 and the klayout module, from `pyproject.toml`) when any of them is
missing, and `make extract` installs klayout-pex into `build/`. The specification's lock lives in
`../shared/lock`, beside the project, which `signoff run` compares when it is there. The project
writes no check of its own where `signoff` makes one, and a design is signed off only when the last
line of `signoff run signoff/fc_ota.toml` reads `SIGNOFF PASS`.

Two commands build and test everything:

```
make          # every layout and netlist, 28 s on six cores
make test     # unit tests, own layout checks, static drops, own extraction, then signoff run
```

Layouts go to `build/`, and the schematic `cells/fc_ota.spice` is rendered from the committed
sizes in `designs/fc_ota.toml`. `make layout` draws the OTA alone and `make picture` redraws its
picture in `doc/`. Two more targets rebuild the sizing from the kit's models:

| target | what it does | cost on this machine |
|---|---|---|
| `make tables` | 840 ngspice sweeps into the gm/ID tables in `build/gmid` (about 400 MB) | 74 s |
| `make sizing` | the tables, then the topology decision, `designs/fc_ota.toml`, `cells/fc_ota.spice` and `doc/sizing.md` | 2 min 43 s, 12.5 core-minutes |

The costs were measured with `/usr/bin/time -v make sizing` on the commit that took the body-bias axis to 0.6 V.

`.ci/run` installs what is missing, calls `make test` and prints `signoff/pending` at the end.

Every generator checks its arguments before it draws: a cell name must be letters, digits and
underscores, counts must be whole numbers and sizes finite numbers on the 10 nm grid, so that a
unit's half, about which it is mirrored, lies on the kit's 5 nm grid. A refusal names the argument and
its value as given. After drawing, a generator judges its cell against LU.b, and refuses an array
whose N+ Activ lies more than 20 um from the ring's substrate ties, leaving no file of it behind;
draw such an array in fewer rows or fewer units per row. signoff's DRC has no LU.b rule.

Every generator also takes `kit` (only `ihp-sg13g2`; any other name, such as `nokit`, is refused
before anything is written) and `build`, the folder under which it writes `gds/NAME.gds`,
`cells/NAME.spice` and `cells/NAME.pins` (`build/` of the project by default). Sizes are in um, and
`w` means different widths:

| generator | `w` is | other arguments |
|---|---|---|
| `diff_pair` | the total width of each side, split over `fingers` | `w_b`, side B's own total width in the same fingers; `rows`; `dummies` per row end; `split` |
| `cascode_mirror` | the width of one two-finger unit | `cascode_w`, `cascode_l` of the cascode units; `ratio`, the units of the reference and of each output |
| `differential_mirror` | the width of one two-finger sink unit | `ratio` as (reference units, units per side); `rows`; `second` as a table of `w`, `l`, `ratio`, or None; `cascode` as a table of `w`, `l`, `units` per side |
| `device_array` | the width of one two-finger unit, per device | `devices` maps each name to a table of exactly `w`, `l`, `d`, `g`, `s` and `units`; `rows`, lists of device names; `ring`, the tap ring's net; `partners`, pairs of nets whose straps mirror |
| `cap_array`, `res_array` | `unit_w`, `unit_l`, the size of one unit | `units` per capacitor or resistor; `dummy_ring` or `dummies`; `mirrored` |
| `guard_ring` | none | `box` as (left, bottom, right, top) on the 5 nm grid; `kind`, ntap or ptap; `net`, the ring's label |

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
and Metal3 straps at both sides join the rows. The source bus runs between side A's and side B's
drain buses with an empty track on each side, so that a drain lies 1.2 um from it and not 0.4 um,
and the bus order is reversed on alternate rows. A PMOS pair sits in its own n-well inside a closed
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

## Differential cascode mirror

`putra.primitives.differential_mirror.differential_mirror(name, kind, w, l, ratio, rows, second, cascode, dummies)`
draws the OTA's folding section: two matched sides A and B of sinks, each side with its own
cascodes, and the references they mirror. `ratio` gives the reference units and the units per side
of the first gate group (the folding sinks), which are split over `rows` rows. `second` is an
optional second gate group with its own `w`, `l` and `ratio` (the CMFB part of the sinks), drawn as
one row in the middle of the others. `cascode` gives the width, length and units per side of the
cascode row above the sinks. Every row is a palindrome that ends in dummies, the reference units sit
in the centre of rows placed symmetrically about the middle, and the rows lie symmetric about the
middle row, so every group of the sinks shares one centroid. The cascodes of A and B alternate in
their row.

| pin | layer | meaning |
|---|---|---|
| DA, DB | Metal3 | cascode drains, the outputs |
| XA, XB | Metal3 | inner nodes (the folding nodes): sink drains and cascode sources of each side |
| CA, CB | Metal3 | cascode gates, one per side, so that a booster can drive each |
| G, DR | Metal3 | first group's gate and its reference drain; tie them for a diode |
| H, HR | Metal3 | second group's gate and its reference drain (with `second` only) |
| S | Metal3 | sources, tied to the guard ring |

The straps of A lie on the left and those of B on the right, at mirror-image places with equal
spans, so a route drawn to one side mirrors onto the other. The straps of XA to CB reach 1 um above
the guard ring and those of G to HR 1 um below it, where a router meets them from outside. Partner
buses never lie side by side: an S bus runs between an XA and an XB bus, or they keep 1.2 um apart.
When the array is taller than the ring alone can tie (LU.b), tap fingers reach in from both sides of
the ring between the middle rows, and more mirrored pairs of fingers go in beside the row farthest
from a tie until every row lies within 19 um of one. An eight-row array of 8 um units (L 2 um) that
the generator refused before now passes the latch-up check at 12.8 um from a tie
(`tests/test_primitives.py`). At the first drawn OTA's sizes the cell `cm_n_fold` is 111 by 63 um. N_CAS has
7 two-finger units per side, an odd count that no palindrome holds for two sides, so it is drawn as
6 units of 11.32 um (67.92 um against 67.9 um).

## Device rows

`putra.primitives.device_array.device_array(name, kind, devices, rows, ring, partners, dummies)`
draws the small devices of a block in rows inside one tap ring. `devices` maps each name to its
two-finger unit (`w`, `l`), its drain, gate and source nets and its unit count, and `rows` lists
the device names of each row from left to right. Each row is centred on the cell's middle and ends
in dummies the size of its end units, with every terminal of the dummies on the ring's net, which
is also the body. Units do not share diffusion, so a row may hold devices of several sizes. Source
and drain buses run on Metal2 below each row and gate buses above it, one per net, and a tap bar
crosses the ring between rows. The bus order is reversed on alternate rows, as in `diff_pair`, so
both nets of a pair see alike neighbours, and an empty track parts two partner buses that would lie
side by side. Every net has a Metal3 strap on both sides. The right side is the
mirror image of the left with the nets of each pair in `partners` swapped, and both straps of a
pair share one span, so a route drawn to one net mirrors onto its partner.

| pin | layer | meaning |
|---|---|---|
| every net of `devices` | Metal3 | one strap on each side |
| the ring's net | Metal3 | also tied to the ring |

Partner devices are placed as mirror images (for example GB_P and GB_N at mirrored places), not
in a common centroid.

## Capacitor and resistor arrays

`putra.primitives.cap_array.cap_array(name, unit_w, unit_l, units, dummy_ring)` draws two
capacitors A and B of `units` cmim units each in a common-centroid array inside a ring of dummy
units, whose plates are on VSS. Both plates of each capacitor come down to Metal3 pins (AT, AB, BT,
BB) through via stacks inside the array. Each Metal3 bus runs from its net's straps to the
farthest unit that uses it in its row, not across the whole array. A unit side is at least 2.4 um, because the kit's cmim
PCell fails TM1.a below that.

`putra.primitives.res_array.res_array(name, unit_w, unit_l, units, dummies)` draws two resistors A
and B of `units` rppd units in series, side by side in an ABAB order that is mirrored at the middle,
so both share one centroid, with dummy units at both ends tied to VSS. The ends are the Metal2 pins
A1, A2, B1 and B2. Both arrays sit in a ptap ring labelled VSS, and both need an even unit count.

With `mirrored=True` each array is drawn for routes that mirror about its middle. The capacitor
array then takes one unit each as well, placed side by side, and brings A's plates to Metal4 straps
on the left and B's to straps at their mirror images on the right, with VSS on both sides. The
resistor array keeps its common centroid and runs B's chain from the right, so B1 and B2 sit at the
right end, one unit pitch from the mirror images of A1 and A2, and both chains' first pins drop to
one height.

## Router

`putra.route` joins the pins of placed primitives in one KLayout cell. `Block(name, axis)` holds the
cell, `place()` copies a built primitive into it centred on the axis (upside down with
`flip=True`), maps every pin of the primitive to a net of the block and drops the primitive's own
labels, so that each net carries the block's name only. `route(net, points, layers, currents)`
draws a path through the points. Metal1, Metal3 and Metal5 run horizontally and Metal2 and Metal4
vertically, a layer change gets a via array on every level between (Via1 to Via4), and an end marked `"pin"` must
lie on a pin of the net and lands on that pin's layer. `port()` labels a net as a port of the block,
and `subcircuit()` writes the block's schematic from the primitives' own subcircuits.

A differential pair of nets is routed once: `route(..., partner="FP")` draws the route of FN and
its mirror image about the axis for FP, and refuses the pair, naming both pins, when the mirror
image of an end's pin is not a pin of the partner. A net whose route is its own mirror image (the
tail from both source straps) takes itself as partner. Each routed net lies in its own subcell,
named `CELL$route$NET`, or `CELL$route$NET$PARTNER` for a mirrored pair, with the net's label on
its first wire, and the cell's prBoundary is drawn symmetric about the axis. The mirror-route check
reads these.

Wire widths follow the largest current that any branch of the route carries, given by the caller
in uA (the OTA layout takes them from `designs/fc_ota.toml`). Routes are drawn for twice the kit's
DC current density limits of its technology LEF (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5,
0.4 mA per via), on a 10 nm step and never under the kit's minimum width.

| layer | minimum width | width leaves the minimum above |
|---|---|---|
| Metal1 | 0.16 um | 80 uA |
| Metal2 to Metal5 | 0.20 um | 200 uA |
| Via1 to Via4 | one cut | 200 uA, then one cut more for each 200 uA |

`tracks()` gives the centres of parallel wires at the least pitch that keeps their via landings
apart (0.61 um on Metal2 for one cut). A negative, missing or non-numeric current is refused.

## Gallery

`make primitives` builds every gallery cell, and `signoff run` judges each in drc, lvs and pex.
`make primitives-doc` writes `doc/primitives.md`, which gives each cell's sizes, area, centroid
offset and, for the arrays, the drawn value against the kit's nominal. The gallery holds five
differential pairs (the OTA's input pair, its split form, the CMFB pair, one more PMOS size and that
size with side B twice as wide), five cascode mirrors (1:1, 1:2, 1:3, 1:2:2 and the OTA's PMOS source
mirror), two differential cascode mirrors (the OTA's NMOS folding section `cm_n_fold` and a small
PMOS one), one set of device rows (a mirrored pair beside a diode), six capacitor arrays (including
the OTA's 0.25 pF sense capacitors as two units each and as one mirrored unit each) and five resistor
arrays (including a pair of 1 MOhm, the OTA's earlier 4 MOhm sense resistors and a mirrored pair).

`make routes` builds two routed cells from their own copies of the primitives, and `signoff run`
judges them in drc, lvs and pex too.

| cell | content | what it tests |
|---|---|---|
| `rt_fold` | the OTA's input pair over `cm_n_fold`, at the sizes and currents of `designs/fc_ota.toml` | pair drains to the folding nodes, mirrored; the 240 uA tail drawn 0.24 um wide on Metal2 with two cuts per via; outputs and cascode gates on least-pitch tracks; both diodes tied under the array; FP and FN left internal |
| `rt_cross` | an NMOS pair under a cross-coupled PMOS pair | drains mirrored through Metal2, Metal3 and Metal2; two nets that cross twice, one on Metal1 and one on Metal3 |

## OTA layout

`putra.layout.fc_ota.fc_ota(name, design, kit, build)` draws the whole OTA from the primitives and
routes it over them on Metal4 and Metal5, symmetric about x = 0. Its top cell carries the ports of
`cells/fc_ota.spice` in their order.

| port | layer | part |
|---|---|---|
| VDD | Metal3 | PMOS source mirror |
| VSS | Metal3 | NMOS folding section |
| INP, INN | Metal3 | input pair |
| OUTP, OUTN | Metal3 | folding section |
| VCM, IBIAS | Metal3 | NMOS bias rows |

`make drops` extracts the OTA with `signoff extract` and runs `python3 -m putra.drops`, which reads
the supply bench's operating point on that RC netlist at the 20 binding points and fails when any
unit's source lies more than 10 mV from its supply port, or when a device that sets a bias from its
VGS and a device that takes it (a mirror's reference and copy, a cascode bias diode and the source
under that cascode, a booster and the devices that drain into its gate) differ by more than 2 mV.

The page OTA layout in `doc/` shows the floorplan, the routes, the picture and the drop table, and
gives the comparison behind the benches' use of the KLU solver.

## Own extraction

`make extract` extracts the OTA a second time, with klayout-pex 0.11.1 and its 2.5D engine, into
`build/extract/`: `fc_ota_c.spice` with capacitance alone and `fc_ota_rc.spice` with resistance and
capacitance (reduced by TICER). klayout-pex needs Python 3.12 or later, so `python3 -m putra.extract`
makes a virtual environment in `build/extract/venv` from the first of `/usr/bin/python3.13` and
pyenv's `/root/.pyenv/versions/3.12.1/bin/python` that runs, says which, and installs klayout-pex
there. It fails when neither interpreter runs, when the install fails, and when klayout-pex exits
with an error or writes no netlist. Before a netlist is written, every MOS line gets `pre_layout=0`,
without which the kit's model adds its own junction estimate to the extracted one, and the inner
nets that the top cell labels are taken out of the subcircuit's ports, which then follow the schematic. klayout-pex
0.11.1 was tried on Debian's 3.13 before it was relied on there: it installs and extracts the OTA, and
the comparison on commit 0d432b4 ran on it.

`make compare` (`python3 -m putra.pex_compare`) compares that RC netlist with the one that signoff
extracts with Magic, net by net for OUTP/OUTN, FP/FN, GP/GN and INP/INN, runs the loop bench on both
at ss, 85 C, 1.08 V and at ff, 85 C, 1.32 V, and writes the page Own extraction against signoff's in
`doc/extraction.md`.

| figure | tolerance |
|---|---|
| a net's total and its capacitance to VSS, between the tools | 20 % |
| coupling to the partner net, each tool against a hand value from the kit's ITF at the drawn spacing and run length (`putra.coupling`) | 20 % or 0.5 fF, whichever is larger |
| loop gain, UGF and phase margin, between the netlists | 1 dB, 10 %, 3 degrees |

A row outside its tolerance must stand in `signoff/pending` under `putra:extract:`, with its cause,
and the comparison fails on a miss that is not listed and on a listed row under which nothing
misses. The page also extracts the test case `tests/cases/metal2_lines.py`, two Metal2 lines 100 um
long and 0.2 um apart, with both tools, and sets them beside the hand value.

## Own layout checks

`make check-layout` runs five checks on every cell the project builds (the gallery, the routed
cells and `fc_ota` in `build/gds`), the mirror-route check on every routed cell and every cell
that holds routes, and the mirror-strap check on every cell that holds a part drawn with
mirror-image straps. A project cell whose GDS is missing fails every check; any other file in
`build/gds` is named in a note and not judged. `python3 -m putra.checks FILE...` judges the files
named. The checks read only the kit's layers and the router's cell names, so they judge any cell
that holds devices. A cell without devices, such as a `guard_ring` cell alone, fails the centroid
and dummy checks, which have nothing to judge there, and the ring check judges its loop.

| check | fails when |
|---|---|
| centroid | the centroids of two matched groups differ by more than 1 nm; groups are the two sides of a pair, the reference and outputs of a mirror (in both rows), or the two capacitors or resistors of an array; in mirror-image rows (`device_array`), a set of devices on one gate net and one pair of end nets has no set at its mirror image whose nets are its own with some swapped one for one, or two partner sets that are each their own mirror image lie more than 1 nm apart |
| dummies | a row of matched devices or units lacks a dummy at either end, or a capacitor array's dummy ring is incomplete |
| ring closed | the ntap or ptap shapes do not form one closed loop around every device of their kind |
| latchup | any part of N+ Activ outside an n-well lies more than 20 um from a contacted substrate tie (LU.b) |
| wide_metal | the space beside a wide line is under its limit (M1.e, M1.f, M2.e to M5.f, TM2.bR) |
| mirror_straps | a Metal3 strap of a cell drawn by `differential_mirror` or `device_array` has no equal strap at its mirror image about the cell's middle, or the straps of one net mirror onto the straps of more than one net |
| mirror_routes | a route of a mirrored pair, reflected about the axis (the middle of the prBoundary), differs from its partner's on any layer, or its label does not land on the partner's; a route lacks its label or its partner; the cell has no pair, no prBoundary or more than one |

The wide-metal check also judges two wide lines that face each other. The kit's own DRC deck
passes such a pair on Metal1 and Metal3 at a space under the limit, because its separation check
shields them, so this check is the one that covers that case.

The centroid check takes the cascodes of a matched pair as matched too: two gate sets of one group
each are joined when they hang on different groups of one matched set, as the A and B cascodes of
the differential mirror do.

`device_array` draws partner devices as mirror images about the cell's middle, not about a common
centroid, and crosses its ring with tap bars. A cell whose ring has bars and whose every gate has a
gate of the same shape at its mirror image is judged by nets: its transistors are sorted into sets of
one gate net and one pair of end nets, and each set's gates, mirrored, must be exactly the gates of
one set, either itself or a partner whose nets are its own with some swapped one for one (GP for GN,
FP for FN). The message names each pair of partner sets with the distance between their centroids.
Two sets that are each their own mirror image and hold partner nets, as the sets that mirror each
other teach them, must share a centroid within 1 nm; a cell in which no set mirrors another teaches
no partner nets, so two such sets in different rows go unjudged there.

On a chip of placed parts the check also reports every mirror whose reference (a diode, or a device
under a cascode whose drain is its gate) lies in another part than some of its copies, with the
distance between the reference's centroid and the copies'. It reports the distance and does not
fail on it; the plan sets no limit for it. On the OTA of commit ffeb2b8 three mirrors are split: VBN
(N_BN in the folding section, 12 gates of N_NBL and N_RS in `boost` 52.5 um away), VBPC (P_BC in
`bias_p`, the 96 P_CAS gates in `top` 30.6 um away) and VBT (P_TREF in `bias_p`, 24 gates of P_NBT
and P_BNC in `track` 131.7 um away). The drop table holds each reference and its copies within 2 mV.

The mirror-strap check judges every cell that `differential_mirror` or `device_array` drew, read
from the header lines of the subcircuit beside the GDS (`build/cells/NAME.spice`), alone or placed as
a part of a routed cell: every Metal3 strap, reflected about the middle of the cell's bounding box,
must meet an equal strap there, and the straps of one net must all mirror onto the straps of one
partner net. A net on its own straps at both sides is its own partner. Where the routed cell names
its nets, the parts' straps carry those names; an unnamed net is shown by its cluster, as `$2`. A
project cell whose subcircuit is missing fails the check; a file named on the command line
without one gets a note that the check did not run on it.

Four faults in `signoff/fc_ota.toml` plant a bug in a copy of the project: `centroid_swap` swaps one
A and B unit, `ring_broken` cuts a gap in every guard ring and `strap_one_sided` draws the DA strap of
`differential_mirror` one pitch further out on the left only, which these checks must catch, and
`metal2_spacing_cut` spaces the router's tracks by the wire alone, which must fail drc on `rt_fold`.
`make check-layout` runs the checks on what was built even when the router refuses a part, as it
refuses the fold under `strap_one_sided`, and then fails. Two more deliberate test bugs run in the
unit tests (`tests/test_planted.py`): `tap_bars_left_out` leaves out the tap bars of `device_array`,
and a 50 by 52 um NMOS array is then refused by the latch-up check at 22.4 um from a tie, and
`sink_unit_raised` lifts one of the four B sink units of `cm_p_diff` by 0.5 um with its wiring, which
the centroid check fails at 125 nm, a quarter of the lift.

## Hand sizing

`putra.gmid` sweeps sg13_lv_nmos and sg13_lv_pmos over VGS, VDS, L (0.13 to 4 um) and reverse body
bias at the five process corners and at -25, 27 and 85 C, and stores ID/W, gm/ID, gm/gds, vdss,
VTH, Cgg and Cdd per width. A lookup outside the swept range raises an error and never extrapolates.

`putra.sizing` sizes every device of the OTA from its gm/ID target, current and length, for the
conventional folded cascode and the recycling form with K of 2 and 3, over sink lengths of 2 to 4 um,
NMOS cascode lengths of 0.5 to 2 um and two pair currents. Every candidate is judged on the tables at
the 20 binding points. No conventional or recycling candidate holds 55 dB of gain everywhere, so the
gain-boosted NMOS cascode is brought forward, and it is the chosen form. The decision sizes it with
one-transistor boosters whose gate is the folding node; the design takes attempt 5B of the output
window study on that form, whose boosters are PMOS pairs that hold each folding node on a replica
(Output window). The report `doc/sizing.md` holds
the decision, the budgets at every point, the chosen VCM at each supply, the operating point of the
rendered schematic in ngspice, the four textbook relations against that operating point, the
headroom at ss, 85 C, 1.08 V of the form that the output window study put to review, and every miss.
The sizing also sizes the study's booster forms, and it writes the design of the attempt that
`putra.attempts` names as adopted, attempt 5B, with the VCM that the study measured for it.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V; the substrate is VSS |
| INP, INN | input | differential input at 0.15 V common mode |
| OUTP, OUTN | output | differential output |
| VCM | input | output common mode: 0.554 V at 1.08 V and 0.676 V at 1.32 V |
| IBIAS | input | 10 uA sourced into the block |

## Output window

The block must swing 1.0 Vpp at 1.08 V with at most -60 dB of THD, a stretch row. With the
one-transistor boosters of the first drawn design (attempt 0) the folding node sits at the booster's
VGS, 62 to 212 mV over the sinks' vdss, and the PMOS cascodes fall 125 mV under vdss at the peaks at
ss, 85 C.

`make window` (`python3 -m putra.attempts`) runs the plan's output window study: its three attempts,
once with a PMOS follower between the folding node and the one-transistor booster (A) and once with
boosters made of pairs that hold each cascode's source against a replica of it (B).

| booster of form B | pair | against | tail | loads |
|---|---|---|---|---|
| NMOS cascodes (GP, GN) | P_NB on FP and FN, wells on VDD | P_NBR on VREF, the source of a copy of the cascode (N_RC on VBNC) over a copy of the sink (N_RS) | P_NBT, 30 uA | N_NBL, 10 uA each |
| PMOS cascodes (GCP, GCN) | N_PB on CP and CN | N_PBR on BPC, the bias branch's copy of CP | N_PBT, 30 uA | P_PBL, 10 uA each |

VBNC comes from the diode N_BNC, sized so that VREF lies 50 mV over the sink's vdss at ss, 85 C,
1.08 V, less the pair's own offset. N_CMC holds the drain of the CMFB reference N_CMD at the same low
VDS as the CMFB sinks. Each attempt is sized by `putra.sizing`, rendered, and run on its schematic by
`signoff sim ... --schematic` through the benches of every binding row, the supply ramp, the CMFB
step, the swing and the 1.0 Vpp row, at the points those rows name, with VCM from its own sizing.
`putra.window` then sweeps its output window at the five corners. Attempt 3 re-centres VCM in the
measured window at each supply and raises the CMFB crossover in steps (25, 37.5, 50 and 75 MHz)
until the output common mode moves under 10 mV peak to peak over the 1.0 Vpp swing and every binding
row holds. Attempt 4B is attempt 3B with the PMOS source and cascode units of attempt 0. The page
`doc/output_window.md` holds every attempt's rows, THD, window and margins; the study took 1277 s
on six cores (`make window` on commit 6e49627).

The follower's VSG and the booster's VGS move apart with process skew and temperature, so form A
leaves the sinks in triode at -25 C and misses the supply-ramp row. Form B tracks the sinks' vdss
over the corners, and attempts 3B and 4B hold every binding row on the schematic with the 1.0 Vpp
row met at the five corners (the page names the run). Their PMOS booster does nothing useful: its
pair N_PB sits under vdss at every point, because its VDS is VGS(N_PB) less VSG(P_CAS).

The design takes attempt 5B (`attempts.ADOPTED`), which `make sizing` writes into
`designs/fc_ota.toml`. It is attempt 4B without the PMOS booster, the P_CAS gates on VBPC, and with
these changes to the NMOS booster and the stacks, each a sizing choice:

| choice | value | why |
|---|---|---|
| booster pair P_NB and its replica P_NBR | L 0.5 um, gm/ID 10 | at L 1 um the pair's gate on the folding node cost 6 degrees of phase margin; gm/ID 10 keeps P_NB over vdss |
| balanced load and replica | N_NBL sized to sink 10 uA with its drain at the cascode's gate, P_NBR to carry it at the boosters' VSG with its drain on VSS | as unit copies they carried more than the booster, and the folding node settled 37 to 50 mV under VREF |
| NMOS cascode N_CAS | gm/ID 19 | a lower VGS gives P_NB more VSD |
| folding node and P_SRC | 35 mV and 10 mV over vdss at ss, 85 C, 1.08 V | the rest of the stack's room goes to the cascodes at the 1.0 Vpp peaks |
| VCM | 0.554 V at 1.08 V, 0.676 V at 1.32 V | the middle of the window that the sweep measures, as in attempt 3; the study's run on commit 6e49627 re-centres the high end 1 mV higher, which the design does not take |

The study runs 5B at its sizing's VCM and again with VCM moved to the middle of its measured window.
The page lists, for every attempt, the margins at the 0.6 Vpp peaks and every transistor within
50 mV of vdss at zero output over the 20 binding points, from the sizing's open-loop deck
(`putra.window.bias_margins`), with the folding nodes' offset from VREF. The tracking boosters' PMOS
devices lie in a part of their own, `track`, so that Magic's resistance extraction of `bias_p` stays
as fast as before (Continuous integration time). The sign-off on the RC extraction meets every
binding and project row and the 1.0 Vpp row at the five corners (OTA layout page, After extraction).

`python3 -m putra.window` alone sweeps one schematic's window and writes `build/window/window.md`.
The figures at zero output are compared in a test with the sizing's own operating-point deck, whose
feedback is ideal, within 5 mV.

## Benches

The sign-off benches in `benches/` are plain ngspice decks that `signoff run` runs on the schematic
now and on the extracted netlist once the layout exists. Each feeds the block from `{vdd}`, sources
10 uA into IBIAS from VDD, loads each output with 1 pF and takes VCM from the sizing's straight line
through 0.554 V at 1.08 V and 0.676 V at 1.32 V. Each binding row runs at the 20 points, and
sigma(Vos) over 30 mismatch samples at tt at the four supply and temperature ends.

| bench | circuit | prints |
|---|---|---|
| `loop` | unity differential feedback, each path level-shifted to the 0.15 V input common mode, a Tian probe at the input end of each path, driven in antiphase | `dc_gain_db`, `ugf_mhz`, `pm_deg` |
| `closed_loop` | gain 2 with cap_cmim input caps of 1 pF and feedback caps of 0.5 pF, shunted by 5 and 10 MOhm, 0.6 Vpp differential output at 1 MHz | `thd_db`, `gain_v`, `vg_cm_v`, `cm_pp_mv` (from `benches/fft.py`) |
| `offset` | unity feedback without probes, operating point | `vos_mv` |
| `supply` | as offset | `idd_ma`, the reference current included |
| `noise` | as loop, with one probe kept as the noise input and the others shorted, `.noise` at 1 MHz | `vn_1mhz_nv` |
| `cmfb` | as offset, VCM driven, then a common-mode current into both outputs; a 10 mV VCM step | `dc_gain_db`, `ugf_mhz`, `pm_deg`, `step_change_mv`, `step_overshoot_pct` |
| `rejection` | as offset, a common signal in both feedback paths, then on VDD, at 1 MHz | `cmrr_1mhz_db`, `psrr_1mhz_db` |
| `large_swing` | as closed_loop at 1.0 Vpp differential output | `thd_db`, `gain_v`, `vg_cm_v`, `cm_pp_mv` |
| `swing` | the closed_loop network with a DC sweep of the differential input | `swing_vpp` |
| `vdd_ramp` | unity feedback, VDD ramped over 100 us with VCM present | `ramp_offset_mv` |

The stretch rows run at the five corners, and CMRR and PSRR over the 30 mismatch samples at tt.
The project adds three rows of its own: `swing` (stretch), `vdd_ramp` (at most 50 mV at the 20
points, so that a form that latches during a slow ramp fails) and `cmfb_step` (the output common
mode must move 5 to 15 mV after a 10 mV VCM step at every corner, which a loop of the wrong sign
cannot do).

The loop bench injects a voltage in both probes, then a current, and combines the two loop gains of
the differential mode as T = (Tv Ti - 1) / (Tv + Ti + 2). A probe in one leg would read about 0 dB and
would also drive the common-mode loop. The block's own inputs load its outputs, as they do in unity
feedback.

The closed-loop transient settles for one period and then records 7 periods in 512 points.
`benches/fft.py` reads the record, refuses one that is not 512 uniform points over those periods, and
sums every harmonic below half the sample rate. It also fails when the virtual grounds lie more than
10 mV from the value of the Rs to Rf divider, taken from the measured output and source common modes.
`cm_pp_mv` is the peak-to-peak movement of the output common mode over the record, which no row
limits; the output window study reads it.
The bench lists `thd_db` under `as_printed`, because a THD in dB meets its maximum by being negative.

Two comparisons are run once, at one point, by the unit tests through `putra.bench`, which puts the
kit's models in front of a bench outside the sign-off.

| comparison | against | tolerance |
|---|---|---|
| loop bench at tt | `tests/cases/loop_open.sp`, the open-loop gain held through 1 TH, each output loaded by the opposite input of a second copy of the block | 1 dB, 10 % of UGF, 3 degrees |
| `fft.py` at ss, 85 C, 1.08 V | ngspice's `fourier` on the same record | 1 dB |
| noise bench at tt, 85 C, 1.08 V | the sizing report's input-noise relation (channel thermal noise, gamma 2/3) | 1 to 2 times the relation |
| cmfb bench at tt | `tests/cases/cmfb_open.sp`, a Tian probe between the sense node and the error pair's gate, brought out of the schematic by `putra.bench.sense_brought_out` | 10 % of crossover, 3 degrees |

The cmfb bench breaks the loop at the mirror output CMD, from the path CMD to the output common mode
in the VCM run and the path back through the error pair in the output-current run. On the adopted
form (attempt 5B) it reads 32.2 MHz and 64.8 degrees at tt against 31.8 MHz and 66.3 degrees from the
sense-node probe, within the comparison's tolerances. On the first drawn design it read the phase
margin 3.3 degrees low, a miss that this form no longer has. H / (1 - H) from VCM to the output
common mode, the first plan, is kept as a planted case that fails, because the degenerated error
pair also answers the common mode of its gates.

Every bench but vdd_ramp starts its operating point near its solution at tt, 27 C, 1.2 V (`.nodeset`
on the outputs and on 23 inner nets), because gmin stepping fails at fs, 85 C, 1.08 V and source
stepping then takes 18 s. The top cell labels every inner net that a nodeset names, so the layout
faults start from the same values (`tests/test_layout.py` holds the two lists together).

Before the OTA is drawn, `python3 -m putra.budget` runs the loop bench on the schematic with the
layout's parasitic budget added at ff and ss, 85 C, 1.08 V, and writes `doc/budget.md`.

The loop bench at the corner crossings (slow and cold, fast and hot, and each process with the
other end's passives) is run once outside CI with `python3 -m putra.crossings`, which writes
`doc/crossings.md`.

Three planted bugs in `tests/cases` must fail the loop comparison: a probe in one leg, a reference
without the second copy and current probes turned round.

The faults `w_halved_one_thd`, `w_halved_one_each`, `w_halved_one_sigma` and `w_halved_both` halve
the input device's width in `designs/fc_ota.toml`, on MP_IN_P alone or on both, and are built with
`make netlists layout`, so the schematic and the layout carry them. The second must fail the
project's row `offset_each`, which holds the offset of every Monte Carlo sample within 6 mV of zero.
The first was planned to fail the THD row and is a listed miss on the adopted form, whose window
holds a 0.6 Vpp swing moved by the fault's systematic offset times the noise gain of 3. The other two
are listed misses, because sigma(Vos) is taken about the mean and the design holds a wide margin. The fault `cmfb_sign_swapped` swaps the error pair's gates in the
schematic template and the layout generator, which turns the common-mode loop into positive
feedback and must fail the project's row `cmfb_step`. In the layout generator, `tail_open` leaves
out the tail route and must fail lvs and the project's row `supply_current_least`, which holds the
supply current at 0.5 mA or more at the 20 points; against the supply row, a maximum, it is a
listed miss. `cascode_short` joins OUTN to FN across the output cascode and must fail the DC gain
row.

## Continuous integration time

The OTA is signed off on its RC extraction, which holds 922 transistors (Magic writes one for each
gate finger) and about 9,200 resistors, against 312 instances in the schematic. The table
gives the cost of each bench on that netlist, in seconds from the run folder's deck to its log,
averaged over the bench's runs, in four runs of `signoff run` on 8 cores: on commit bfa9c2b with
`parasitics = "rc"` added and nothing else changed (`--only pex,spec`); on commit 781ea92, the layout
redrawn for static drop, with the cmfb and vdd_ramp cuts; on commit 9025366, whose benches start
each operating point near its solution; and on commit ffeb2b8, the adopted form 5B with its tracking
boosters and its inner nets labelled, on an otherwise idle machine.

| bench | runs | s per run, bfa9c2b | s per run, 781ea92 | s per run, 9025366 | s per run, ffeb2b8 | s in all, ffeb2b8 |
|---|---|---|---|---|---|---|
| closed_loop | 20 | 38 | 23.8 | 20.0 | 34.7 | 694 |
| vdd_ramp | 20 | 34 | 17.2 | 17.6 | 28.5 | 571 |
| offset (sigma_vos and offset_each share its runs) | 120 | 5.7 | 4.5 | 2.0 | 3.1 | 368 |
| loop | 20 | 37 | 13.1 | 12.7 | 17.0 | 340 |
| noise | 5 | 97 | 31.2 | 4.2 | 41.6 | 208 |
| large_swing | 5 | 36 | 24.3 | 19.7 | 35.4 | 177 |
| cmfb | 5 | 105 | 25.0 | 17.4 | 33.7 | 168 |
| swing | 5 | 47 | 20.6 | 19.7 | 31.2 | 156 |
| rejection | 30 | 10.7 | 7.5 | 2.3 | 3.6 | 109 |
| supply | 20 | 5.7 | 4.5 | 4.0 | 3.9 | 79 |
| all benches | 250 | | | | | 2,869 |

The spec group took 422 s of wall time on commit ffeb2b8. Its netlist is about a quarter larger
than commit 9025366's, with the tracking boosters' devices and their wiring, and the transients and
the noise analysis, which runs without KLU, slowed the most; the cause of the noise bench's tenfold
step was not traced.

Magic's resistance extraction of each part, timed with `signoff extract` on a configuration that
lists the parts of commit ffeb2b8's layout (`build/layout/fc_ota`) with `parasitics = "rc"`, one
after another on an otherwise idle machine:

| part | s | part | s |
|---|---|---|---|
| `top` | 11.9 | `fold` | 4.0 |
| `bias_p` | 9.9 | `track` | 3.2 |
| `res` | 9.1 | `bias_n` | 2.9 |
| `boost` | 2.7 | `pair` | 2.4 |
| `caps` | 2.0 | `deg` | 1.8 |

With the tracking boosters' pairs in the rows of `bias_p`, as attempt 4B first drew them, that part
took 113 to 161 s and the whole block about 4 minutes. In their own part `bias_p` takes 9.9 s, and
signoff's pex check of every cell, the whole block included, took 48 s on commit ffeb2b8.

Each fault reruns one row's bench at all of its points on the extraction of a patched copy. The
faults run side by side in the same sign-off, so their seconds per run include the wait for a core.
The fault group took 926 s of wall time on commit ffeb2b8, against 473 s on commit 9025366 and
685 s on commit 781ea92. Since commit ffeb2b8 the top cell labels every inner net that a nodeset
names, so the layout faults' reruns start from the same values as the clean runs. Eight reruns
sharing eight cores, each beside its own build and extraction, still take 1.7 to 3.6 times as long a
run as the clean benches: closed_loop 57.3 s under `w_halved_one_thd` against 34.7 s clean, loop
40.4 s under `cascode_short` against 17.0 s, supply 14.0 s against 3.9 s. The
faults that halve the input devices start far from the nodeset, whose values are the intact
design's, because their systematic offset of 40 to 56 mV moves the outputs.

| fault | bench | runs | s per run, 9025366 | s per run, ffeb2b8 | s in all, ffeb2b8 |
|---|---|---|---|---|---|
| `w_halved_one_thd` | closed_loop | 20 | 28.2 | 57.3 | 1,147 |
| `w_halved_both` | offset | 120 | 4.4 | 7.4 | 886 |
| `w_halved_one_sigma` | offset | 120 | 4.4 | 7.4 | 885 |
| `w_halved_one_each` | offset | 120 | 4.5 | 7.3 | 877 |
| `cascode_short` | loop | 20 | 26.7 | 40.4 | 809 |
| `cmfb_sign_swapped` | cmfb | 5 | 39.1 | 80.8 | 404 |
| `tail_open_least` | supply | 20 | 7.2 | 14.6 | 291 |
| `tail_open_supply` | supply | 20 | 7.2 | 14.0 | 281 |
| `tail_open_lvs`, `centroid_swap`, `ring_broken`, `metal2_spacing_cut`, `strap_one_sided` | none; lvs, the own checks or drc | 0 | | | 50 to 156 of wall time each |

The cuts keep every point, sample and row.

- Every bench but vdd_ramp starts its operating point near the solution at tt, 27 C, 1.2 V, inner
  nets included. Newton's method then converges in 9 to 17 iterations at every corner, where ngspice
  fell back to gmin stepping (230 to 320 iterations, 2.5 of the offset bench's 4.5 s). The figures
  move within the solver's tolerance: the offset of one sample by 0.05 uV, the worst phase margin
  from 65.55 to 65.38 degrees. signoff names no inner net under a layout fault unless the top cell
  labels it, so loop and supply, which the layout faults rerun, started from the outputs alone until
  commit ffeb2b8 labelled those nets; every bench but vdd_ramp now carries the whole nodeset.
- The cmfb bench steps its transient by 10 ns, the length of the VCM edge, where it stepped by 2 ns.
  The step change reads 8.6945 mV in both at tt on commit bfa9c2b, and the run takes 32.5 s against
  88.7 s.
- The vdd_ramp bench reads the outputs 10 us after the ramp ends, where it read them 50 us after.
  The figure is the same to five digits and the run is about 20 % shorter.
- The noise bench already reads its one 1 MHz point, and ngspice refuses `.noise` under KLU. An
  operating point under KLU followed by `.noise` under the default solver saves nothing, because the
  noise analysis solves its operating point again from the start: at ff on the netlist of commit
  781ea92, one run took 59.6 s as the bench then stood and 65.6 s so. Every other bench selects KLU.
- More fingers per unit would not cut the transistor count, because Magic writes one transistor per
  finger. Only wider fingers would, which changes every drawn device, so the units stay as drawn.

The benches that these cuts leave unchanged, such as loop, also run faster on commit 781ea92 than on
bfa9c2b; the cause was not traced.

`.ci/run` was timed on clean clones with an empty HOME, with core-minutes as user plus system time
from `/usr/bin/time -v`. The limit is 60 minutes on two cores. The run of commit 2203da4, the
adopted form 5B with its labelled nets, took 77 minutes and misses it (`putra:ci:two_core_time` in
`signoff/pending`); commit f2ed9f8, the first drawn form, took 4187 s on two cores.

| commit | cores | wall time | core-minutes | unit tests | own extraction and comparison | rows | faults |
|---|---|---|---|---|---|---|---|
| 781ea92 | 2 (`taskset -c 0,1`) | 3343 s | 108.6 | 152 s | not yet built | 1284 s | 1702 s |
| 82e1d97 | 8 | 943 s | 79.6 | | not yet built | | |
| 45a3098 | 2 (`taskset -c 0,1`) | 2838 s | 88.2 | 156 s | about 170 s | 914 s | 1330 s |
| 3e0088f | 8 | 1159 s | 85.3 | 131 s | | | |
| f28be88 | 8 | 1303 s | not timed | 166 s | | 270 s | 524 s |
| 7aa348d | 2 (`taskset -c 0,1`) | 2932 s | 91.5 | 176 s | | 882 s | 1416 s |
| 2203da4 | 2 (`taskset -c 0,1`), the other six cores busy with `make window` and a second `.ci/run` | 4636 s | 144.9 | 396 s | | 1455 s | 2169 s |
