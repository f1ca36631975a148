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
| `bias_p` | `device_array`, PMOS | P_TAIL in four rows of 18 units, P_CML and P_CMM, then P_BCAS, P_BN and P_BC, then P_TREF under P_TCAS, the reference of VBT, VDD well and ntap ring | 100 by 74 |
| `pair` | `diff_pair`, PMOS | MP_IN_P (side A) and MP_IN_N (side B) in four ABBA rows, own n-well on TAIL | 29 by 51 |
| `track` | `device_array`, PMOS | the boosters' pairs P_NB of both sides with their replica P_NBR between them in one row, the replica's cascode source P_BNC, then the pairs' tail P_NBT, VDD well and ntap ring | 65 by 32 |
| `boost` | `device_array`, NMOS | the boosters' loads N_NBL of both sides, the replica N_RC over N_RS, its bias diode N_BNC and the CMFB reference's cascode N_CMC, ptap ring | 56 by 36 |
| `fold` | `differential_mirror`, NMOS | N_SINK, N_BN, N_CMFB, N_CMD and N_CAS, ptap ring | 111 by 64 |
| `bias_n` | `device_array`, NMOS | N_REF, N_REFC, N_BP, N_BP_C, N_BPC, N_BPC_C, N_BT, N_BT_C, N_CMT and N_CM, ptap ring | 96 by 40 |
| `deg` | `res_array` | R_DEG as two units of 1.97 um, the other resistor a dummy on VSS | 12 by 9 |
| `caps` | `cap_array`, mirrored | C_SP and C_SN, one 12.91 um unit each, in a ring of ten dummies | 74 by 57 |
| `res` | `res_array`, mirrored | R_SP and R_SN, 78 units of 98.62 um each in one common-centroid row | 240 by 106 |

The block is 250 by 566 um (141,733 um2). The NMOS cascodes' boosters are pairs that hold each folding node on VREF, the source of a replica of the cascode over a copy of the sink. The pairs and their tail sit in `track` and their NMOS loads with the replica in `boost`, both between the folding section and the input pair, so that FP, FN, GP and GN stay short and out of the long buses of `bias_n` and `bias_p`. In the rows of `bias_p` the pairs made Magic's resistance extraction of that part take 113 to 161 s; in a part of their own `bias_p` extracts in 9.9 s and `track` in 3.2 s (README, Continuous integration time). The tail sits above the input pair, not below it as the
plan has it, so that the folding nodes run straight down from the pair's drains to the folding
section. The sense network sits under the core on the axis, not at the sides, because each pair of
sense devices is one array. The resistors are drawn as 78 units of 98.62 um where the schematic has
77 of 99.9 um, because the array needs an even count. Both total 7692 um, and lvs merges the series
units. N_CAS is drawn as six units of 13.68 um per side, as in the gallery's `cm_n_fold`.

Every mirror's reference sits in the part of its copies, so that reference and copies share one
supply strap. VBP once gated P_SRC in `top` and P_TAIL, P_BN and P_GB in `bias_p` from one diode,
P_BREF in `top`, 97 um away. Now `bias_p` holds its own reference: N_BT and its cascode N_BT_C in
`bias_n` copy the reference current, 10 uA, into the diode P_TREF under its cascode P_TCAS, whose
gate VBT drives P_TAIL, P_BN and P_GB. VBP keeps P_BREF for P_SRC in `top`; P_BREF's cascode P_BCAS stays in `bias_p`. The second reference adds 10 uA to the supply current.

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
| TAIL, VDD, VSS, VBP, VBPC, VBT, BPC, VBN, CMD | one route drawn on both sides, its own mirror image |
| OUTN and OUTP (to the sense resistors), SENSE | one route on each side; R_SP's end lies one unit pitch inside the mirror image of R_SN's, and SENSE leaves the NMOS bias rows at straps that are not mirror images |

