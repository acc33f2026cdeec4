=============
Design review
=============

1 Findings on the plan
======================

The design review of the plan found the five faults below before design
work started. They are restated in the project's terms under the review's
own numbers, each with the case that fails, its severity, the fix taken
into the plan and the test or run that covers it. A covering test that is
not built yet is marked *not built* and stands on ``signoff/pending`` under
the key given. The findings and their coverage are listed below.

========  ============================  ========  ===============================  ========================================
No.       Failing case                  Severity  Fix                              Covered by
========  ============================  ========  ===============================  ========================================
1         At k = 3 the Rp arm switches  serious   Every gate is sized to at        The row switch_on_resistance of the
          between two levels 25 %                 most 1.5 kOhm at ss, 2.7 V,      primitives at 2.7 V and 3.6 V at all
          apart, so a series                      47.5 degC (about                 five corners on the extracted cells,
          resistance common to every              0.01 degC/V), tightened to       worst 2.212 kOhm at ss, 2.7 V, with the
          arm moves the balance by                1.2 kOhm with W 5/10 um          gate alone at 47.5 degC printed beside
          about 4.5 mdegC per kOhm. A             gates at k = 2.5 (section        it (1.133 kOhm there), ``signoff run
          transmission gate at Vcm                2.4). W 5/10 um measured         signoff/primitives.toml`` on commit
          halves its resistance from              1.214 kOhm there, so the         afb6e8b (datasheet 3.3). The row
          2.7 V to 3.6 V. With 10 kOhm            NMOS is 5.5 um wide              supply_sensitivity at all five corners,
          gates (ss, res bcs,                     (1.133 kOhm). The                worst of pwm at 0 and at 1. On the
          37.5 degC) the supply shift             primitive's row holds a          schematic it reads 0.0097 degC/V worst
          is 0.056 degC/V against                 switch with its dummy to         at ss with res bcs, and 0.0115 degC/V at
          0.02 degC/V.                            4 kOhm. A missing dummy          47.5 degC printed beside it, ``signoff
                                                  still shifts the balance by      run signoff/bridge.toml`` in ``.ci/run``
                                                  about 0.1 degC/V, so the         on a clean clone of commit 9d62fd4
                                                  no_dummy_switch fault stays      (characterisation 4.2). On the extracted
                                                  visible.                         netlist it reads 0.0097 degC/V worst at
                                                                                   slow_mos_low_res, ``.ci/run`` on a clean
                                                                                   clone of commit ddd07bf, with the same
                                                                                   digits at 01e2aa5 and a908cdd (datasheet
                                                                                   5.6). On the R/C netlist it reads
                                                                                   0.0092 degC/V there (0.0114 degC/V at
                                                                                   47.5 degC) in the second whole R/C
                                                                                   sign-off at a908cdd, outside CI
                                                                                   (datasheet 5.6), and ``make rccheck``
                                                                                   holds it at the typical corner,
                                                                                   0.0055 degC/V in ``.ci/run`` of 01e2aa5
                                                                                   and a908cdd and 0.00546 degC/V in that
                                                                                   of 1c3fba8 (characterisation 6.5). The
                                                                                   no_dummy_switch fault fails the row,
                                                                                   caught in ``.ci/run`` of 1c3fba8
                                                                                   (datasheet 5.11). At the crossing of ss,
                                                                                   2.7 V and 47.5 degC the switch pair
                                                                                   reads 2.265 kOhm and one gate 1.133 kOhm
                                                                                   (``make crossings``, outside CI,
                                                                                   datasheet 5.9).

2         A clocked loop reads mu_DC +  serious   The term is treated as a         The equation (3) check at 27.5, 37.5 and
          eps (1 - mu), because only a            gain error and the agreement     47.5 degC (``make equation3``,
          0 has edges and each 0 moves            is set to 0.03 in mu. The        ``vinebridge.bridge.check``). On the
          the charge of the rsil arm              planted faults still miss by     schematic the servo read 0.004, 0.011
          capacitance (eps about 1.7 %            0.375 (k + 1), 1.0 (1/k) and     and 0.017 above equation (3), inside
          at 32 kHz). At 47.5 degC on             0.68 (inverted DAC sense) at     0.03, ``.ci/run`` on a clean clone of
          the typical corner the servo            the ends of the range.           commit c310630 (characterisation 4.4).
          reads 0.015 above equation                                               On the R/C netlist, with the reduced
          (3), beyond an agreement of                                              copy fitted to the extracted arms within
          0.01, so the check would                                                 1.2e-06, it read +0.0065, +0.0151 and
          fail a correct block and no                                              +0.0204 above equation (3), ``.ci/run``
          planted fault could change                                               on a clean clone of commit 01e2aa5
          its verdict.                                                             (datasheet 5.8, characterisation 7),
                                                                                   against +0.0042 to +0.0190 on the
                                                                                   capacitance-only netlist in the CI run
                                                                                   of commit 0f8b708. The swapped_k and
                                                                                   inverted_dac faults of
                                                                                   ``signoff/bridge.toml`` make it fail.
                                                                                   Both were caught in ``.ci/run`` of
                                                                                   1c3fba8, where they run the check on the
                                                                                   schematic netlist, which the parasitics
                                                                                   do not change (datasheet 5.11).

