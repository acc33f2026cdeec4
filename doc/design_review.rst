=============
Design review
=============

1 Findings on the plan
======================

The design review of the plan found the five faults below before design
work started. They are restated in the project's terms, each with the case
that fails, its severity, the fix taken into the plan and the test or run
that covers it. A covering test that is not built yet is marked *not built*
and stands on ``signoff/pending`` under the key given.

.. list-table:: Findings and their coverage
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At k = 3 the Rp arm switches between two levels 25 % apart, so a
       series resistance common to every arm moves the balance by about
       4.5 mdegC per kOhm. A transmission gate at Vcm halves its
       resistance from 2.7 V to 3.6 V. With 10 kOhm gates (ss, res bcs,
       37.5 degC) the supply shift is 0.056 degC/V against 0.02 degC/V.
     - serious
     - Every gate is sized to at most 1.5 kOhm at ss, 2.7 V, 47.5 degC
       (about 0.01 degC/V), tightened to 1.2 kOhm with W 5/10 um gates at
       k = 2.5 (section 2.4). W 5/10 um measured 1.214 kOhm there, so the
       NMOS is 5.5 um wide (1.133 kOhm). The primitive's row holds a
       switch with its dummy to 4 kOhm. A missing dummy still shifts the
       balance by about 0.1 degC/V, so the no_dummy_switch fault stays
       visible.
     - switch_on_resistance of the primitives at 2.7 V and 3.6 V at all
       five corners (``signoff run signoff/primitives.toml``, worst
       2.212 kOhm at ss, 2.7 V), with the gate alone at 47.5 degC printed
       beside it (datasheet 2.3). supply_sensitivity at all five corners
       with pwm at 0 and at 1 (``signoff run signoff/bridge.toml`` on the schematic, worst 0.0097 degC/V
       at ss with res bcs), and the same run at 47.5 degC printed beside
       it (0.0115 degC/V there, datasheet 4.3). The extracted netlist is
       still to come (``bridge:spec:supply_sensitivity``).
   * - 2
     - A clocked loop reads mu_DC + eps (1 - mu), because only a 0 has
       edges and each 0 moves the charge of the rsil arm capacitance
       (eps about 1.7 % at 32 kHz). At 47.5 degC on the typical corner the
       servo reads 0.015 above equation (3), beyond an agreement of 0.01,
       so the check would fail a correct block and no planted fault could
       change its verdict.
     - serious
     - The term is treated as a gain error and the agreement is set to
       0.03 in mu. The planted faults still miss by 0.375 (k + 1), 1.0
       (1/k) and 0.68 (inverted DAC sense) at the ends of the range.
     - The equation (3) check at 27.5, 37.5 and 47.5 degC (``make
       equation3``, ``vinebridge.bridge.check``) on the schematic: the
       servo reads 0.004, 0.011 and 0.017 above equation (3), inside 0.03
       (datasheet 4.5). The swapped_k and inverted_dac faults of
       ``signoff/bridge.toml`` make it fail. *Not built*: the same on the
       extracted netlist (``bridge:spec:*`` until the layout exists).
   * - 3
     - The servo needs about 4.3 s per period on one thread on the full
       netlist, so 1024 periods at three temperatures take 2 to 3 hours,
       against 5 minutes for the check and 60 minutes for all of CI.
     - serious
     - The servo runs on a reduced copy of the block netlist (arm sections
       as a few r3_cmc segments of the same length and capacitance, every
       switch and driver kept), with a second-order incremental count over
       512 periods and the three temperatures in parallel. One run on the
       full extracted netlist is made outside CI and recorded.
     - The check's stage in ``.ci/run``, which the closing notes time
       (231 s on two cores for the run of datasheet 4.5), and the
       recorded run of the servo on the full schematic netlist (datasheet
       4.5). The open tap switches and their inverters are merged into
       devices of m = 31 in the reduced copy, because they took three
       quarters of its time. *Not built*: the recorded run on the full
       extracted netlist, which needs the layout.
   * - 4
     - Ierr is free of Vcm only while Rn1 equals Rn2. With 0.5 um rhigh
       an Rn arm has sigma(Rn1 - Rn2) of about 0.7 %, so a readout that
       holds Vcm at a fixed 1.65 V moves the balance by about 0.23 degC/V
       at one sigma. The supply row, without mismatch and with
       Vcm = VDD/2, cannot see it.
     - serious, latent
     - Vcm must track VDD/2. The rhigh units are 1 um wide, which halves
       sigma. The stretch row supply_sensitivity_fixed_vcm measures the
       shift with Vcm fixed over 40 samples.
     - The stretch row supply_sensitivity_fixed_vcm over 40 samples
       (``signoff run signoff/bridge.toml`` on the schematic). It misses as foreseen, 0.258 degC/V in
       the worst sample and 36 of 40 outside 0.02 degC/V, and stands on
       ``signoff/pending`` with its figure. With Vcm at VDD/2 the supply
       row holds.
   * - 5
     - With 651 kOhm fixed and a 7 kOhm step the RES corners need codes
       3.2, 12.5 and 28.0 (wcs, typ, bcs), not 3, 15.5 and 28. A sizing
       held to a typical code of 15.5 would move the fixed Rn to about
       630 kOhm and saturate the string at both res bcs corners. The slope
       is -0.0346 /K, so one step is 1.78 degC.
     - serious
     - The sizing is computed in code from the resistor study
       (``vinebridge.bridge.sizing``). After section 2.1 it holds at least
       one code of margin at both ends over the nine sheet pairs, which
       includes the RES corners (codes 8.98, 12.03 and 17.08 at wcs, typ
       and bcs).
     - ``tests/test_sizing.py`` (codes at the RES corners, margins,
       short_rn_arm past the string); trim_coverage at all five corners
       (``signoff run signoff/bridge.toml`` on the schematic, worst 0.466 LSB at res bcs, codes 9, 12
       and 16 at wcs, typ and bcs) and the short_rn_arm fault, which fails
       it.

