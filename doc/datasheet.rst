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
   * - hv_nand2
     - 4
     - 1
     - 1
     - enable gating of the PWM changeover

The NAND has its series NMOS and parallel PMOS in the same two rows. Its
output joins the NMOS drain to the middle PMOS column on Metal2, so that
the gate contacts sit in the row gap with no Metal1 beside them. The ports
are listed below. The gate ports of the dummy are named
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
   * - hv_nand2
     - a, b, out, vdd, vss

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
HV inverter and prints its output swing and trip point, and the output
swing of the NAND, for information. No row reads it, so ``signoff run``
leaves it out, and it is run by ``signoff sim signoff/primitives.toml
inverter``. At the typical corner and 3.3 V both
swings are the full supply and the inverter's trip point is 1.49 V.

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

4 Bridge block
==============

4.1 Circuit
-----------

The block ``wheatstone_bridge`` is written as a circuit of the primitives
by ``vinebridge.bridge.schematic`` from the sizing, and xschem draws and
netlists it. The bridge is cross-connected. Branch 1 runs from vdd through
Rp arm 1 to outp and through Rn arm 1 to vss, and branch 2 from vdd through
Rn arm 2 to outn and through Rp arm 2 to vss. Every switch sits at the
bridge node end of its arm, near half the supply, and every path through
an arm crosses exactly two switches, as the table shows.

.. list-table:: Arm paths
   :header-rows: 1

   * - Arm
     - Path from the far rail to the bridge node
   * - Rp, level L
     - Rp, S_L, S_D
   * - Rp, level H
     - Rp, RD, S_H, S_D
   * - Rn, code c, pwm 0
     - fixed segments, string to tap c, S_tap(c), S_bypass
   * - Rn, code c, pwm 1
     - fixed segments, string to tap c, S_tap(c), R_lsb, S_lsb

The resistors are three arrays of the unit-resistor primitive. Their
units come from the sizing (``make sizing``, section 5 of
``doc/resistor_study.rst``).

.. list-table:: Arrays of the block
   :header-rows: 1

   * - Array
     - Model and unit
     - Groups
   * - bridge_rsil
     - rsil, w 0.5 um, l 142.5 um
     - Rp1 and Rp2, 295 units each; RD1 and RD2, 118 units each (k = 2.5)
   * - bridge_rn_fixed
     - rhigh, w 1 um, l 14.135 um
     - fixed Rn1 and Rn2, 8 segments of 3 bars each
   * - bridge_rhigh
     - rhigh, w 1 um, l 15.335 um
     - trim strings T1 and T2, 31 units each with a tap at every
       junction; R_lsb1 and R_lsb2, one unit each

Every switch is a ``switch_gate`` of the same size. HV inverters make the
complements of dac, enable, pwm and the 32 trim lines. Two HV NANDs gate
S_bypass (enable and not pwm) and S_lsb (enable and pwm), so that a low
enable opens both changeover switches of each Rn arm and the dummy switch
of each Rp arm, and the bridge then draws only leakage. The ports follow
architecture section 6.

.. list-table:: Ports of wheatstone_bridge
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - battery rail and ground
   * - outp, outn
     - analog
     - bridge nodes, held by the readout at VDD/2
   * - dac
     - input
     - 1 puts RD in both Rp arms (level H)
   * - trim0 to trim31
     - input
     - one-hot tap select of both strings (trim[31:0])
   * - pwm
     - input
     - 1 puts R_lsb in both Rn arms
   * - enable
     - input
     - 0 opens the dummy and changeover switches

4.2 Benches
-----------

Every DC row has a bench command (``python3 -m vinebridge.bridge.benches
BENCH``) that writes its decks around the block's netlist, runs ngspice on
one thread in its own folder and prints its figures. outp and outn are
held by ideal sources at half the supply (or at 1.65 V for the fixed
common mode). One level source sets dac and pwm through behavioural
sources at the supply, and the trim code is the voltage of one source that
32 behavioural sources decode into the one-hot lines, so that nested DC
sweeps step the DAC level together with the trim code, the supply or the
temperature. The levels run L and H with pwm at 0, then H and L with pwm
at 1, so that each step of a sweep changes one input. mu is read from the
settled error currents at both levels,
mu = (Ierr,H + Ierr,L) / (Ierr,L - Ierr,H), and the balancing code is the
code whose mu is nearest 0.5. The search sweeps three codes either side of
the code that the sizing predicts and sweeps every code when that window
holds no balance. The sweeps at the balancing code run in a second deck.

Each DC deck reads a copy of the netlist without its capacitors, which
carry nothing in DC. Every analysis of a deck starts from one set of
control inputs, and the deck's nodeset gives the outputs of the block's
37 HV inverters and 2 NANDs at those inputs, found from the circuit's own
gates. The trim bench, which resets the deck for each sheet pair, moves
the nodeset with alterparam before each reset. A run fails when ngspice
reports a nodeset on a missing net, and when it reaches an operating point
only by its transient op, which is no DC solution. Section 5.5 gives the
reasons and the cost on the R/C netlist.

.. list-table:: Bench methods
   :header-rows: 1

   * - Bench
     - Figure
     - Method
   * - current
     - bridge_ua
     - supply current at the balancing code, 3/4 at level H and 1/4 at
       level L (a period at balance); the L level is printed beside it
   * - linearity
     - error_degc
     - mu at the balancing code at 27.5 to 47.5 degC in 5 K steps, worst
       deviation from the least-squares line divided by its slope
   * - trim
     - residual_lsb
     - residual over the bracketing step, worst over the corner's own RES
       setting and the sheet pairs rsil 6.02 / rhigh 1700 and rsil 7.98 /
       rhigh 1020 Ohm/sq; saturation reads above 0.5
   * - trim_dnl
     - worst_lsb
     - both Rn arms at every code from the node currents, swept from code
       31 down to code -1 (no tap), which gives the Rp arm alone, worst
       DNL over the 31 steps
   * - supply
     - shift_degc_per_v
     - mu at 2.7 V and 3.6 V at the balancing code, over dmu/dT from 32.5
       and 42.5 degC, worst of pwm at 0 and at 1; the same at 47.5 degC
       is printed beside it
   * - supply_fixed_vcm
     - shift_degc_per_v
     - as supply with outp and outn at 1.65 V
   * - power_down
     - bridge_na
     - supply current with enable low, worst of dac and pwm at 0 and 1
   * - trimmed_spread
     - error_degc
     - mu over the range at the balancing code, read through the typical
       design's line from the sizing, worst error

The arithmetic is in ``vinebridge.bridge.figures`` and is tested with
cases just past every limit, worst picks in both orders and garbled
tables. ``tests/test_bridge_hand.py`` holds two figure kinds against hand
values on the same netlist. The Rp arms come from the node currents with
no tap selected and the Rn arms from the change with tap 12 selected.
The supply current then agrees with VDD/2 over the arm resistances within
1e-4, and mu agrees with equation (3) of the arm resistances within 1e-4.
The DNL arithmetic is held against strings with planted unit values.

4.3 Results on the schematic
----------------------------

Before the layout existed every row ran on the schematic netlist. The
figures below come from ``signoff run signoff/bridge.toml`` in ``.ci/run``
on a clean clone of commit 9d62fd4. Section 5.6 gives the same rows on the
extracted netlist of the layout.

.. list-table:: Figures at 37.5 degC, schematic netlist
   :header-rows: 1

   * - Corner
     - Code
     - current (uA)
     - L level (uA)
     - nonlinearity (degC)
     - trim residual (LSB)
     - supply (degC/V)
     - supply at 47.5 degC (degC/V)
     - power-down (nA)
   * - typical
     - 12
     - 4.361
     - 4.958
     - 0.0980
     - 0.439
     - 0.0049
     - 0.0067
     - 0.18
   * - slow_mos_high_res
     - 9
     - 3.830
     - 4.355
     - 0.0980
     - 0.392
     - 0.0062
     - 0.0084
     - 0.009
   * - fast_mos_low_res
     - 16
     - 5.127
     - 5.821
     - 0.0980
     - 0.465
     - 0.0057
     - 0.0071
     - 2.26
   * - slow_mos_low_res
     - 16
     - 5.124
     - 5.817
     - 0.0979
     - 0.466
     - 0.0097
     - 0.0115
     - 0.009
   * - fast_mos_high_res
     - 9
     - 3.832
     - 4.357
     - 0.0981
     - 0.393
     - 0.0035
     - 0.0050
     - 2.26

At the sheet pairs the trim bench balances at code 1 (rsil 6.02 / rhigh
1700 Ohm/sq) and code 29 (rsil 7.98 / rhigh 1020 Ohm/sq), with residuals
of 0.118 and 0.109 LSB at every corner, so each corner's own setting is
its worst. The PWM resistor moves mu by 1.000 of the step from the
balancing code to the next. The rows with samples give the figures below.

.. list-table:: Rows with 40 samples, typical corner
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Median
     - Worst
   * - trim_dnl (LSB)
     - 0.5
     - 0.026
     - 0.034
     - 0.045
   * - trimmed_spread, stretch (degC)
     - 2.5
     - 0.45
     - 1.21
     - 2.09
   * - supply_sensitivity_fixed_vcm, stretch (degC/V)
     - 0.02
     - 0.0045
     - 0.076
     - 0.258

Every binding row is met on the schematic at every corner. The fixed
common mode misses in 36 of 40 samples, as finding 4 of the design review
foresaw, so the readout must hold Vcm at VDD/2. The figures agree with
the hand values of architecture section 4. The codes are 9, 12 and 16
against about 9, 12 and 17, and the schematic's codes sit about half a
code below the sizing's, because the schematic keeps the card's end term
(section 1.5). The average current is 4.36 uA at typical and 5.13 uA at
res bcs against 4.4 and 5.1 uA, and the L level 5.82 uA at res bcs against
5.8 uA. dmu/dT is -0.0289 to -0.0296 /K against -0.029 /K, and the
nonlinearity is 0.098 degC as the study found.

4.4 Faults
----------

Three faults were patches of the block's generator, so the schematic and
the layout carried them. Each was caught in the same run on the schematic
(commit 9d62fd4) and again on the extracted layout (section 5.7). The
trim-tap short is now planted in the layout only, as the specification's
fault is one short across one trim tap that fails both trim_dnl and LVS,
and its two entries share the patch ``tests/faults/short_trim_tap.patch``
(section 5.7). The generator patch of the table below was removed then.

.. list-table:: Faults of the block
   :header-rows: 1

   * - Fault
     - Patch
     - Row that fails
   * - short_rn_arm
     - Rn arm 1 with 6 of its 8 fixed segments
     - trim_coverage (the string saturates at rsil 7.98 / rhigh 1020 Ohm/sq)
   * - short_trim_tap_dnl (removed)
     - unit 16 of string T1 shorted, schematic and layout
     - trim_dnl (DNL -1 at that step)
   * - no_dummy_switch
     - the dummy switch of Rp arm 1 replaced by a wire
     - supply_sensitivity

4.5 Settling and equation (3)
-----------------------------

The ``settling`` bench steps the DAC through both return-to-zero edges, H
to L at 40 us and L to H at 80 us, with each level held 40 us so that its
final value is true, and outp and outn held at half the supply. The
settling time is the time from an edge until Ierr stays within 0.1 % of the
step of its final value, worst of the two edges. A window whose last
quarter leaves that band has no final value and is a miss, never the
window's length. The transient's largest step is 200 ns, which reads
3.53 us at typical against 3.54 us at 20 ns. The same transient gives the
dynamic gain term eps, the charge that a low pulse moves beyond its
settled levels over the settled charge of one 32 kHz half period. The
figures below come from ``signoff run signoff/bridge.toml`` in ``.ci/run``
on a clean clone of commit c310630.

.. list-table:: Settling on the schematic netlist
   :header-rows: 1

   * - Corner
     - Code
     - Settling (us)
     - eps
   * - typical
     - 12
     - 3.53
     - 0.0204
   * - slow_mos_high_res
     - 9
     - 4.01
     - 0.0233
   * - fast_mos_low_res
     - 16
     - 3.02
     - 0.0183
   * - slow_mos_low_res
     - 16
     - 3.00
     - 0.0175
   * - fast_mos_high_res
     - 9
     - 4.00
     - 0.0230

The row's limit is 8 us. eps lies between 1.7 % and 2.3 %, near the 1.7 %
that architecture section 3 estimates from the rsil arms' capacitance, and
the highest RES corner, whose arms hold the most resistance, has the
largest.

