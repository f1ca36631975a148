Design review
=============

The plan of the folded-cascode OTA was reviewed before any design work, and a second reading of the
plan added one case (R11). The figures quoted from the sizing report come from the ``make sizing``
run that wrote the committed ``doc/sizing.md``. Each row gives the failing case, its severity, the fix taken into the plan
or the reason for none, and the test or run that covers it now. A row that says "not covered yet"
names the step that will cover it, and the same item stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit's NMOS has a gm/gds of 18 to 25 at L of 0.5 to 1 um, so the first sizes gave an Rout
       of 0.25 to 0.34 MOhm and a DC gain of 46 to 50 dB, under the 55 dB row.
     - high
     - NMOS lengths of 1 to 4 um, budgets from measured gm/ID tables, Rsense of 4 MOhm or more, and a
       topology decision between the conventional and the recycling folded cascode, with the
       gain-boosted cascode brought forward if neither holds 58 dB at all 20 points.
     - The sizing report (``doc/sizing.md``) sizes both forms at all 20 points. No conventional or
       recycling candidate holds 55 dB everywhere on the tables, so the gain-boosted NMOS cascode was
       brought forward. Its schematic gives 64.2 to 67.8 dB in ngspice at the 20 points in the run that
       wrote the report. In ``signoff run`` the loop bench (``benches/loop.sp``) gives 64.2 to 67.8 dB
       on the schematic at the 20 points. The extracted netlist waits for the OTA layout.
   * - R2
     - Each output stack needs about 0.42 V at ss and 85 C, so at 1.08 V the window is 0.42 to 0.66 V
       and a 0.6 Vpp swing drives devices out of saturation at each peak.
     - high
     - Headroom from vdss plus 50 mV per device, sinks and sources at gm/ID of 12 or more, cascodes at
       16 to 20, VCM at the middle of the window, 50 mV of VDS margin at each THD peak at 85 C.
     - The sizing report computes the headroom of every device at every point, with each output at
       VCM plus and minus 0.15 V. The case still holds at 1.08 V. The window that every corner shares
       is 122 mV wide against the 300 mV needed, and the PMOS and NMOS cascodes miss their 50 mV at the
       THD peaks at several 1.08 V points (listed in the report and as ``putra:sizing:output_window``).
       In ``signoff run`` the closed_loop bench gives -98.6 to -69.9 dB of THD at 0.6 Vpp on the
       schematic, so the narrow shared window costs no THD row, because each corner's own window is
       wider. The 1.0 Vpp bench is still to come (``putra:bench:large_swing``).
   * - R3
     - VSG of the input pair reaches 0.59 V at ss and -25 C, so a 0.25 V input common mode leaves the
       tail under 0.25 V.
     - medium
     - Input common mode of 0.15 V in every bench, tail at gm/ID of 12 or more, and the pair's n-well
       tied to its common source.
     - The gallery cells ``dp_p100``, ``dp_p100_split`` and ``dp_p40`` tie the n-well to the common
       source through their ntap ring, and ``signoff run`` passes them in lvs with the body on S. The
       sizing report gives the tail at least 300 mV over vdss at every point on the tables. Every
       bench holds the inputs at 0.15 V, and the offset, supply and loop benches pass on the
       schematic at sf and ss at both temperatures and supplies in ``signoff run``.
   * - R4
     - One loop-gain probe in one leg of a fully differential loop measures about 0 dB and also
       drives the CMFB loop.
     - high
     - A probe in each leg, driven in antiphase, checked once against an open-loop run held by a
       1 TH inductor.
     - ``benches/loop.sp`` drives a Tian probe in each feedback path in antiphase and combines the
       voltage and current loop gains of the differential mode. ``tests/test_loop_reference.py`` runs
       it at tt against ``tests/cases/loop_open.sp``, an open-loop run held through 1 TH whose
       outputs carry the inputs of a second copy. The two agree within 0.01 dB, 0.7 % and 0.2 degrees.
       Three planted bugs fail the comparison: a probe in one leg, a reference without the second
       copy (UGF 31 % high, phase margin 11 degrees low) and current probes turned round.
   * - R5
     - The tail-open fault can't fail the supply-current row, a maximum, and the W-halved fault can't
       fail sigma(Vos) when the design has margin.
     - high
     - Fault entries keep their expected result: W halved on one device fails THD, tail open is caught
       by lvs and by the project's lower bound on the supply current, and the rows that can't catch
       stay as listed misses with their figures.
     - Partly. ``signoff run`` on commit 978fd09 plants every fault in the schematic and the layout
       and judges it on the extracted netlist. W halved on MP_IN_P alone fails the THD row at five
       points (-52.0 dB at ss, 85 C, 1.08 V). Against sigma(Vos) it is a listed miss at 1.03 mV, and
       W halved on both devices is one at 0.86 mV, against 0.76 mV clean. The tail-open fault fails
       lvs and is a listed miss on the supply row (0.323 to 0.337 mA). The cascode-short fault fails
       the DC gain row (0.7 dB at ff, 85 C, 1.32 V). Since commit 781ea92 two project rows catch what
       the specification's rows can't: ``supply_current_least`` (0.5 mA or more at the 20 points)
       fails under the tail-open fault at 0.333 to 0.347 mA, because the CMFB keeps the sinks'
       current flowing (the review expected about 0.2 mA), and ``offset_each`` (every Monte Carlo
       sample within 6 mV) fails under W halved on MP_IN_P at -41.2 to -55.1 mV.
   * - R6
     - The CMFB loop can't be broken at the sense node in a sign-off bench, because that node is
       inside the extracted cell.
     - high
     - T = H / (1 - H) from the VCM to output common-mode response, with a VCM step for the sign,
       checked once against a schematic bench with the sense node brought out.
     - Partly. ``benches/cmfb.sp`` reads the loop in two AC runs, VCM driven and then a common-mode
       current into both outputs, and breaks it at the mirror output CMD. Its 10 mV VCM step moves
       the output common mode by 8.5 to 9.0 mV at the five corners, the project's row ``cmfb_step``,
       so the loop has the sign of negative feedback everywhere. The fault ``cmfb_sign_swapped``
       swaps the error pair's gates and fails that row in ``signoff run``: the output common mode runs
       491 to 681 mV away from the step at ss, ff and fs, and at tt and sf the loop never crosses
       unity, so the bench gives no figure there. ``tests/test_stretch_references.py``
       compares the bench at tt with ``tests/cases/cmfb_open.sp``, a Tian probe between the sense node
       and the error pair's gate brought out of the schematic. On the adopted form (attempt 5B) the
       bench reads 32.2 MHz and 64.8 degrees against 31.8 MHz and 66.3 degrees, within 10 % and 3
       degrees; on the first drawn design the phase margin read 3.3 degrees low, a listed miss then.
       H / (1 - H) as first planned reads 17 dB of DC loop gain
       against 30 dB, because the degenerated error pair also answers the common mode of its gates,
       and a planted case keeps that form failing.
   * - R7
     - An error pair of 0.2 mS mirrored 1:16 into the sinks puts the common-mode crossover near
       94 MHz, beside the mirror pole, for 10 to 35 degrees of phase margin.
     - medium
     - About a quarter of each sink under CMFB control through a mirror of 1:2 or less, a degenerated
       error pair, crossover near 25 MHz and mirror poles three times higher.
     - The sizing puts half of the CMFB-controlled sink current through a 1:2 NMOS mirror and
       degenerates the error pair with rppd between split tails, which the report sizes for a 25 MHz
       crossover (23 to 27 MHz on the tables, with 51 to 57 degrees estimated). In ``signoff run`` the
       cmfb bench gives a crossover of 17 to 25 MHz and 89 to 95 degrees at the five corners on the
       schematic. The output common mode overshoots a VCM step by 105 to 126 %, because between
       100 kHz and a few MHz the bypassed sense resistors keep the sense node from following the
       outputs. The NMOS error pair exists as the gallery cell
       ``dp_n_cmfb`` (L of 1 um), clean in drc, lvs and pex.
   * - R8
     - Gate leakage through a 1 GOhm bias moves the THD bench's input common mode by up to 0.15 V at
       ff and 85 C.
     - medium
     - Every bench capacitor shunted by an ideal resistor of 10 MOhm or less with the same time
       constant, and the bench fails when the virtual-ground common mode moves more than 10 mV.
     - ``benches/closed_loop.sp`` shunts its 1 pF input caps with 5 MOhm and its 0.5 pF feedback caps
       with 10 MOhm. ``benches/fft.py`` prints ``vg_cm_v`` and exits with an error when it lies more
       than 10 mV from the divider's value. ``tests/test_fft.py`` holds both sides of the limit.
   * - R9
     - The UGF load left out the input gate, which adds 0.5 to 1 pF per side, so the UGF falls to
       104 to 118 MHz against the 125 MHz target.
     - medium
     - Load from the tables with Cgg, drains, sense caps and rppd body, W chosen for the best
       gm1 / (C + Cgg), supply budget raised to 0.7 mA.
     - The sizing report's load holds 1 pF, the opposite input's gates, the drains, the sense
       capacitor, the whole rppd body at 90 fF per MOhm and 50 fF of wiring, which gives 2.4 to 2.5 pF
       and a UGF of 112 to 146 MHz on the tables, under the 125 MHz target at 85 C. ngspice gives 145 to
       198 MHz for the same schematic, because only the end of a long rppd line loads the output at
       those frequencies. The loop bench, in which the block's own inputs load its outputs, gives
       133 to 180 MHz on the schematic in ``signoff run``.
   * - R10
     - The sign-off run costs about 120 core-minutes on two cores, over the CI limit, mostly in THD
       transients.
     - medium
     - Budgets in core-minutes, the 1.0 Vpp THD in its own bench at the five corners, 7 or 11 cycles
       in 512 points, and ``.ci/run`` timed on two cores once the OTA benches exist.
     - The THD transient records 7 periods in 512 points after one period of settling and takes
       about 2 s, and the 1.0 Vpp transient runs only in its own bench at the five corners. On two
       cores, ``.ci/run`` with every bench took 586 s and 18.3 core-minutes on commit eddc282
       (README, Continuous integration time).
   * - R11
     - The recycling form with K = 3 at ss and -25 C, in unity feedback, can start with VCM already
       at 0.54 V while VDD ramps slowly. At 0.7 V the input pair starves, so do the recycling sinks
       that copy it, and both outputs rise to VDD. The inputs then sit at VDD - 0.39 V, which keeps
       the pair off up to 1.08 V, and only the CMFB quarter of the sink still pulls down, with about
       half the nominal current against two thirds from the PMOS sources. Every bench starts from a
       solved operating point, so no row would show it.
     - high
     - The sizing gives every recycling candidate a CMFB sink of at least 1.25 times (K - 1) times
       half the pair current, so that at full drive the sinks not fed by the pair carry more than the
       PMOS sources (tested for K of 2 and 3). The chosen form is the gain-boosted conventional folded
       cascode, whose fixed sinks alone carry more than the PMOS sources, so the case can't arise in
       it. The deck ``tests/cases/vdd_ramp.sp`` ramps VDD to 1.08 V over 100 us in unity feedback
       with VCM already at 0.605 V. Run once in ngspice on the schematic of commit bb00c48 at -25 C,
       it settled the output common mode at 0.610, 0.601 and 0.593 V at ss, tt and ff, and never
       rose above its final value.
     - The rule is in ``putra/sizing`` with its test. ``benches/vdd_ramp.sp`` ramps VDD over 100 us
       in unity feedback with VCM present at all 20 points, and the project's row ``vdd_ramp`` fails
       when the output common mode ends more than 50 mV from VCM. In ``signoff run`` the schematic
       ends 1.2 to 25.9 mV from VCM, its static CMFB offset.

