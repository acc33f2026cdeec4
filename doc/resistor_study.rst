=====================================
vinebridge front end: resistor study
=====================================

The bridge pairs a resistor of positive temperature coefficient with one of
negative coefficient, as in "A 6.6-uW Wheatstone-Bridge Temperature Sensor
for Biomedical Applications", section II-A. This section characterises the
kit's rsil, rppd and rhigh models over temperature, chooses the pair, and
gives the arm sizing that follows from it. The figures come from two runs,
each committed with its output:

* ``make study`` writes ``data/resistor_study.csv``. It runs
  ``benches/study/resistor_study.sp`` once per RES corner (one ngspice
  thread, one run folder each) and simulates the primitive arrays as
  extracted by ``signoff extract`` with ``parasitics=rc``. A test remakes
  the file and compares it byte for byte.
* ``make sizing`` prints the sizing table of ``vinebridge.bridge.sizing``
  from that file.

1 Method
========

Each model is drawn as two straight bars of one width and two lengths
(rsil 0.5 um wide, 20 and 140 um long; rppd and rhigh 1 um wide, 5 and
50 um long), with 0.1 V across each bar and its body on ground. The
difference of the two bars gives the body resistance per um of length, and
the rest is the two heads. Both are fitted with a quadratic in T - 27 degC
over 17.5 to 57.5 degC in 5 degC steps, at res_typ, res_bcs and res_wcs. The
sheet resistance is the body per um times the card's effective width
(w + 0.02 um for rsil, w + 0.012 um for rppd, w - 0.08 um for rhigh).

For each pair the ratio of the long bars is fitted with a line over the
sensor range, 27.5 to 47.5 degC. The slope is given in percent of the
ratio at 37.5 degC per kelvin, and the nonlinearity is the worst deviation
from that line divided by the slope, in degC. Since mu is linear in the
ratio (equation (3)), this is also the nonlinearity of mu.

2 Results
=========

2.1 Models
----------

The fitted values below are those of ``data/resistor_study.csv``. Every
quadratic fit leaves a residual under 0.001 ppm, because the card is itself
quadratic.

.. list-table:: Fitted models at 27 degC
   :header-rows: 1

   * - Model
     - Sheet, typ (bcs / wcs), Ohm/sq
     - TC1, ppm/K
     - TC2, ppm/K2
     - End per head, Ohm (width)
   * - rsil
     - 7.000 (6.020 / 7.980)
     - +3100
     - +0.30
     - 9.00 (0.5 um)
   * - rppd
     - 260.0 (234.0 / 286.0)
     - +170
     - +0.40
     - 35.0 (1 um)
   * - rhigh
     - 1360 (1020 / 1700)
     - -2300
     - +2.1
     - 80.0 (1 um)

The fitted sheet resistances equal the values of cornerRES.lib, and TC1
and TC2 equal those of resistors_mod.lib (+3100, +170 and -2300 ppm/K). The
tests hold the fit to the card within 0.5 % for the sheet and 1 % for TC1
(``tests/test_study.py``).

2.2 Pairs
---------

The table below gives the two candidate pairs at res_typ. The slopes and
nonlinearities are the same at res_bcs and res_wcs to the third digit.

.. list-table:: Resistor pairs over 27.5 to 47.5 degC
   :header-rows: 1

   * - Pair
     - Ratio slope
     - Nonlinearity
     - Area for 600 kOhm
     - Capacitance for 600 kOhm
   * - rsil / rhigh
     - +0.532 %/K
     - 0.098 degC
     - 44,600 um of 0.5 um bar, about 30,000 um2
     - about 4.2 pF
   * - rppd / rhigh
     - +0.248 %/K
     - 0.080 degC
     - 2,340 um of 1 um bar, about 3,300 um2
     - about 0.33 pF

The areas count bodies only, at the bar pitch of the arrays (0.68 um for
rsil, 1.4 um for rppd). The capacitance uses the card's 90 aF/um2 and
25 aF/um of edge.

The pair rsil and rhigh is chosen. It gives 2.1 times the sensitivity of
rppd and rhigh for the same bridge current, and the letter's design uses
the same silicided and unsilicided poly pair. Its nonlinearity of 0.098 degC
is well inside the 0.25 degC row. Its costs are area, since the Rp and RD
arms need about 0.080 mm2 of rsil bodies against the 0.1 mm2 stretch row,
and the arm capacitance of about 4 pF, which sets the settling time. The
rppd pair would save area, but at half the signal the readout's noise and
offset would count twice as much.

