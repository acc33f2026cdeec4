=============
Design review
=============

1 Findings on the plan
======================

The plan of the bridge was reviewed before design work started. The
findings below are restated in the project's terms, each with the case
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
       (about 0.01 degC/V). The primitive's row holds a switch with its
       dummy to 4 kOhm. A missing dummy still shifts the balance by about
       0.1 degC/V, so the no_dummy_switch fault stays visible.
     - *Not built*: switch_on_resistance of the primitives at 2.7 V and
       3.6 V (``primitives:spec:switch_on_resistance``), supply_sensitivity
       at all five corners (``unbuilt:bridge_spec:supply_sensitivity``) and
       the run at ss, 2.7 V, 47.5 degC (``unbuilt:run:crossing_ss_2v7_47c5``).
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
     - *Not built*: the equation (3) check at 27.5, 37.5 and 47.5 degC
       (``unbuilt:check:equation3``) with the swapped_k and inverted_dac
       patches (``unbuilt:fault:swapped_k``, ``unbuilt:fault:inverted_dac``).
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
     - *Not built*: the run time of the equation (3) check in CI
       (``unbuilt:check:equation3``) and the recorded full-netlist run.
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
     - *Not built*: supply_sensitivity_fixed_vcm
       (``unbuilt:bridge_spec:supply_sensitivity_fixed_vcm``). The rhigh
       array cell of the primitives is already 1 um wide.
   * - 5
     - With 651 kOhm fixed and a 7 kOhm step the RES corners need codes
       3.2, 12.5 and 28.0 (wcs, typ, bcs), not 3, 15.5 and 28. A sizing
       held to a typical code of 15.5 would move the fixed Rn to about
       630 kOhm and saturate the string at both res bcs corners. The slope
       is -0.0346 /K, so one step is 1.78 degC.
     - serious
     - The sizing is computed in code from the resistor study. Its tests
       hold at least 2.5 codes of margin at both ends at every RES corner.
     - *Not built*: the sizing tests (``unbuilt:study:resistor_study``),
       trim_coverage at all five corners
       (``unbuilt:bridge_spec:trim_coverage``) and the short_rn_arm fault
       (``unbuilt:fault:short_rn_arm``).