3         The servo needs about 4.3 s   serious   The servo runs on a reduced      The check's stage in ``.ci/run``, which
          per period on one thread on             copy of the block netlist        the closing notes time, 231 s on two
          the full netlist, so                    (arm sections as a few           cores on the schematic at commit c310630
          1024 periods at three                   r3_cmc segments of the same      (characterisation 4.4). On the R/C
          temperatures take 2 to                  length and capacitance,          netlist the check runs beside ``make
          3 hours, against 5 minutes              every switch and driver          rccheck`` and the tests in one stage,
          for the check and 60 minutes            kept), with a second-order       849 s on two cores at a908cdd and 709 s
          for all of CI.                          incremental count over           at 1c3fba8 (characterisation 6.5). The
                                                  512 periods and the three        recorded run of the servo on the full
                                                  temperatures in parallel.        schematic netlist counted mu = 0.5822 in
                                                  One run on the full              1331 s against 0.5833 on the reduced
                                                  extracted netlist is made        copy (characterisation 4.4). The open
                                                  outside CI and recorded.         tap switches and their inverters are
                                                                                   merged into devices of m = 31 in the
                                                                                   reduced copy, because they took three
                                                                                   quarters of its time. The recorded runs
                                                                                   on the full extracted block, outside CI,
                                                                                   use a behavioural second-order loop.
                                                                                   Over 64 periods on the R/C netlist the
                                                                                   full block counted the same bits as the
                                                                                   copy, 0.50947 in 1,792 s, and over
                                                                                   256 periods it agreed with the copy
                                                                                   within 0.0006 on the R/C netlist
                                                                                   (7,301 s) and within 0.0002 on the
                                                                                   capacitance-only one (831 s)
                                                                                   (characterisation 7.3).

4         Ierr is free of Vcm only      serious,  Vcm must track VDD/2. The        The stretch row
          while Rn1 equals Rn2. With    latent    rhigh units are 1 um wide,       supply_sensitivity_fixed_vcm over
          0.5 um rhigh an Rn arm has              which halves sigma. The          40 samples. It misses as foreseen. On
          sigma(Rn1 - Rn2) of about               stretch row                      the schematic the worst sample reads
          0.7 %, so a readout that                supply_sensitivity_fixed_vcm     0.258 degC/V and 36 of 40 lie outside
          holds Vcm at a fixed 1.65 V             measures the shift with Vcm      0.02 degC/V, ``signoff run
          moves the balance by about              fixed over 40 samples.           signoff/bridge.toml`` in ``.ci/run`` on
          0.23 degC/V at one sigma.                                                a clean clone of commit 9d62fd4
          The supply row, without                                                  (characterisation 4.2). On the extracted
          mismatch and with                                                        netlist the worst reads 0.302 degC/V
          Vcm = VDD/2, cannot see it.                                              with 32 outside, ``.ci/run`` on a clean
                                                                                   clone of commit ddd07bf, and on the R/C
                                                                                   netlist 0.299 degC/V with 33 outside, in
                                                                                   the second whole R/C sign-off at a908cdd
                                                                                   (datasheet 5.6). The miss stands on
                                                                                   ``signoff/pending`` with its figure as
                                                                                   ``unbuilt:readout:vcm_tracking``. With
                                                                                   Vcm at VDD/2 the supply row holds
                                                                                   (finding 1).

5         With 651 kOhm fixed and a     serious   The sizing is computed in        ``tests/test_sizing.py`` (codes at the
          7 kOhm step the RES corners             code from the resistor study     RES corners, margins, short_rn_arm past
          need codes 3.2, 12.5 and                (``vinebridge.bridge.sizing``).  the string). The row trim_coverage at
          28.0 (wcs, typ, bcs), not 3,            After section 2.1 it holds       all five corners, worst 0.466 LSB at res
          15.5 and 28. A sizing held              at least one code of margin      bcs with codes 9, 12 and 16 at wcs, typ
          to a typical code of 15.5               at both ends over the nine       and bcs, on the schematic, ``.ci/run``
          would move the fixed Rn to              sheet pairs, which includes      on a clean clone of commit 9d62fd4
          about 630 kOhm and saturate             the RES corners (codes 8.98,     (characterisation 4.2), and on the
          the string at both res bcs              12.03 and 17.08 at wcs, typ      extracted netlist, ``.ci/run`` on a
          corners. The slope is                   and bcs).                        clean clone of commit ddd07bf (datasheet
          -0.0346 /K, so one step is                                               5.6). On the R/C netlist it reads
          1.78 degC.                                                               0.479 LSB at every corner with codes 9,
                                                                                   12 and 17 in the second whole R/C
                                                                                   sign-off at a908cdd (datasheet 5.6), and
                                                                                   ``make rccheck`` holds 0.479 LSB at the
                                                                                   typical corner in ``.ci/run`` of
                                                                                   01e2aa5, a908cdd and 1c3fba8. There mu
                                                                                   crosses 0.5 at codes 9.00, 12.05 and
                                                                                   17.11, within 0.03 of a code of the
                                                                                   sizing (characterisation 7.4). The
                                                                                   short_rn_arm fault fails trim_coverage,
                                                                                   caught in ``.ci/run`` of 1c3fba8
                                                                                   (datasheet 5.11).
========  ============================  ========  ===============================  ========================================

2 Cases from the second review
==============================

A second review of the plan raised two cases by hand calculation. Each was
run as a small bench of kit resistors at the planned unit sizes, with ideal
switches, because the block was not built. Both held. The fix of the first
changed the trim string, and a review of that change raised four more cases
(2.3 to 2.6). Each case carries its number in the design review (findings 6
to 11) in parentheses. The table below gives each case with its coverage.

========  ============================  ========  ============================  ==========================================
No.       Failing case                  Severity  Fix                           Covered by
========  ============================  ========  ============================  ==========================================
2.1 (6)   The 5-bit string covers the   serious   A coarse 5-bit step of about  ``tests/test_sizing.py``. The trim bench
          RES corners only when rsil              22.3 kOhm over a fixed Rn of  at each corner's RES setting and the two
          and rhigh move together.                8 segments, sized for the     extreme sheet pairs. On the schematic
                                                  nine pairs of independent     the pairs balance at codes 1 and 29 with
                                                  sheet values.                 residuals 0.118 and 0.109 LSB at every
                                                                                corner, ``.ci/run`` on a clean clone of
                                                                                commit 9d62fd4 (characterisation 4.2),
                                                                                and the extracted netlist gives the same
                                                                                trim_coverage figures, ``.ci/run`` on a
                                                                                clean clone of commit ddd07bf (datasheet
                                                                                5.6). On the R/C netlist the pair rsil
                                                                                7.98 / rhigh 1020 Ohm/sq is the worst
                                                                                setting at every corner, 0.4787 to
                                                                                0.4794 LSB, in the second whole R/C
                                                                                sign-off at a908cdd (datasheet 5.6,
                                                                                characterisation 6.6). The short_rn_arm
                                                                                fault fails trim_coverage, caught in
                                                                                ``.ci/run`` of 1c3fba8 (datasheet 5.11).