A second reading of the plan, before the router and the OTA layout, added six cases (R12 to R17).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - ``cascode_mirror`` can't draw the boosted NMOS section. It has one cascode gate for all
       outputs, hides the folding nodes, has one gate group and puts both outputs' straps on one
       side. At 2:32:32 it is 335 um wide.
     - high
     - A differential form of the mirror with a cascode gate per side, the inner nodes as pins, a
       second gate group and the two sides' straps at mirror-image places, drawn as a gallery cell at
       the OTA's sizes before the router uses it.
     - ``differential_mirror`` draws ``cm_n_fold`` at the sizes of ``designs/fc_ota.toml`` in
       five rows (111 by 63 um), with pins CA and CB, XA and XB, and the CMFB group H. ``signoff run``
       passes it in drc, lvs and pex, and ``make check-layout`` passes it in the centroid, dummies,
       ring, latch-up and wide-metal checks. The routed cell ``rt_fold`` routes the input pair's
       drains onto XA and XB as one mirrored pair, clean in drc, lvs, pex and the mirror-route check.
       ``tests/test_differential_mirror.py`` holds the floorplan, the refusals and the mirror-image
       pins.
   * - R13
     - Two full-width Metal2 buses per folding node, FP beside FN, cost about 86 fF to ground and
       75 fF to the partner per side, and push the phase margin under 60 degrees.
     - high
     - Partner coupling counted twice, one bus per folding node, the pair 1.2 um apart or shielded, a
       compact sink block, and the loop run on the schematic with the budget's capacitances before
       drawing.
     - ``differential_mirror`` never puts an XA bus beside an XB bus without an S bus between them
       or 1.2 um of space, the input pair runs its source bus between its drain buses, and the OTA's
       device rows nest partner buses about the others. The budget run (``python3 -m putra.budget``,
       ``doc/budget.md``, commit 6a9ae7f) holds 69.0 and 70.3 degrees at ff and ss, 85 C, 1.08 V with
       the whole budget on the schematic, and 62.5 degrees with 250 fF on each folding node. The drawn
       OTA still exceeds the budget. Summed from Magic's extraction in ``signoff run`` on commit
       978fd09 (``python3 -m putra.parasitics``), the folding nodes carry 168 and 170 fF of load, 4.6
       fF of it between them (counted twice), against 50 fF, and the booster outputs 70 and 72 fF
       against 20 fF. On the schematic's loop those loads cost 5.8 degrees at ff, 85 C, 1.08 V, and
       all three pairs' loads together 2.5 degrees, because the output load moves the crossover down.
       On the extracted netlist the phase margin holds 66.2 degrees at its worst point (ff, 85 C,
       1.32 V). The row ``putra:budget:folding_nodes`` stands in ``signoff/pending`` with these
       figures.
   * - R14
     - A ground-only per-layer estimator reads a bus at 0.4 um space about 13 times low, because the
       sidewall coupling is over 90 % of it.
     - high
     - Sidewall coupling by spacing from the ITF, with hand checks of two parallel Metal2 lines and of
       one crossing, ground and partner coupling compared separately within 20 %.
     - Partly. The per-layer estimator was not built, because klayout-pex runs on the machine and is
       the own extraction (``make extract``). ``putra.coupling`` gives the sidewall coupling by spacing
       from the ITF, and the two Metal2 lines are checked by hand against both tools in the page Own
       extraction against signoff's; the crossing is not checked by hand.
   * - R15
     - No bench prints a swing, and the gain of the gain-2 bench sits within 0.3 % of 2 whatever the
       open-loop gain, so the model match can't catch a factor of 2 in swing.
     - medium
     - A swing bench, and the model checked at tt and at ss, 85 C, 1.08 V, one point unfitted.
     - Partly. ``benches/swing.sp`` sweeps the gain-2 stage's differential input at DC and prints
       ``swing_vpp``, the output range over which the incremental gain stays within 10 % of its value
       at zero. In ``signoff run`` the schematic gives 1.12 to 1.74 V at the five corners (the
       project's stretch row ``swing``). The model match waits for the views (``putra:views:veriloga``).
   * - R16
     - The fault "W halved on MP_IN_P alone" can't be planted, because ``designs/fc_ota.toml`` has one
       P_IN entry and ``diff_pair`` takes one width.
     - high
     - P_IN_P and P_IN_N as separate entries and a width per side in ``diff_pair``.
     - ``designs/fc_ota.toml`` has P_IN_P and P_IN_N, rendered into MP_IN_P and MP_IN_N.
       ``diff_pair`` takes a width for side B (``w_b``) and then gives every unit its own diffusion,
       centred on the row's middle line so that both sides keep one centroid (gallery cell
       ``dp_p40_unequal``, clean in drc and lvs). The OTA layout draws MP_IN_P as side A and MP_IN_N as
       side B at their own widths. The fault ``w_halved_one_thd`` halves MP_IN_P in the design file and
       is built with ``make netlists layout``, so the schematic and the layout carry it. In
       ``signoff run`` on commit 978fd09 it is caught on the extracted netlist: THD reaches -52.0 dB at ss, 85 C, 1.08 V
       against the -60 dB limit. The same fault against ``sigma_vos`` and the fault with both devices
       halved stay listed misses in ``signoff/pending`` with their figures.
   * - R17
     - The virtual-ground rule of the closed_loop bench has 2.1 mV of margin at ff, 85 C and 1.32 V.
     - medium
     - The intended value computed from the measured output common mode.
     - ``benches/fft.py`` takes the intended value from the measured output and source common
       modes through the Rs to Rf divider. In one run of the bench at ff, 85 C and 1.32 V through
       ``putra.bench``, the schematic's virtual grounds sat 0.89 mV above it. ``tests/test_fft.py`` checks the divider against a hand value.