Wire widths and via counts follow the branch currents, as in the router (240 uA for TAIL and 160 uA
for the folding nodes). Three routes are drawn against static drop rather than for current density:
VDD and VSS as if they carried 5 mA (a 5 um Metal4 spine and Metal5 stubs on each side, with three
stubs spread along each part's supply strap), and the outputs' path from the PMOS to the NMOS
cascodes as if it carried 1 mA. The supply straps are routed last, into the room that the other nets
leave. A via stack holds at most two columns of cuts, so that a wide stub does not put a block of
cuts where the next net's stub must pass. The VSS port sits on the folding section, whose sinks carry
most of the ground current. Every inner net that a bench probes or starts its operating point from (CMD, SENSE, TAIL, the folding nodes, the booster outputs, the bias nets and, in the tracking form, VREF, VBNC, SB and CMX) is labelled once more in the top cell, on its route or on a part's strap, because signoff names no other inner net under a layout fault, and a fault's rerun then starts from the same values as the clean run.

## Static drops

`make drops` extracts the OTA with `signoff extract` and runs `python3 -m putra.drops`, which takes
the operating point of the supply bench on that RC netlist at the 20 binding points and reads the
voltage at every unit's source. It judges the plan's two layout rules: at most 10 mV from a supply
port to any source, and at most 2 mV between the sources of a device that sets a bias from its VGS
and the devices that take it. The second rule covers each mirror's reference and its copies, each
cascode bias diode and the source under each cascode on its gate, and each booster and the devices
that drain into its gate. It exits with 1 when a rule is missed and 2 when it can't read an input.
The table gives the worst figure of each kind, from the run on commit ffeb2b8 (0 of 53 rows miss).
The tracking boosters' pairs take no source from a rail, so no booster row is judged there; the
replica N_RS, which sets the folding node's level, and the sinks both copy N_BN and keep within
0.97 and 0.90 mV of it.

| rule | devices | worst mV | at | limit mV |
|---|---|---|---|---|
| port | N_CMD and N_CMFB (folding section, from VSS) | 3.28 | ss -25 C 1.32 V | 10 |
| port | N_SINK (folding section, from VSS) | 2.76 | ff 85 C 1.32 V | 10 |
| port | P_CMA, P_CMB, P_CMM (`bias_p`, from VDD) | 2.20 | ff -25 C 1.32 V | 10 |
| port | P_SRC (`top`, from VDD) | 2.17 | ff -25 C 1.32 V | 10 |
| port | P_TAIL (`bias_p`, from VDD) | 2.03 | ff -25 C 1.32 V | 10 |
| port | P_NBT (`track`, from VDD) | 1.70 | ff -25 C 1.32 V | 10 |
| cascode | N_BNC against N_CMD (under N_CMC) | 1.46 | ss -25 C 1.08 V | 2 |
| mirror | N_BN against N_RS | 0.97 | ff 85 C 1.32 V | 2 |
| mirror | N_BN against N_SINK_N | 0.90 | ff 85 C 1.32 V | 2 |
| cascode | P_BC against P_SRC (under P_CAS) | 0.62 | tt 85 C 1.08 V | 2 |
| mirror | P_TREF against P_TAIL | 0.56 | ff -25 C 1.32 V | 2 |
| mirror | P_BREF against P_SRC_N | 0.41 | ff -25 C 1.32 V | 2 |
| mirror | P_TREF against P_NBT (`bias_p` to `track`) | 0.24 | ff -25 C 1.32 V | 2 |

The VDD strap from `bias_p` to `track` is drawn as wide as the main supply straps. Drawn for the
boosters' 40 uA alone, it left P_NBT 4.82 mV under the VDD port and 3.29 mV away from its
reference P_TREF, over the 2 mV rule, in a `make drops` run before commit ffeb2b8.

The drops under the output stacks, 2.17 mV over P_SRC and 2.76 mV under N_SINK, come off the
50 mV of VDS margin that the sizing leaves the cascodes. Before the redraw, on commit bfa9c2b, the
same operating point at ss, 85 C, 1.08 V put the sources of `bias_p` 11.5 to 12.2 mV under the VDD
port and the sinks 8.6 mV over VSS, and N_GB 6.9 mV away from the sinks whose VDS it sets.

One strap, checked by hand on the layout of commit 781ea92: the left VDD spine between the lowest stub of `top` (y = 446.9 um) and
the highest stub of `bias_p` (y = 410.45 um) is Metal4, 5 um wide and 36.45 um long, 7.29 squares of
0.088 Ohm, 0.642 Ohm; Magic gives that segment 0.6415 Ohm. The two spines carry the current of
`bias_p`, 370 uA by the design's branch currents (P_TAIL 240, the CMFB loads 80, the boosters' loads
20, P_BN, P_TREF and P_BC 10 each), so the hand drop is 0.238 mV if one spine carries it all. The
operating point at tt, 27 C, 1.2 V of Magic's netlist before signoff's reduction of its resistor
network (the `rc` folder of the lvs run on commit 781ea92) gives 0.204 mV along the left segment
and 0.020 mV along the right, 349 uA in all, 6 % under the hand current. The left spine carries most
of it, because the VDD port is on the left; `bias_p`'s own straps feed its right half.