2 Cases from the second review
==============================

A second review of the plan raised two cases by hand calculation. Each was
run as a small bench of kit resistors at the planned unit sizes, with ideal
switches, because the block was not built. Both held. The fix of the first
changed the trim string, and a review of that change raised four more
cases (2.3 to 2.6). The table below gives each case with its coverage.

.. list-table:: Cases of the second review and of the change
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - The 5-bit string covers the RES corners only when rsil and rhigh
       move together.
     - serious
     - A coarse 5-bit step of about 22.3 kOhm over a fixed Rn of 8
       segments, sized for the nine pairs of independent sheet values.
     - ``tests/test_sizing.py``; the trim bench at each corner's RES
       setting and the two extreme sheet pairs (``signoff run signoff/bridge.toml`` on the schematic,
       codes 1 and 29 there, residuals 0.118 and 0.109 LSB) and the
       short_rn_arm fault, which fails trim_coverage.
   * - 2.2
     - The outp/outn tolerance allows a differential error worth 1.5 degC.
     - serious
     - +-0.2 % of VDD on the common mode only, and the chopped difference
       within 0.25 mV.
     - ``benches/review/readout_offset.sp``; *not built*: the readout's
       own bench (``unbuilt:review:outp_outn_difference``).
   * - 2.3
     - With a coarse step, the residual measured over the next step
       exceeds 0.5 LSB at a half code.
     - serious
     - The residual is taken over the step of the two codes that bracket
       mu = 0.5.
     - ``tests/test_sizing.py`` (the half-code case in both orders);
       ``tests/test_bridge_figures.py``; the trim bench (``signoff run signoff/bridge.toml`` on the schematic).
   * - 2.4
     - At k = 3 the lower code of the PWM trim leaves the DAC's range at
       47.5 degC.
     - serious
     - k = 2.5, and W 5.5/10 um switch gates to hold the supply row.
     - ``tests/test_sizing.py`` (both bracketing codes inside 0 to 1 at
       every sheet pair); the switch pair with its rows
       switch_on_resistance and switch_leakage (datasheet 2.3); the
       supply row (``signoff run signoff/bridge.toml`` on the schematic).
   * - 2.5
     - A PWM switch added later to the Rn arms alone breaks the supply row.
     - serious, latent
     - The PWM resistor and its changeover (S_bypass, S_lsb) are drawn
       now in place of the Rn arms' dummy switch.
     - The block schematic (``vinebridge.bridge.schematic``), whose every
       arm path crosses two switches (``tests/test_bridge_schematic.py``),
       and the supply row with pwm at 0 and at 1 (``signoff run signoff/bridge.toml`` on the schematic).
   * - 2.6
     - The trimmed_spread stretch row will miss before the PWM trim exists.
     - minor
     - None before the PWM trim. The row is expected to miss, and its
       figure is printed.
     - The trimmed_spread stretch row over 40 samples (``signoff run
       signoff/bridge.toml`` on the schematic), which meets it there
       (section 2.6).