A third reading of the plan, before the RC sign-off, the own extraction and the output-window study,
added five cases (R18 to R22). Its figures come from sign-off runs of commit bfa9c2b with capacitance
only and with ``parasitics = "rc"``, and from a klayout-pex probe of the same layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - CI passes 60 minutes on two cores once every bench runs on the RC netlist: the spec group
       took 3.8 times longer on RC (1234 s against 324 s), and the faults rerun their benches on it
       too.
     - high
     - The RC switch lands with a cost table per bench and fault and with the cuts that keep every
       point, sample and row; a two-core time still over 60 minutes stands in ``signoff/pending``.
     - The README's section on continuous integration time gives each bench's and each fault's
       cost on the RC netlist of commits bfa9c2b and 781ea92, the cuts (the cmfb transient's step,
       the vdd_ramp window) and the cuts tried and not taken (KLU before ``.noise``, more fingers per
       unit), and the ``.ci/run`` times on two and on eight cores.
   * - R19
     - The drop rules covered mirrors only, while the RC netlist failed THD (-58.1 dB at ss, 85 C,
       1.08 V). The folding node sits one booster VGS above N_GB's source in ``bias_n`` while the
       sinks' sources are in ``fold``, so a drop that the port rule allows comes straight off the
       sinks' VDS; P_BC in ``bias_p`` sets P_CAS in ``top`` in the same way.
     - high
     - Every device whose bias comes from another device's VGS shares its part and supply within
       2 mV (mirrors, boosters and sinks, cascode diodes and stacks); drops under an output stack
       count against its 50 mV margin.
     - ``make drops`` (``putra.drops``, tested by ``tests/test_drops.py`` against a small netlist and
       Ohm's law in ngspice) judges the 10 mV port rule and the 2 mV shared rule for every mirror,
       cascode diode and booster at the 20 points of the RC netlist. On commit 781ea92 none of its 50
       rows misses: at most 2.96 mV from a port and 1.71 mV between a booster and its sink, and THD
       reads -67.91 dB at ss, 85 C, 1.08 V in ``signoff run``. The OTA layout page in ``doc/`` gives
       the table and a hand check of one strap.
   * - R20
     - "Reference in the same part as its copies" can't hold for VBP, which gated P_SRC in ``top``
       and P_TAIL, P_BN and P_GB in ``bias_p``.
     - medium-high
     - One diode reference per part, each fed by its own copy of the reference current, or a strap
       between the parts under 3.4 Ohm.
     - ``bias_p`` holds its own diode, P_TREF under P_TCAS, fed by N_BT and N_BT_C in ``bias_n``; its
       gate VBT drives P_TAIL, P_BN and P_GB, and VBP keeps P_BREF for P_SRC in ``top``. The drop
       table reads 0.61 mV between P_TREF and P_TAIL and 0.40 mV between P_BREF and P_SRC at their
       worst points (commit 781ea92), and lvs passes on the redrawn layout.
   * - R21
     - A 20 % tolerance on partner coupling between klayout-pex and Magic fails a healthy layout,
       because partner coupling is mostly sidewall, where the tools read 13.7 and 24.1 fF for two
       100 um Metal2 lines 0.2 um apart.
     - medium
     - Totals and ground capacitance within 20 %; partner coupling held against an ITF hand value at
       the drawn spacing, within 20 % or 0.5 fF, for each extraction.
     - ``python3 -m putra.pex_compare`` (``make compare``) holds each net's total and ground
       capacitance between klayout-pex and Magic to 20 %, and each tool's partner coupling to a hand
       value from the ITF (``putra.coupling``, Sakurai and Tamaru's formula over the facing runs that
       the layout draws) within 20 % or 0.5 fF. For the two Metal2 lines of
       ``tests/cases/metal2_lines.py`` the hand value is 12.45 fF, klayout-pex reads 13.73 fF and Magic
       24.11 fF. On the OTA of commit ffeb2b8, the totals agree within 13 %; both inputs' ground
       capacitance (about 1 fF), the booster outputs' ground capacitance, whose VSS and VDD shares
       differ between GP and GN by 5 fF, and every pair's partner coupling miss, and each stands in
       ``signoff/pending`` with its cause and attempts. Its tests are ``tests/test_pex_compare.py`` and ``tests/test_coupling.py``.
   * - R22
     - klayout-pex needs Python 3.12 or later, which the machine has as pyenv's 3.12.1 and as
       Debian's ``/usr/bin/python3.13``, not as the project's Python 3.11.
     - medium
     - ``make extract`` takes the first interpreter of 3.12 or later that it finds, says which, and
       fails plainly when none runs.
     - ``python3 -m putra.extract`` (``make extract``) takes ``/usr/bin/python3.13`` when it runs and
       pyenv's 3.12.1 after it, prints which, and fails with a message when neither is 3.12 or later,
       when the install of klayout-pex 0.11.1 fails or when klayout-pex writes no netlist
       (``tests/test_extract.py``). klayout-pex 0.11.1 installs and extracts the OTA on 3.13, which
       ``.ci/run`` uses on every landing.

A review of the output window study's form, before it is drawn, added six cases (R23 to R28). The
form was written up as the section Output window form of the sizing report (attempt 2B, both
cascodes boosted by pairs that hold their sources against replicas) and reviewed once by a reviewer
who had no part in it and who got only the plan and that section, with the form's rendered
subcircuit added to the section, and the task of breaking it on
headroom, start-up in the supply ramp, the CMFB loop and booster stability at the worst corner. The
reviewer ran its own ngspice benches on the section's subcircuit with the kit's models. No binding
row failed at the 20 points. The figures below are the reviewer's, on attempt 2B's schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The PMOS cascodes' booster has no gain. N_PB works at VDS = VGS(N_PB) - VSG(P_CAS), which
       can't reach vdss, so N_PB sits 39 to 150 mV under vdss at all 21 points and the booster's
       loop gain is -7.1 to +11.3 dB (-7.1 dB at fs, -25 C, 1.08 V). CP sits 13 to 69 mV over BPC
       instead of on it, and the pair costs 30 uA and about 6 % of UGF.
     - high
     - The reviewer's smallest fix, simulated: leave out the PMOS booster, tie the P_CAS gates to
       VBPC and widen P_BC from 12.4 to 20 um. UGF then reads 126.9 MHz at ss, 85 C, 1.08 V and the
       gain 61.1 dB at worst of four points. Real boosting of the PMOS cascode needs a folded output
       stage.
     - Closed by attempt 5B, the adopted and drawn form: no PMOS booster, the P_CAS gates on VBPC,
       and P_BC widened by the sizing from 9.96 to 15.24 um (L 4 um) so that P_SRC keeps 10 mV over
       vdss at ss, 85 C, 1.08 V. On its schematic (page Output window, attempt 5B) P_SRC keeps
       7.4 mV over vdss at zero output at its worst point, ff, 85 C, 1.08 V, and UGF reads 125.1 MHz
       at worst. On the RC extraction (signoff run on commit ffeb2b8) every binding row holds, with UGF
       115.2 MHz at ss, 85 C, 1.08 V.
   * - R24
     - The NMOS cascodes' booster settles 32 to 47 mV off its replica, because its loads N_NBL sit
       at VDS 0.44 to 0.56 V against 0.24 to 0.37 V for their reference N_BN and carry 11.7 to
       12.2 uA against 10.6 to 11.2 uA. The sinks keep only 13 to 42 mV over vdss against the 50 mV
       target.
     - medium
     - Narrowing N_NBL from 13.28 to 11.9 um takes the offset to -3 to -11 mV and gives the sinks 41
       to 78 mV, but takes the margin from the NMOS cascode (1.0 Vpp THD at fs, 85 C from -70.1 to
       -61.5 dB), so FP's level must be chosen through N_BNC's width with the offset known.
     - Closed by attempt 5B. The sizing now sizes N_NBL to sink the booster's 10 uA with its drain at
       the cascode's gate and its gate on VBN (12.0 um against 13.28 um for N_BN), and the replica
       P_NBR to carry it at the boosters' VSG with its drain on VSS (4.08 um against 4.46 um for
       P_NB), at ss, 85 C, 1.08 V (``putra.sizing.evaluate``, a hand calculation on the tables in
       ``tests/test_attempts.py``). The folding nodes then sit -9.1 to +1.0 mV from VREF over the 20
       binding points (page Output window, attempt 5B), checked at tt against the gain-2 stage's
       operating point in ``tests/test_window.py``. The sizing puts FP 35 mV over the sinks' vdss,
       and the sinks keep 31.8 mV at zero output at their worst point, under the 50 mV target, a
       listed miss (``putra:sizing:output_window``).
   * - R25
     - The output common mode sits -24 to +58 mV off VCM (+58 mV at ss, -25 C, 1.08 V), because the
       sinks run at VDS = FP while their reference diode runs at VBN, and the degenerated CMFB error
       pair turns the 10 uA shortfall into that offset.
     - high
     - A lower degeneration: with R_DEG at 3 um the offset is -27 to +29 mV and the CMFB loop keeps 64
       degrees. A cascode on N_BN gated by VBNC upset the booster's balance in the reviewer's run.
     - The study's attempt 3 raises the CMFB crossover in steps until every binding row holds. Attempt
       3B takes the 37.5 MHz step (R_DEG of 2.7 um) and reads 39.9 mV at worst in the supply-ramp row,
       and attempt 4B 36.5 mV, against 59.7 mV at the 25 MHz step (page Output window). N_CMC holds
       the CMFB reference's drain at the sinks' VDS in form B for the same cause.
   * - R26
     - The 50 mV VDS rule at the 0.6 Vpp peaks fails at every 85 C, 1.08 V point: the sinks keep 15
       to 30 mV and the PMOS cascode 32 to 37 mV at ss and sf, where the four stack devices have 495
       and 496 mV against the 500 mV the rule needs, so no VCM meets it.
     - medium
     - Record the 5 mV miss, or lower the sinks' or P_SRC's vdss. THD at 0.6 Vpp still reads -84 dB.
     - ``putra:sizing:output_window`` keeps the window miss of the drawn design; the adopted
       attempt's margins are listed per attempt on the Output window page.
   * - R27
     - UGF reads 119.8 to 126.2 MHz at 85 C against the 125 MHz target, 114.1 MHz with the parasitic
       budget added, where the drawn OTA lost 9 % on its RC netlist. The NMOS booster's loop crosses
       at only 1.17 to 1.4 times the main loop's UGF with 48 to 63 degrees; the main loop keeps a
       single crossing and 16 to 21 dB of gain margin.
     - medium
     - No row fails. The loop bench on the extracted netlist must show the booster loop at ss and ff,
       85 C, once the form is drawn.
     - Not covered yet (``putra:study:output_window``). Attempt 4B reads 132.8 MHz at worst on its
       schematic.
   * - R28
     - Noise reads 11.9 nV/rtHz against the 12 nV/rtHz stretch limit at ss, 85 C, 1.08 V, the supply
       current misses its 0.7 mA target at every point (0.707 to 0.742 mA), and IBIAS keeps only
       0.24 V under VDD at ss, -25 C, 1.08 V.
     - low
     - None in the form. The noise and supply rows run in the sign-off once the form is drawn.
     - Not covered yet (``putra:study:output_window``).