Inside the parts, partner nets keep alike neighbours too. The device rows nest the partner nets'
buses about the others (CMA, ..., CMB), part two partner buses that would lie side by side with an
empty track, and reverse their bus order on alternate rows. The input pair runs its source bus
between the two drain buses with an empty track on each side, so TAIL lies 1.2 um from FP and FN,
and its rows reverse their bus order on alternate rows, so that each gate faces the next row's
drains about as often.

## After extraction

The OTA is signed off on the netlist that Magic extracts with resistance and capacitance
(`parasitics = "rc"`). Every binding row and every project row holds on it at all of its points.
The table gives the worst point of each row in four runs of `signoff run signoff/fc_ota.toml`:
capacitance only, on commit 978fd09 (the layout as first drawn; commit bfa9c2b draws the same GDS);
resistance and capacitance on that layout, with `--only pex,spec` on commit bfa9c2b and
`parasitics = "rc"` added; and resistance and capacitance on the layout redrawn for static drop,
on commit 9025366, whose benches start each operating point near its solution (commit 781ea92 drew
the same layout, and its run read the same figures within 0.2 %); and resistance and capacitance on
the layout of commit fa3f3f7, with the boosters in a part of their own and the buses of the parts
redrawn toward the parasitic budget (commit 86dd8c0 drew it with P_GB in the middle of `bias_p`; its
run read every binding row within 0.5 % of these, but for the sigma of the offset, 0.973 mV, and
offset_each, -2.08 mV, which move with the mismatch draws). The last column is the adopted form,
attempt 5B of the output window study, with its tracking boosters, drawn on commit ffeb2b8.

| row | C only, 978fd09 | R and C, bfa9c2b | R and C, 9025366 | R and C, fa3f3f7 | R and C, ffeb2b8 (5B) | limit |
|---|---|---|---|---|---|---|
| dc_gain | 64.22 dB, sf 85 C 1.08 V | 62.32 dB, ss 85 C 1.08 V | 63.82 dB, sf 85 C 1.08 V | 63.80 dB, sf 85 C 1.08 V | 59.25 dB, sf 85 C 1.08 V | at least 55 dB |
| ugf | 123.2 MHz, ss 85 C 1.08 V | 112.3 MHz, ss 85 C 1.08 V | 121.8 MHz, ss 85 C 1.08 V | 123.7 MHz, ss 85 C 1.08 V | 115.2 MHz, ss 85 C 1.08 V | at least 100 MHz |
| phase_margin | 66.2 deg, ff 85 C 1.32 V | 67.25 deg, ff 85 C 1.32 V | 65.38 deg, ff 85 C 1.32 V | 65.48 deg, ff 85 C 1.32 V | 65.83 deg, ff -25 C 1.32 V | at least 60 deg |
| thd | -69.74 dB, ss 85 C 1.08 V | -58.14 dB, ss 85 C 1.08 V, 2 points fail | -67.91 dB, ss 85 C 1.08 V | -68.70 dB, ss 85 C 1.08 V | -81.91 dB, ss 85 C 1.08 V | at most -60 dB |
| sigma_vos | 0.764 mV, tt -25 C 1.08 V | 0.840 mV | 0.688 mV, tt -25 C 1.08 V | 0.778 mV, tt -25 C 1.08 V | 0.765 mV, tt -25 C 1.08 V | at most 2 mV |
| supply_current | 0.658 mA, ff -25 C 1.32 V | 0.618 mA | 0.665 mA, ff -25 C 1.32 V | 0.665 mA, ff -25 C 1.32 V | 0.708 mA, ff -25 C 1.32 V | at most 1 mA |
| supply_current_least | no row | no row | 0.643 mA, ss -25 C 1.08 V | 0.643 mA, ss -25 C 1.08 V | 0.681 mA, ss 85 C 1.08 V | at least 0.5 mA |
| offset_each | no row | no row | 1.70 mV, tt 85 C 1.08 V, sample 26 | -1.63 mV, tt -25 C 1.08 V, sample 14 | -1.67 mV, tt -25 C 1.08 V, sample 26 | -6 to 6 mV |
| vdd_ramp | | | | | 37.9 mV, ss -25 C 1.08 V | at most 50 mV |
| thd_1v0 (stretch) | -51.3 dB, ss | -46.1 dB, ss | -50.15 dB, ss | -49.28 dB, sf | -61.32 dB, ss, met at the five corners | at most -60 dB |
| input_noise (stretch) | 11.45 nV/rtHz, ss | 12.16 nV/rtHz, misses at 2 corners | 11.50 nV/rtHz, ss | 11.50 nV/rtHz, ss | 11.79 nV/rtHz, fs | at most 12 nV/rtHz |

