# OTA layout

`make layout` (`python3 -m putra.layout.fc_ota`) draws `fc_ota` whole from the primitives at the sizes
of `designs/fc_ota.toml` and writes `build/gds/fc_ota.gds`, with the subcircuit of its parts in
`build/cells/fc_ota.spice` and its ports in `build/cells/fc_ota.pins`. The parts are built into
`build/layout/fc_ota` and placed one above the other, each centred on the axis x = 0, so the block is
symmetric about that axis. Sign-off compares the layout with `cells/fc_ota.spice`, which is rendered
apart from it. A request for any kit but ihp-sg13g2 is refused before anything is written.

![fc_ota layout](fc_ota.png)

The picture is drawn from the GDS by KLayout in batch (`make picture`, `python3 -m putra.layout.picture`).

## Floorplan

| part, from the top | generator | devices | size um |
|---|---|---|---|
| `top` | `differential_mirror`, PMOS, flipped | P_SRC (36 units per side) under P_CAS (24 units per side), P_BREF as the reference, VDD well and ntap ring | 149 by 70 |
| `bias_p` | `device_array`, PMOS | P_TAIL in four rows of 18 units, P_GB in a row of its own, P_CML and P_CMM, then P_BCAS, P_BN and P_BC, VDD well and ntap ring | 100 by 72 |
| `pair` | `diff_pair`, PMOS | MP_IN_P (side A) and MP_IN_N (side B) in four ABBA rows, own n-well on TAIL | 29 by 45 |
| `fold` | `differential_mirror`, NMOS | N_SINK, N_BN, N_CMFB, N_CMD and N_CAS, ptap ring | 111 by 64 |
| `bias_n` | `device_array`, NMOS | N_REF, N_REFC, N_BP, N_BP_C, N_BPC, N_BPC_C, N_GB, N_CMT and N_CM, ptap ring | 95 by 42 |
| `deg` | `res_array` | R_DEG as two units of 5.71 um, the other resistor a dummy on VSS | 12 by 13 |
| `caps` | `cap_array`, mirrored | C_SP and C_SN, one 12.91 um unit each, in a ring of ten dummies | 74 by 57 |
| `res` | `res_array`, mirrored | R_SP and R_SN, 78 units of 98.62 um each in one common-centroid row | 240 by 106 |

The block is 250 by 489 um (122,300 um2). The tail sits above the input pair, not below it as the
plan has it, so that the folding nodes run straight down from the pair's drains to the folding
section. The sense network sits under the core on the axis, not at the sides, because each pair of
sense devices is one array. The resistors are drawn as 78 units of 98.62 um where the schematic has
77 of 99.9 um, because the array needs an even count. Both total 7692 um, and lvs merges the series
units. N_CAS is drawn as six units of 11.32 um per side, as in the gallery's `cm_n_fold`.

## Routes

Each part brings its nets out to straps at its sides, and the block's routes run over the parts on
Metal4 (vertical) and Metal5 (horizontal), where no part draws except the capacitor array. Every
net gets a Metal4 spine just outside the widest part it passes, and a Metal5 stub from each pin it
joins, with a via stack down to the pin. The router keeps 0.25 um from every shape of another net
on Metal4, Metal5, Via3 and Via4, and never leaves a notch or two cuts closer than the kit allows
within one net. Pads that meet on one spine are joined by a fill. A pin too short for more than
one stub height holds its way out to the block's side before any net is routed. The spine of an
output, folding-node or booster net keeps 2.4 um from every other net's spine, because a neighbour
on one side only would load the two nets of the pair unequally.

| nets | routed as |
|---|---|
| FN and FP, GN and GP, OUTN and OUTP (to the sense capacitors), CMA and CMB, CMTA and CMTB | one route on the left, mirrored about the axis for the partner |
| TAIL, VDD, VSS, VBP, VBPC, BPC, VBN, CMD | one route drawn on both sides, its own mirror image |
| OUTN and OUTP (to the sense resistors), SENSE | one route on each side; R_SP's end lies one unit pitch inside the mirror image of R_SN's, and SENSE leaves the NMOS bias rows at straps that are not mirror images |

Wire widths and via counts follow the branch currents, as in the router (350 uA for each side of VDD
and VSS, 240 uA for TAIL, 160 uA for the folding nodes and 120 uA for the outputs). CMD is labelled
once more in the top cell, where the cmfb bench probes it.