The equation (3) check (``make equation3``, ``vinebridge.bridge.check``)
runs at the typical corner at 27.5, 37.5 and 47.5 degC, at the code that
balances at 37.5 degC. A DC run of the block netlist gives Rp at both
levels from the node currents with no tap selected, and both Rn arms from
the change with the code selected, all with their switches. Equation (3)
of those values must agree with mu from the settled levels of the same run
within 0.001, and with a clocked servo within 0.03. The servo holds outp
and outn at half the supply, integrates Ierr on an ideal capacitor, samples
its sign with an ideal comparator at the start of each 32 kHz period and
drives dac with the bit in the first half period and H in the second. It
runs 32 periods to settle and counts the next 512 with triangular weights
(a second-order incremental count). It runs on a reduced copy of the block
netlist (``vinebridge.bridge.servo``), in which the rsil arms, the fixed
segments and the strings are a few long bars each, stretched to keep each
section's value with its end terms, and the 31 open tap switches of each
arm and the inverters of the 31 low trim lines are each merged into one
device of m = 31. The three temperatures run at once, one ngspice thread
each.

.. list-table:: Equation (3) check at code 12, schematic netlist
   :header-rows: 1

   * - Temperature (degC)
     - Equation (3)
     - Settled levels
     - Servo
     - Difference
   * - 27.5
     - 0.8551
     - 0.8551
     - 0.8589
     - +0.0038
   * - 37.5
     - 0.5719
     - 0.5719
     - 0.5833
     - +0.0114
   * - 47.5
     - 0.2774
     - 0.2774
     - 0.2943
     - +0.0170

The servo reads above equation (3) by about eps (1 - mu), as architecture
section 3 foresees, so the differences grow towards 47.5 degC. The table
is the output of ``make equation3`` in ``.ci/run`` on a clean clone of
commit c310630, where the stage took 231 s on two cores. The faults swapped_k
(k taken as RD / Rp in the Python model) and inverted_dac (the DAC sense
of the block inverted) make the check fail before the servo runs, at the
comparison with the settled levels and at the balance search.

The servo was also run once on the full schematic netlist at 37.5 degC,
outside CI, with ``python3 -m vinebridge.bridge.servo --code 12 --full
--work build/servo_full`` on one core. It counted mu = 0.5822 (299 ones in
512 periods) in 1331 s, against 0.5833 on the reduced copy, so the
reduction moves mu by 0.0011.

5 Block layout
==============

5.1 Floorplan
-------------

``vinebridge.bridge.layout`` draws the block as one flat Magic cell from
the same circuit as the schematic (section 4.1). The picture below is drawn
from the built GDS by ``make picture`` (``vinebridge.bridge.picture``,
KLayout), with Metal3, Metal4 and their vias hidden so that the placement
can be seen.

.. image:: floorplan.png
   :width: 100 %

The rsil array lies on top. Below it are the switch row and the driver
row, and below those the two rhigh arrays, so that the switches and
inverters that hold outp and outn sit between the two resistor types, as
architecture section 6 places them. The 74 switches stand 3.2 um apart,
which leaves room for the routes between them, and the 39 drivers 1 um
apart, so that their NWells merge. The p+ and n+ tie strips of each MOS row
join into a vss rail and a vdd rail. An n-well ring (vdd) surrounds both
MOS rows, and one substrate ring (vss) surrounds the whole block. Both
rings are 1 um wide, and the ring check finds both closed and tied.

Every primitive keeps to Metal1 and Metal2, so the signal nets run on
Metal3 and Metal4 over the whole block. A via stack lifts each pin to a
Metal3 pad, and a maze router on a 0.64 um grid joins the pads of each net,
Metal3 in x and Metal4 in y, with a cost for each via and for running
against a layer's preferred direction. The router weights its distance
guess by 1.25, so a route may be up to 1.25 times the cheapest. That cut
the build of every cell from 91 s to 36 s on two cores (runs outside CI). Every port is
labelled on Metal3 in the top cell, and vdd and vss on the ring metal.

5.2 Units and area
------------------

.. list-table:: Parts of the floorplan
   :header-rows: 1

   * - Part
     - Bars or devices
     - Width x height (um)
     - Area (um2)
   * - bridge_rsil
     - 826 rsil units (w 0.5, l 142.5 um) and 2 dummies
     - 562.86 x 148.60
     - 83,641
   * - bridge_rn_fixed
     - 48 rhigh units (w 1, l 14.135 um) and 2 dummies
     - 69.60 x 17.99
     - 1,252
   * - bridge_rhigh
     - 64 rhigh units (w 1, l 15.335 um) and 2 dummies
     - 92.00 x 21.59
     - 1,987
   * - MOS rows in the n-well ring
     - 74 switch_gate, 37 hv_inverter, 2 hv_nand2
     - 324.70 x 39.42
     - 12,800
   * - block, to the substrate ring
     - 1,174 devices
     - 568.86 x 227.62
     - 129,481

The parts' sizes come from ``python3 -m vinebridge.bridge.layout``. signoff
reports wheatstone_bridge.area_um2 = 129,912 um2 (its bounding box of the
GDS) against the stretch row's 100,000 um2, which is missed. The parts
alone come to 99,680 um2, 83,641 of it the rsil array, whose area follows
from the Rp and RD values and the rsil sheet. That leaves no room for the
rings and the gaps between the parts. The corner right of the MOS rows
and of the rhigh arrays is empty, about 240 um by 70 um. Putting the rhigh arrays there would save about
15,000 um2 and still miss the row, and the switches would no longer lie
between the two resistor types, so the floorplan keeps architecture
section 6. The miss stands on ``signoff/pending``.

5.3 Matching arrangement
------------------------

Every array is one row of equal bars with a dummy bar at each end, so each
group sees the same neighbours and the same etch. The rsil row repeats the
pass ABCDABABCABDAB (A Rp1, B Rp2, C RD1, D RD2) 59 times, so that every
14 bars hold 5 bars of each Rp arm and 2 of each RD arm, and every group is
spread over the whole 563 um. The fixed Rn segments alternate bar by bar
(A Rn1, B Rn2), and so do the two trim strings (A T1, B T2), with the two
PWM resistors (C, D) side by side in the middle of the strings. Rn1 and Rn2
therefore see the same gradients, as do Rp1 and Rp2. The centroids of the
groups, from the left edge of each array, are given below.

.. list-table:: Centroids of the groups
   :header-rows: 1

   * - Array
     - Group
     - Units
     - Centroid (um)
   * - bridge_rsil
     - Rp1, Rp2
     - 295, 295
     - 281.23, 281.91
   * - bridge_rsil
     - RD1, RD2
     - 118, 118
     - 280.41, 281.77
   * - bridge_rn_fixed
     - Rn1, Rn2 fixed
     - 24, 24
     - 34.10, 35.50
   * - bridge_rhigh
     - T1, T2
     - 31, 31
     - 45.35, 46.75

The centroids of a pair differ by one or two bar pitches (0.68 um in rsil,
1.4 um in rhigh), so a linear gradient of the sheet along the row gives a
pair a mismatch of that offset over the length of its row times the
gradient's change over the row: 0.12 % of it in the Rp arms and 1.5 to 2 %
of it in the Rn arms.

5.4 Checks
----------

``signoff run signoff/bridge.toml`` in ``.ci/run`` on a clean clone of
commit ddd07bf passed drc on the kit's full KLayout deck, lvs (1,174
devices and 39 ports match, with sizes) and pex (capacitance only, 19.9 pF
of wiring). The three took 41 s, 25 s and 28 s on two cores there, and
the build of every cell with the block 40 s; in the run of commit 0f8b708
they took 24 s, 33 s, 36 s and 35 s. The ring check (bench guard_ring) found no ring
missing, open, cut, narrow or untied.

5.4.1 Contact columns and tie strips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A source or drain column, a tie strip or a guard ring side that loses one
of its Cont cuts still conducts through the others, so DRC and LVS pass
with it. Two such cuts were deleted from the block's
GDS, one from the bottom side of the substrate ring at (220.57, -34.38) um
and one from a PMOS column of inverter XIT17 at (52.93, 3.91) um. With
either, drc, lvs (1,174 devices and 39 ports match), the head count of
section 1.4 and the ring check of section 3.2 all passed.

The contact check (``vinebridge.checks.contacts --cuts``) counts these
cuts against a description of every column and strip that the build
writes beside the layout (``build/cuts/CELL.toml``). Each region of the
description is a box with the number of cuts that the generator draws in
it. The MOS cell generators give each column the full Activ
height of its row and each tie its diffusion, and work out the count from
the row and tie sizes, not from the painted contact. A contact one cut
wide and L long holds floor((L + Cnt.b) / (Cnt.a + Cnt.b)) cuts, with L
the row width less 2 Cnt.c. Magic places one cut in each corner square of
a guard ring's contact row, and the cuts of each side keep Cnt.b from
them, so a side between corners holds floor((L - Cnt.b) / (Cnt.a + Cnt.b))
cuts. The block's description is that of each placed cell and ring, moved
to its place.

The check adds one to ``missing_count`` for every cut short of or over a
region's count and for every cut on Activ that lies in no region, so a
column left out of the description is counted too. It also reads the
extracted netlist and requires the heights of each cell's NMOS and PMOS
columns to be the widths of its sg13_hv_nmos and sg13_hv_pmos devices. A
description for another kit, a bad or overlapping region, a GDS without a
description and a netlist without the cell are errors, never a count.

The block's description holds the regions below, and the check found every
count met. The column counts agree with a hand count of the circuit: a row
of g gates has g + 1 columns, so the 115 NMOS devices of the 113 MOS cells
need 228 columns. The 8,066 cuts of the MOS cells agree with the cells'
own counts times their instances (96 for each of 74 switch_gate, 24 for
each of 37 hv_inverter and 37 for each of 2 hv_nand2), and the substrate
ring's 4,672 cuts with 4 + 2 x 1,669 + 2 x 665 worked out from its inside
box.

.. list-table:: Contact regions of wheatstone_bridge
   :header-rows: 1

   * - Kind
     - Regions
     - Cuts
   * - NMOS source or drain column
     - 228
     - 2,608
   * - PMOS source or drain column
     - 228
     - 4,772
   * - substrate tie of a MOS cell
     - 113
     - 343
   * - well tie of a MOS cell
     - 113
     - 343
   * - substrate ring (4 corners, 4 sides)
     - 8
     - 4,672
   * - n-well ring (4 corners, 4 sides)
     - 8
     - 2,114
   * - total
     - 698
     - 14,852

The bench ``columns`` runs the check on the block in
``signoff/bridge.toml``, and the row column_contacts holds
``columns.missing_count`` to 0. The same bench in
``signoff/primitives.toml`` covers switch_pair, switch_gate, hv_inverter,
hv_nand2 and both ring cells, whose inverter is counted with the ring, and
its own row column_contacts holds that count to 0. Its fault
missing_switch_contact deletes the cut at (0.15, 0.20) um from the left
NMOS column of the built switch_gate (found 15, expected 16).

Each fault deletes one cut from the built GDS after ``make``, with
``tests/faults/missing_contact.py CELL X Y``, and DRC and LVS passed with
each. Before CI, a run of ``signoff run
signoff/bridge.toml --only spec,faults -j 2`` on a copy of the project with
the other faults of the file left out passed all 9 items of spec in 641 s
(column_contacts 0 cuts) and caught both block faults of section 5.7 in
54 s, and a run of ``signoff run signoff/primitives.toml --only
spec,faults -j 2`` passed all 8 items of spec in 18 s and caught all five
faults of that file in 126 s.

5.5 Extraction with wire resistance
-----------------------------------

The specification asks for every row after Magic's R/C extraction. With
``parasitics = "rc"`` signoff's netlist of the block splits every net into
pieces joined by 7,086 wire resistors of 2 mOhm to 1.9e14 Ohm, puts each of
the 944 resistor bodies on a piece of the vss net, carries 32,396
capacitors against 17,277 on the capacitance-only netlist, and gives every
kit resistor ``postsim=1``, so that its contacts come from Magic instead of
the card's end term. On the block of commit 250084e the current bench's
deck (one operating point and a sweep of 14 points, typical corner, one
core, ``.options acct`` with ``rusage all``) gave the costs below.

.. list-table:: One DC deck on both netlists, as first written
   :header-rows: 1

   * - Netlist
     - Deck
     - Time
     - Iterations
     - Matrix load
     - Matrix factor
   * - c
     - as written
     - 1.6 s
     - 188
     - 0.35 s
     - 0.19 s
   * - c, postsim=1 added
     - as written
     - 6.8 s
     - 195
     - 0.56 s
     - 4.4 s
   * - rc
     - as written
     - 53 s
     - 1,828, gmin stepping
     - 5.9 s
     - 40.6 s
   * - rc
     - capacitors left out
     - 20.7 s
     - 3,597, gmin stepping
     - 9.6 s
     - 6.7 s
   * - rc
     - capacitors left out, nodeset of 1,000 nets
     - 16.8 s
     - 223
     - 14.6 s
     - 0.8 s