The adopted form trades gain and UGF for swing: on its schematic the loop bench read 59.12 dB and
125.14 MHz at their worst points (page Output window, attempt 5B), against 64.20 dB and 133.08 MHz for
attempt 0, and the RC extraction takes 8 % of the UGF, where attempt 0 lost 7 % (its folding
nodes carry 10 fF more than attempt 0's, the boosters' pairs on them). The phase margin holds 65.8
degrees, and THD at 0.6 Vpp improves by 13 dB, because both output stacks keep their cascodes over
vdss at the 0.6 Vpp peaks.

Against the capacitance-only figures, the redrawn layout on R and C keeps the gain within 0.40 dB,
the UGF within 1.2 % and the supply current within 1.1 %, and THD at 0.6 Vpp reads -67.91 dB at ss,
85 C, 1.08 V. The supply current is 10 uA higher than before by design, because of the second
reference. Before the redraw, the drops in the VBP mirror cost P_TAIL part of its current and the
drop under the sinks took VDS from them, so the output window shrank at ss, 85 C, 1.08 V. The
closed_loop bench at that point, run by ngspice on the RC netlist of commit bfa9c2b with the
resistances of some nets multiplied by 0.001, read -64.5 dB with VDD's made small, -61.2 dB with
the outputs', -68.9 dB with those of VDD, VSS and the outputs, and -69.8 dB with all of them.

Every pair's wiring still exceeds its capacitance budget, mostly inside the parts (the page on
extracted capacitance in `doc/` gives each net and the cost of each load on the schematic's loop).
The redraw of commits 86dd8c0 and fa3f3f7 took the loads, summed from the RC extraction, from 171.3
and 172.8 fF to 154.5 and 154.4 fF on FP and FN, from 143.7 and 142.9 fF to 135.4 and 135.9 fF on
the outputs, and from 74.5 and 76.3 fF to 56.4 and 57.1 fF on GP and GN, 1.1 % apart against 2.4 % (the earlier figures are from the RC
extraction of the same layout as commit 9025366, made by `make drops` on commit 85c2781). The worst
UGF rose from 121.8 to 123.7 MHz and the worst phase margin from 65.38 to 65.48 deg. Five changes
made it:

| change | where | what it took off |
|---|---|---|
| N_GB moved out of `bias_n` into a part of its own between the folding section and the pair, as two units per side in one ABBA row | `boost` | FP's and FN's run into `bias_n` and its buses (33 um2 of Metal2 each), the same for GP and GN, and the SENSE and VCM neighbours of FP and FN there |
| an empty track on each side of the pair's source bus | `diff_pair` | TAIL's share of FP from 28.2 to 24.0 fF |
| capacitor buses that stop at the last unit using them | `cap_array` | SENSE's share of each output from 22.6 to 15.1 fF |
| partner buses parted by an empty track, bus order reversed on alternate rows | `device_array` | FP to FN in `boost`, from 8.0 to 6.1 fF |
| P_GB in the bottom row of `bias_p`, beside the ring, not between the tail's rows | `bias_p` | GP and GN from 60.7 and 62.7 fF to 56.4 and 57.1 fF, 3.1 % apart to 1.1 %, since GN's bus no longer lies nearer the tail's VBT gate bus than GP's |

Three more changes were tried on the same extraction and left out. Stacking `top` directly on the
folding section (the pair below it, `bias_p` above `top`) took 7 fF off each output but added 11 fF
to GP and GN, because P_GB in `bias_p` moved further from the folding section. The sense network
directly under the folding section, with `bias_n` and `deg` below it, added 2 fF to the outputs. The
pair's source bus nearest the row, with both drain buses beyond it, added 4 fF of TAIL and 3 fF of
partner coupling to FP and FN. N_GB drawn in two rows, ABBA over BAAB, added 11 fF to FP and 6 fF to
GP for its longer buses.