2.1 Trim coverage with independent resistor corners
---------------------------------------------------

rsil is set by its silicide and rhigh by its own implant, so one can sit at
a process limit while the other is typical. The RES corners of the kit move
both together, so trim_coverage at the five sign-off corners cannot see it.
The run ``benches/review/trim_corners.sp`` (37.5 degC, the first plan's
fixed Rn of 651 kOhm and 7 kOhm step) gave the codes below.

.. list-table:: Balancing code with the sheets moved apart, first plan
   :header-rows: 1

   * - rsil / rhigh (Ohm/sq)
     - Code needed
     - Nearest code, mu
   * - 7 / 1360 (typ)
     - 12.44
     - 12, 0.473
   * - 6.02 / 1020 (bcs)
     - 27.75
     - 28, 0.514
   * - 7.98 / 1700 (wcs)
     - 3.15
     - 3, 0.490
   * - 7 / 1020
     - 47.08
     - 31, -0.348
   * - 7 / 1700
     - -8.59
     - 0, 1.099
   * - 6.02 / 1360
     - -2.16
     - 0, 0.651
   * - 6.02 / 1700
     - -20.32
     - 0, 1.917
   * - 7.98 / 1020
     - 66.41
     - 31, -1.367

With rsil typical that string covers rhigh only from 1154.5 to 1542.9
Ohm/sq (-15.1 % to +13.4 %), and rsil alone at its low limit also leaves
it.

Fix. The 5-bit step is widened, as the letter's is (section II-B: a coarse
step that absorbs the process spread, with the resolution left to the 7-bit
PWM trim). A coarse range select of four fixed parts was considered first
and not taken, because it adds two trim bits and ten transmission gates and
absorbs the short_rn_arm fault at every corner. The sizing
(``doc/resistor_study.rst``, section 3) solves the step and the fixed Rn so
that the balancing code is 1.5 at rsil 6.02, rhigh 1700 Ohm/sq and 29.5 at
rsil 7.98, rhigh 1020 Ohm/sq. The step is 22.30 kOhm and the fixed Rn
493.7 kOhm in 8 segments at res_typ, and the RES corners need codes 8.98,
12.03 and 17.08. The trim bench will run at each corner's own RES setting
and at the two extreme sheet pairs, which bracket the other seven.

2.2 Differential error of the readout nodes
-------------------------------------------

The port table holds outp and outn at VDD/2 within +-0.2 % of VDD. Read as
a limit on each node, it allows outp 6.6 mV high and outn 6.6 mV low at
3.3 V. The run ``benches/review/readout_offset.sp`` (typical corner,
37.5 degC, both DAC levels weighted by their share of the period) gave the
figures below.

.. list-table:: Effect of a constant outp - outn difference
   :header-rows: 1

   * - Quantity
     - Simulated
     - By hand
   * - Ierr shift for +6.6 mV / -6.6 mV
     - -35.8 nA
     - 36 nA
   * - dIerr/dT
     - -23.8 nA/K
     - 24 nA/K
   * - equivalent error
     - 1.51 degC
     - 1.5 degC
   * - supply shift, 10.8 mV held from 2.7 V to 3.6 V
     - -0.421 degC/V
     - about 0.4 degC/V

Rule. The +-0.2 % tolerance applies to the common mode of outp and outn
only. The average outp - outn difference after chopping must stay within
0.25 mV, taken as a constant difference over 2.7 V to 3.6 V. The bridge
shifts by 0.039 degC/V for each mV of constant difference, and the switches
already use about 0.01 of the 0.02 degC/V supply row, which leaves 0.257 mV.
A difference that scales with VDD gives a fixed offset that the trim
removes.