The reviewer also found what did not break the form: slow supply ramps at all 21 points, with IBIAS
constant and with IBIAS growing with VDD, recovered to the operating point; 35 starts from forced
wrong states (booster outputs at either rail, outputs split to opposite rails, CMD at 0, folding
nodes near VDD, CP at 0) recovered within about 5 us; a 20 and 40 mV shift of the booster's
reference, standing in for a ground drop, kept 60.8 dB and 62.8 degrees; mismatch over 30 samples
gave 0.72 to 0.74 mV. The reviewer did not compare the loop-gain probe with an open-loop run, and did
not run noise at two of the five stretch corners.

Fourth round, before the next release
-------------------------------------

The plan's section Next release was reviewed once more (R29 to R34 of the plan's review). One of its
rows bears on the drawn block now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R30
     - Three blocks cannot share a CI of 60 minutes on two cores: ``fc_ota`` alone took 2932 s on
       commit 7aa348d, and its layout faults reran loop and supply without the nodesets of inner
       nets, because signoff names no inner net under a layout fault that the top cell does not
       label (an offset run took 4.4 s under a fault against 2.0 s clean).
     - high
     - Label in the top cell every inner net that a bench's nodeset names, give every bench its full
       nodeset, and cut ``fc_ota``'s share toward 40 minutes.
     - The top cell labels the 23 inner nets that the benches' nodesets name, on their routes or on
       a part's strap (``putra.layout.fc_ota.PROBED``), and a test holds every ``xdut`` net of every
       bench among them (``tests/test_layout.py``). The faults' decks keep the whole nodeset: the
       signoff run on commit ffeb2b8 ran the layout faults' loop and supply benches with all 23
       inner nets set, and its fault group took 926 s of wall time on eight cores, a rerun still
       taking 1.7 to 3.6 times a clean run of its bench because eight share the cores beside their
       builds (README, Continuous integration time, which also gives the time of ``.ci/run`` on two
       cores).