2.3 End term
------------

The card's end term of a head is rzspec / w. Magic's rc extraction sets
postsim = 1, which takes only rqrc / w = 4.5 Ohm um / w out of the card's
end term, and adds its own contact, Via1 and strap resistance. The study
reads the extracted end as the group resistance of each primitive array at
37.5 degC, less its units' body from the fit, per head.

.. list-table:: End resistance per head at 37.5 degC
   :header-rows: 1

   * - Model (unit)
     - Card
     - Extracted
     - Difference
   * - rsil (w 0.5, l 142.5 um)
     - 9.29 Ohm
     - 24.41 Ohm
     - +15.1 Ohm
   * - rppd (w 1, l 7.5 um)
     - 34.65 Ohm
     - 44.81 Ohm
     - +10.2 Ohm
   * - rhigh (w 1, l 15.335 um)
     - 78.09 Ohm
     - 88.35 Ohm
     - +10.3 Ohm

The difference is the same at the three RES corners within 0.001 Ohm. An
rsil head of one polycontact gains most, because Magic gives 15 Ohm for the
contact and 9 Ohm for the via, where the card holds 9 Ohm for the whole
head.

The sizing uses the extracted end term. The block is judged on the
rc-extracted netlist, so the trim_coverage row at the sheet pairs sees
exactly the arms that the sizing computes, and the extracted head holds the
via and strap that every drawn unit has and that the card, a bar on its
own, leaves out. The 295 units of an Rp arm then carry 14.4 kOhm of
heads, against 5.5 kOhm with the card's term, which is 1.5 % of the arm. The same arms evaluated with
the card's end term need lower codes, as the next table shows
(``make sizing``).

.. list-table:: Balancing code with either end term
   :header-rows: 1

   * - Sheet pair (rsil / rhigh)
     - Extracted (sizing)
     - Card
     - Shift
   * - res_wcs
     - 8.98
     - 8.60
     - -0.38
   * - res_typ
     - 12.03
     - 11.55
     - -0.48
   * - res_bcs
     - 17.08
     - 16.46
     - -0.63
   * - 6.02 / 1700
     - 1.50
     - 1.11
     - -0.39
   * - 7.98 / 1020
     - 29.50
     - 28.89
     - -0.61

Either way the string keeps at least 1.1 codes at both ends.

3 Sizing
========

``vinebridge.bridge.sizing`` turns the study's fits into the arms. Rp is a
whole number of 2 kOhm rsil units nearest 600 kOhm at 37.5 degC and
res_typ, in groups of five, so that RD takes exactly Rp / 2.5. The Rn arm
is a fixed part of 8 equal segments, the 31-unit trim string and one more
unit as the PWM resistor, all rhigh bars 1 um wide. The segment and unit
lengths are solved together so that the balancing code is 1.5 at the pair
that needs the least Rn (rsil 6.02, rhigh 1700 Ohm/sq) and 29.5 at the pair
that needs the most (rsil 7.98, rhigh 1020 Ohm/sq). Each segment is three
bars, the whole number nearest its size in trim steps.

.. list-table:: Arm sizing at 37.5 degC, res_typ
   :header-rows: 1

   * - Part
     - Drawn
     - Value
   * - Rp
     - 295 rsil units, w 0.5 um, l 142.5 um
     - 598.73 kOhm
   * - RD
     - 118 rsil units
     - 239.49 kOhm (k = 2.5)
   * - Rn at balance
     -
     - 762.02 kOhm (Rp / Rn = 0.7857)
   * - fixed Rn
     - 8 segments of 3 rhigh bars, w 1 um, l 14.135 um
     - 493.73 kOhm
   * - trim step and PWM resistor
     - 1 rhigh bar, w 1 um, l 15.335 um
     - 22.304 kOhm (2.93 % of Rn)

The balancing code, its margins and the residual at the nearest code are
given below for the nine pairs of independent sheet values. The residual is
taken over the step of the two codes that bracket mu = 0.5. The last column
gives mu at those two codes at 27.5 and 47.5 degC, which must stay inside
0 to 1 because the PWM trim alternates between them.