Status: not built yet (``unbuilt:review:outp_outn_difference``).

2.3 Residual at a half code
---------------------------

With the coarse step the extreme sheet pairs sit half a code inside the
string, and the step in mu shrinks by about 8 % per code at the low end.
Measured over the step from the nearest code to the next one, the residual
at a half code would be about 0.52 LSB, so the unfaulted block would fail
trim_coverage. Measured over the step of the two codes that bracket
mu = 0.5, the residual never exceeds 0.5 LSB unless the target lies outside
the string. The sizing gives 0.488 LSB at rsil 6.02, rhigh 1700 Ohm/sq and
0.495 LSB at rsil 7.98, rhigh 1020 Ohm/sq. A target outside the string is
reported as saturated, never as the end code's residual.

2.4 DAC range at k = 3
----------------------

The PWM trim alternates between the two codes that bracket the balance, so
each must keep mu inside 0 to 1 over 27.5 to 47.5 degC. At k = 3 code 1 at
rsil 6.02, rhigh 1700 Ohm/sq reaches mu = -0.008 at 47.5 degC. At k = 2.5
the sizing keeps both codes between 0.015 and 0.929 at every sheet pair.
The least value, 0.015, is the lower code at rsil 7.98, rhigh 1700 Ohm/sq,
where the balance sits at 8.98. The switch gates grow to W 5/10 um so that
the larger common switch term of k = 2.5 still meets the supply row. The
drawn gate measured 1.214 kOhm at ss, 2.7 V, 47.5 degC with W 5/10 um, so
its NMOS was widened to 5.5 um (datasheet 2.3).

2.5 A later PWM switch in the Rn arms
-------------------------------------

A switch added to the Rn arms alone has no partner in the Rp arms, and one
W 4/8 um gate moves the supply row to 0.14 to 0.23 degC/V. The PWM resistor
(one step) and its changeover switches are therefore part of the block
now, in place of the Rn arms' dummy switch, so that every path still
crosses two switches. The benches hold pwm at 0.

2.6 trimmed_spread before the PWM trim
--------------------------------------

Half a step is about 2.8 degC at res_typ and 4.1 degC at the low sheet
pair, so the spread after the 5-bit trim alone exceeds the 2.5 degC stretch
row in most sample sets. The row is expected to miss until the PWM trim is
built, and its figure will be printed.

The bench runs the row's 40 samples as signoff draws them, with local
mismatch at the typical corner. There the residual is that of the typical
code, 0.44 LSB, moved by each sample's mismatch, and the worst sample reads
2.09 degC on the schematic, so the row is met. The estimate above also
drew the sheet resistances from their process spread, which the row's
samples do not hold. Half a step at the low sheet pair, 4.1 degC, remains
the bound until the PWM trim is built.

3 Findings after the layout
===========================

3.1 Wire resistance
-------------------

The specification asks for the rows on Magic's R/C extraction. On that
netlist of the block ngspice first reached an operating point only by gmin
stepping, with a 1e15 Ohm shunt on every node, in 48 to 81 s each. The DC
decks now leave out the capacitors and start from a nodeset (finding 12
below), and the settling transient, which keeps every capacitor, took 7
to 8 minutes on one core at typical and fast_mos_low_res at abstol 1e-13.
The whole R/C sign-off ended with SIGNOFF PASS in 41 minutes on four
cores, but its rows alone took 54 minutes on two, so it does not fit the
CI budget (datasheet section 5.5). The rows are signed off on the
capacitance-only netlist, and ``make rccheck`` runs every binding row at
the typical corner on the R/C netlist. The R/C
netlist draws 0.9 % less current, because the rsil heads, contacts and
straps add more than the end term that ``postsim=1`` takes out of the
card. The balancing codes on the R/C netlist follow the sizing with the
extracted end term within 0.03 of a code at the three RES corners, and the
capacitance-only netlist follows the card's end term as closely (datasheet
section 5.9). The sheet pairs' residuals, 0.467 and 0.479 LSB on an R/C
netlist against the 0.5 LSB row, leave little margin; finding 2.3 predicted
0.488 and 0.495 LSB.

