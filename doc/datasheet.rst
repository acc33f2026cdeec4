=====================================
vinebridge front end: datasheet
=====================================

1 Unit-resistor arrays
======================

1.1 Construction
----------------

A resistor array (``vinebridge.primitives.ResistorArray``) is one row of
straight unit bars of equal width and length in rsil, rppd or rhigh. The
groups are interdigitated by a pattern string (``AB``, ``ABBA``, ``AAAB``
and so on) that is repeated along the row until every unit is placed. Each
group's units are joined in series, alternately at the top and the bottom
of the row, by Metal2 straps on one track per group. Every junction is a
strap and can be tapped. One dummy bar or more closes each end of the row,
with both heads tied to the port ``dum`` on its own Metal2 track.

The heads carry square contacts in one row across the bar (no bar contacts,
as Magic's 'bar 0'). An array is a single row, so a longer arm is placed as
several arrays side by side or stacked, each with its own end dummies.

The layout is written as Magic Tcl and Magic writes the GDS. A KLayout step
(``vinebridge.gdsfix``) then adds EXTBlock (111/0) around every rppd and
rhigh resistor and nSD (7/0) equal to pSD over rhigh, because Magic leaves
both out on this kit. The xschem symbol and schematic are written from the
same parameters, and xschem writes the SPICE netlist for LVS.

The geometry follows the rules of the "SG13G2 Layout Rules" listed below.

.. list-table:: Geometry of one bar
   :header-rows: 1

   * - Item
     - rsil
     - rppd, rhigh
     - Rule
   * - minimum width
     - 0.50 um
     - 0.50 um
     - Rsil.a, Rppd.a, Rhi.a
   * - bar gap
     - 0.18 um
     - 0.40 um
     - Gat.b; SalBlock side growth 0.20 um plus Sal.d
   * - contact to body
     - 0.12 um
     - 0.20 um
     - Rsil.b; Rppd.c, Rhi.d
   * - head beyond body
     - 0.35 um
     - 0.43 um
     - contact plus Cnt.a and Cnt.d
   * - EXTBlock enclosure
     - written by Magic
     - 0.18 um, added in KLayout
     - Rsil.e, Rppd.d, Rhi.e

1.2 Cells
---------

Three array cells are signed off as primitives. Their units are those of
the bridge sizing (``doc/resistor_study.rst``, section 3): the 2 kOhm rsil
unit of the Rp arms (Rp is 295 units and RD 118 units), the same 2 kOhm in
rppd for the rival pair, and the 22.3 kOhm rhigh trim step, drawn as the
two 31-unit trim strings of the Rn arms with 32 taps each. Every array cell
is listed in the table below.

.. list-table:: Array cells
   :header-rows: 1

   * - Cell
     - Model
     - w (um)
     - l (um)
     - Groups
     - Pattern
     - Area (um2)
   * - rsil_array
     - rsil
     - 0.5
     - 142.5
     - 2 x 8
     - AB
     - 1815.8
   * - rppd_array
     - rppd
     - 1.0
     - 7.5
     - 2 x 8
     - AB
     - 286.27
   * - rhigh_array
     - rhigh
     - 1.0
     - 15.335
     - 2 x 31
     - AB
     - 1719.9

1.3 Results
-----------

The ``arrays`` bench (``benches/arrays.sp``) drives each group of the
extracted netlist end to end with 0.1 V and leaves the taps open. Its post
step (``vinebridge.benches.arrays``) compares each group with its number of
units times the model-card value of one bar (sheet resistance, width
offsets, end term and temperature coefficients read from resistors_mod.lib
and cornerRES.lib) and the groups of one cell with each other. The figures
below come from ``signoff run signoff/primitives.toml`` on commit
cca5e15, which passed drc, lvs, pex and rebuilt for all three cells.

.. list-table:: Group resistance at 37.5 degC, extracted netlist (Ohm)
   :header-rows: 1

   * - RES corner
     - rsil_array (8 units)
     - rppd_array (8 units)
     - rhigh_array (31 units)
   * - res_typ
     - 15994.9
     - 15997.6
     - 690776
   * - res_wcs
     - 18213.3
     - 17542
     - 862260
   * - res_bcs
     - 13776.4
     - 14453.3
     - 519292

Groups A and B read the same value in every cell. The rows of the
specification are met at all five corners, as the next table shows.

.. list-table:: Specification rows of the arrays
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - array_value (arrays.value_error_pct)
     - 1.0 %
     - 0.00028 %
     - slow_mos_high_res
   * - array_matching (arrays.group_mismatch_pct)
     - 0.2 %
     - 0 %
     - every corner
   * - head_contacts (contacts.missing_count)
     - 0 cuts
     - 0 cuts
     - every corner

The value error is the print resolution of ngspice, because the extracted
bars have exactly the drawn width and length. The model-card computation was
compared with ngspice runs of single bars of each model at several
temperatures and corners (``tests/test_models.py``), with agreement better
than 0.0001 %.

1.4 Head contacts
-----------------

A head that loses one of several contacts still conducts, so neither DRC,
LVS nor the arrays bench can see it. The project's own check
(``vinebridge.checks.contacts``) reads the GDS, finds every resistor head
(GatPoly beyond a PolyRes body) and counts its Cont cuts against the cuts
that fit across it, floor((w - 2 Cnt.d - Cnt.a) / (Cnt.a + Cnt.b)) + 1.
That is one cut for a 0.5 um head and three for a 1 um head. It also reads
the extracted netlist and requires two heads for every resistor, so that no
bar escapes the count. The bench ``contacts`` prints the total of missing
cuts, and the row head_contacts of ``signoff/primitives.toml`` holds it
to 0. The fault ``missing_head_contact`` deletes one cut from a rhigh head
of the built GDS and is caught by that row.

1.5 Extraction with wire resistance
-----------------------------------

The arrays are signed off with capacitance-only extraction (``c``), which
keeps the model card's end term in each bar. With ``rc`` Magic sets
``postsim=1``, which takes rqrc / w (4.5 Ohm um / w) out of the card's end
term, and adds its own resistance of the contact, the via and the strap.
An rsil head then gains 15.1 Ohm, and an rppd or rhigh head about 10 Ohm
(``doc/resistor_study.rst``, section 2.3). The run
``signoff run signoff/primitives.toml -D parasitics=rc --only pex,spec`` on
commit cca5e15 gave the following figures.

.. list-table:: Information run with rc extraction
   :header-rows: 1

   * - Figure
     - Worst
     - Corner
   * - arrays.value_error_pct
     - 1.78 % (rsil_array)
     - fast_mos_low_res
   * - arrays.group_mismatch_pct
     - 0.027 %
     - fast_mos_low_res

The group mismatch of 0.027 % is the real difference of the strap lengths
of groups A and B. The value error would exceed the 1.0 % limit of a row
that compares with the card, and it comes from the end term alone: the
rhigh trim strings, whose heads are a smaller part of each unit, read
0.12 % high. The bridge sizing uses the extracted end term
(``doc/resistor_study.rst``, section 2.3), and the block's configuration
will extract with ``rc``.