The DC decks are therefore written as section 4.2 describes. The copy of
the netlist without its capacitors removes the factor cost, and the
nodeset of the 39 driven nets removes the cold start's gmin stepping at a
small fraction of the cost of 1,000 nets: the current bench's deck takes
5.4 s on the R/C netlist, 177 iterations with no gmin stepping. Smaller
nodesets were tried on the same deck outside CI. The 7 control nets alone
(the complements of dac, enable and pwm and the changeover gates) started
cold at codes 9 to 15 but fell back to gmin stepping at code 0 and with
the DAC at H. Sets of one to three nets passed or failed with no pattern
that another corner would keep, so the decks name all 39, and a
code's trim complement is as cheap to name as any other. With them, 58 of
60 cold operating points (five corners, 2.7, 3.3 and 3.6 V, four levels,
code 12) converged directly; the two others, at the fast corners with the
DAC at H and 2.7 V, needed gmin stepping. A deck that sweeps from code -1,
where both Rn arms are open, fell back to gmin stepping, so the Rn arms are
swept from code 31 down.

The figures on one netlist do not depend on the capacitors. The test
``tests/test_bridge_dc_netlist.py`` runs the balance deck on the R/C
netlist with and without them: the currents agree within 1.2e-6 of their
value and mu within 2.4e-8, because each run stops within the deck's
reltol of 1e-6 and the two matrices round differently. The agreement of
1e-9 that the R/C issue asks for is kept in the test as a listed miss
(an expected failure); on the capacitance-only netlist the same pair
agreed within 1.1e-7.

Each bench's command was timed outside CI on one core of two, at the
typical corner and, for a sampled row, in sample 1, on the netlists of the
layout as committed with this section. Every deck is one ngspice run; a
deck that needed gmin stepping is counted.

.. list-table:: One run of each bench, typical corner
   :header-rows: 1

   * - Bench
     - Decks
     - ``c`` (s)
     - ``rc`` (s)
     - Decks with gmin stepping on ``rc``
   * - current
     - 1
     - 3.1
     - 5.5
     - 0
   * - linearity
     - 2
     - 5.6
     - 9.8
     - 0
   * - trim
     - 1
     - 6.5
     - 39.2
     - 1
   * - trim_dnl (sample 1)
     - 1
     - 4.0
     - 6.7
     - 0
   * - supply
     - 2
     - 8.1
     - 33.8
     - 1
   * - supply_fixed_vcm (sample 1)
     - 2
     - 7.7
     - 49.2
     - 1
   * - power_down
     - 1
     - 1.9
     - 4.1
     - 0
   * - trimmed_spread (sample 1)
     - 2
     - 6.9
     - 10.6
     - 0
   * - settling
     - 2
     - 46.6
     - 401 to 444
     - 0

The DC benches now cost 1.5 to 6 times as much on the R/C netlist, and a
deck that falls back to gmin stepping costs 20 to 40 s more; the
remaining falls come inside a sweep, where a step of the supply, the
temperature or pwm loses Newton, which no nodeset reaches. The settling
transient keeps every capacitor, and its factor time per iteration on the
R/C netlist is about 0.12 s (1,955 iterations for the first 45 us at
typical, of which 239 s factoring), so it costs 18 times as much. The
settling row is the transient at abstol 1e-13 described below, on the CI
netlist of commit a908cdd (c) and on three R/C netlists, one run per core
with up to seven at once; at the DC decks' 1e-15 it took 38.1 s and
705.5 s.

The whole R/C sign-off was first run outside CI, from a copy of the
working tree with these benches (before commit 01e2aa5), with ``signoff
run signoff/bridge.toml -D parasitics=rc -j 6`` on six cores. It took 74 min
31 s: pex 157 s, the
rows 3,874 s and the faults 596 s. The settling transient took 9 to 14
minutes at four corners and had not finished after the 60 minutes that the
bench allows at fast_mos_low_res. Probes of that deck cut short, outside
CI, took 80 s to 200 ns (70 s of it the operating point, which needed
gmin stepping) and 113 s to 1 us, while the deck cut at 2 us had not
finished after 16 minutes and the one cut at 5 us after 35, so the time
step collapses between 1 and 2 us, before the first edge at 40 us. Of the
245 DC decks, 45 fell back to gmin stepping,
36 of them in the supply deck of supply_fixed_vcm, and the power-down deck
at fast_mos_high_res found no operating point by Newton, gmin or source
stepping; the bench refuses ngspice's transient op, which in an earlier
run at fast_mos_low_res ended at 30 nA against 0.76 nA found directly.
The swapped_k and inverted_dac faults failed on the clean copy in that
run, because the equation (3) check then named the merged trim
complements in its reduced copy's nodeset. That is mended, and both faults
run the check on the schematic netlist, which the parasitics do not
change, so the CI run of section 5.6 stands for them. A rerun of the faults
alone with ``--only faults`` was stopped, because signoff first runs every
row on a clean copy on one core.
Section 5.6 gives every figure beside the capacitance-only ones.

The next CI run, on a clean clone of commit b727430, failed in that check:
the settling transient stopped at the low-to-high edge, 80.0005 us, with
the time step at 2.5e-19 s and ngspice naming node ``x1.trim_b12``. The
same deck on a copy of that run's netlist stopped at the same point
(1,111 s, outside CI), so the deck, not the load of the machine, failed.
Magic's R/C extraction through signoff does not give the same netlist
twice: two runs of ``signoff extract signoff/bridge.toml -D parasitics=rc``
on one build, one after the other, wrote 32,166 and 31,079 capacitors, and
the netlists of earlier runs held 29,571, 29,947 and 32,396. Which netlist
a CI run gets is therefore a draw, and a deck has to run on all of them.
Probes of 25 us with one edge each way, on the failing netlist, at
typical, outside CI, each on its own core with up to seven runs at once:

.. list-table:: Settling probe on the failing R/C netlist, by current tolerance
   :header-rows: 1

   * - abstol
     - Largest step
     - Settling after the first edge
     - Time
   * - 1e-15 (DC decks)
     - 200 ns
     - 2.048 us
     - 999 s
   * - 1e-14
     - 200 ns
     - 2.036 us
     - 349 s
   * - 1e-13
     - 200 ns
     - 2.043 us
     - 253 s
   * - 1e-12
     - 200 ns
     - 1.841 us
     - 308 s
   * - 1e-14
     - 20 ns
     - 2.126 us
     - 445 s
   * - 1e-12
     - 20 ns
     - 2.126 us
     - 580 s

The probe at 1e-15 passed its edges, but slowly; the full deck at 1e-15
did not. At 1e-13 the figure stays within 0.005 us of the one at 1e-15,
while 1e-12 moves it by 0.2 us, so the settling transient now runs at
``abstol=1e-13`` (0.1 pA) and the DC decks keep 1e-15. (The 20 ns runs
give 0.08 us more than the 200 ns ones on this netlist; section 4.5 gives
the same comparison on the capacitance-only netlist.) The full deck at
1e-13 then ran to its end on the failing netlist and on the two fresh
ones: 4.057, 4.058 and 4.062 us, eps 0.02425 on all three, in 444, 408 and
401 s, against 706 s for the deck at 1e-15 on the netlist of the timing
table above.

The same deck at 1e-13 on the fast_mos_low_res netlist of the first whole
run, whose transient had stalled between 1 and 2 us, ran to its end in
453 s: 3.49 us, eps 0.0209. The whole R/C sign-off was then run a second
time outside CI, on a clone of commit a908cdd after ``make all``, with
``signoff run signoff/bridge.toml -D parasitics=rc -j 4`` on four cores.
It ended with SIGNOFF PASS in 2,487 s: lvs 11 s, drc 18 s, pex 152 s,
the rows 1,482 s and the ten faults 1,005 s. Every row gave a figure at
every corner, power-down at fast_mos_high_res included (0.767 nA), and
section 5.6 gives them beside the capacitance-only ones. A third run, on
another clone of a908cdd, with ``-j 2`` on two cores, which is CI's
budget, ended with SIGNOFF PASS in 4,303 s (71.7 minutes): lvs 12 s, drc
25 s, pex 171 s, the rows 3,231 s and the faults 1,048 s. Its figures equal
those of the second run to the digits of section 5.6, except settling at
fast_mos_low_res (3.50 us) and power-down: 0.076, 0.018, 0.764 and 0.018
nA at typical, slow_mos_high_res, fast_mos_low_res and slow_mos_low_res,
and no operating point at fast_mos_high_res on that run's netlist, where
signoff reports the stretch row as not measured
(``signoff/pending``, row ``unbuilt:bridge_rc:power_down_current``). The
whole R/C sign-off alone thus takes 12 minutes more than all of CI may on
two cores.

``signoff/bridge.toml`` therefore signs off on ``parasitics = "c"``, and
``signoff/pending`` keeps a row whose reason starts with 'tool:' with
these causes and times. ``make rccheck`` (``vinebridge.bridge.rc``) stands
in: it reads every binding row of the locked specification, runs its
bench at the typical corner on the R/C netlist that ``make extract``
writes, over all 40 samples for trim_dnl, and holds every figure to the
row's limit. The settling transient starts first, and the other benches
share the second core. In ``.ci/run`` on a clean clone of commit 01e2aa5
it held every binding row: supply_current 4.323 uA, nonlinearity 0.0976
degC, trim_coverage 0.479 LSB, trim_dnl 0.0459 LSB (worst of 40, sample
17), supply_sensitivity 0.0055 degC/V, settling 4.06 us and guard_ring 0.
Five of its 48 decks fell back to gmin stepping. In ``.ci/run`` on a clean
clone of commit a908cdd (2,449 s in all on two cores: deps 2 s, all 24 s,
extract 146 s, checks 849 s, signoff 1,428 s) it held every row again with
the same figures, settling 4.0601 us on that run's netlist; seven of its
48 decks fell back to gmin stepping. In ``.ci/run`` on a clean clone of
commit 1c3fba8 (2,325 s in all on two cores: deps 4 s, all 38 s, extract
144 s, checks 709 s, signoff 1,430 s) it gave the same figures again, with
settling 4.0594 us and supply_sensitivity 0.00546 degC/V on that run's
netlist.

5.6 Figures on the extracted netlist
------------------------------------

The figures below come from ``signoff run signoff/bridge.toml`` in
``.ci/run`` on a clean clone of commit ddd07bf, on the capacitance-only
extracted netlist at 37.5 degC. The decks of section 4.2 (no capacitors,
nodesets, one start per deck) gave the same figures to the digits shown in
``.ci/run`` on a clean clone of commit 01e2aa5, 8 of whose 245 decks fell
back to gmin stepping. With the settling transient at abstol 1e-13
(section 5.5), ``.ci/run`` on a clean clone of commit a908cdd gave the same
figures again, except settling at the two corners with res_bcs, 3.51 us in
place of 3.52 us.

.. list-table:: Figures at 37.5 degC, extracted netlist
   :header-rows: 1

   * - Corner
     - Code
     - current (uA)
     - nonlinearity (degC)
     - trim residual (LSB)
     - supply (degC/V)
     - settling (us)
     - eps
     - power-down (nA)
   * - typical
     - 12
     - 4.361
     - 0.0980
     - 0.439
     - 0.0049
     - 4.09
     - 0.0245
     - 0.074
   * - slow_mos_high_res
     - 9
     - 3.830
     - 0.0980
     - 0.392
     - 0.0062
     - 4.68
     - 0.0279
     - 0.014
   * - fast_mos_low_res
     - 16
     - 5.127
     - 0.0980
     - 0.465
     - 0.0051
     - 3.51
     - 0.0211
     - 0.764
   * - slow_mos_low_res
     - 16
     - 5.124
     - 0.0979
     - 0.466
     - 0.0097
     - 3.51
     - 0.0211
     - 0.014
   * - fast_mos_high_res
     - 9
     - 3.832
     - 0.0981
     - 0.393
     - 0.0033
     - 4.68
     - 0.0280
     - 0.763

The three plots below and the CSV files they are drawn from (``doc/plots``)
are written by
``python3 -m vinebridge.bridge.plots --netlist build/extracted/c/wheatstone_bridge.spice --work build/plots --out doc/plots --jobs 2``,
on the capacitance-only extracted netlist at 3.3 V, with the decks of the
signoff benches. The run took 105 s on two cores. The same command with
``--from-data`` redraws the PNGs from the CSV files without a simulation,
and on this machine gave the same bytes.