3.2 Wiring capacitance
----------------------

The extracted wiring adds 19.9 pF to the block. It raises eps by about a
fifth and the settling time by 16 to 17 % (datasheet section 5.6). The
servo's reduced copy now carries the wiring capacitance of each resistor
group and named net, taken from the extracted netlist
(``vinebridge.bridge.wiring``). With it the copy's eps at the typical corner
is 0.0231, against 0.0245 on the full extracted netlist and 0.0205 without
it (runs outside CI), and the servo's difference from equation (3) at
47.5 degC grows from +0.0170 to +0.0190 of the 0.03 allowed.

3.3 Power-down leakage
----------------------

The extracted devices carry ``pre_layout=0``, with which the kit's HV
cards shorten the gate overlap. The power-down current falls from 2.27 to
0.76 nA at fast_mos_low_res (datasheet section 5.8), well inside the
10 nA stretch row either way.

4 Third review: the R/C netlist
===============================

The third review of the plan (findings 12 to 26) covers the sign-off on
Magic's R/C netlist and the trim memory's read path. The three findings
below are those of the R/C netlist. Findings 13, 14 and 17 to 26 belong to
the trim memory, which is not built yet (``signoff/pending``).

.. list-table:: Findings on the R/C netlist and their coverage
   :header-rows: 1
   :widths: 4 30 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 12
     - The current bench's deck took 53 s on the R/C netlist against
       1.6 s on the capacitance-only one. The coupling capacitors, which
       carry nothing in DC, multiply the factor time by 17, postsim=1 by
       about 20, and a cold start needs gmin stepping.
     - DC decks read the netlist without its capacitors and name a
       nodeset of the 39 driven nets, written from the deck's own inputs,
       and every analysis of a deck starts from those inputs (datasheet
       4.2 and 5.5).
     - ``tests/test_bridge_dc_netlist.py`` (one deck with and without
       the capacitors; the agreement of 1e-9 asked for is a listed miss,
       since each run stops within reltol 1e-6). The bench timing table
       of datasheet 5.5. The whole R/C sign-off, run three times outside
       CI, does not fit the CI budget (the rows took 54 minutes on two
       cores), so CI signs off on the capacitance-only netlist and
       ``make rccheck`` holds every binding row at the typical corner on
       the R/C netlist.
   * - 15
     - Under a layout-only fault signoff keeps the schematic's names only
       for nets labelled in the top cell, and ngspice drops a nodeset on a
       missing net with a warning, so each trim_dnl sample falls back to
       gmin stepping or voids its run.
     - Every net of a nodeset, the outputs of the block's 37 HV
       inverters and 2 NANDs, is labelled on Metal3 in the top cell, and a
       bench fails on ngspice's "Nodeset on non-existent node" warning.
     - The fault short_trim_tap_dnl of ``signoff/bridge.toml``:
       the layout-only trim-tap short on the trim_dnl row, whose 40
       samples must run with the nodeset found. ``tests/test_bridge_benches.py``
       (a lost nodeset fails the run).
   * - 16
     - A search or scan that steps codes by alter and op restarts from
       the nodeset each time, and a nodeset written for one code is wrong
       for the next.
     - Each search is one DC sweep of the code source, decoded into the
       one-hot lines by behavioural sources, and each scan one sweep of
       the level source, temperature or supply. An analysis after the
       balance runs in a deck of its own, whose nodeset is written for the
       balancing code, and the trim bench moves its nodeset with
       alterparam before each reset.
     - ``tests/test_bridge_benches.py`` (the nodeset of each start, the
       Gray order of the levels). The gmin counts of the whole R/C run in
       datasheet 5.5.

5 Review after the R/C landing
==============================

The review after the bridge landed on the R/C netlist found the six cases
below. Each is restated with its fix and the test or run that covers it.
A seventh case, the offset of the kit's mismatch library, came up in the
process-spread study.