2.2 (7)   The outp/outn tolerance       serious   +-0.2 % of VDD on the common  ``benches/review/readout_offset.sp``.
          allows a differential error             mode only, and the chopped    *Not built*: the readout's own bench
          worth 1.5 degC.                         difference within 0.25 mV.    (``unbuilt:review:outp_outn_difference``).

2.3 (8)   With a coarse step, the       serious   The residual is taken over    ``tests/test_sizing.py`` (the half-code
          residual measured over the              the step of the two codes     case in both orders) and
          next step exceeds 0.5 LSB at            that bracket mu = 0.5.        ``tests/test_bridge_figures.py``. The
          a half code.                                                          trim bench on the schematic, ``.ci/run``
                                                                                on a clean clone of commit 9d62fd4, and
                                                                                on the extracted netlist, ``.ci/run`` on
                                                                                a clean clone of commit ddd07bf. On the
                                                                                R/C netlist the pair rsil 7.98 / rhigh
                                                                                1020 Ohm/sq reads 0.479 LSB at the
                                                                                typical corner in ``make rccheck``,
                                                                                ``.ci/run`` of 01e2aa5, a908cdd and
                                                                                1c3fba8 (characterisation 6.5), against
                                                                                the 0.495 LSB that the sizing predicts
                                                                                (section 2.3).

2.4 (9)   At k = 3 the lower code of    serious   k = 2.5, and W 5.5/10 um      ``tests/test_sizing.py`` (both
          the PWM trim leaves the                 switch gates to hold the      bracketing codes inside 0 to 1 at every
          DAC's range at 47.5 degC.               supply row.                   sheet pair). The switch pair with its
                                                                                rows switch_on_resistance and
                                                                                switch_leakage, worst 2.212 kOhm and
                                                                                20.6 pA, ``signoff run
                                                                                signoff/primitives.toml`` on commit
                                                                                afb6e8b (datasheet 3.3). The supply row
                                                                                on the schematic, the extracted and the
                                                                                R/C netlists (finding 1). At the
                                                                                crossings the lower bracketing code kept
                                                                                from the trim at 37.5 degC holds mu
                                                                                inside 0 to 1 with pwm at 0 and at 1, up
                                                                                to 0.979 at 27.5 degC, beyond the 0.07
                                                                                to 0.89 of architecture section 4
                                                                                (``make crossings``, outside CI,
                                                                                datasheet 5.9). That stands on
                                                                                ``signoff/pending`` as
                                                                                ``unbuilt:readout:modulator_input_range``.

2.5 (10)  A PWM switch added later to   serious,  The PWM resistor and its      The block schematic
          the Rn arms alone breaks the  latent    changeover (S_bypass, S_lsb)  (``vinebridge.bridge.schematic``), whose
          supply row.                             are drawn now in place of     every arm path crosses two switches
                                                  the Rn arms' dummy switch.    (``tests/test_bridge_schematic.py``),
                                                                                and the layout, which matches it in LVS
                                                                                with 1,174 devices and 39 ports,
                                                                                ``.ci/run`` on a clean clone of commit
                                                                                ddd07bf (datasheet 5.5). The supply row
                                                                                with pwm at 0 and at 1 on the schematic,
                                                                                the extracted and the R/C netlists
                                                                                (finding 1).

2.6 (11)  The trimmed_spread stretch    minor     None before the PWM trim.     The trimmed_spread stretch row over
          row will miss before the PWM            The row is expected to miss,  40 samples, which meets it on the
          trim exists.                            and its figure is printed.    schematic, worst 2.09 degC, ``.ci/run``
                                                                                on a clean clone of commit 9d62fd4, and
                                                                                on the extracted netlist, worst
                                                                                2.03 degC, ``.ci/run`` on a clean clone
                                                                                of commit ddd07bf (datasheet 5.6). On
                                                                                the R/C netlist it misses, 2.61 degC
                                                                                with 2 of 40 outside, in every whole R/C
                                                                                sign-off outside CI
                                                                                (``unbuilt:bridge_rc:trimmed_spread``)
                                                                                (section 2.6). After the 5-bit trim the
                                                                                process-spread study puts 36 of
                                                                                200 draws outside +-2.5 degC, worst
                                                                                +3.69 degC (``make spread``, outside CI,
                                                                                datasheet 5.10, characterisation 9.2).
========  ============================  ========  ============================  ==========================================

2.1 Trim coverage with independent resistor corners
---------------------------------------------------

rsil is set by its silicide and rhigh by its own implant, so one can sit at
a process limit while the other is typical. The RES corners of the kit move
both together, so trim_coverage at the five sign-off corners cannot see it.
The run ``benches/review/trim_corners.sp`` (37.5 degC, the first plan's
fixed Rn of 651 kOhm and 7 kOhm step) gave the codes below.

=====================  ===========  ================
rsil / rhigh (Ohm/sq)  Code needed  Nearest code, mu
=====================  ===========  ================
7 / 1360 (typ)         12.44        12, 0.473
6.02 / 1020 (bcs)      27.75        28, 0.514
7.98 / 1700 (wcs)      3.15         3, 0.490
7 / 1020               47.08        31, -0.348
7 / 1700               -8.59        0, 1.099
6.02 / 1360            -2.16        0, 0.651
6.02 / 1700            -20.32       0, 1.917
7.98 / 1020            66.41        31, -1.367
=====================  ===========  ================

With rsil typical that string covers rhigh only from 1154.5 to
1542.9 Ohm/sq (-15.1 % to +13.4 %), and rsil alone at its low limit also
leaves it.

Fix. The 5-bit step is widened, as the letter's is (section II-B: a coarse
step that absorbs the process spread, with the resolution left to the 7-bit
PWM trim). A coarse range select of four fixed parts was considered first
and not taken, because it adds two trim bits and ten transmission gates and
absorbs the short_rn_arm fault at every corner. The sizing
(``doc/resistor_study.rst``, section 3) solves the step and the fixed Rn so
that the balancing code is 1.5 at rsil 6.02, rhigh 1700 Ohm/sq and 29.5 at
rsil 7.98, rhigh 1020 Ohm/sq. The step is 22.30 kOhm and the fixed Rn
493.7 kOhm in 8 segments at res_typ, and the RES corners need codes 8.98,
12.03 and 17.08. The trim bench runs at each corner's own RES setting and
at the two extreme sheet pairs, which bracket the other seven.