.. image:: plots/mu_corners.png
   :width: 100 %

The plot above shows mu at the balancing code against temperature at the
five corners of the specification, from the sweep of the linearity bench
(27.5 to 47.5 degC in 5 K steps). The corners with the same res corner
balance at the same code and lie on top of each other, because at one res
corner the MOS process moves mu by under 0.0002. The figures read off the plot are given
in the table below.

.. list-table:: mu at the balancing code, extracted netlist, 3.3 V
   :header-rows: 1

   * - Corner
     - Code
     - mu at 27.5 degC
     - mu at 37.5 degC
     - mu at 47.5 degC
     - Span
     - nonlinearity (degC)
   * - typical
     - 12
     - 0.8551
     - 0.5719
     - 0.2774
     - 0.5778
     - 0.0980
   * - slow_mos_high_res
     - 9
     - 0.8540
     - 0.5707
     - 0.2761
     - 0.5779
     - 0.0980
   * - fast_mos_low_res
     - 16
     - 0.7242
     - 0.4338
     - 0.1318
     - 0.5924
     - 0.0980
   * - slow_mos_low_res
     - 16
     - 0.7242
     - 0.4337
     - 0.1317
     - 0.5925
     - 0.0979
   * - fast_mos_high_res
     - 9
     - 0.8540
     - 0.5707
     - 0.2762
     - 0.5779
     - 0.0981

The nonlinearity of each line equals the linearity row of the table of
figures at 37.5 degC. At every corner the generator requires the point at
37.5 degC of the temperature sweep to agree within 1e-4 with mu of the
same code in the balance sweep, a deck of its own. Equation (3) on the
sizing's arms gives mu 0.4953 at code 12 and 37.5 degC at res_typ and a
span of 0.5806, against 0.5719 and 0.5778 here. The offset of 0.077 is the
half code by which the extracted end term moves the balance (section 5.9).

.. list-table:: Rows with 40 samples, typical corner, extracted netlist
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Median
     - Worst
   * - trim_dnl (LSB)
     - 0.5
     - 0.028
     - 0.034
     - 0.046
   * - trimmed_spread, stretch (degC)
     - 2.5
     - 0.63
     - 1.21
     - 2.03
   * - supply_sensitivity_fixed_vcm, stretch (degC/V)
     - 0.02
     - 0.0025
     - 0.087
     - 0.302

.. image:: plots/trim_dnl.png
   :width: 100 %

The plot above shows the DNL of every step of both Rn arms' trim strings
(31 steps each) in the 40 mismatch samples of the trim_dnl row (seeds 1 to
40, typical corner with the mismatch sections), each from its own trim_dnl
deck. DNL is taken in LSB of the arm's end-to-end step, as the bench takes
it. The upper panel shows the spread of all samples against the limit of
+-0.5 LSB, the lower panel every string on a finer scale. The worst step
is 0.0461 LSB in sample 17, Rn arm 2, step 1 (code 1 to 2). Over the 40
samples the worst step of each sample lies between 0.0276 and 0.0461 LSB,
with a median of 0.0337 LSB. The trim_dnl bench, run again on sample 17 in
a folder of its own, gave worst_lsb 0.0461454172, the plotted value to
every printed digit.

.. image:: plots/settling.png
   :width: 100 %

The plot above shows the settling transient of the settling bench at the
typical corner (code 12, Gear, abstol 1e-13), each edge's Ierr against
the time after that edge. The upper panel shows Ierr with the settled
level of each edge, -341.1 nA at level H and 1252.4 nA at level L. The
lower panel shows the distance from the settled level in percent of the
step, with the 0.1 % band and the settling time of each edge as
``vinebridge.bridge.figures`` finds it. The H-to-L edge settles in 2.09 us
and the L-to-H edge in 4.09 us, which is the settling row's figure at
typical (4.09 us) and is within the 8 us row. A single exponential through
the deviation 1 us and 2 us after each edge reaches 0.1 % at 2.09 us and
4.16 us. During the 5 ns ramp of the DAC input, about 4 ns after each
edge, Ierr peaks at 258 uA (H to L) and at -5.4 uA (L to H), off the scale
of the upper panel. Ierr is back within 1 % of the step 1.4 us and 2.7 us
after the edges.

The second whole R/C sign-off of section 5.5 (commit a908cdd, outside CI,
four cores) gave the figures below at 37.5 degC. In the first one, with
the settling transient at abstol 1e-15, settling at
fast_mos_low_res did not finish within the bench's 60 minutes and
power-down at fast_mos_high_res found no operating point; every other
figure of that run equals the one below to the digits shown, except
power-down at the other corners (0.076, 0.018, 0.764 and 0.018 nA then).

.. list-table:: Figures at 37.5 degC, R/C netlist
   :header-rows: 1

   * - Corner
     - Code
     - current (uA)
     - nonlinearity (degC)
     - trim residual (LSB)
     - supply (degC/V (47.5))
     - settling (us)
     - eps
     - power-down (nA)
   * - typical
     - 12
     - 4.323
     - 0.0976
     - 0.479
     - 0.0055 (0.0069)
     - 4.06
     - 0.0243
     - 0.079
   * - slow_mos_high_res
     - 9
     - 3.801
     - 0.0977
     - 0.479
     - 0.0068 (0.0086)
     - 4.63
     - 0.0276
     - 0.021
   * - fast_mos_low_res
     - 17
     - 5.009
     - 0.0975
     - 0.479
     - 0.0049 (0.0062)
     - 3.49
     - 0.0209
     - 0.767
   * - slow_mos_low_res
     - 17
     - 5.007
     - 0.0974
     - 0.479
     - 0.0092 (0.0114)
     - 3.50
     - 0.0209
     - 0.021
   * - fast_mos_high_res
     - 9
     - 3.802
     - 0.0978
     - 0.479
     - 0.0036 (0.0045)
     - 4.63
     - 0.0276
     - 0.767

.. list-table:: Rows with 40 samples, typical corner, R/C netlist
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Median
     - Worst
   * - trim_dnl (LSB)
     - 0.5
     - 0.026
     - 0.034
     - 0.046
   * - trimmed_spread, stretch (degC)
     - 2.5
     - 1.24
     - 2.05
     - 2.61, 2 outside
   * - supply_sensitivity_fixed_vcm, stretch (degC/V)
     - 0.02
     - 0.0040
     - 0.088
     - 0.299, 33 outside

Every binding row holds at every corner on the R/C netlist too. Against
the capacitance-only figures four kinds change by more than 10 %.

- The trim residual grows from 0.392 to 0.479 LSB at the corners with
  res_wcs (+22 %). On the R/C netlist the worst setting at every corner is
  the sheet pair rsil 7.98 / rhigh 1020 Ohm/sq, whose residual depends on
  the MOS process only (0.4787 at ss, 0.4790 at tt, 0.4794 at ff); the
  extracted end term moves every balance by about half a code (section
  5.9), which the sizing foresaw (0.495 LSB at that pair, design review
  3.1). The 0.5 LSB row still holds, with the thin margin noted there.
- The supply shift grows by 11 % at typical (0.0049 to 0.0055 degC/V) and
  10 % at slow_mos_high_res. Code 12 balances at mu 0.492 on the R/C
  netlist and at 0.572 on the capacitance-only one. A series resistance
  common to every arm moves the balance in proportion to
  (Gn - G(H)) (G(L) - Gn), which is (G(L) - G(H))^2 a (1 - a) with
  a = (1 - mu) / 2 by equation (3); a (1 - a) grows by 12.7 % from mu
  0.572 to 0.492, so the switches' share of the supply row grows as the
  balance moves to the middle of the DAC's range.
- The power-down current grows from 0.014 to 0.018 nA at the slow corners
  in the first R/C run (+28 %) and to 0.021 nA in the second (+50 %).
  Outside CI, the slow_mos_high_res deck of the first run with rshunt at
  1e15, 1e16 and 1e17 Ohm gave 0.0178, 0.0090 and 0.0076 nA on the R/C
  netlist and 0.0141, 0.0083 and 0.0077 nA on the capacitance-only one:
  the 1e15 Ohm shunts of section 4.2 carry about 10 pA on the R/C
  netlist's many more nodes, against 6.5 pA, while the leakage itself is
  7.7 pA on both. The same deck of the second run gave 0.0215 nA at 1e15
  and 0.0128 nA at 1e17 (at 1e16 it fell to the transient op, which the
  bench refuses), so the two draws of the extraction differ by about 5 pA
  of leakage in power-down, three orders below the 10 nA row.
- trimmed_spread's worst sample grows from 2.03 to 2.61 degC (+29 %) and
  now misses its stretch row in 2 of 40 samples. Each sample's error is
  where its balance falls within a 5-bit step, read against the sizing's
  master line, and the end term moves every balance by half a code, so the
  40 samples fall elsewhere in the step (all at code 12 on the R/C
  netlist, codes 11 and 12 on the capacitance-only one). The row is
  expected to miss until the PWM trim is built (design review 2.6).

Settling and eps change by under 2 %, and the current by 0.9 to 2.3 %,
which section 5.9 traces to the end term.

Every binding row holds at every corner. The capacitance-only netlist has
no wire resistance, so the DC rows equal those of the schematic (section
4.3) to three digits. The transient rows change with the 19.9 pF of wiring:
settling grows from 3.00 to 4.01 us on the schematic to 3.51 to 4.68 us,
16 to 17 % more at each corner and still within the 8 us row, and eps from
1.75 to 2.33 % to 2.11 to 2.80 %, 15 to 22 % more. Power-down falls, as
section 5.8 explains. The schematic's transients were integrated with the
trapezoidal rule, these with Gear: with the trapezoidal rule, single
samples 3 nA off the settled level stood tens of microseconds after the
edge on the extracted netlist, twice the 0.1 % band. On the schematic
with the same options the typical corner settles in 3.43 us with eps
0.0201 (run outside CI), against 3.53 us and 0.0204 with the trapezoidal
rule, so the growth to 4.09 us and 0.0245 is the wiring's. Every DC run and the
transient put a 1e15 Ohm shunt on each node, which keeps the matrix
regular where a node sits between open
switches; it moved the typical current by less than 1e-5 of its value.

5.7 Layout faults
-----------------

.. list-table:: Faults of the layout
   :header-rows: 1

   * - Fault
     - Patch
     - Check that fails
   * - cut_resistor
     - a GatPoly sliver 0.08 um wide on the side of the first rsil bar,
       0.10 um from the next
     - drc (Gat.a)
   * - short_trim_tap_lvs
     - Metal1 along the bar of trim unit 16 of T1, head to head, in the
       layout only (``tests/faults/short_trim_tap.patch``)
     - lvs
   * - short_trim_tap_dnl
     - the same patch
     - spec:trim_dnl (1.0009 LSB at typical sample 31, 40 of 40 samples
       outside, in the CI run of commit 1c3fba8)
   * - ring_missing
     - every guard ring drawn as Metal1 only, with no tie diffusion and no
       contacts
     - spec:guard_ring (both rings)
   * - ring_open
     - every guard ring with a 1 um gap across its left side, on every layer
     - spec:guard_ring (both rings)
   * - missing_ring_contact
     - the Cont cut at (220.57, -34.38) um deleted from the built GDS, in
       the bottom side of the substrate ring
     - spec:column_contacts (found 1,668, expected 1,669)
   * - missing_column_contact
     - the Cont cut at (52.93, 3.91) um deleted from the built GDS, in a
       PMOS column of XIT17
     - spec:column_contacts (found 5, expected 6)

In ``.ci/run`` on a clean clone of commit 1c3fba8 every fault of
``signoff/bridge.toml`` was caught, eleven in 676 s on two cores: the four
of section 4.4 that remain, the two trim-tap entries, the cut resistor,
both ring faults and both contact faults.

5.8 Schematic against extracted
-------------------------------

Each row's worst figure on the schematic netlist (section 4.3, commit
9d62fd4; settling from commit c310630) against the extracted netlist
(section 5.6, commit ddd07bf).