.. list-table:: Findings after the R/C landing and their coverage
   :header-rows: 1
   :widths: 4 30 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The corners are closed at 3.3 V and 37.5 degC only, while the
       specification's ranges allow 2.7 to 3.6 V and 27.5 to 47.5 degC.
     - The current and trim benches of the block and the switch bench of
       the primitives run once outside CI at the crossings of MOS corner,
       RES corner, supply and temperature (datasheet 6).
     - ``make crossings`` and ``data/crossings.csv``,
       ``tests/test_crossings.py``. Trimmed at 37.5 degC the block holds
       trim_coverage and supply_current at all eight crossings, and the
       switch pair its two rows. The trim bench balanced at 27.5 or
       47.5 degC misses, and a greatest mu of 0.979 at 27.5 degC asks
       more of the modulator's input range than architecture section 4
       expected. Both stand on ``signoff/pending``
       (unbuilt:crossings:trim_coverage,
       unbuilt:readout:modulator_input_range).
   * - R2
     - The trimmed_spread row draws mismatch at the typical sheet
       resistances only, and leaves out the kit's global spread.
     - 200 draws of the global sheets with the kit's statistical library
       and the mismatch of one sample each, trimmed at 37.5 degC with the
       5-bit string and with the 12-bit trim (datasheet 7).
     - ``make spread`` and ``data/process_spread.csv``,
       ``tests/test_spread.py``. After the 12-bit trim the study misses
       the letter's +0.2 degC (3 sigma) by 0.007 degC against the typical
       extracted master line and by 0.10 degC against the sizing's, which
       stands on
       ``signoff/pending`` as unbuilt:spread:letter_accuracy.
   * - R3
     - The trim-tap short of the trim_dnl entry was a patch of the
       generator, so the schematic carried it too and the entry did not
       test the layout that the LVS entry tests.
     - Both entries use the layout-only patch
       ``tests/faults/short_trim_tap.patch``, and the generator patch is
       removed.
     - The faults short_trim_tap_lvs (lvs) and short_trim_tap_dnl
       (spec:trim_dnl) of ``signoff/bridge.toml``.
   * - R4
     - Random layout faults (seed 20261221) on the block's GDS left two
       survivors, a Cont cut deleted from the substrate ring at
       (220.57, -34.38) um and one from an HV PMOS column of XIT17 at
       (52.93, 3.91) um. The random-fault run found drc, lvs and the spec
       rows passing with either, and a rerun of drc and lvs on each
       (datasheet 5.4.1) passed too.
     - The contact check counts the cuts of every MOS contact column, tie
       strip and guard-ring side against the generator's description of
       it (datasheet 5.4.1).
     - The row column_contacts of ``signoff/bridge.toml`` and of
       ``signoff/primitives.toml``, the faults missing_ring_contact,
       missing_column_contact and missing_switch_contact,
       ``tests/test_contacts.py``.
   * - R5
     - ``signoff/pending`` did not name the parts of the design that are
       not built.
     - One unbuilt row each for the trim memory's read path and program
       path, the 5-to-32 decoder, the 7-bit PWM generator, the
       integrator and the modulator.
     - ``signoff/pending``, printed by every CI run.
   * - R6
     - check, servo and wiring imported each other, and so did the
       block's layout and schematic.
     - Headers, netlist paths and the wiring key moved to
       ``vinebridge.bridge.common``, the arm measurement to
       ``vinebridge.bridge.arms``, the servo's fit beside its reduced
       copy, and the block's layout to ``vinebridge.bridge.layout.Block``.
     - ``tests/test_imports.py``, which finds the circles of the tree
       before this change and none after it.
   * - R7
     - The kit's resistors_mod_mismatch.lib draws each mismatch variable
       of a bar as gauss(1, 1, 1), with a mean of one standard deviation,
       so every bar of a sampled run reads high (an rhigh bar of 1 by
       20 um by 0.95 %, an rsil bar by 0.016 %) and every sample balances
       about 0.4 code lower than its sheets predict.
     - None in the project, as the kit's library is used as it is. The
       trim takes out a common scale of Rn, and the trim_dnl figure
       depends on the ratio of equal units, so neither row moves. The
       balance of each sample, and so its trimmed_spread figure, does.
     - Datasheet 7.3.