2.2 Differential error of the readout nodes
-------------------------------------------

The port table holds outp and outn at VDD/2 within +-0.2 % of VDD. Read as
a limit on each node, it allows outp 6.6 mV high and outn 6.6 mV low at
3.3 V. The run ``benches/review/readout_offset.sp`` (typical corner,
37.5 degC, both DAC levels weighted by their share of the period) gave the
figures below.

==============================================  =============  ================
Quantity                                        Simulated      By hand
==============================================  =============  ================
Ierr shift for +6.6 mV / -6.6 mV                -35.8 nA       36 nA
dIerr/dT                                        -23.8 nA/K     24 nA/K
equivalent error                                1.51 degC      1.5 degC
supply shift, 10.8 mV held from 2.7 V to 3.6 V  -0.421 degC/V  about 0.4 degC/V
==============================================  =============  ================

Rule. The +-0.2 % tolerance applies to the common mode of outp and outn
only. The average outp - outn difference after chopping must stay within
0.25 mV, taken as a constant difference over 2.7 V to 3.6 V. The bridge
shifts by 0.039 degC/V for each mV of constant difference, and the switches
already use about 0.01 of the 0.02 degC/V supply row, which leaves
0.257 mV. A difference that scales with VDD gives a fixed offset that the
trim removes.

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
its NMOS was widened to 5.5 um (datasheet 3.3, characterisation 2.2).

2.5 A later PWM switch in the Rn arms
-------------------------------------

A switch added to the Rn arms alone has no partner in the Rp arms, and one
W 4/8 um gate moves the supply row to 0.14 to 0.23 degC/V. The PWM resistor
(one step) and its changeover switches are therefore part of the block now,
in place of the Rn arms' dummy switch, so that every path still crosses two
switches. The 7-bit PWM generator that drives pwm is not built
(``unbuilt:pwm:generator_7_bit``), so the benches hold pwm at 0 or at 1,
and the supply and power-down rows take the worse of the two.

2.6 trimmed_spread before the PWM trim
--------------------------------------

Half a step is about 2.8 degC at res_typ and 4.1 degC at the low sheet
pair, so the spread after the 5-bit trim alone exceeds the 2.5 degC stretch
row in most sample sets. The row is expected to miss until the PWM trim is
built, and its figure is printed.

The bench runs the row's 40 samples as signoff draws them, with local
mismatch at the typical corner. There the residual is that of the typical
code, 0.44 LSB, moved by each sample's mismatch, and the worst sample reads
2.09 degC on the schematic, so the row is met. On the extracted netlist the
worst sample reads 2.03 degC and the row is met too. On the R/C netlist the
extracted end term moves every balance by half a code, so the samples fall
elsewhere in the step, and the worst reads 2.61 degC with 2 of 40 outside
(datasheet 5.6, characterisation 6.6,
``unbuilt:bridge_rc:trimmed_spread``). The estimate above also drew the
sheet resistances from their process spread, which the row's samples do not
hold. The process-spread study draws them, and after the 5-bit trim 36 of
its 200 draws lie outside +-2.5 degC (characterisation 9.3). Half a step at
the low sheet pair, 4.1 degC, remains the bound until the PWM trim is
built.

3 Findings after the layout
===========================

3.1 Wire resistance
-------------------

The specification asks for the rows on Magic's R/C extraction. On that
netlist of the block ngspice first reached an operating point only by gmin
stepping, with a 1e15 Ohm shunt on every node, in 48 to 81 s each. The DC
decks now leave out the capacitors and start from a nodeset (finding 12
below), and the settling transient, which keeps every capacitor, took 7 to
8 minutes on one core at typical and fast_mos_low_res at abstol 1e-13. The
whole R/C sign-off ended with SIGNOFF PASS in 41 minutes on four cores, but
its rows alone took 54 minutes on two, so it does not fit the CI budget
(characterisation 6.4). The rows are signed off on the capacitance-only
netlist, and ``make rccheck`` runs every binding row at the typical corner
on the R/C netlist (characterisation 6.5). The R/C netlist draws 0.9 % less
current, because the rsil heads, contacts and straps add more than the end
term that ``postsim=1`` takes out of the card. The balancing codes on the
R/C netlist follow the sizing with the extracted end term within 0.03 of a
code at the three RES corners, and the capacitance-only netlist follows the
card's end term as closely (characterisation 7.4). The sheet pairs'
residuals, 0.467 and 0.479 LSB on an R/C netlist against the 0.5 LSB row,
leave little margin. Finding 2.3 predicted 0.488 and 0.495 LSB.

3.2 Wiring capacitance
----------------------

The extracted wiring adds 19.9 pF to the block. It raises eps by about a
fifth and the settling time by 16 to 17 % (datasheet 5.6, characterisation
6.6). The servo's reduced copy now carries the wiring capacitance of each
resistor group and named net, taken from the extracted netlist
(``vinebridge.bridge.wiring``, characterisation 7.2). With it the copy's
eps at the typical corner is 0.0231, against 0.0245 on the full extracted
netlist and 0.0205 without it (runs outside CI), and the servo's difference
from equation (3) at 47.5 degC grows from +0.0170 to +0.0190 of the 0.03
allowed.

3.3 Power-down leakage
----------------------

The extracted devices carry ``pre_layout=0``, with which the kit's HV cards
shorten the gate overlap. The power-down current falls from 2.27 to 0.76 nA
at fast_mos_low_res (characterisation 6.7), well inside the 10 nA stretch
row either way.

4 Third review: the R/C netlist
===============================