.. list-table:: Worst figure of each row
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Change
   * - supply_current (uA)
     - 6
     - 5.127
     - 5.127
     - 0.0 %
   * - nonlinearity (degC)
     - 0.25
     - 0.0981
     - 0.0981
     - 0.0 %
   * - trim_coverage (LSB)
     - 0.5
     - 0.466
     - 0.466
     - 0.0 %
   * - trim_dnl (LSB, 40 samples)
     - 0.5
     - 0.045
     - 0.046
     - +2 %
   * - supply_sensitivity (degC/V)
     - 0.02
     - 0.0097
     - 0.0097
     - 0.0 %
   * - settling (us)
     - 8
     - 4.01
     - 4.68
     - +17 %
   * - power_down_current, stretch (nA)
     - 10
     - 2.26
     - 0.764
     - -66 %
   * - trimmed_spread, stretch (degC, 40 samples)
     - 2.5
     - 2.09
     - 2.03
     - -3 %
   * - supply_sensitivity_fixed_vcm, stretch (degC/V, 40 samples)
     - 0.02
     - 0.258
     - 0.302
     - +17 %
   * - area, stretch (um2)
     - 100,000
     - none
     - 129,912
     -

Three rows change by more than 10 %. Settling grows with the 19.9 pF of
wiring that the extracted netlist adds to the arms (section 5.6). The
fixed common mode's worst sample grows because the 40 samples are not the
same circuits: signoff draws each device's mismatch in netlist order, and
the flat extracted netlist lists its devices in another order than the
schematic's subcircuits, so each seed gives other devices other values.
The medians, 0.076 and 0.087 degC/V, lie within the spread of 40 samples.
The power-down current is the leakage of the open switches. The
extracted devices carry pre_layout=0, with which the kit's HV cards
shorten the gate overlap (lov) and, for the PMOS, change dlq; their
junction areas and perimeters equal the defaults that the schematic's
devices get. The bench on the schematic with the same options (the 1e15
Ohm shunt included) still gives 2.27 nA at fast_mos_low_res and 0.186 nA
at typical, run outside CI, so the fall to 0.764 and 0.074 nA comes with
the extraction, not with the shunt.

5.9 Equation (3) after extraction, and the end term
---------------------------------------------------

``make equation3`` measures Rp at both levels and both Rn arms on the
netlist extracted with wire resistance (``build/extracted/rc``), as section
4.5 describes. The servo's reduced copy is still made from the schematic
netlist, whose hierarchy the reduction needs, and held to the extracted
netlist in two ways.

Its arms must equal the extracted ones within 1e-4 at every temperature.
The extracted heads, contacts and wires have no temperature coefficient,
unlike the card's end term that the copy's bars carry, so a stretch of the
bars alone cannot hold all three temperatures. The check therefore fits,
for each of Rp, RD and Rn, a scale of the copy's bars and a wire of fixed
resistance leading into them: it measures the copy as drawn and with every
bar 1 % longer, solves both by least squares over the three temperatures
(each arm is linear in both), and refits once from the fitted copy if it
still misses. On the R/C netlist the fit is Rp bars x0.99071 with
14.94 kOhm of wire, RD x0.99073 with 6.21 kOhm and Rn x0.99958 with
1.50 kOhm, and the copy's arms then lie within 1.2e-06 of the extracted
ones. On the capacitance-only netlist, which keeps the card's end term,
the fit is the copy as drawn within 1.2 Ohm.

The copy also carries the extracted wiring capacitance
(``vinebridge.bridge.wiring``): every capacitor of the extracted netlist
adds its value to the resistor group or named net of each of its two
nets, unless both are of one group, and one on a floating piece counts in
series with the rest of that piece. On the R/C netlist each piece NET__*
counts as NET. The nets inside a group are found by the point that Magic
names them after, on one of the group's bars. Each group's total is spread
along its long bars, a share on each inner node and half a share on each
end, and each named net's total is put on that net. Both netlists give
0.391, 0.497, 0.338 and 0.203 pF for Rp1, Rp2, RD1 and RD2, 0.622 and
0.614 pF for the strings T1 and T2, and 2.65 pF on the control nets. The
settling transient at the typical corner gives the copy eps = 0.0231 with
the wiring, against 0.0205 without it and 0.0245 on the full extracted
netlist, runs outside CI. In ``.ci/run`` on a clean clone of commit 01e2aa5
the check printed the fit above, the copy's arms within 1.2e-06 of the
extracted ones, and the table below.

.. list-table:: Equation (3) check at code 12, R/C netlist
   :header-rows: 1

   * - Temperature (degC)
     - Equation (3)
     - Settled levels
     - Servo
     - Difference
   * - 27.5
     - 0.7751
     - 0.7751
     - 0.7816
     - +0.0065
   * - 37.5
     - 0.4923
     - 0.4923
     - 0.5074
     - +0.0151
   * - 47.5
     - 0.1983
     - 0.1983
     - 0.2186
     - +0.0204

The R/C netlist's arms are longer than the capacitance-only netlist's by
its heads, contacts and wires, so code 12 balances lower (0.4923 against
0.5719 at 37.5 degC). The servo counts 0.0065 to 0.0204 above equation
(3), against 0.0042 to 0.0190 on the capacitance-only netlist (CI of
commit 0f8b708), inside the 0.03 of the check.

The servo on the full extracted block was run once outside CI at
37.5 degC, on one core each. ngspice holds trtol at 1 when a deck has
XSPICE parts, and with the servo's comparator and flip-flop it took steps
of about 9 ns on the full netlist, so an earlier run was stopped after 71
minutes. The full block therefore runs a loop without XSPICE parts
(``behavioural_deck`` in ``vinebridge.bridge.servo``): the integrator is
tracked onto a hold capacitor in a 60 ns window at each period start, and
the comparator's decision of the held value is written onto the bit in a
second window, so no window closes a loop through the bridge. Ierr reaches
the integrator through current-controlled current sources; a behavioural
source of i(vp) left the R/C netlist's first step unsolved and took 3.5
minutes a period on the capacitance-only one. The loop is of second
order, the comparator deciding on a second integrator of the first one's
output less the bit, and the run is limited by its count of periods. On
the reduced copy held to the R/C netlist a triangular count of 64 periods
after 8 gave 0.50947 and one of 256 gave 0.50860, so 64 periods resolve mu
within about 0.001. Each
full-netlist run is compared with the same loop on the reduced copy held
to that netlist's arms. The command was

``python3 -m vinebridge.bridge.servo --netlist NETLIST --full
--behavioural --order 2 --code 12 --settle 8 --count 64 --options "klu
rshunt=1e15 method=gear"``

with NETLIST the netlist that ``make extract`` (``rc``) or ``signoff
extract`` (``c``) wrote, and ``--fit NETLIST`` in place of ``--full
--netlist`` for the copy.

.. list-table:: Servo on the full extracted block, 37.5 degC, code 12
   :header-rows: 1

   * - Netlist
     - Periods counted
     - Time
     - mu, full block
     - mu, reduced copy
     - Equation (3)
   * - rc
     - 64
     - 1,792 s
     - 0.50947
     - 0.50947
     - 0.4923
   * - c
     - 64
     - 310 s
     - 0.58807
     - 0.58523
     - 0.5719
   * - c
     - 256
     - 831 s
     - 0.58630
     - 0.58618
     - 0.5719
   * - rc
     - 256
     - 7,301 s
     - 0.50914
     - 0.50860
     - 0.4923

The full block and its reduced copy count the same bits on the R/C netlist
over 64 periods, and agree within 0.0006 over 256 periods on it and within
0.0002 on the capacitance-only one, within the count's resolution, so the
reduced copy that the CI check uses stands for the full block. On the same copy the second-order loop counts
0.0021 above the check's first-order XSPICE loop (0.5095 against 0.5074),
a difference of loops that was not traced further; both lie within the
0.03 of equation (3).

The sizing (``make sizing``) balances the drawn arms with the end term
that the resistor study extracted with ``rc`` (resistor study, section
2.3), and also gives the codes with the model card's end term. The table
compares both with the codes where mu crosses 0.5 on the extracted
netlists at the three RES corners (mos_tt, 37.5 degC), found by
interpolating mu between the codes either side, outside CI with the
balance search of the benches over every code.

.. list-table:: Balancing code at the RES corners
   :header-rows: 1

   * - RES corner
     - Sizing, card end term
     - ``c`` netlist
     - Sizing, extracted end term
     - ``rc`` netlist
   * - res_wcs
     - 8.60
     - 8.61
     - 8.98
     - 9.00
   * - res_typ
     - 11.55
     - 11.56
     - 12.03
     - 12.05
   * - res_bcs
     - 16.46
     - 16.47
     - 17.08
     - 17.11

Each netlist lands within 0.03 of a code on the sizing that uses its own
end term: the ``c`` netlist keeps the card's, and the ``rc`` netlist has
the heads, contacts and straps that the study extracted. So the choice of
the extracted end term in the sizing is borne out after extraction with
``rc``, which is what the specification asks for, while the signed-off
``c`` netlist sits about 0.4 to 0.6 of a code lower. At the sheet pairs the
sizing with the extracted end term leaves residuals of 0.488 and 0.495
LSB (codes 1.50 and 29.50), against the 0.5 LSB row, and the trim bench on
an ``rc`` netlist found 0.467 and 0.479 LSB (section 5.5); that margin is
thin, and it is the ``rc`` netlist that reaches it.

6 Crossings
===========

The binding rows hold at 3.3 V and 37.5 degC, at the typical corner and at
the four corners that cross ss and ff with res_bcs and res_wcs
(architecture section 8). The battery rail may run from 2.7 to 3.6 V and
the sensor reads from 27.5 to 47.5 degC, so the shortest benches of the
block and of the switch primitive are also run at the eight crossings
below. The last two put res_bcs, 47.5 degC and 3.6 V together, where the
switch leakage is highest and a sensor that keeps its 37.5 degC code draws
the most current. These runs are made
outside CI (architecture section 12), and they are not part of the
sign-off. Each figure is held to its row in the locked limits files, which
the command reads.

.. list-table:: Crossings of corner, temperature and supply
   :header-rows: 1

   * - Crossing
     - MOS
     - RES
     - Temperature (degC)
     - Supply (V)
   * - slow_cold
     - ss
     - wcs
     - 27.5
     - 2.7
   * - fast_hot_low_supply
     - ff
     - bcs
     - 47.5
     - 2.7
   * - slow_mos_low_res_cold_high_supply
     - ss
     - bcs
     - 27.5
     - 3.6
   * - slow_mos_low_res_hot_low_supply
     - ss
     - bcs
     - 47.5
     - 2.7
   * - fast_mos_high_res_cold_high_supply
     - ff
     - wcs
     - 27.5
     - 3.6
   * - fast_mos_high_res_hot_low_supply
     - ff
     - wcs
     - 47.5
     - 2.7
   * - slow_mos_low_res_hot_high_supply
     - ss
     - bcs
     - 47.5
     - 3.6
   * - fast_mos_low_res_hot_high_supply
     - ff
     - bcs
     - 47.5
     - 3.6

6.1 Benches and command
-----------------------

The block runs the current and trim benches of section 4.2, on the
capacitance-only netlist that it is signed off on and on Magic's R/C
netlist of section 5.5. The switch bench (``benches/switch.sp``) runs on
switch_pair and switch_gate as ``signoff/primitives.toml`` extracts them.
Every run takes its models, temperature and supply from the header of
``vinebridge.bridge.common`` at the crossing. The switch deck is composed
as signoff composes it, with the title, the header, the cells and then the
bench. The crossings are a constant of ``vinebridge.crossings``.

The current and trim benches balance the bridge at the crossing's own
temperature. The sensor is trimmed once, at 37.5 degC, and keeps its code
for life (architecture section 13), so the command also runs a trimmed
bench. It makes the trim bench's search at 37.5 degC with the crossing's
MOS corner, RES corner and supply, and keeps the code nearest the balance
of the corner's own RES setting and of each extreme sheet pair. At the
crossing's temperature and supply it then holds each setting at its code,
at levels L and H with pwm at 0 and at 1, and reads mu and the supply
current. Each clock period is H in its second half and H in its first half
with probability mu, so the supply current over a period is::

   I = (1 + mu) / 2 * I_H + (1 - mu) / 2 * I_L

which at mu = 0.5 is the 3/4 H and 1/4 L of the current bench. A mu
outside 0 to 1 is held at the end it passes, because the modulator then
gives all ones or all zeros. The trimmed bench is held to the rows below.

.. list-table:: Rows of the trimmed bench
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Source
   * - residual_lsb, at 37.5 degC
     - trim_coverage
     - <= 0.5 LSB
     - signoff/bridge.limits.toml
   * - bridge_ua, own setting, worse of pwm 0 and 1
     - supply_current
     - <= 6 uA
     - signoff/bridge.limits.toml
   * - mu_least, over the three settings and both pwm levels
     - mu_above_zero
     - > 0
     - vinebridge.crossings
   * - mu_greatest, over the same
     - mu_below_one
     - < 1
     - vinebridge.crossings