What is left: most of each folding node lies inside the folding section and the pair, whose buses
run the width of the rows (FP's Metal1 and Metal2 inside `fold` alone are 180 um2), and
each output carries 47 to 53 fF to VSS and 29 to 30 fF to VDD along the Metal4 spines between `top`,
the folding section and the sense network. The booster loads P_GB stay in `bias_p`, whose GP and GN
buses run its full width; a PMOS part beside the boosters needs P_GB redrawn in units of a 10 nm
finger, which its 25.38 um width over six fingers is not.

The inputs carry 39.2 fF (INP) and 40.0 fF (INN) of wiring on the RC extraction of commit fa3f3f7,
1.96 % apart, within the 2 % pair budget by a small margin (on the capacitance-only extraction of
commit 978fd09 they were 2.1 % apart). INN couples 3.1 fF to FN against 1.7 fF from INP to FP,
because the input pair's four rows give three row boundaries where a gate faces the next row's
drains.

The sigma of the offset moves from run to run of a redraw without a change of the design: signoff's
30 samples read 0.688 mV on commit 9025366, 0.973 mV on commit 86dd8c0 and 0.778 mV on commit
fa3f3f7. The offset bench at tt, -25 C, 1.08 V, rerun by ngspice on the extractions of commits
4356aac (the layout of 9025366) and 86dd8c0 with seeds 1 to 150, gives 0.766 and 0.801 mV, 4.6 %
apart, where one 150-sample estimate spreads about 6 %. The first 30 samples alone give 0.688 and
0.973 mV, and the samples of the two netlists are uncorrelated (0.11), because each seed draws the
mismatch of the devices in the order the extraction lists them, and a redraw changes that order.
The sigma of the offset, 0.688 mV, is within the spread of a 30-sample estimate of the schematic's
0.661 mV.

## Checks

`signoff run signoff/fc_ota.toml` passes `fc_ota` in drc, lvs and pex, and measures every row on
the netlist that Magic extracts. `make check-layout` runs the project's own checks on it. The
centroid check judges each part on its own. It judges the device arrays by their nets as mirror
images about the axis: in `bias_n` N_CMT's partners lie 5.67 um apart and the N_CM error pair's
3.66 um, in `bias_p` P_CML's 3.66 um, in `boost` the loads N_NBL 5.67 um and in `track` the boosters'
pairs P_NB 5.32 um (`make check-layout` on commit ffeb2b8). It judges the capacitor part, whose one
unit per side can share no centroid, as mirror images too, and it reports three mirrors split
between parts: VBN, its diode N_BN in the folding section 52.5 um from N_NBL and N_RS in `boost`;
VBPC, its diode P_BC in `bias_p` 30.6 um from the P_CAS gates in `top`; and VBT, its diode P_TREF in
`bias_p` 131.7 um from P_NBT and P_BNC in `track`. The drop table holds each of them within 2 mV.

The layout's faults run in the same sign-off, each on a copy of the project. The figures are from
the run on commit ffeb2b8, the adopted form 5B.

| fault | planted in | must fail | result |
|---|---|---|---|
| `tail_open_lvs` | the generator leaves out the TAIL route | lvs | caught |
| `tail_open_least` | the same | supply_current_least | caught, 0.386 to 0.399 mA at all 20 points |
| `tail_open_supply` | the same | the supply row, a maximum | listed miss, 0.386 to 0.399 mA |
| `cascode_short` | the generator joins OUTN to FN on Metal5 | dc_gain | caught, 0.87 to 20.4 dB |
| `w_halved_one_thd` | P_IN_P halved, built with `make netlists layout` | thd | listed miss, -63.65 dB at ss 85 C 1.08 V, its worst point; the form's window holds the 0.6 Vpp swing moved by the offset (on commit fa3f3f7 it was caught at -50.9 dB) |
| `w_halved_one_each` | the same | offset_each | caught, -40.5 to -55.9 mV, all 120 samples |
| `w_halved_one_sigma` | the same | sigma_vos | listed miss, 1.061 mV at tt -25 C 1.08 V |
| `w_halved_both` | P_IN_P and P_IN_N halved | sigma_vos | listed miss, 1.217 mV at tt -25 C 1.08 V |
| `strap_one_sided` | the DA strap of `differential_mirror` one pitch further out on the left only | the own mirror-strap check | caught |
| `cmfb_sign_swapped` | the error pair's gates swapped in the template and the generator | cmfb_step | caught: the output common mode moves -372 to -600 mV after the step at tt, ss, ff and fs, and at sf the loop never crosses unity, so the run gives no phase figure (it moves -0.6 mV) |

## Solver

Magic's netlist holds each gate finger as its own transistor (844 on the layout as first drawn, 862
on commit 781ea92 and 922 on commit ffeb2b8, against 303 instances in the schematic of the first
form and 312 in that of form 5B), and with `parasitics = "rc"` about 7,600
resistors, so a bench takes several times longer on it. The benches therefore select ngspice's KLU
solver.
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

The noise bench keeps the default solver. The README's section on continuous integration time gives
each bench's cost on the RC netlist.