The third review of the plan (findings 12 to 26) covers the sign-off on
Magic's R/C netlist and the trim memory's read path. The three findings
below are those of the R/C netlist, listed with their coverage. Findings
13, 14 and 17 to 26 belong to the trim memory, which is not built yet, and
are listed in section 6.

===  ================================  ================================  ========================================
No.  Failing case                      Fix                               Covered by
===  ================================  ================================  ========================================
12   The current bench's deck took     DC decks read the netlist         ``tests/test_bridge_dc_netlist.py``,
     53 s on the R/C netlist against   without its capacitors and name   which runs one deck with and without the
     1.6 s on the capacitance-only     a nodeset of the 39 driven nets,  capacitors. The currents agree within
     one. The coupling capacitors,     written from the deck's own       1.2e-6 of their value and mu within
     which carry nothing in DC,        inputs, and every analysis of a   2.4e-8, and the agreement of 1e-9 asked
     multiply the factor time by 17,   deck starts from those inputs     for is a listed miss, since each run
     postsim=1 by about 20, and a      (characterisation 4.1 and 6.1).   stops within reltol 1e-6
     cold start needs gmin stepping.                                     (characterisation 6.2). The bench timing
                                                                         table of characterisation 6.3. The whole
                                                                         R/C sign-off, run three times outside
                                                                         CI, does not fit the CI budget (the rows
                                                                         took 54 minutes on two cores,
                                                                         characterisation 6.4), so CI signs off
                                                                         on the capacitance-only netlist and
                                                                         ``make rccheck`` holds every binding row
                                                                         at the typical corner on the R/C
                                                                         netlist. It did so in ``.ci/run`` on
                                                                         clean clones of commits 01e2aa5, a908cdd
                                                                         and 1c3fba8 (characterisation 6.5). The
                                                                         tool: row ``unbuilt:extraction:rc`` of
                                                                         ``signoff/pending`` keeps the measured
                                                                         causes and times.

15   Under a layout-only fault         Every net of a nodeset, the       The fault short_trim_tap_dnl of
     signoff keeps the schematic's     outputs of the block's 37 HV      ``signoff/bridge.toml``, the layout-only
     names only for nets labelled in   inverters and 2 NANDs, is         trim-tap short on the trim_dnl row,
     the top cell, and ngspice drops   labelled on Metal3 in the top     whose 40 samples must run with the
     a nodeset on a missing net with   cell, and a bench fails on        nodeset found. In ``.ci/run`` on a clean
     a warning, so each trim_dnl       ngspice's "Nodeset on             clone of commit 1c3fba8 every sample ran
     sample falls back to gmin         non-existent node" warning.       and failed the row, 1.0009 LSB at
     stepping or voids its run.                                          typical sample 31 and 40 of 40 outside
                                                                         (datasheet 5.11).
                                                                         ``tests/test_bridge_benches.py`` (a lost
                                                                         nodeset fails the run).

16   A search or scan that steps       Each search is one DC sweep of    ``tests/test_bridge_benches.py`` (the
     codes by alter and op restarts    the code source, decoded into     nodeset of each start, the Gray order of
     from the nodeset each time, and   the one-hot lines by behavioural  the levels). The gmin counts of the
     a nodeset written for one code    sources, and each scan one sweep  runs. In the first whole R/C run outside
     is wrong for the next.            of the level source, temperature  CI 45 of 245 DC decks fell back to gmin
                                       or supply. An analysis after the  stepping (characterisation 6.4). On the
                                       balance runs in a deck of its     capacitance-only netlist 8 of 245 did in
                                       own, whose nodeset is written     ``.ci/run`` of 01e2aa5 (characterisation
                                       for the balancing code, and the   6.6), and 5 and 7 of the 48 decks of
                                       trim bench moves its nodeset      ``make rccheck`` in ``.ci/run`` of
                                       with alterparam before each       01e2aa5 and a908cdd (characterisation
                                       reset.                            6.5).
===  ================================  ================================  ========================================

5 Review after the R/C landing
==============================

The review after the bridge landed on the R/C netlist found the six cases
below. Each is restated with its fix and the test or run that covers it. A
seventh case, the offset of the kit's mismatch library, came up in the
process-spread study. The cases and their coverage are listed below.

===  ================================  ======================================  ==========================================
No.  Failing case                      Fix                                     Covered by
===  ================================  ======================================  ==========================================
R1   The corners are closed at 3.3 V   The current and trim benches of         ``make crossings`` and
     and 37.5 degC only, while the     the block and the switch bench          ``data/crossings.csv``,
     specification's ranges allow 2.7  of the primitives run once              ``tests/test_crossings.py``, outside CI
     to 3.6 V and 27.5 to 47.5 degC.   outside CI at the crossings of          (characterisation 8.2). Trimmed at
                                       MOS corner, RES corner, supply          37.5 degC, where the sensor is trimmed,
                                       and temperature (datasheet 5.9,         the block holds trim_coverage at every
                                       characterisation 8).                    crossing, 0.391 to 0.467 LSB on the
                                                                               capacitance-only netlist and 0.477 to
                                                                               0.480 LSB on the R/C netlist, and
                                                                               supply_current at all eight crossings,
                                                                               worst 5.766 uA (5.627 uA on the R/C
                                                                               netlist). The switch pair holds its two
                                                                               rows, worst 2.265 kOhm and 27.3 pA. The
                                                                               trim bench balanced at 27.5 or 47.5 degC
                                                                               is no operating case of the sensor and
                                                                               is printed as information (datasheet
                                                                               5.9). The upper bracketing code with pwm
                                                                               at 1 reaches mu 1.014 (1.089 on the R/C
                                                                               netlist), which a sensor with the PWM
                                                                               trim never keeps. A greatest mu of 0.979
                                                                               at 27.5 degC at the lower code asks more
                                                                               of the modulator's input range than
                                                                               architecture section 4 expected, and
                                                                               stands on ``signoff/pending`` as
                                                                               ``unbuilt:readout:modulator_input_range``.