The modulator saturates once mu leaves 0 to 1, and the sensor then reads
nothing, so the two mu rows have open bounds. The margin of the least and
greatest mu to 0.07 and 0.89, which architecture section 4 expects of both
codes that bracket the balance, is printed beside them.

The PWM trim duty-cycles one further step into both Rn arms, so it only
raises Rn, and a sensor with the PWM trim keeps the lower of the two codes
that bracket the balance at 37.5 degC ("A 6.6-uW Wheatstone-Bridge
Temperature Sensor for Biomedical Applications", section II-B). Where the
nearest code is the upper one, pwm at 1 puts the arms one step beyond the
bracket. The same figures at the lower code are therefore printed too,
with the prefix ``bracket_``, and are held to no row.

.. code-block:: sh

   signoff extract signoff/primitives.toml --out build/crossings/extract \
       --to build/crossings/extracted switch_pair switch_gate
   python3 -m vinebridge.crossings \
       --netlist build/extracted/c/wheatstone_bridge.spice \
       --netlist-rc build/extracted/rc/wheatstone_bridge.spice \
       --switch-cells build/crossings/extracted \
       --work build/crossings --jobs 2 --out data/crossings.csv

The command prints a table and writes ``data/crossings.csv``, one line for
each bench, netlist and crossing, with every figure, the limit of each row
and the time of the run. Its exit status is given below.

.. list-table:: Exit status of the crossings command
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every figure holds its row
   * - 1
     - an input is missing or unreadable, or a run failed or gave no figure
   * - 3
     - every run gave its figures, and one or more miss a row

The extraction of the two switch cells took 1.5 s. The cells were
extracted before the change to ``vinebridge/primitives/switches.py`` that
adds the description of the contacts (commit 87332c4), which leaves every
layout byte-identical. ``signoff sim`` extracts the cells again, and at the
two new crossings it gave the same on-resistance and leakage as the cells
used here, as the comparisons below show.

The command took 7 min 44 s on two cores (15 min 6 s of CPU), with two
ngspice processes of one thread each at most, on a machine shared with
other work. It exited with status 3. The run times of each bench are
listed below.

.. list-table:: Time of one run at a crossing
   :header-rows: 1

   * - Bench
     - Netlist
     - Each run (s)
     - Eight runs (s)
   * - current
     - c
     - 2.0 to 2.3
     - 17.3
   * - current
     - rc
     - 3.5 to 5.1
     - 33.7
   * - trim
     - c
     - 6.4 to 34.7
     - 121.7
   * - trim
     - rc
     - 17.8 to 56.1
     - 273.4
   * - switch
     - c
     - 0.2 to 0.4
     - 2.1
   * - trimmed
     - c
     - 10.7 to 22.3
     - 115.6
   * - trimmed
     - rc
     - 28.0 to 69.9
     - 363.8

At 27.5 degC the trim deck's window, which the sizing predicts at
37.5 degC, misses a balance, and the deck is run again over every code, so
these runs take about three times as long. The trimmed bench's search at
37.5 degC finds its balance in the first window. Ten decks fell back to
gmin stepping from the nodeset. These were both trim decks at slow_cold on
the capacitance-only netlist, the first trim deck at three 47.5 degC
crossings on the R/C netlist (fast_mos_high_res_hot_low_supply,
slow_mos_low_res_hot_low_supply and fast_mos_low_res_hot_high_supply),
the trimmed bench's search at slow_cold on the R/C netlist, and its held
deck at slow_cold on the capacitance-only netlist and at three 47.5 degC
crossings on the R/C netlist.

6.2 Figures
-----------

The supply current of the current bench is held to the supply_current row
(6 uA). The L level and the code are printed beside it.

.. list-table:: Supply current at the crossings
   :header-rows: 1

   * - Crossing
     - Code, c
     - Current, c (uA)
     - L level, c (uA)
     - Code, rc
     - Current, rc (uA)
     - L level, rc (uA)
     - Row
   * - slow_cold
     - 7
     - 3.248
     - 3.689
     - 7
     - 3.222
     - 3.658
     - met
   * - fast_hot_low_supply
     - 19
     - 4.023
     - 4.573
     - 19
     - 3.984
     - 4.525
     - met
   * - slow_mos_low_res_cold_high_supply
     - 14
     - 5.766
     - 6.546
     - 15
     - 5.627
     - 6.393
     - met
   * - slow_mos_low_res_hot_low_supply
     - 19
     - 4.018
     - 4.567
     - 19
     - 3.978
     - 4.518
     - met
   * - fast_mos_high_res_cold_high_supply
     - 7
     - 4.338
     - 4.929
     - 7
     - 4.303
     - 4.886
     - met
   * - fast_mos_high_res_hot_low_supply
     - 10
     - 3.074
     - 3.491
     - 11
     - 3.005
     - 3.417
     - met
   * - slow_mos_low_res_hot_high_supply
     - 19
     - 5.367
     - 6.101
     - 19
     - 5.314
     - 6.036
     - met
   * - fast_mos_low_res_hot_high_supply
     - 19
     - 5.369
     - 6.104
     - 19
     - 5.316
     - 6.039
     - met

The trim residual is held to the trim_coverage row (0.5 LSB). It is the
worst of the corner's own RES setting and the two extreme sheet pairs, as
in section 4.2. The PWM step was 1.000 to 1.003 codes at every crossing.

.. list-table:: Trim residual at the crossings
   :header-rows: 1

   * - Crossing
     - Code, c
     - Residual, c (LSB)
     - Row, c
     - Code, rc
     - Residual, rc (LSB)
     - Row, rc
   * - slow_cold
     - 7
     - 0.603
     - missed
     - 7
     - 0.408
     - met
   * - fast_hot_low_supply
     - 19
     - 1.138
     - missed
     - 19
     - 1.728
     - missed
   * - slow_mos_low_res_cold_high_supply
     - 14
     - 0.604
     - missed
     - 15
     - 0.321
     - met
   * - slow_mos_low_res_hot_low_supply
     - 19
     - 1.140
     - missed
     - 19
     - 1.729
     - missed
   * - fast_mos_high_res_cold_high_supply
     - 7
     - 0.604
     - missed
     - 7
     - 0.407
     - met
   * - fast_mos_high_res_hot_low_supply
     - 10
     - 1.138
     - missed
     - 11
     - 1.728
     - missed
   * - slow_mos_low_res_hot_high_supply
     - 19
     - 1.138
     - missed
     - 19
     - 1.728
     - missed
   * - fast_mos_low_res_hot_high_supply
     - 19
     - 1.137
     - missed
     - 19
     - 1.727
     - missed

The switch pair is held to the switch_on_resistance row (4 kOhm) and the
switch_leakage row (100 pA). One gate alone is printed beside them, at the
crossing and at 47.5 degC.

.. list-table:: Switch pair at the crossings
   :header-rows: 1

   * - Crossing
     - On (kOhm)
     - Off (pA)
     - Gate (kOhm)
     - Gate at 47.5 degC (kOhm)
     - Rows
   * - slow_cold
     - 2.159
     - 0.083
     - 1.080
     - 1.133
     - met
   * - fast_hot_low_supply
     - 1.421
     - 10.95
     - 0.711
     - 0.711
     - met
   * - slow_mos_low_res_cold_high_supply
     - 1.043
     - 0.118
     - 0.522
     - 0.557
     - met
   * - slow_mos_low_res_hot_low_supply
     - 2.265
     - 0.456
     - 1.133
     - 1.133
     - met
   * - fast_mos_high_res_cold_high_supply
     - 0.784
     - 16.24
     - 0.392
     - 0.419
     - met
   * - fast_mos_high_res_hot_low_supply
     - 1.421
     - 10.95
     - 0.711
     - 0.711
     - met
   * - slow_mos_low_res_hot_high_supply
     - 1.113
     - 0.571
     - 0.557
     - 0.557
     - met
   * - fast_mos_low_res_hot_high_supply
     - 0.838
     - 27.30
     - 0.419
     - 0.419
     - met

The figures of the sensor trimmed at 37.5 degC are listed below for each
netlist. The residual is that of the search at 37.5 degC with the
crossing's corners and supply. Code, mu and current are those of the
corner's own RES setting, and the least and greatest mu are taken over
the own setting and both extreme sheet pairs.

.. list-table:: Sensor trimmed at 37.5 degC, capacitance-only netlist
   :header-rows: 1

   * - Crossing
     - Residual at 37.5 degC (LSB)
     - Code
     - mu, pwm 0
     - mu, pwm 1
     - Current, pwm 0 (uA)
     - Current, pwm 1 (uA)
     - Least mu
     - Greatest mu
     - Margin to 0.07 to 0.89
     - Rows missed
   * - slow_cold
     - 0.391
     - 9
     - 0.854
     - 1.014
     - 3.039
     - 2.949
     - 0.761
     - 1.014
     - -0.124
     - mu_below_one
   * - fast_hot_low_supply
     - 0.466
     - 16
     - 0.132
     - 0.282
     - 4.315
     - 4.205
     - 0.132
     - 0.415
     - +0.062
     - none
   * - slow_mos_low_res_cold_high_supply
     - 0.466
     - 16
     - 0.724
     - 0.859
     - 5.498
     - 5.357
     - 0.724
     - 0.979
     - -0.089
     - none
   * - slow_mos_low_res_hot_low_supply
     - 0.467
     - 16
     - 0.131
     - 0.281
     - 4.309
     - 4.200
     - 0.131
     - 0.414
     - +0.061
     - none
   * - fast_mos_high_res_cold_high_supply
     - 0.393
     - 9
     - 0.854
     - 1.014
     - 4.059
     - 3.938
     - 0.761
     - 1.014
     - -0.124
     - mu_below_one
   * - fast_mos_high_res_hot_low_supply
     - 0.392
     - 9
     - 0.276
     - 0.454
     - 3.186
     - 3.087
     - 0.173
     - 0.454
     - +0.103
     - none
   * - slow_mos_low_res_hot_high_supply
     - 0.466
     - 16
     - 0.132
     - 0.282
     - 5.757
     - 5.610
     - 0.132
     - 0.415
     - +0.062
     - none
   * - fast_mos_low_res_hot_high_supply
     - 0.465
     - 16
     - 0.132
     - 0.282
     - 5.759
     - 5.612
     - 0.132
     - 0.415
     - +0.062
     - none

.. list-table:: Sensor trimmed at 37.5 degC, R/C netlist
   :header-rows: 1

   * - Crossing
     - Residual at 37.5 degC (LSB)
     - Code
     - mu, pwm 0
     - mu, pwm 1
     - Current, pwm 0 (uA)
     - Current, pwm 1 (uA)
     - Least mu
     - Greatest mu
     - Margin to 0.07 to 0.89
     - Rows missed
   * - slow_cold
     - 0.477
     - 9
     - 0.783
     - 0.945
     - 3.036
     - 2.942
     - 0.783
     - 1.089
     - -0.199
     - mu_below_one
   * - fast_hot_low_supply
     - 0.479
     - 17
     - 0.192
     - 0.336
     - 4.197
     - 4.092
     - 0.192
     - 0.548
     - +0.122
     - none
   * - slow_mos_low_res_cold_high_supply
     - 0.479
     - 17
     - 0.768
     - 0.898
     - 5.347
     - 5.214
     - 0.768
     - 1.089
     - -0.199
     - mu_below_one
   * - slow_mos_low_res_hot_low_supply
     - 0.477
     - 17
     - 0.191
     - 0.336
     - 4.191
     - 4.087
     - 0.191
     - 0.548
     - +0.121
     - none
   * - fast_mos_high_res_cold_high_supply
     - 0.480
     - 9
     - 0.783
     - 0.945
     - 4.055
     - 3.928
     - 0.783
     - 1.089
     - -0.199
     - mu_below_one
   * - fast_mos_high_res_hot_low_supply
     - 0.479
     - 9
     - 0.205
     - 0.386
     - 3.182
     - 3.083
     - 0.205
     - 0.548
     - +0.135
     - none
   * - slow_mos_low_res_hot_high_supply
     - 0.479
     - 17
     - 0.192
     - 0.337
     - 5.598
     - 5.459
     - 0.192
     - 0.548
     - +0.122
     - none
   * - fast_mos_low_res_hot_high_supply
     - 0.480
     - 17
     - 0.192
     - 0.337
     - 5.601
     - 5.461
     - 0.192
     - 0.548
     - +0.122
     - none

The sheet pairs keep the same codes at every crossing, and their mu
depends only on the netlist and the temperature, within 0.001. The table
below gives mu at every kept code, and at the lower of the two codes that
bracket the balance.

.. list-table:: mu at the codes kept from 37.5 degC, by setting
   :header-rows: 1

   * - Netlist
     - Temperature (degC)
     - Setting
     - Code
     - mu, pwm 0
     - mu, pwm 1
     - Lower code
     - mu, pwm 0
     - mu, pwm 1
   * - c
     - 27.5
     - own, res_wcs
     - 9
     - 0.854
     - 1.014
     - 8
     - 0.683
     - 0.854
   * - c
     - 27.5
     - own, res_bcs
     - 16
     - 0.724
     - 0.859
     - 16
     - 0.724
     - 0.859
   * - c
     - 27.5
     - rsil 6.02 / rhigh 1700
     - 1
     - 0.761
     - 0.979
     - 1
     - 0.761
     - 0.979
   * - c
     - 27.5
     - rsil 7.98 / rhigh 1020
     - 29
     - 0.798
     - 0.898
     - 28
     - 0.694
     - 0.798
   * - c
     - 47.5
     - own, res_wcs
     - 9
     - 0.276
     - 0.454
     - 8
     - 0.086
     - 0.276
   * - c
     - 47.5
     - own, res_bcs
     - 16
     - 0.132
     - 0.282
     - 16
     - 0.132
     - 0.282
   * - c
     - 47.5
     - rsil 6.02 / rhigh 1700
     - 1
     - 0.173
     - 0.415
     - 1
     - 0.173
     - 0.415
   * - c
     - 47.5
     - rsil 7.98 / rhigh 1020
     - 29
     - 0.214
     - 0.325
     - 28
     - 0.099
     - 0.214
   * - rc
     - 27.5
     - own, res_wcs
     - 9
     - 0.783
     - 0.945
     - 9
     - 0.783
     - 0.945
   * - rc
     - 27.5
     - own, res_bcs
     - 17
     - 0.768
     - 0.898
     - 17
     - 0.768
     - 0.898
   * - rc
     - 27.5
     - rsil 6.02 / rhigh 1700
     - 2
     - 0.885
     - 1.089
     - 1
     - 0.664
     - 0.886
   * - rc
     - 27.5
     - rsil 7.98 / rhigh 1020
     - 30
     - 0.831
     - 0.929
     - 29
     - 0.730
     - 0.831
   * - rc
     - 47.5
     - own, res_wcs
     - 9
     - 0.205
     - 0.386
     - 9
     - 0.205
     - 0.386
   * - rc
     - 47.5
     - own, res_bcs
     - 17
     - 0.192
     - 0.336
     - 17
     - 0.192
     - 0.336
   * - rc
     - 47.5
     - rsil 6.02 / rhigh 1700
     - 2
     - 0.321
     - 0.548
     - 1
     - 0.076
     - 0.322
   * - rc
     - 47.5
     - rsil 7.98 / rhigh 1020
     - 30
     - 0.260
     - 0.368
     - 29
     - 0.147
     - 0.260

The largest period current of a sheet pair is 5.719 uA on the
capacitance-only netlist (rsil 6.02 / rhigh 1700, code 1, pwm 0, at
fast_mos_low_res_hot_high_supply) and 5.476 uA on the R/C netlist. At the
lower code it is 5.712 uA on the R/C netlist (code 1). The supply_current
row is held at the corner's own setting, so these are printed only.

6.3 Comparisons
---------------

``signoff sim`` runs a bench at a corner of the limits file with the
supply and temperature set by ``--at vdd=... --at temp=...``. Run so at
each crossing, on the corner with the same MOS and RES sections, it gave
the same current, trim residual, on-resistance and leakage as the
capacitance-only runs above, to the six digits that ``data/crossings.csv``
holds. The runs at the two new crossings took 27 s and 29 s for the bridge
benches. Their figures are kept with the others in
``tests/cases/crossings/signoff_sim.csv``, and ``tests/test_crossings.py``
holds the recorded run to them.

The bridge current is also compared with a hand calculation. With outp and
outn held at half the supply, each level draws VDD / 2 times the sum of
one Rp arm's and one Rn arm's conductance, and the average at mu = 0.5
weighs level H by 3/4 and level L by 1/4. The arms are taken from the
resistor study's fits at the crossing's RES corner and temperature, with
the code that the bench printed and no switch resistance. The simulated
current of the current bench lies within 2 % of the hand value at every
crossing. Levels H and L swapped would move the figure by about 6 %.

The trimmed bench is compared in the same way at every crossing, setting,
code and pwm level, with the PWM resistor as one more step in the Rn arm
and with the mu that the bench found. The capacitance-only netlist keeps
the model card's end term of each resistor and the R/C netlist takes
Magic's head contacts, so the arms are taken from the study's fits with
the card's end term for the first and with the extracted one for the
second. The period current lies within 0.37 % of the hand value on the
capacitance-only netlist and within 0.69 % on the R/C netlist. The mu
that equation (3) gives from the same arms lies within 0.001 and 0.007 of
the bench's. The test allows 1.5 % and 0.02, against about 0.15 in mu for
one step and about 0.29 for the 10 degC between 37.5 degC and a crossing.
Each kept code lies within 0.5 codes of the balance that the sizing
predicts at 37.5 degC. mu at the lower code with pwm at 1 equals mu at the
code above it with pwm at 0 within 0.0013, so the PWM resistor is one
step. In one probe at the corner of fast_hot_low_supply at 37.5 degC on
the capacitance-only netlist, outside the recorded run, the held deck gave
the trim deck's mu at every kept code within 1e-10.

6.4 Reading
-----------

The supply current of the current bench holds at every crossing. Its worst
is 5.766 uA on the capacitance-only netlist (5.627 uA on the R/C netlist)
at ss, res_bcs, 27.5 degC and 3.6 V, against 5.124 uA at slow_mos_low_res
at 3.3 V and 37.5 degC (section 5.6), which leaves 4 % to the row. At the
new crossings at 47.5 degC and 3.6 V it reads 5.367 and 5.369 uA (5.314
and 5.316 uA on the R/C netlist). The L level reaches 6.55 uA. It is a
peak, printed and not held to the row (architecture section 4).

The trim bench's residual misses its row at every crossing on the
capacitance-only netlist and at the five 47.5 degC crossings on the R/C
netlist. The bench balances mu at 0.5 at the crossing's temperature, and
there one of the two extreme sheet pairs needs a code beyond an end of the
string. At 47.5 degC the pair of rsil 7.98 with rhigh 1020 Ohm/sq needs
0.64 steps beyond code 31 on the capacitance-only netlist and 1.23 steps
on the R/C netlist. At 27.5 degC the pair of rsil 6.02 with rhigh
1700 Ohm/sq needs 0.10 steps below code 0 on the capacitance-only netlist
and stays at code 0 on the R/C netlist. The corner's own RES setting
stays within 0.46 LSB at every crossing. The string is sized for a margin
of 1.5 codes at 37.5 degC (architecture section 4), and the 5-bit trim is
made at 37.5 degC, as in the letter, section III-A, so a balance sought at
27.5 or 47.5 degC is not an operating case of the sensor. These figures
are nonetheless misses at those crossings, and they are reported so.

Trimmed at 37.5 degC, the sensor holds the trim_coverage row at every
crossing's corners and supply, with residuals of 0.391 to 0.467 LSB on the
capacitance-only netlist and 0.477 to 0.480 LSB on the R/C netlist. The
last leaves 0.02 LSB to the row. It holds the supply_current row at every
crossing. The current is highest at res_bcs, 47.5 degC and 3.6 V, with
5.759 uA on the capacitance-only netlist and 5.601 uA on the R/C netlist,
which is 7.3 % and 5.4 % above the current bench at the same crossing,
because the code kept from 37.5 degC runs at mu near 0.13 to 0.19 and
draws level L for longer. At 27.5 degC it draws less than the current
bench (5.498 against 5.766 uA at slow_mos_low_res_cold_high_supply). The
worst current over every crossing, 5.766 uA, remains that of the current
bench.

mu stays above 0 at every crossing, with its least at 0.131 on the
capacitance-only netlist and 0.191 on the R/C netlist. It misses the
mu_below_one row at 27.5 degC, at two crossings on the capacitance-only
netlist (slow_cold and fast_mos_high_res_cold_high_supply, res_wcs, own
code 9 with pwm at 1, mu 1.014) and at all three on the R/C netlist
(the pair of rsil 6.02 with rhigh 1700 Ohm/sq, code 2 with pwm at 1,
mu 1.089). In each case the kept code is the upper of the two that bracket
the balance, so pwm at 1 puts the arms one step beyond it. At the lower
code, which the sensor keeps once its PWM trim is built, mu lies within
0.683 to 0.979 at 27.5 degC and 0.086 to 0.415 at 47.5 degC on the
capacitance-only netlist, and within 0.664 to 0.945 and 0.076 to 0.386 on
the R/C netlist, inside 0 to 1 at every crossing and setting. It does not
stay within the 0.07 to 0.89 that architecture section 4 expects. The
greatest mu reaches 0.979 on the capacitance-only netlist, at rsil 6.02
with rhigh 1700 Ohm/sq, code 1 with pwm at 1 at 27.5 degC, where that
netlist's card end term puts the balance at 37.5 degC near code 1.1
instead of the sizing's 1.5. On the R/C netlist it reaches 0.945 at
res_wcs, code 9 with pwm at 1. The least is 0.076 on the R/C netlist,
0.006 inside the expectation. The letter notes that the PWM trim's ac
component uses up to about 20 % of the modulator's input range (section
II-B), which a greatest mu of 0.979 would not leave.

