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

2 Switches and inverter
=======================

2.1 Construction
----------------

A transmission gate (``vinebridge.primitives.switches.TransmissionGate``)
is an sg13_hv_nmos and an sg13_hv_pmos with the same source and drain. The
NMOS row is placed at the bottom and the PMOS row above it in its own
NWell, and Metal1 columns join the source and drain contacts of both rows.
The gates run vertically. The NMOS gates are contacted below the NMOS row
and the PMOS gates above the PMOS row, because the Metal1 columns fill the
space between the rows. A switch with its series dummy is two gates in
series that share the middle column. Each cell carries a p+ tie strip
under the NMOS row (port ``vss``) and an n+ tie strip over the PMOS row
(port ``vdd``), so the bodies are tied inside the cell and the cell is
complete on its own. The HV inverter (``Inverter``) has one poly line
through both rows, contacted in the gap between them on the source side.

The cells below are signed off as primitives. Every gate length is 0.45 um.

.. list-table:: Switch and inverter cells
   :header-rows: 1

   * - Cell
     - Devices
     - NMOS W (um)
     - PMOS W (um)
     - Use in the block
   * - switch_pair
     - gate and series dummy, 4
     - 5.5
     - 10
     - Rp arms: S_L or S_H with S_dummy
   * - switch_gate
     - one gate, 2
     - 5.5
     - 10
     - trim taps, S_bypass, S_lsb
   * - hv_inverter
     - 2
     - 1
     - 2
     - complements of dac, trim, pwm and enable

The ports are listed below. The gate ports of the dummy are named
``enable`` because the dummy is also the power-down switch.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - switch_pair
     - a, b, on, on_b, enable, enable_b, vdd, vss
   * - switch_gate
     - a, b, on, on_b, vdd, vss
   * - hv_inverter
     - in, out, vdd, vss

2.2 Size
--------

The supply row of the block sets the size (architecture section 5). Each
gate must stay at or below 1.2 kOhm at ss, 2.7 V, 47.5 degC with its
source and drain at half the supply. A gate of W 5/10 um measured
1.214 kOhm there, because the PMOS has only about 0.18 V of overdrive and
the NMOS carries about 80 % of the conductance. The NMOS was therefore
widened to 5.5 um, which gives 1.133 kOhm. The leakage row bounds the
width from above, and it is dominated by the PMOS drain junction, which
the wider NMOS does not change.

2.3 Results
-----------

The ``switch`` bench (``benches/switch.sp``) holds the switch pair with
both gates on at half the supply, with 10 mV across it, and reads its
resistance (``switch.on_kohm``). A second pair with both gates off has the
full supply across it in each direction, and the larger current into the
grounded end is ``switch.off_pa``. The current into that end includes the
junction leakage of its diffusion to the body and the well, which is what
a bridge node sees. The bench also prints one gate alone at half the supply
at the corner's temperature (``gate_kohm``) and at 47.5 degC
(``gate_kohm_hot``), for information. The figures below come from
``signoff run signoff/primitives.toml`` on commit afb6e8b, on the netlist
extracted with capacitance. The RES corner does not affect the switches,
so the corners with equal MOS process read the same.

.. list-table:: Switch figures at 37.5 degC, extracted netlist
   :header-rows: 1

   * - MOS corner
     - VDD (V)
     - on_kohm
     - off_pa
     - gate_kohm
     - gate_kohm_hot (47.5 degC)
   * - tt
     - 2.7
     - 1.720
     - 0.94
     - 0.860
     - 0.883
   * - tt
     - 3.6
     - 0.932
     - 2.45
     - 0.466
     - 0.482
   * - ss
     - 2.7
     - 2.212
     - 0.20
     - 1.106
     - 1.133
   * - ss
     - 3.6
     - 1.078
     - 0.26
     - 0.539
     - 0.557
   * - ff
     - 2.7
     - 1.381
     - 6.53
     - 0.691
     - 0.711
   * - ff
     - 3.6
     - 0.811
     - 20.58
     - 0.406
     - 0.419

Both rows of the specification are met at every corner, as the next table
shows.

.. list-table:: Specification rows of the switch pair
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - switch_on_resistance (switch.on_kohm)
     - 4 kOhm
     - 2.212 kOhm
     - slow_mos_high_res, 2.7 V
   * - switch_leakage (switch.off_pa)
     - 100 pA
     - 20.6 pA
     - fast_mos_low_res, 3.6 V

The gate alone at ss, 2.7 V, 47.5 degC reads 1.133 kOhm against the
1.2 kOhm of the supply budget. The schematic, which gives the devices no
drain and source areas, reads the same on-resistance but 57.6 pA of
leakage at ff, 3.6 V, because the model then assumes larger junctions.

The gate resistance was compared at one point with a hand calculation
(``tests/test_switch_hand.py``). A DC sweep of each device alone at ss,
37.5 degC, with its source at 1.35 V, its body on its own rail and 10 mV
across it, gives the threshold by linear extrapolation at the peak of the
transconductance and the gain factor beta = gm / Vds. The square law
R = 1 / (beta (VGS - Vth)) then gives each device, and the gate is the two
in parallel.