R2   The trimmed_spread row draws      200 draws of the global sheets          ``make spread`` and
     mismatch at the typical sheet     with the kit's statistical              ``data/process_spread.csv``,
     resistances only, and leaves out  library and the mismatch of one         ``tests/test_spread.py``, outside CI
     the kit's global spread.          sample each, trimmed at                 (1365 s on three cores for the 200 draws
                                       37.5 degC with the 5-bit string         and the typical corner, characterisation
                                       and with the 12-bit trim                9.1). After the 12-bit trim the study
                                       (datasheet 5.10,                        misses the letter's +0.2 degC (3 sigma)
                                       characterisation 9).                    by 0.007 degC against the typical
                                                                               extracted master line and by 0.10 degC
                                                                               against the sizing's, which stands on
                                                                               ``signoff/pending`` as
                                                                               ``unbuilt:spread:letter_accuracy``.

R3   The trim-tap short of the         Both entries use the layout-only        The faults short_trim_tap_lvs (lvs) and
     trim_dnl entry was a patch of     patch                                   short_trim_tap_dnl (spec:trim_dnl) of
     the generator, so the schematic   ``tests/faults/short_trim_tap.patch``,  ``signoff/bridge.toml``, both caught in
     carried it too and the entry did  and the generator patch is              ``.ci/run`` on a clean clone of commit
     not test the layout that the LVS  removed.                                1c3fba8 (datasheet 5.11).
     entry tests.

R4   Random layout faults (seed        The contact check counts the            The row column_contacts of
     20261221) on the block's GDS      cuts of every MOS contact               ``signoff/bridge.toml`` and of
     left two survivors, a Cont cut    column, tie strip and guard-ring        ``signoff/primitives.toml``, the faults
     deleted from the substrate ring   side against the generator's            missing_ring_contact (found 1,668,
     at (220.57, -34.38) um and one    description of it                       expected 1,669), missing_column_contact
     from an HV PMOS column of XIT17   (characterisation 5.5).                 (found 5, expected 6) and
     at (52.93, 3.91) um. The                                                  missing_switch_contact (found 15,
     random-fault run found drc, lvs                                           expected 16), and
     and the spec rows passing with                                            ``tests/test_contacts.py``. Both faults
     either, and a rerun of drc and                                            of the block were caught in ``.ci/run``
     lvs on each (characterisation                                             on a clean clone of commit 1c3fba8
     5.5) passed too.                                                          (datasheet 5.11). Before CI, ``signoff
                                                                               run signoff/bridge.toml --only
                                                                               spec,faults -j 2`` on a copy of the
                                                                               project passed column_contacts with 0
                                                                               cuts and caught both, and ``signoff run
                                                                               signoff/primitives.toml --only
                                                                               spec,faults -j 2`` passed all 8 items of
                                                                               spec and caught all five faults of that
                                                                               file (characterisation 5.5).

R5   ``signoff/pending`` did not name  One unbuilt row each for the            ``signoff/pending``, printed by every CI
     the parts of the design that are  trim memory's read path and             run, with the rows
     not built.                        program path, the 5-to-32               ``unbuilt:trim_memory:layout``,
                                       decoder, the 7-bit PWM                  ``unbuilt:trim_memory:program_path``,
                                       generator, the integrator and           ``unbuilt:decoder:trim_5_to_32``,
                                       the modulator.                          ``unbuilt:pwm:generator_7_bit``,
                                                                               ``unbuilt:trim_logic:cells``,
                                                                               ``unbuilt:readout:integrator`` and
                                                                               ``unbuilt:readout:modulator``. Section 6
                                                                               lists the findings that the trim memory
                                                                               and the trim logic must meet.

R6   check, servo and wiring imported  Headers, netlist paths and the          ``tests/test_imports.py``, which finds
     each other, and so did the        wiring key moved to                     the circles of the tree before this
     block's layout and schematic.     ``vinebridge.bridge.common``,           change and none after it.
                                       the arm measurement to
                                       ``vinebridge.bridge.arms``, the
                                       servo's fit beside its reduced
                                       copy, and the block's layout to
                                       ``vinebridge.bridge.layout.Block``.

R7   The kit's                         None in the project, as the             Characterisation 9.3.
     resistors_mod_mismatch.lib draws  kit's library is used as it is.
     each mismatch variable of a bar   The trim takes out a common
     as gauss(1, 1, 1), with a mean    scale of Rn, and the trim_dnl
     of one standard deviation, so     figure depends on the ratio of
     every bar of a sampled run reads  equal units, so neither row
     high (an rhigh bar of 1 by 20 um  moves. The balance of each
     by 0.95 %, an rsil bar by         sample, and so its
     0.016 %) and every sample         trimmed_spread figure, does.
     balances about 0.4 code lower
     than its sheets predict.
===  ================================  ======================================  ==========================================

6 Findings on the trim memory and the trim logic
================================================

Findings 13, 14 and 17 to 26 concern the read path of the trim memory, 27
to 29 its program path, and 30 to 34 the trim logic with its 5-to-32
decoder and 7-bit PWM generator (architecture sections 13 and 14). None of
these parts was built before the trim memory's schematic, which now covers
the read path's findings with its read rows (datasheet section 6). Each
finding is listed below with what covers it, or, marked *not built*, with
its row of ``signoff/pending``.

===  ================================  ================================  ========================================
No.  Failing case                      Fix                               Covered by
===  ================================  ================================  ========================================
13   A read with the plate at vss and  Superseded by the read polarity   The row oxide_voltage at 3.6 V and 27.5,
     X clamped by ISO from a gate at   of finding 14, in which the       37.5 and 47.5 degC from the operating
     VDD/2. An intact oxide leaks      plate voltage is what the oxide   point (worst 1.167 V, datasheet 6.6) and
     only 0.65 to 9.2 pA, so X creeps  sees. The oxide row is read from  the fault plate_on_vdd (2.35 V, caught),
     to 1.27 to 1.29 V at 3.6 V        the operating point with sense    on the schematic.
     (1.38 V with a minimum-length     and load high, never from the
     ISO), against the 1.2 V rating    peak of a transient.
     and the 1.32 V row.