Inside the parts, partner nets keep alike neighbours too. The device rows nest the partner nets'
buses about the others (GP, CMA, ..., CMB, GN), the input pair runs its source bus between the two
drain buses, and its rows reverse their bus order on alternate rows, so that each gate faces the
next row's drains about as often.

## After extraction

Every binding row holds on the netlist that Magic extracts, at all of its points. The table puts the
extracted figure at the worst point of each row beside the schematic's figure at the same point. The
extracted figures come from `signoff run signoff/fc_ota.toml` on commit 978fd09, the schematic's from
`signoff sim signoff/fc_ota.toml BENCH --schematic` at the same points on the same commit (30 samples
for the offset).

| row | worst point | schematic | extracted | limit |
|---|---|---|---|---|
| dc_gain | sf 85 C 1.08 V | 64.20 dB | 64.22 dB | at least 55 dB |
| ugf | ss 85 C 1.08 V | 133.1 MHz | 123.2 MHz | at least 100 MHz |
| phase_margin | ff 85 C 1.32 V | 69.1 deg | 66.2 deg | at least 60 deg |
| thd | ss 85 C 1.08 V | -69.85 dB | -69.74 dB | at most -60 dB |
| sigma_vos | tt -25 C 1.08 V | 0.661 mV | 0.764 mV | at most 2 mV |
| supply_current | ff -25 C 1.32 V | 0.6577 mA | 0.6577 mA | at most 1 mA |

The wiring costs about 10 MHz of UGF and 3 degrees of phase margin. Every pair's wiring exceeds its
budget, mostly inside the parts (the page on extracted capacitance in `doc/` gives each net and the
cost of each load on the schematic's loop): the folding nodes carry about 170 fF against 50 fF, the
outputs about 137 fF against 90 fF and the booster outputs about 71 fF against 20 fF. The offset's
sigma rises from 0.66 to 0.76 mV, within the spread of a 30-sample estimate, because the extracted
netlist draws its mismatch unit by unit.

## Checks

`signoff run signoff/fc_ota.toml` passes `fc_ota` in drc, lvs and pex, and measures every row on
the netlist that Magic extracts. `make check-layout` runs the project's own checks on it. The
centroid check judges each part on its own and leaves out the two device arrays, whose partner
devices are mirror images, and the capacitor part, whose one unit per side it judges as mirror
images.

The layout's faults run in the same sign-off, each on a copy of the project. The figures are from
the run on commit 978fd09.

| fault | planted in | must fail | result |
|---|---|---|---|
| `tail_open_lvs` | the generator leaves out the TAIL route | lvs | caught |
| `tail_open_supply` | the same | the supply row, a maximum | listed miss, 0.323 to 0.337 mA |
| `cascode_short` | the generator joins OUTN to FN on Metal5 | dc_gain | caught, 0.7 dB |
| `w_halved_one_thd` | P_IN_P halved, built with `make netlists layout` | thd | caught, -52.0 dB |
| `cmfb_sign_swapped` | the error pair's gates swapped in the template and the generator | cmfb_step | caught, -492 and -517 mV at ss and fs |

## Solver

Magic's netlist holds each two-finger unit as its own transistor (844, against 140 in the schematic),
so a bench takes several times longer on it. The benches therefore select ngspice's KLU solver.
Each bench was rerun by ngspice at one point, with and without it, from the run folders that the first
`signoff run` of the layout left (the benches of commit c8160ec on the layout as first drawn, before
it was committed):

| bench | point | figures with the default solver and with KLU | seconds, default and KLU |
|---|---|---|---|
| loop | ss 85 C 1.08 V | 64.23781 dB, 117.7329 MHz, 67.82720 deg in both | 17.5, 3.2 |
| closed_loop | tt 85 C 1.08 V | -72.687 dB in both | 24.1, 9.3 |
| offset | tt -25 C 1.08 V, sample 1 | -0.808271 mV in both | 24.9, 4.2 |
| supply | ff -25 C 1.32 V | 0.6576824 and 0.6576822 mA | 20.1, 8.6 |
| rejection | tt, sample 1 | 72.93287 dB and 91.95358 dB in both | 10.4, 5.7 |
| swing | ss | 1.213557 and 1.213574 V | 40.9, 6.0 |
| vdd_ramp | ff 85 C 1.32 V | 26.28690 and 26.28680 mV | 29.9, 8.5 |
| cmfb | tt | 30.14311 and 30.14310 dB, 96.34987 deg in both | 89.1, 26.2 |
| noise | ss | 11.45356 nV/rtHz with the default; ngspice stops with an error under KLU | 5.3, none |

The noise bench keeps the default solver.