.. list-table:: Hand check of one gate at ss, 2.7 V, 37.5 degC
   :header-rows: 1

   * - Device
     - Vth (V)
     - beta (mA/V2)
     - R (Ohm)
   * - sg13_hv_nmos 5.5/0.45
     - 0.978
     - 2.019
     - 1332
   * - sg13_hv_pmos 10/0.45
     - 1.168
     - 0.815
     - 6722

The estimate is 1.112 kOhm and the simulated gate 1.106 kOhm, a ratio of
0.995. The test allows 10 %, which covers the mobility degradation above
the transconductance peak (up to 4.3 % at ff, 3.6 V) and fails on a factor
of two.

The ``inverter`` bench (``benches/inverter.sp``) sweeps the input of the
HV inverter and prints its output swing and trip point for information.
At the typical corner and 3.3 V the swing is the full supply and the trip
point is 1.49 V.

3 Guard rings
=============

3.1 Construction
----------------

A guard ring (``vinebridge.primitives.guard_ring.GuardRing``) is a closed
band of tie diffusion around an inside area of any size, with a row of
contacts along the middle of every side under a closed Metal1 ring that
carries the port label. A substrate ring is a p+ tie on the substrate,
tied to ``vss``. An n-well ring is an n+ tie on an annular NWell, which
overlaps the band by NW.e1 (0.62 um) on both sides and is tied to
``vdd``. It collects electrons in the substrate before they reach what it
surrounds. Both are thick-oxide ties, like the switches. A ring can hold
another primitive, centred inside with a clearance of 1.0 um (substrate)
or 1.5 um (n-well) from the band, and its own tie of the ring's net is
strapped to the ring on Metal1.

Signoff's LVS refuses a cell whose schematic holds no device, so each ring
is signed off around an HV inverter. The block uses the same generator
with its own inside.

.. list-table:: Guard ring cells
   :header-rows: 1

   * - Cell
     - Kind
     - Inside (um)
     - Band (um)
     - Net
   * - substrate_ring
     - p+ substrate
     - 6 x 10
     - 0.6
     - vss
   * - nwell_ring
     - n+ on NWell
     - 7 x 11
     - 0.6
     - vdd

3.2 Ring check
--------------

R/C extraction turns a ring into a tie on its net and nothing more, so a
ring that is missing, open or cut still extracts and simulates. The
project's ring check (``vinebridge.checks.guard_ring``) reads the GDS and a
description of the rings that each cell must have. The build writes the
description of each ring cell (``build/rings/CELL.toml``) from the
generator's parameters, apart from the drawing. A substrate ring conducts
where Activ lies in pSD and outside NWell, and an n-well ring where Activ
lies in NWell and outside pSD. GatPoly breaks both. A ring is closed when
one merged conductor polygon, with corner-only contact counted as open,
has a hole that holds the inside area. It must be no narrower than its
band anywhere and must reach a Metal1 shape labelled with its net through
a Cont cut. Each ring that fails any of these counts once in
``guard_ring.open_count``. A GDS, a description or a netlist that cannot
be read, a cell that is not a top cell of the given GDS, and a GDS that no
description names are errors, never a count.

The bench ``guard_ring`` runs the check on both ring cells with the
extracted netlist, whose ports must hold each ring's net, and the row
guard_ring holds the count to 0. The faults ``ring_missing`` (the ring
drawn as Metal1 only) and ``ring_open`` (a 1 um gap across one side) are
patches of the generator, and both fail the row in the same run.

The cases of the check are drawn from source in ``tests/cases/guard_ring``
and are listed below with the status that the check reports. All pass.

.. list-table:: Ring check cases
   :header-rows: 1

   * - Case
     - Status
   * - good substrate ring, good n-well ring, a side of two abutting boxes,
       a label on Metal1 drawing instead of pin
     - closed and tied
   * - no ring; an n-well ring described as a substrate ring
     - missing
   * - one side left out; a gap of one database unit; corner-only contact
     - not closed
   * - GatPoly across the band; NWell across a substrate ring; pSD across
       an n-well ring
     - cut by that layer
   * - band 0.001 um under its width, and a GatPoly notch
     - narrower than the width (exactly the width passes)
   * - label away from the ring, wrong label, no Cont
     - not tied
   * - two rings, one open, in both description orders and both file orders
     - count 1
   * - missing, garbled or truncated GDS, two top cells, unknown cell,
       undescribed GDS, bad or incomplete description, netlist without the
       cell or the net
     - error, no count

The check has known limits, none of which the primitives meet. A ring
inside another ring of the same kind can be satisfied by the outer one.
A ring that is missing in a cell holding other ties of its kind reads "not
closed", and it still counts. The tie is found through one labelled Metal1
shape and one cut, and a label on Metal2 is not followed. The n-well ring
is not required to lie outside nSD or inside ThickGateOx.