14   About 94 % of breakdown spots     The read holds the plate at       The row read_threshold, both models
     join the plate to the p-type      VREAD and X low, so that the      printed (datasheet 6.6), on the
     body over the channel. With the   inverted channel joins any spot   schematic. read_pattern with channel
     plate at vss during the read the  to X, and senses X against a      spots is not run in CI
     channel is not inverted, so such  current sink to vss. Finding 19   (``trim_memory:spec:read_pattern*``).
     a cell reads as intact, and no    sets the threshold.
     bench with R_prog from plate to
     X shows it.

17   A W 1/L 2 um HV PMOS diode sits   The reference is sized from the   The row read_current at 3.3 and 3.6 V on
     at a Vsg of 0.73 V, not 1.3 V,    measured Vsg, I_ref drops to      the schematic: worst 1.688 uA with I_ref
     so a reference sized for 100 nA   20 nA (under 2 uA at the worst    21 nA at typical (datasheet 6.4, 6.6).
     gives 116 nA at typ, 174 nA at    corner), and the mirrors are
     ff, res bcs, 3.6 V, and 2.96 uA   drawn long.
     for 12 programmed cells against
     the 3 uA row.

18   read_pattern needs 280 read       All 28 patterns of a corner run   The memory's stage time: 492 s for
     transients and open_antifuse      in one transient, with bench      ``signoff run signoff/trim_memory.toml``
     repeats them. At 0.76 s a read    switches of at least 1e15 Ohm     on two cores without read_pattern, whose
     (100 ns step, 6.4 s at 5 ns) 560  off resistance. The first bench   one-transient bench stops or flips a
     reads take 3.5 minutes on         on the extracted netlist is       latch (characterisation 11.2,
     2 cores before any parasitics,    timed before the others, and the  ``trim_memory:spec:read_pattern*``).
     DRC, LVS or samples.              budget of architecture section
                                       12 is set from it.

19   The fix first proposed for        VREAD near 1.1 V from a diode     The row read_threshold, printed for both
     finding 14 took VREAD from a      stack (at most 1.25 V) and a      models, 26.6 to 54.3 MOhm over 40
     diode-connected HV NMOS at 30 nA  thin-oxide NMOS detector under    samples on the schematic (datasheet
     (0.49 to 0.58 V) and decided      an HV cascode, whose threshold    6.6). read_pattern with channel spots at
     with a 64-times-wider copy,       (0.3 to 0.45 V) lies well below   1 MOhm is not run in CI
     which trips at 0.34 to 0.42 V. A  the programmed level (0.81 to     (``trim_memory:spec:read_pattern*``).
     channel spot at 1 MOhm stops X    0.89 V) and above vss. Benches
     at 0.31 to 0.40 V with the plate  model every programmed cell as
     at 0.55 V, so the bit reads as    an overlap spot and as a channel
     intact at ss and tt.              spot.

20   At ss, res bcs, 3.6 V with every  VREAD is centred at 1.0 V, with   The rows oxide_voltage (worst 1.167 V)
     cell intact the stack gives       the stack's PMOS in its own       and oxide_voltage_samples (worst 1.043 V
     1.306 V at 37.5 degC and 1.326 V  n-well tied to its source. The    of 40) on the schematic, VREAD 1.006 V
     in one of 40 samples at           oxide row covers every cell       at typical; the fault plate_on_vdd
     27.5 degC, above 1.32 V, and      intact at 27.5, 37.5 and          (datasheet 6.6, 6.7).
     0.896 V at the low end. The       47.5 degC at every corner, and a
     oxide row as first written would  second row takes 40 samples at
     have read 1.306 V and passed.     27.5 degC.

21   read_pattern, open_antifuse and   Reads as short as the sequence    The memory's stage time, 492 s on two
     read_time take about 5 minutes    allows, read_time at a 50 ns      cores (characterisation 11);
     on 2 cores before samples, DRC,   maximum step, the threshold by    read_threshold is found by DC sweeps
     LVS, PEX or any extraction        bisection, and the first          (characterisation 11.3). The layout
     penalty, against about 8 minutes  extracted transient timed first.  waits (``unbuilt:trim_memory:layout``).
     left in the budget.               If it still does not fit, the
                                       R/C rule of architecture section
                                       7 applies.

22   A W 1/L 1 um DET trips at 0.08    The figures are restated. A       DET is W 0.5/L 25 um and trips at 0.255
     to 0.20 V while the plate's rise  longer DET (W/L about 1/50)       V at typical (datasheet 6.4); read_time
     kicks an intact cell's SN to      trips near the thin-oxide         worst 4.264 us at slow_mos_high_res, 2.7
     0.13 to 0.23 V, so intact         threshold, above the kick, and    V, on the schematic.
     outputs settle 2.0 us (ff, bcs,   read_time covers the slow, cold,
     3.6 V) to 6.7 us (ss, wcs,        2.7 V crossing.
     2.7 V, 27.5 degC) after sense.
     R_th is 32 to 80 MOhm.

23   With load falling 3 us after      load falls no earlier than 10 us  The pattern bench drops load exactly 10
     sense rises, an intact bit still  after sense rises, and the        us after sense rises; it is not run in
     kicked by the plate is latched    pattern bench drops it at         CI (``trim_memory:spec:read_pattern*``).
     as programmed at ss, wcs, 2.7 V.  exactly that time.

24   A fault that breaks LVS leaves    X[11:0] and the plate line are    Each cell's plate is found as the gate
     the schematic's names only on     labelled on metal in the top      net of the sg13_lv_nmos on x<i> and a
     nets labelled in the top cell,    cell. Each cell's plate voltage   missing node fails the bench
     and under plate_on_vdd the plate  is read at its own gate           (``tests/test_trim_memory_benches.py``);
     merges into vdd. A bench that     terminal, and a missing node      the layout's labels wait
     looks up a missing net crashes,   fails the bench with a message.   (``unbuilt:trim_memory:layout``).
     and a crash is no catch.

25   With sense low, DET's output      MU, an HV PMOS gated by sense,    MU holds the detector's output at vdd in
     floats at 1.23 V (ff, bcs,        holds the output at vdd in        standby; the row standby_current, worst
     3.6 V, 47.5 degC), and a static   standby.                          0.823 nA on the schematic (datasheet
     gate at the latch input would                                       6.6).
     draw far more than 10 nA.