The switch pair holds both rows at every crossing. The largest
on-resistance is 2.265 kOhm at ss, 2.7 V and 47.5 degC, where one gate
reads 1.133 kOhm against the 1.2 kOhm that the supply row allows
(architecture section 5). The largest leakage is 27.3 pA at ff, res_bcs,
3.6 V and 47.5 degC, one of the new crossings.

No locked row is missed by the sensor as it is used, trimmed at 37.5 degC
and read from 27.5 to 47.5 degC at 2.7 to 3.6 V, at these crossings. The
misses of the trim_coverage row come from the trim bench's balance at
27.5 and 47.5 degC. The mu_below_one row of this command is missed where
the kept code is the upper bracketing code and pwm is at 1.

7 Process spread
================

The trimmed_spread row draws mismatch only, at the typical sheet
resistances. This study adds the kit's global spread of the sheet
resistances and follows each sensor through the one-point trim at
37.5 degC of "A 6.6-uW Wheatstone-Bridge Temperature Sensor for Biomedical
Applications" (sections II-B and III-A), once with the 5-bit string alone and once
with the 12-bit trim. It runs outside CI and is not part of the sign-off.

7.1 Method
----------

Each of 200 draws (seeds 1 to 200) runs on the capacitance-only extracted
netlist at 3.3 V, with the capacitors left out as in every DC bench. Its
model header is written from the kit's own files: the ``_norm`` parameters
read out of section res_typ_stat of cornerRES.lib, then
resistors_stat.lib, which draws the global sheets by ``gauss`` (rsil
4.67 %, rhigh 8.33 %, independent, and rppd, res_area and res_rpara), and
resistors_mod_mismatch.lib in place of resistors_mod.lib, so that every
bar also carries its mismatch. The MOS devices are at mos_tt_mismatch, and
the other libraries are those of a signoff sample. Two behavioural sources
on spare nodes read the drawn rsh_rsil and rsh_rhigh back out of ngspice.

Runs confirmed the draws. Seed 1 gave rsh_rsil 7.29554 and rsh_rhigh
1230.89 Ohm/sq in every deck, including a separate deck of two bars, and
seeds 2 and 3 gave other values. The mismatch is on: at code 12 the ratio
of the two Rn arms is 0.99696 for seed 1 (twice) and 0.99843 for seed 2,
against 0.999985 at res_typ, and the trim string's worst DNL is 0.033 and
0.031 LSB against 0.0000.

A draw takes two decks. The first sweeps every code at the four levels at
37.5 degC. The second sweeps the four levels over 27.5 to 47.5 degC at the
codes that the trims pick, and moves the code source between sweeps with
``alter``, which leaves the drawn values alone. Neither deck uses
alterparam or reset, so each deck parses its draws once. The second deck must read back the same sheets and the
same mu at 37.5 degC within 1e-5 (draw 1 agreed within 3e-11), or the
draw fails.

Both trims aim at the typical master line, the least-squares line of the
sizing's mu over the range at res_typ, mu = 1.58482 - 0.0290041 T, which
is 0.497164 at 37.5 degC. The error of a mu at T is
(mu - line(T)) / slope, so a positive error reads warm.

