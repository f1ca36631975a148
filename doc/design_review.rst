Design review
=============

The plan of the folded-cascode OTA was reviewed before any design work, and a second reading of the
plan added one case (R11). Each row gives the failing case, its severity, the fix taken into the plan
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
     - Not covered yet. The sizing report of step 1 (``putra:sizing:budgets``) and the loop bench of
       step 4 (``putra:bench:loop``) will cover it.
   * - R2
     - Each output stack needs about 0.42 V at ss and 85 C, so at 1.08 V the window is 0.42 to 0.66 V
       and a 0.6 Vpp swing drives devices out of saturation at each peak.
     - high
     - Headroom from vdss plus 50 mV per device, sinks and sources at gm/ID of 12 or more, cascodes at
       16 to 20, VCM at the middle of the window, 50 mV of VDS margin at each THD peak at 85 C.
     - Not covered yet. The headroom table of step 1 (``putra:sizing:budgets``) and the closed_loop
       bench at the 1.08 V points (``putra:bench:closed_loop``).
   * - R3
     - VSG of the input pair reaches 0.59 V at ss and -25 C, so a 0.25 V input common mode leaves the
       tail under 0.25 V.
     - medium
     - Input common mode of 0.15 V in every bench, tail at gm/ID of 12 or more, and the pair's n-well
       tied to its common source.
     - Partly. The gallery cells ``dp_p100``, ``dp_p100_split`` and ``dp_p40`` tie the n-well to the
       common source through their ntap ring, and ``signoff run`` passes them in lvs with the body on
       S. The headroom figures wait for step 1 and the offset and loop benches for step 4.
   * - R4
     - One loop-gain probe in one leg of a fully differential loop measures about 0 dB and also
       drives the CMFB loop.
     - high
     - A probe in each leg, driven in antiphase, checked once against an open-loop run held by a
       1 TH inductor.
     - Not covered yet. Step 4 (``putra:bench:loop`` and ``putra:bench:loop_reference``).
   * - R5
     - The tail-open fault can't fail the supply-current row, a maximum, and the W-halved fault can't
       fail sigma(Vos) when the design has margin.
     - high
     - Fault entries keep their expected result: W halved on one device fails THD, tail open is caught
       by lvs and by the project's lower bound on the supply current, and the rows that can't catch
       stay as listed misses with their figures.
     - Not covered yet. The OTA faults wait for steps 4 and 5 (``putra:fault:*`` rows). The two
       faults of this step, ``centroid_swap`` and ``ring_broken``, are caught by the own checks in
       ``signoff run``.
   * - R6
     - The CMFB loop can't be broken at the sense node in a sign-off bench, because that node is
       inside the extracted cell.
     - high
     - T = H / (1 - H) from the VCM to output common-mode response, with a VCM step for the sign,
       checked once against a schematic bench with the sense node brought out.
     - Not covered yet. Step 4 (``putra:bench:cmfb`` and ``putra:bench:cmfb_reference``).
   * - R7
     - An error pair of 0.2 mS mirrored 1:16 into the sinks puts the common-mode crossover near
       94 MHz, beside the mirror pole, for 10 to 35 degrees of phase margin.
     - medium
     - About a quarter of each sink under CMFB control through a mirror of 1:2 or less, a degenerated
       error pair, crossover near 25 MHz and mirror poles three times higher.
     - Not covered yet. The sizing of step 1 and the cmfb bench of step 4 at the five corners. The
       NMOS error pair exists as the gallery cell ``dp_n_cmfb`` (L of 1 um), clean in drc, lvs and pex.
   * - R8
     - Gate leakage through a 1 GOhm bias moves the THD bench's input common mode by up to 0.15 V at
       ff and 85 C.
     - medium
     - Every bench capacitor shunted by an ideal resistor of 10 MOhm or less with the same time
       constant, and the bench fails when the virtual-ground common mode moves more than 10 mV.
     - Not covered yet. Step 4 (``putra:bench:closed_loop``).
   * - R9
     - The UGF load left out the input gate, which adds 0.5 to 1 pF per side, so the UGF falls to
       104 to 118 MHz against the 125 MHz target.
     - medium
     - Load from the tables with Cgg, drains, sense caps and rppd body, W chosen for the best
       gm1 / (C + Cgg), supply budget raised to 0.7 mA.
     - Not covered yet. The sizing report of step 1 and the loop bench of step 4.
   * - R10
     - The sign-off run costs about 120 core-minutes on two cores, over the CI limit, mostly in THD
       transients.
     - medium
     - Budgets in core-minutes, the 1.0 Vpp THD in its own bench at the five corners, 7 or 11 cycles
       in 512 points, and ``.ci/run`` timed on two cores once the OTA benches exist.
     - Partly. The README records the time of ``.ci/run`` on this machine for the primitives alone.
       The two-core timing waits for the OTA benches (``putra:ci:two_core_time``).
   * - R11
     - The recycling form with K = 3 at ss and -25 C, in unity feedback, can start with VCM already
       at 0.54 V while VDD ramps slowly. At 0.7 V the input pair starves, so do the recycling sinks
       that copy it, and both outputs rise to VDD. The inputs then sit at VDD - 0.39 V, which keeps
       the pair off up to 1.08 V, and only the CMFB quarter of the sink still pulls down, with about
       half the nominal current against two thirds from the PMOS sources. Every bench starts from a
       solved operating point, so no row would show it.
     - high
     - The sizing must make the sinks that the input pair does not feed, at full CMFB drive, carry
       more current than the PMOS sources, and a slow VDD-ramp transient in unity feedback must check
       the output common mode at all binding points. Nothing was simulated yet, because neither the
       sized recycling form nor its benches exist.
     - Not covered yet. Step 1 (``putra:sizing:startup_sinks``) and step 4 (``putra:bench:vdd_ramp``).