26   With a 180 nA reference the read  The figures are restated, and     The row read_current, worst 1.688 uA on
     draws 1.55 uA at typ and 2.38 uA  the reference current is a trade  the schematic; the area row waits for
     at ff, bcs, 3.6 V, 47.5 degC,     of read current against area.     the layout
     against 1.2 and under 2 uA first  The 3 uA row still holds.         (``unbuilt:trim_memory:layout``).
     estimated, and the reference
     needs about 12 MOhm of rhigh,
     about 0.003 mm2.

27   With each plate returned to the   Each slice clamps its plate to    PZ clamps each plate in its own slice
     shared VREAD line when program    vss through PZ while read is low  (schematic, datasheet 6.1). *Not built*:
     fell, writing the walking zero    and its bit is not selected, and  program_disturb_transient and
     at 3.6 V, 27.5 degC put 1.96 to   PS joins it to VREAD only while   write_read_pattern
     2.04 V across the cell left at    read is high. read stays low      (``unbuilt:trim_memory:program_path``).
     vss for about 1 ns, and 2.32 V    after program until sense has
     for 40 to 100 ns with sense held  fallen. The write bench holds
     high. An operating-point row      every other thin oxide to 1.32 V
     sees neither.                     at every instant, through the
                                       mode changes.

28   With PD driven by a NAND of       PD is driven by a NAND3 of        PD's select is a NAND3 of program, d and
     program and d, program rising     program, d and the slice's own    the slice's own inverted read
     while sense is high on a bit      inverted read, so it turns on     (schematic). *Not built*:
     programmed to 1 kOhm pulled the   only after ISO has opened and PN  program_disturb_transient
     plate to vdd while ISO was still  and MR hold X and SN at vss.      (``unbuilt:trim_memory:program_path``).
     on. The DET gate reached 1.41 V
     for 0.5 ns of skew and 2.23 V
     for 4 ns (ff, 3.6 V).

29   With every PD driven by program   The fault takes every slice's d   *Not built*: the fault
     alone the unselected plates       as 1 inside its select logic, so  program_select_ignored, two entries
     settled at 1.8 to 2.5 V, below    every plate is driven, and a      (``unbuilt:trim_memory:program_path``).
     the bench model's V_bd of 3.0 V,  second entry fails
     so write_read_pattern read 0      spec:program_disturb. V_bd stays
     errors and the fault's only gate  at 3.0 V, and the pull-down is
     passed, while a real oxide would  not weakened to catch it.
     be overstressed for the whole
     pulse.

30   Six 128-period frames at each     All 128 codes run at logic level  The rows pwm_errors, cell_logic_errors
     corner and supply on the          on the block's gate netlist,      and window_errors, the decoder's
     transistor netlist, at 5 to 9 s   tied to the layout by LVS, to     decode_errors, and the measured times in
     a clock period on a 758-device    the schematic by netgen and to    the closing note. *Not built*
     stand-in, need 11,520 periods,    the transistors by the cells'     (``unbuilt:pwm:generator_7_bit``,
     16 to 29 core-hours against 10    own benches, and a 6-period       ``unbuilt:trim_logic:cells``,
     core-minutes.                     transistor window of the          ``unbuilt:decoder:trim_5_to_32``).
                                       extracted block runs at every
                                       corner. The decoder's codes are
                                       one DC sweep, and each transient
                                       is timed first.

31   At ff, 3.6 V and 32 kHz one       One clock buffer drives every     The row logic_current. *Not built*
     flip-flop's clock load drew       flip-flop on clk, bits 1 to 6     (``unbuilt:pwm:generator_7_bit``).
     6.5 nA with 5 ns edges and        ripple, and only the bit-0,
     21.4 nA with 20 ns edges, so      compare and frame flip-flops see
     eight flip-flops on clk came to   every edge. The window bench
     52 nA and more against 50 nA.     fixes clk's edges at 20 ns (10
     The stand-in drew about 70 nA,    to 90 %).
     and the figure moved about 8
     times with an edge rate the
     bench left free.

32   In bits 1 to 5 each of the codes  Every code runs at logic level,   The row pwm_errors and the fault
     0, 1, 63, 64, 126 and 127 is all  and the fault pwm_inputs_swapped  pwm_inputs_swapped. *Not built*
     zeros or all ones, so f[1]        (f[2] and f[3] exchanged) must    (``unbuilt:pwm:generator_7_bit``).
     swapped with f[5] passed all six  fail spec:pwm_errors.
     frames while wrong for 64 of
     128 codes, by up to 30 fine
     steps (about 1.3 degC at typ).

33   The trim target left out the      The master line and the target    The 12-bit figure of the process-spread
     clocked loop's gain. mu_DC + eps  come from the clocked response    study (datasheet 5.10, characterisation
     (1 - mu) moves mu by a further    of the typical extracted block    9). The study as run trims each draw's
     -0.0049 to +0.0049 about its      (the servo at 27.5, 37.5 and      DC mu to the sizing's line and to the
     37.5 degC value, about 0.17 degC  47.5 degC), and the study         typical extracted line, and misses the
     at the ends, and with the         converts each draw's DC mu to     letter's +0.2 degC by 0.007 degC against
     curvature one end reached 0.27    its clocked value. The expected   the latter. *Not built*: the clocked
     to 0.33 degC, not the 0.1 degC    error is restated as about        target
     first claimed.                    +-0.13 degC.                      (``unbuilt:spread:letter_accuracy``).

34   With clk and reset low a plain    The standby bench pulses reset,   The trim logic's row standby_current.
     operating point of the stand-in   releases it, holds clk low and    *Not built*
     drew 285 uA at ss, 3.6 V,         averages the current over 10 us   (``unbuilt:pwm:generator_7_bit``).
     because the solver put a latch    after checking that every
     at its metastable point, and      flip-flop's storage nodes sit
     68 pA at tt, so the figure        near a rail, and fails
     depended on the solver.           otherwise.
===  ================================  ================================  ========================================