- The 5-bit trim takes the code whose mu at 37.5 degC is nearest the line.
  The draw's figure is its error of largest magnitude over the five
  temperatures.
- The 12-bit trim takes the code c whose mu with pwm at 0 and at 1
  brackets the line at 37.5 degC, and the duty
  d = (target - mu0) / (mu1 - mu0). With outp and outn held, Ierr is
  linear in every arm's conductance (architecture section 3), and the Rp
  levels alone set Ierr,L - Ierr,H, so mu is linear in the time average
  of the Rn conductance. The trimmed mu(T) is therefore
  (1 - d) mu(c, pwm 0, T) + d mu(c, pwm 1, T). A test holds this mix to
  the balance of the averaged conductances with unequal arms.
- The same on the 7-bit grid takes the setting (c, k/128), k from 0 to
  127, whose mu at 37.5 degC is nearest the line.

Every draw is also trimmed against a second line, the typical extracted
line. The master curve of the letter is a linear curve that describes the
parts themselves (section III-A), so a production master line would be
fitted to the typical part. The sizing's line is a pre-layout model, and
its slope lies about 1 % off that of the extracted block. The typical
extracted line is the least-squares line over the range of the typical
corner's own mu after its 12-bit trim against the sizing's line,
mu = 1.59248 - 0.0292846 T, which is 0.494304 at 37.5 degC and 0.97 %
steeper than the sizing's line. Each draw is trimmed again at 37.5 degC
to this line's value with the same three trims, and its errors are taken
against this line. The data file holds these figures in the columns that
begin with ``typical_line_``, and two comment lines give the line and the
typical corner against it.

The second line needed one further deck and no new draw. Its target lies
0.0029 of mu below the first, which moved draw 106 (in a gap between two
codes, see below) from code 11 to the top of code 10, whose range had not
been swept. The command sweeps such codes in a deck of their own with the
same seed, which must read back the same sheets and the same mu at
37.5 degC as the cached code sweep, and adds them to the draw's cached
values. Every other draw and the typical corner had their codes cached.

The command and its time on the machine shared with other runs were:

.. code-block:: text

   python3 -m vinebridge.bridge.spread --netlist build/extracted/c/wheatstone_bridge.spice \
       --draws 200 --jobs 3 --work build/spread/c --out data/process_spread.csv
   python3 -m vinebridge.bridge.spread --plot data/process_spread.csv doc/plots/process_spread.png

The run took 1365 s on three cores for the 200 draws and the typical
corner, 20.3 s a draw on one core (14.7 to 26.9 s). 13 of its 402 decks
needed gmin stepping from the nodeset. One draw on the R/C netlist took
81 s, so the R/C comparison over 40 draws was not run.

The same command, run again for the second line, read every draw from
the cache and took 6 s, of which 5.1 s was the deck of draw 106 at code
10. A further run simulated nothing, took 1.0 s and wrote a byte-identical
data file. The plot command took 2.5 s. The columns and comment lines of
the first line are unchanged by the second.

7.2 Results
-----------

The drawn sheets agree with the library. The means lie 0.50 (rsil) and
0.48 (rhigh) standard errors below the nominals, the standard error being
the library's sigma over the square root of 200, and each sigma lies 0.12
of its own standard error above the library's. The two sheets are
correlated by -0.095 over the draws, against a standard error of 0.07.

.. list-table:: Drawn sheet resistances, 200 draws, against resistors_stat.lib
   :header-rows: 1

   * - Sheet
     - Mean (Ohm/sq)
     - Library
     - Sigma
     - Library
     - Range of the draws (Ohm/sq)
   * - rsil
     - 6.988
     - 7.0
     - 4.70 %
     - 4.67 %
     - 6.23 to 7.93
   * - rhigh
     - 1356.2
     - 1360
     - 8.38 %
     - 8.33 %
     - 1088 to 1606

The errors after each trim are given below, against the sizing's master
line and against the typical extracted line. The 3-sigma bounds are the
least mean - 3 sigma and the greatest mean + 3 sigma over the five
temperatures, and the worst draw is the error of largest magnitude of any
draw. A draw lies outside the letter's bounds when any of its five errors
does.

.. list-table:: Error over 27.5 to 47.5 degC after the trim at 37.5 degC, 200 draws
   :header-rows: 1

   * - Trim
     - Mean - 3 sigma (degC)
     - Mean + 3 sigma (degC)
     - Least, greatest (degC)
     - Worst draw (degC)
     - Letter (degC)
     - Draws outside
   * - 5-bit
     - -4.95 at 42.5
     - +5.43 at 47.5
     - -2.88, +3.69
     - +3.69 (seed 153, 47.5 degC)
     - about +-2.5
     - 36
   * - 12-bit, exact duty
     - -0.007 at 37.5
     - +0.302 at 47.5
     - -0.032, +0.299
     - +0.299 (seed 66, 47.5 degC)
     - below +0.2 / -0.1, 3 sigma
     - 200
   * - 12-bit, k/128
     - -0.040 at 37.5
     - +0.338 at 47.5
     - -0.032, +0.321
     - +0.321 (seed 38, 47.5 degC)
     - below +0.2 / -0.1, 3 sigma
     - 200
   * - 5-bit, typical extracted line
     - -5.00 at 42.5
     - +5.25 at 47.5
     - -2.98, +3.46
     - +3.46 (seed 153, 47.5 degC)
     - about +-2.5
     - 30
   * - 12-bit, exact duty, typical extracted line
     - -0.003 at 37.5
     - +0.207 at 47.5
     - -0.000, +0.216
     - +0.216 (seed 106, 47.5 degC)
     - below +0.2 / -0.1, 3 sigma
     - 150
   * - 12-bit, k/128, typical extracted line
     - -0.038 at 37.5
     - +0.244 at 47.5
     - -0.024, +0.263
     - +0.263 (seed 106, 47.5 degC)
     - below +0.2 / -0.1, 3 sigma
     - 110

The letter gives both figures in section III-A for 21 ceramic-packaged
samples. After the 5-bit resistor trim at 37.5 degC "the residual spread
relative to a linear master curve is about +-2.5 degC" (Fig. 6(a)), with
no sigma named. After the 5-bit and 7-bit trims "the residual spread is
then below +0.2 degC/-0.1 degC (3 sigma)" (Fig. 6(d)), the figure also
given in the abstract, section IV and Table I.

The mean and sigma at each temperature are given below. The last three
columns are against the typical extracted line.

.. list-table:: Error at each temperature, mean and sigma over 200 draws (degC)
   :header-rows: 1

   * - Temperature (degC)
     - 5-bit
     - 12-bit, exact duty
     - 12-bit, k/128
     - 5-bit, typical line
     - 12-bit, exact duty, typical line
     - 12-bit, k/128, typical line
   * - 27.5
     - +0.081, 1.547
     - +0.1000, 0.0026
     - +0.1005, 0.0128
     - +0.128, 1.534
     - +0.1900, 0.0017
     - +0.1912, 0.0122
   * - 32.5
     - -0.018, 1.589
     - +0.0015, 0.0023
     - +0.0020, 0.0131
     - -0.017, 1.575
     - +0.0471, 0.0011
     - +0.0483, 0.0125
   * - 37.5
     - -0.020, 1.632
     - -0.0002, 0.0022
     - +0.0003, 0.0135
     - -0.065, 1.618
     - +0.0001, 0.0009
     - +0.0013, 0.0129
   * - 42.5
     - +0.076, 1.676
     - +0.0968, 0.0024
     - +0.0973, 0.0139
     - -0.016, 1.661
     - +0.0508, 0.0013
     - +0.0521, 0.0134
   * - 47.5
     - +0.273, 1.720
     - +0.2941, 0.0027
     - +0.2946, 0.0144
     - +0.132, 1.706
     - +0.2010, 0.0018
     - +0.2023, 0.0139

The histogram gives each draw's worst error. The 12-bit panel also holds
the exact duty against the typical extracted line.

.. image:: plots/process_spread.png

7.3 Reading
-----------

After the 5-bit trim the error is the residual of the step, up to half a
step of 3.6 to 8.3 degC over the sheet pairs (section 4 of the
architecture), so it is spread evenly rather than normally. 36 of the 200
draws lie outside +-2.5 degC and the worst reaches +3.69 degC at code 7,
where the steps are largest. The 3-sigma bounds overstate this spread, and
the least and greatest errors are the better comparison with the letter.
No draw saturated the string, and the codes ran from 4 to 19.

After the 12-bit trim nearly the whole error is systematic. The typical
corner without draws gives +0.100, +0.002, 0, +0.097 and +0.294 degC at the
five temperatures, and the means of the draws lie within 0.0003 degC of
these. Its two parts are the curvature of mu, which the sizing alone gives
as +0.195, +0.050, 0, +0.048 and +0.196 degC after a trim at 37.5 degC,
and a slope of the extracted block about 1 % steeper than the sizing's
line, worth -0.10 degC at 27.5 and +0.10 degC at 47.5. The draws add a
sigma of only 0.002 to 0.003 degC. The upper bound therefore misses the
letter's +0.2 degC by 0.10 degC at 47.5 degC, and the lower bound of
-0.007 degC is well inside -0.1 degC. Draw 1 on the R/C netlist gives
+0.252, +0.078, 0, +0.018 and +0.135 degC, so there the slope differs from
the line the other way and the worst error moves to 27.5 degC.

Against the typical extracted line the slope part is gone. The typical
corner gives +0.190, +0.047, 0, +0.051 and +0.201 degC, within 0.006 degC
of the sizing's own curvature, and the means of the draws agree with it
within 0.0003 degC. The 12-bit error against the sizing's line therefore
reads as three parts:

- The curvature of mu belongs to the design. After a one-point trim at
  37.5 degC it gives about +0.19 degC at 27.5 degC and +0.20 degC at
  47.5 degC against either line, and no master line removes it.
- The slope of the sizing's line gives -0.09 degC at 27.5 degC and
  +0.09 degC at 47.5 degC. A master line fitted to the extracted typical
  part removes it.
- The spread of the draws adds a sigma of 0.0015 degC at both ends and
  0.0007 degC at 32.5 and 42.5 degC, and nearly none at 37.5 degC, for
  either line. The larger sigmas in the tables come mostly from draw 106 alone,
  whose trim cannot reach the target in its gap.

The upper 3-sigma bound against the typical extracted line is
+0.207 degC at 47.5 degC. It misses the letter's +0.2 degC by 0.007 degC,
and 150 of the 200 draws lie above +0.2 degC because the mean at
47.5 degC is already +0.201 degC. The lower bound of -0.003 degC is well
inside -0.1 degC. The worst draw is draw 106 at +0.216 degC, held at the
top of code 10. The 5-bit figures move with the lower target and the
steeper line, and 30 draws lie outside +-2.5 degC against 36.

The kit's statistical library varies the sheet values only, and both
sheets keep their typical temperature coefficients. A global sheet change
that the trim takes out at 37.5 degC then leaves Rp / Rn over temperature
as it was, so the 12-bit figure holds only the mismatch, the switches'
share and the design's own curve. The spread of the temperature
coefficients, packaging stress and the readout, which the letter's
measured figure contains, are not modelled here.

The 7-bit grid adds a sigma of about 0.013 degC, the quantisation of
+-1/256 of a step. The PWM step equals the next code's step within
0.013 steps (one sigma, mismatch alone), so the target can fall between
code c with pwm at 1 and code c + 1 with pwm at 0. One draw (seed 106)
did, in a gap of 2.4 % of a step, and its 12-bit error is -0.032 degC at
37.5 degC.

resistors_mod_mismatch.lib draws each mismatch variable of a bar as
gauss(1, 1, 1), whose mean is 1 and not 0. A 1 um by 14.135 um rhigh bar
with mm_ok = 0 (no draw) reads 1.14 % above resistors_mod.lib, and 60 such
bars at seed 5 read 1.21 % above it on average, while rsil bars lie within
0.03 %. Every draw therefore balances about 0.4 code lower than its
sheets alone predict. The tests hold each draw within one code of the
sizing's prediction once the typical corner's own offset is taken out.
A common scale of Rn is taken out by the trim, so the error figures still
match the typical corner's. signoff's mismatch samples load the same
library. A separate run of one rhigh bar (w 1 um, l 20 um, mm_ok = 0) and one
rsil bar (w 0.5 um, l 20 um, mm_ok = 0) at 37.5 degC read 0.95 % and
0.016 % higher with res_typ_mismatch than with res_typ.