.. list-table:: Trim string over the sheet pairs, 37.5 degC
   :header-rows: 1

   * - rsil / rhigh (Ohm/sq)
     - Code
     - Margin low / high
     - Residual (LSB)
     - mu at 27.5 / 47.5 degC, lower and upper code
   * - 7.00 / 1360
     - 12.03
     - 12.03 / 18.97
     - 0.030
     - 0.780 / 0.199, 0.929 / 0.364
   * - 7.00 / 1020
     - 23.29
     - 23.29 / 7.71
     - 0.297
     - 0.751 / 0.167, 0.864 / 0.293
   * - 7.00 / 1700
     - 5.24
     - 5.24 / 25.76
     - 0.249
     - 0.738 / 0.153, 0.925 / 0.360
   * - 6.02 / 1360
     - 7.36
     - 7.36 / 23.64
     - 0.369
     - 0.719 / 0.133, 0.895 / 0.328
   * - 6.02 / 1020
     - 17.08
     - 17.08 / 13.92
     - 0.087
     - 0.773 / 0.192, 0.903 / 0.337
   * - 6.02 / 1700
     - 1.50
     - 1.50 / 29.50
     - 0.488
     - 0.671 / 0.079, 0.892 / 0.324
   * - 7.98 / 1360
     - 16.70
     - 16.70 / 14.30
     - 0.297
     - 0.689 / 0.098, 0.825 / 0.249
   * - 7.98 / 1020
     - 29.50
     - 29.50 / 1.50
     - 0.495
     - 0.734 / 0.147, 0.835 / 0.260
   * - 7.98 / 1700
     - 8.98
     - 8.98 / 22.02
     - 0.017
     - 0.615 / 0.015, 0.788 / 0.207

The tightest point of the DAC's range is the lower code at rsil 7.98, rhigh
1700 Ohm/sq, which reaches mu = 0.015 at 47.5 degC. The balance there sits
at 8.98, so the PWM trim holds code 8 for about 2 % of each frame.

The remaining figures of the sizing are listed below.

.. list-table:: Further figures of the sizing
   :header-rows: 1

   * - Quantity
     - Value
   * - dmu/dT at res_typ
     - -0.0290 /K
   * - span of mu, 27.5 to 47.5 degC
     - 0.580
   * - nonlinearity of mu
     - 0.098 degC
   * - bridge current at balance, average / L level, res_wcs
     - 3.79 / 4.27 uA
   * - the same at res_typ
     - 4.31 / 4.85 uA
   * - the same at res_bcs
     - 4.99 / 5.62 uA
   * - series switch resistance common to every path
     - +0.0011 code per kOhm
   * - short_rn_arm (two segments missing from one arm) at rsil 7.98, rhigh 1020
     - code 32.42, 1.42 codes past the string

The currents are at 3.3 V, both branches, with the Rp arm at level H for
three quarters of the period (mu = 0.5). With two segments missing from one
arm the loop balances on the mean conductance of the two Rn arms, so the
code moves by about one segment in steps (2.9 codes) and runs past the
string at the high pair, which the trim_coverage row will see.

4 Checks of the sizing
======================

The sizing is held to the plan by ``tests/test_sizing.py``: k = 2.5,
codes within half a code of 9, 12 and 17 at the RES corners, at least one
code of margin at both ends over the nine pairs, mu inside 0 to 1 at both
bracketing codes over the range, short_rn_arm at least half a code past the
string, dmu/dT within 0.001 /K of -0.029 and an average current of at most
5.3 uA at res_bcs.

Two figures are compared with a second route. The bridge of lumped kit
resistors, drawn as the sizing gives it and simulated in ngspice with both
DAC levels and outp and outn held at half the supply, gives mu at the two
bracketing codes within 0.001 of the sizing's value with the card's end
term, at res_typ and at rsil 6.02, rhigh 1700 Ohm/sq
(``tests/test_sizing_sim.py``). The average current at res_typ is compared
with the hand value 2 x 3.3 V x (0.75 / 1604 kOhm + 0.25 / 1364 kOhm) =
4.30 uA, and dmu/dT with -(2k + 2) (Rp / Rn) times the study's ratio slope.

Not covered here: the switches. Their on-resistance is common to every path
and moves the codes by about 0.001 per kOhm, so the sizing leaves them out
and the block benches will hold them.
