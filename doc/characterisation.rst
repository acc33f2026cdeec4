==============================================
vinebridge front end: characterisation report
==============================================

This report holds the runs, probes, attempts and timings behind the
figures of ``doc/datasheet.rst``, with the construction of each part, the
method of each bench and the history of the block's sign-off on Magic's
R/C netlist. Its sections follow the parts of the datasheet, which points
here where a figure needs its story. Every figure names the run that made
it, and a run outside CI says so.

1 Unit-resistor arrays
======================

1.1 Construction
----------------

A resistor array (``vinebridge.primitives.ResistorArray``) is one row of
straight unit bars of equal width and length in rsil, rppd or rhigh. The
groups are interdigitated by a pattern string (``AB``, ``ABBA``, ``AAAB``
and so on), which is repeated along the row until every unit is placed.
The units of a group are joined in series, alternately at the top and the
bottom of the row, by Metal2 straps on one track per group. Every junction
is a strap and can be tapped. Each end of the row is closed by one dummy
bar or more, with both heads tied to the port ``dum`` on a Metal2 track of
its own.

The heads carry square contacts in one row across the bar, with no bar
contacts (Magic's 'bar 0'). An array is a single row, so a longer arm is
placed as several arrays side by side or stacked, each with its own end
dummies.

The layout is written as Magic Tcl, and Magic writes the GDS. A KLayout
step (``vinebridge.gdsfix``) then adds EXTBlock (111/0) around every rppd
and rhigh resistor and nSD (7/0) equal to pSD over rhigh, because Magic
leaves both out on this kit. The xschem symbol and schematic are written
from the same parameters, and xschem writes the SPICE netlist for LVS.

The geometry of one bar follows the "SG13G2 Layout Rules" as listed below.

==================  ================  =========================  ============================
Item                rsil              rppd, rhigh                Rule
==================  ================  =========================  ============================
minimum width       0.50 um           0.50 um                    Rsil.a, Rppd.a, Rhi.a
bar gap             0.18 um           0.40 um                    Gat.b, SalBlock side growth
                                                                 0.20 um plus Sal.d
contact to body     0.12 um           0.20 um                    Rsil.b, Rppd.c, Rhi.d
head beyond body    0.35 um           0.43 um                    contact plus Cnt.a and Cnt.d
EXTBlock enclosure  written by Magic  0.18 um, added in KLayout  Rsil.e, Rppd.d, Rhi.e
==================  ================  =========================  ============================

Three array cells are signed off as primitives (datasheet 2.1). Their
units are those of the bridge sizing (``doc/resistor_study.rst``,
section 3). They are the 2 kOhm rsil unit of the Rp arms (Rp is 295 units
and RD 118 units), the same 2 kOhm in rppd for the rival pair, and the
22.3 kOhm rhigh trim step, drawn as the two 31-unit trim strings of the Rn
arms with 32 taps each.

1.2 Arrays bench and the model card
-----------------------------------

The ``arrays`` bench (``benches/arrays.sp``) drives each group of the
extracted netlist end to end with 0.1 V and leaves the taps open. Its post
step (``vinebridge.benches.arrays``) compares each group with its number
of units times the model-card value of one bar, and the groups of one cell
with each other. The value of one bar is computed from the sheet
resistance, width offsets, end term and temperature coefficients read
from resistors_mod.lib and cornerRES.lib. This computation was compared
with ngspice runs of single bars of each model at several temperatures and
corners (``tests/test_models.py``), with agreement better than 0.0001 %.

The group resistances and the rows of the specification in datasheet 2.3
come from ``signoff run signoff/primitives.toml`` on commit cca5e15, which
passed drc, lvs, pex and rebuilt for all three cells. Groups A and B read
the same value in every cell, and the rows are met at all five corners.
The worst value error (0.00028 % at slow_mos_high_res) is the print
resolution of ngspice, because the extracted bars have exactly the drawn
width and length.

1.3 Head-contact check
----------------------

A head that loses one of several contacts still conducts, so neither DRC,
LVS nor the arrays bench can see it. The project's own check
(``vinebridge.checks.contacts``) reads the GDS, finds every resistor head
(GatPoly beyond a PolyRes body) and counts its Cont cuts against the cuts
that fit across it, floor((w - 2 Cnt.d - Cnt.a) / (Cnt.a + Cnt.b)) + 1.
That is one cut for a 0.5 um head and three for a 1 um head. The check
also reads the extracted netlist and requires two heads for every
resistor, so that no bar escapes the count.

The bench ``contacts`` prints the total of missing cuts, and the row
head_contacts of ``signoff/primitives.toml`` holds it to 0. The fault
``missing_head_contact`` deletes one cut from a rhigh head of the built
GDS and is caught by that row.

1.4 Extraction with wire resistance
-----------------------------------

The arrays are signed off with capacitance-only extraction (``c``), which
keeps the model card's end term in each bar. With ``rc`` Magic sets
``postsim=1``, which takes rqrc / w (4.5 Ohm um / w) out of the card's end
term, and adds its own resistance of the contact, the via and the strap.
An rsil head then gains 15.1 Ohm, and an rppd or rhigh head about 10 Ohm
(``doc/resistor_study.rst``, section 2.3).

The run
``signoff run signoff/primitives.toml -D parasitics=rc --only pex,spec``
on commit cca5e15 gave the figures below, for information.

=========================  ===================  ================
Figure                     Worst                Corner
=========================  ===================  ================
arrays.value_error_pct     1.78 % (rsil_array)  fast_mos_low_res
arrays.group_mismatch_pct  0.027 %              fast_mos_low_res
=========================  ===================  ================

The group mismatch of 0.027 % is the real difference of the strap lengths
of groups A and B. The value error would exceed the 1.0 % limit of a row
that compares with the card, and it comes from the end term alone. The
rhigh trim strings, whose heads are a smaller part of each unit, read
0.12 % high. The bridge sizing uses the extracted end term
(``doc/resistor_study.rst``, section 2.3), and the block's sign-off on
Magic's R/C netlist is described in section 6.

2 Switches and logic cells
==========================

2.1 Construction
----------------

A transmission gate (``vinebridge.primitives.switches.TransmissionGate``)
is an sg13_hv_nmos and an sg13_hv_pmos with the same source and drain. The
NMOS row is placed at the bottom and the PMOS row above it in its own
NWell, and Metal1 columns join the source and drain contacts of both rows.
The gates run vertically. The NMOS gates are contacted below the NMOS row
and the PMOS gates above the PMOS row, because the Metal1 columns fill the
space between the rows. A switch with its series dummy is two gates in
series that share the middle column.

Each cell carries a p+ tie strip under the NMOS row (port ``vss``) and an
n+ tie strip over the PMOS row (port ``vdd``), so the bodies are tied
inside the cell and the cell is complete on its own. The HV inverter
(``Inverter``) has one poly line through both rows, contacted in the gap
between them on the source side. The NAND has its series NMOS and
parallel PMOS in the same two rows. Its output joins the NMOS drain to the
middle PMOS column on Metal2, so that the gate contacts sit in the row gap
with no Metal1 beside them.

Four cells are signed off as primitives (datasheet 3.1), switch_pair,
switch_gate, hv_inverter and hv_nand2, and every gate length is 0.45 um.
Their ports are listed in datasheet 3.2. The gate ports of the dummy are
named ``enable`` because the dummy is also the power-down switch.

2.2 Size
--------

The supply row of the block sets the size (architecture section 5). Each
gate must stay at or below 1.2 kOhm at ss, 2.7 V, 47.5 degC with its
source and drain at half the supply. The gate is drawn with an NMOS of
5.5 um and a PMOS of 10 um, which gives 1.133 kOhm there. The leakage row
bounds the width from above. The leakage is dominated by the PMOS drain
junction, which the wider NMOS does not change.

A gate of W 5/10 um measured 1.214 kOhm at that point, because the PMOS
has only about 0.18 V of overdrive and the NMOS carries about 80 % of the
conductance. The NMOS was therefore widened from 5 um to 5.5 um.

2.3 Switch bench, hand check and inverter bench
-----------------------------------------------

The ``switch`` bench (``benches/switch.sp``) holds the switch pair with
both gates on at half the supply, with 10 mV across it, and reads its
resistance (``switch.on_kohm``). A second pair with both gates off has the
full supply across it in each direction, and the larger current into the
grounded end is ``switch.off_pa``. That current includes the junction
leakage of the diffusion to the body and the well, which is what a bridge
node sees. The bench also prints one gate alone at half the supply at the
corner's temperature (``gate_kohm``) and at 47.5 degC (``gate_kohm_hot``),
for information. The RES corner does not affect the switches, so the
corners with equal MOS process read the same.

The switch figures and the rows of the specification in datasheet 3.3
come from ``signoff run signoff/primitives.toml`` on commit afb6e8b, on
the netlist extracted with capacitance. Both rows are met at every corner.
The gate alone at ss, 2.7 V, 47.5 degC reads 1.133 kOhm against the
1.2 kOhm of the supply budget. The schematic, which gives the devices no
drain and source areas, reads the same on-resistance but 57.6 pA of
leakage at ff, 3.6 V, because the model then assumes larger junctions.

The gate resistance is compared at one point with a hand calculation
(``tests/test_switch_hand.py``). A DC sweep of each device alone at ss,
37.5 degC, with its source at 1.35 V, its body on its own rail and 10 mV
across it, gives the threshold by linear extrapolation at the peak of the
transconductance and the gain factor beta = gm / Vds. The square law
R = 1 / (beta (VGS - Vth)) then gives each device, and the gate is the two
in parallel. The hand values of one gate at ss, 2.7 V, 37.5 degC are given
below.

=====================  =======  ============  =======
Device                 Vth (V)  beta (mA/V2)  R (Ohm)
=====================  =======  ============  =======
sg13_hv_nmos 5.5/0.45  0.978    2.019         1332
sg13_hv_pmos 10/0.45   1.168    0.815         6722
=====================  =======  ============  =======

The estimate is 1.112 kOhm and the simulated gate 1.106 kOhm, a ratio of
0.995. The test allows 10 %, which covers the mobility degradation above
the transconductance peak (up to 4.3 % at ff, 3.6 V), and fails on a
factor of two.

The ``inverter`` bench (``benches/inverter.sp``) sweeps the input of the
HV inverter and prints its output swing and trip point, and the output
swing of the NAND, for information. No row reads it, so ``signoff run``
leaves it out, and it is run by ``signoff sim signoff/primitives.toml
inverter``. At the typical corner and 3.3 V both swings are the full
supply and the inverter's trip point is 1.49 V.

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
surrounds. Both are thick-oxide ties, like the switches.

A ring can hold another primitive, centred inside with a clearance of
1.0 um (substrate) or 1.5 um (n-well) from the band, and the tie of that
primitive on the ring's net is strapped to the ring on Metal1. The block
uses the same generator with its own inside. Signoff's LVS refuses a cell
whose schematic holds no device, so each ring cell (datasheet 4.1) is
signed off around an HV inverter.

3.2 Ring check
--------------

R/C extraction turns a ring into a tie on its net and nothing more, so a
ring that is missing, open or cut still extracts and simulates. The
project's ring check (``vinebridge.checks.guard_ring``) reads the GDS and
a description of the rings that each cell must have. The build writes the
description of each ring cell (``build/rings/CELL.toml``) from the
generator's parameters, apart from the drawing.

A substrate ring conducts where Activ lies in pSD and outside NWell, and
an n-well ring where Activ lies in NWell and outside pSD. GatPoly breaks
both. A ring is closed when one merged conductor polygon, with
corner-only contact counted as open, has a hole that holds the inside
area. It must be no narrower than its band anywhere and must reach a
Metal1 shape labelled with its net through a Cont cut. Each ring that
fails any of these counts once in ``guard_ring.open_count``. A GDS, a
description or a netlist that cannot be read, a cell that is not a top
cell of the given GDS, and a GDS that no description names are errors,
never a count.

The bench ``guard_ring`` runs the check on both ring cells with the
extracted netlist, whose ports must hold each ring's net, and the row
guard_ring holds the count to 0. The faults ``ring_missing`` (the ring
drawn as Metal1 only) and ``ring_open`` (a 1 um gap across one side) are
patches of the generator, and both fail the row in the same run.

The cases of the check are drawn from source in ``tests/cases/guard_ring``.
They are listed below by the status that the check reports, and all pass.

=======================  ====================================================
Status                   Cases
=======================  ====================================================
closed and tied          good substrate ring, good n-well ring, a side of two
                         abutting boxes, a label on Metal1 drawing instead
                         of pin
missing                  no ring, and an n-well ring described as a
                         substrate ring
not closed               one side left out, a gap of one database unit, and
                         corner-only contact
cut by that layer        GatPoly across the band, NWell across a substrate
                         ring, and pSD across an n-well ring
narrower than the width  band 0.001 um under its width, and a GatPoly notch
                         (exactly the width passes)
not tied                 label away from the ring, wrong label, no Cont
count 1                  two rings, one open, in both description orders and
                         both file orders
error, no count          missing, garbled or truncated GDS, two top cells,
                         unknown cell, undescribed GDS, bad or incomplete
                         description, netlist without the cell or the net
=======================  ====================================================

The check has known limits, none of which the primitives meet. A ring
inside another ring of the same kind can be satisfied by the outer one.
A ring that is missing in a cell holding other ties of its kind reads "not
closed", and it still counts. The tie is found through one labelled Metal1
shape and one cut, and a label on Metal2 is not followed. The n-well ring
is not required to lie outside nSD or inside ThickGateOx.

4 Bridge on the schematic
=========================

4.1 Bench methods
-----------------

Every DC row of the block (datasheet 5.4) has a bench command
(``python3 -m vinebridge.bridge.benches BENCH``) that writes its decks
around the block's netlist, runs ngspice on one thread in its own folder
and prints its figures. outp and outn are held by ideal sources at half
the supply (or at 1.65 V for the fixed common mode). One level source sets
dac and pwm through behavioural sources at the supply. The trim code is
the voltage of one source that 32 behavioural sources decode into the
one-hot lines, so that nested DC sweeps step the DAC level together with
the trim code, the supply or the temperature. The levels run L and H with
pwm at 0, then H and L with pwm at 1, so that each step of a sweep changes
one input.

mu is read from the settled error currents at both levels,
mu = (Ierr,H + Ierr,L) / (Ierr,L - Ierr,H), and the balancing code is the
code whose mu is nearest 0.5. The search sweeps three codes either side of
the code that the sizing predicts, and it sweeps every code when that
window holds no balance. The sweeps at the balancing code run in a second
deck.

Each DC deck reads a copy of the netlist without its capacitors, which
carry nothing in DC. Every analysis of a deck starts from one set of
control inputs, and the deck's nodeset gives the outputs of the block's
37 HV inverters and 2 NANDs at those inputs, found from the circuit's own
gates. The trim bench, which resets the deck for each sheet pair, moves
the nodeset with alterparam before each reset. A run fails when ngspice
reports a nodeset on a missing net, and when it reaches an operating point
only by its transient op, which is no DC solution. Section 6.1 gives the
reasons and the cost on the R/C netlist.

The method of each bench is given below.

================  ================  ====================================================
Bench             Figure            Method
================  ================  ====================================================
current           bridge_ua         supply current at the balancing code, 3/4 at level
                                    H and 1/4 at level L (a period at balance), with
                                    the L level printed beside it
linearity         error_degc        mu at the balancing code at 27.5 to 47.5 degC in
                                    5 K steps, worst deviation from the least-squares
                                    line divided by its slope
trim              residual_lsb      residual over the bracketing step, worst over the
                                    corner's own RES setting and the sheet pairs rsil
                                    6.02 / rhigh 1700 and rsil 7.98 / rhigh 1020
                                    Ohm/sq, with saturation reading above 0.5
trim_dnl          worst_lsb         both Rn arms at every code from the node currents,
                                    swept from code 31 down to code -1 (no tap), which
                                    gives the Rp arm alone, worst DNL over the 31 steps
supply            shift_degc_per_v  mu at 2.7 V and 3.6 V at the balancing code, over
                                    dmu/dT from 32.5 and 42.5 degC, worst of pwm at 0
                                    and at 1, with the same at 47.5 degC printed beside
                                    it
supply_fixed_vcm  shift_degc_per_v  as supply with outp and outn at 1.65 V
power_down        bridge_na         supply current with enable low, worst of dac and
                                    pwm at 0 and 1
trimmed_spread    error_degc        mu over the range at the balancing code, read
                                    through the typical design's line from the sizing,
                                    worst error
================  ================  ====================================================

The arithmetic is in ``vinebridge.bridge.figures`` and is tested with
cases just past every limit, worst picks in both orders and garbled
tables. ``tests/test_bridge_hand.py`` holds two figure kinds against hand
values on the same netlist. The Rp arms come from the node currents with
no tap selected and the Rn arms from the change with tap 12 selected.
The supply current then agrees with VDD/2 over the arm resistances within
1e-4, and mu agrees with equation (3) of the arm resistances within 1e-4.
The DNL arithmetic is held against strings with planted unit values.

4.2 Results on the schematic
----------------------------

Every row was run on the schematic netlist before the layout existed. The
figures at 37.5 degC below come from ``signoff run signoff/bridge.toml``
in ``.ci/run`` on a clean clone of commit 9d62fd4. Datasheet 5.6 gives the
same rows on the extracted netlist of the layout.

=================  ====  =======  =======  ============  ========  ========  =========  ==========
Corner             Code  Current  L level  Nonlinearity  Trim      Supply    Supply at  Power-down
                         (uA)     (uA)     (degC)        residual  (degC/V)  47.5 degC  (nA)
                                                         (LSB)               (degC/V)
=================  ====  =======  =======  ============  ========  ========  =========  ==========
typical            12    4.361    4.958    0.0980        0.439     0.0049    0.0067     0.18
slow_mos_high_res  9     3.830    4.355    0.0980        0.392     0.0062    0.0084     0.009
fast_mos_low_res   16    5.127    5.821    0.0980        0.465     0.0057    0.0071     2.26
slow_mos_low_res   16    5.124    5.817    0.0979        0.466     0.0097    0.0115     0.009
fast_mos_high_res  9     3.832    4.357    0.0981        0.393     0.0035    0.0050     2.26
=================  ====  =======  =======  ============  ========  ========  =========  ==========

At the sheet pairs the trim bench balances at code 1 (rsil 6.02 / rhigh
1700 Ohm/sq) and code 29 (rsil 7.98 / rhigh 1020 Ohm/sq), with residuals
of 0.118 and 0.109 LSB at every corner, so each corner's own setting is
its worst. The PWM resistor moves mu by 1.000 of the step from the
balancing code to the next. The rows with 40 samples gave the figures
below at the typical corner.

==============================================  =====  ======  ======  =====
Row                                             Limit  Least   Median  Worst
==============================================  =====  ======  ======  =====
trim_dnl (LSB)                                  0.5    0.026   0.034   0.045
trimmed_spread, stretch (degC)                  2.5    0.45    1.21    2.09
supply_sensitivity_fixed_vcm, stretch (degC/V)  0.02   0.0045  0.076   0.258
==============================================  =====  ======  ======  =====

Every binding row is met on the schematic at every corner. The fixed
common mode misses in 36 of 40 samples, as finding 4 of the design review
foresaw, so the readout must hold Vcm at VDD/2.

The figures agree with the hand values of architecture section 4. The
codes are 9, 12 and 16 against about 9, 12 and 17, and the schematic's
codes sit about half a code below the sizing's, because the schematic
keeps the card's end term (section 1.4). The average current is 4.36 uA
at typical and 5.13 uA at res bcs against 4.4 and 5.1 uA, and the L level
5.82 uA at res bcs against 5.8 uA. dmu/dT is -0.0289 to -0.0296 /K
against -0.029 /K, and the nonlinearity is 0.098 degC as the study found.

4.3 Faults on the schematic
---------------------------

Three faults were first planted as patches of the block's generator, so
the schematic and the layout carried them: short_rn_arm (Rn arm 1 with 6
of its 8 fixed segments, failing trim_coverage as the string saturates at
rsil 7.98 / rhigh 1020 Ohm/sq), short_trim_tap_dnl (unit 16 of string T1
shorted in the schematic and the layout, failing trim_dnl with a DNL of -1
at that step) and no_dummy_switch (the dummy switch of Rp arm 1 replaced by
a wire, failing supply_sensitivity). Each of the three was caught in the
same run on the schematic (commit 9d62fd4) and again on the extracted
layout (datasheet 5.11).

The trim-tap short is now planted in the layout only, because the
specification's fault is one short across one trim tap that fails both
trim_dnl and LVS. Its two entries share the patch
``tests/faults/short_trim_tap.patch`` (datasheet 5.11), and the generator
patch of short_trim_tap_dnl was removed then.

4.4 Settling and equation (3) on the schematic
----------------------------------------------

The ``settling`` bench steps the DAC through both return-to-zero edges, H
to L at 40 us and L to H at 80 us, with each level held 40 us so that its
final value is true, and outp and outn held at half the supply. The
settling time is the time from an edge until Ierr stays within 0.1 % of
the step of its final value, worst of the two edges. A window whose last
quarter leaves that band has no final value and is a miss, never the
window's length. The transient's largest step is 200 ns, which reads
3.53 us at typical against 3.54 us at 20 ns. The same transient gives the
dynamic gain term eps, the charge that a low pulse moves beyond its
settled levels over the settled charge of one 32 kHz half period.

The settling figures below come from ``signoff run signoff/bridge.toml``
in ``.ci/run`` on a clean clone of commit c310630.

=================  ====  =============  ======
Corner             Code  Settling (us)  eps
=================  ====  =============  ======
typical            12    3.53           0.0204
slow_mos_high_res  9     4.01           0.0233
fast_mos_low_res   16    3.02           0.0183
slow_mos_low_res   16    3.00           0.0175
fast_mos_high_res  9     4.00           0.0230
=================  ====  =============  ======

The row's limit is 8 us. eps lies between 1.7 % and 2.3 %, near the 1.7 %
that architecture section 3 estimates from the capacitance of the rsil
arms, and the highest RES corner, whose arms hold the most resistance,
has the largest.

The equation (3) check (``make equation3``, ``vinebridge.bridge.check``)
runs at the typical corner at 27.5, 37.5 and 47.5 degC, at the code that
balances at 37.5 degC. A DC run of the block netlist gives Rp at both
levels from the node currents with no tap selected, and both Rn arms from
the change with the code selected, all with their switches. Equation (3)
of those values must agree with mu from the settled levels of the same
run within 0.001, and with a clocked servo within 0.03.

The servo holds outp and outn at half the supply, integrates Ierr on an
ideal capacitor, samples its sign with an ideal comparator at the start of
each 32 kHz period and drives dac with the bit in the first half period
and H in the second. It runs 32 periods to settle and counts the next 512
with triangular weights (a second-order incremental count). It runs on a
reduced copy of the block netlist (``vinebridge.bridge.servo``). In this
copy the rsil arms, the fixed segments and the strings are a few long bars
each, stretched to keep the value of each section with its end terms, and
the 31 open tap switches of each arm and the inverters of the 31 low trim
lines are each merged into one device of m = 31. The three temperatures
run at once, one ngspice thread each.

The check at code 12 on the schematic netlist gave the values below.

==================  ============  ==============  ======  ==========
Temperature (degC)  Equation (3)  Settled levels  Servo   Difference
==================  ============  ==============  ======  ==========
27.5                0.8551        0.8551          0.8589  +0.0038
37.5                0.5719        0.5719          0.5833  +0.0114
47.5                0.2774        0.2774          0.2943  +0.0170
==================  ============  ==============  ======  ==========

The servo reads above equation (3) by about eps (1 - mu), as architecture
section 3 foresees, so the differences grow towards 47.5 degC. The table
is the output of ``make equation3`` in ``.ci/run`` on a clean clone of
commit c310630, where the stage took 231 s on two cores. The faults
swapped_k (k taken as RD / Rp in the Python model) and inverted_dac (the
DAC sense of the block inverted) make the check fail before the servo
runs, at the comparison with the settled levels and at the balance
search.

The servo was also run once on the full schematic netlist at 37.5 degC,
outside CI, with ``python3 -m vinebridge.bridge.servo --code 12 --full
--work build/servo_full`` on one core. It counted mu = 0.5822 (299 ones in
512 periods) in 1331 s, against 0.5833 on the reduced copy, so the
reduction moves mu by 0.0011.

5 Block layout
==============

5.1 Floorplan and routing
-------------------------

``vinebridge.bridge.layout`` draws the block as one flat Magic cell from
the same circuit as the schematic (datasheet 5.1). The rsil array lies on
top. Below it are the switch row and the driver row, and below those the
two rhigh arrays, so that the switches and inverters that hold outp and
outn sit between the two resistor types, as architecture section 6 places
them. The 74 switches stand 3.2 um apart, which leaves room for the
routes between them, and the 39 drivers 1 um apart, so that their NWells
merge. The p+ and n+ tie strips of each MOS row join into a vss rail and a
vdd rail. An n-well ring (vdd) surrounds both MOS rows, and one substrate
ring (vss) surrounds the whole block. Both rings are 1 um wide, and the
ring check finds both closed and tied.

Every primitive keeps to Metal1 and Metal2, so the signal nets run on
Metal3 and Metal4 over the whole block. A via stack lifts each pin to a
Metal3 pad, and a maze router on a 0.64 um grid joins the pads of each
net, Metal3 in x and Metal4 in y, with a cost for each via and for running
against the preferred direction of a layer. Every port is labelled on
Metal3 in the top cell, and vdd and vss on the ring metal.

The router weights its distance guess by 1.25, so a route may be up to
1.25 times the cheapest. That cut the build of every cell from 91 s to
36 s on two cores (runs outside CI).

The floorplan picture of datasheet 5.5 is drawn from the built GDS by
``make picture`` (``vinebridge.bridge.picture``, KLayout), with Metal3,
Metal4 and their vias hidden so that the placement can be seen.

5.2 Area
--------

The sizes of the parts in datasheet 5.5 come from
``python3 -m vinebridge.bridge.layout``. signoff reports
wheatstone_bridge.area_um2 = 129,912 um2 (the bounding box of the GDS)
against the 100,000 um2 of the stretch row, which is missed. The parts
alone come to 99,680 um2, 83,641 of it the rsil array, whose area follows
from the Rp and RD values and the rsil sheet. That leaves no room for the
rings and the gaps between the parts.

The corner right of the MOS rows and of the rhigh arrays is empty, about
240 um by 70 um. Putting the rhigh arrays there would save about
15,000 um2 and still miss the row, and the switches would no longer lie
between the two resistor types, so the floorplan keeps architecture
section 6. The miss stands on ``signoff/pending``.

5.3 Matching arrangement
------------------------

Every array is one row of equal bars with a dummy bar at each end, so each
group sees the same neighbours and the same etch. The rsil row repeats the
pass ABCDABABCABDAB (A Rp1, B Rp2, C RD1, D RD2) 59 times, so that every
14 bars hold 5 bars of each Rp arm and 2 of each RD arm, and every group
is spread over the whole 563 um. The fixed Rn segments alternate bar by
bar (A Rn1, B Rn2), and so do the two trim strings (A T1, B T2), with the
two PWM resistors (C, D) side by side in the middle of the strings. Rn1
and Rn2 therefore see the same gradients, as do Rp1 and Rp2.

The centroids of the groups, measured from the left edge of each array,
are given below.

===============  ==============  ========  ==============
Array            Group           Units     Centroid (um)
===============  ==============  ========  ==============
bridge_rsil      Rp1, Rp2        295, 295  281.23, 281.91
bridge_rsil      RD1, RD2        118, 118  280.41, 281.77
bridge_rn_fixed  Rn1, Rn2 fixed  24, 24    34.10, 35.50
bridge_rhigh     T1, T2          31, 31    45.35, 46.75
===============  ==============  ========  ==============

The centroids of a pair differ by one or two bar pitches (0.68 um in rsil,
1.4 um in rhigh). A linear gradient of the sheet along the row therefore
gives a pair a mismatch of that offset over the length of its row, times
the change of the gradient over the row. That is 0.12 % of the change in
the Rp arms and 1.5 to 2 % of it in the Rn arms.

5.4 Checks and their times
--------------------------

The block is checked by drc on the kit's full KLayout deck, by lvs with
sizes, by pex with capacitance only and by the ring check (bench
guard_ring). ``signoff run signoff/bridge.toml`` in ``.ci/run`` on a clean
clone of commit ddd07bf passed drc, lvs (1,174 devices and 39 ports match,
with sizes) and pex (19.9 pF of wiring). The ring check found no ring
missing, open, cut, narrow or untied.

The times of the steps are given below for that run, on two cores, and
for the run of commit 0f8b708.

==================================  ===========  ===========
Step                                ddd07bf (s)  0f8b708 (s)
==================================  ===========  ===========
drc                                 41           24
lvs                                 25           33
pex                                 28           36
build of every cell with the block  40           35
==================================  ===========  ===========

5.5 Contact columns and tie strips
----------------------------------

A source or drain column, a tie strip or a guard ring side that loses one
of its Cont cuts still conducts through the others, so DRC and LVS pass
with it. The contact check (``vinebridge.checks.contacts --cuts``) counts
these cuts against a description of every column and strip that the build
writes beside the layout (``build/cuts/CELL.toml``). Each region of the
description is a box with the number of cuts that the generator draws in
it. The MOS cell generators give each column the full Activ height of its
row and each tie its diffusion, and work out the count from the row and
tie sizes, not from the painted contact. A contact one cut wide and L long
holds floor((L + Cnt.b) / (Cnt.a + Cnt.b)) cuts, with L the row width less
2 Cnt.c. Magic places one cut in each corner square of a guard ring's
contact row, and the cuts of each side keep Cnt.b from them, so a side
between corners holds floor((L - Cnt.b) / (Cnt.a + Cnt.b)) cuts. The
description of the block is that of each placed cell and ring, moved to
its place.

The check adds one to ``missing_count`` for every cut short of or over the
count of a region and for every cut on Activ that lies in no region, so a
column left out of the description is counted too. It also reads the
extracted netlist and requires the heights of the NMOS and PMOS columns of
each cell to be the widths of its sg13_hv_nmos and sg13_hv_pmos devices. A
description for another kit, a bad or overlapping region, a GDS without a
description and a netlist without the cell are errors, never a count.

The description of the block holds the regions below, and the check found
every count met.

====================================  =======  ======
Kind                                  Regions  Cuts
====================================  =======  ======
NMOS source or drain column           228      2,608
PMOS source or drain column           228      4,772
substrate tie of a MOS cell           113      343
well tie of a MOS cell                113      343
substrate ring (4 corners, 4 sides)   8        4,672
n-well ring (4 corners, 4 sides)      8        2,114
total                                 698      14,852
====================================  =======  ======

The column counts agree with a hand count of the circuit. A row of g gates
has g + 1 columns, so the 115 NMOS devices of the 113 MOS cells need 228
columns. The 8,066 cuts of the MOS cells agree with the counts of the
cells times their instances (96 for each of 74 switch_gate, 24 for each of
37 hv_inverter and 37 for each of 2 hv_nand2). The 4,672 cuts of the
substrate ring agree with 4 + 2 x 1,669 + 2 x 665 worked out from its
inside box.

The bench ``columns`` runs the check on the block in
``signoff/bridge.toml``, and the row column_contacts holds
``columns.missing_count`` to 0. The same bench in
``signoff/primitives.toml`` covers switch_pair, switch_gate, hv_inverter,
hv_nand2 and both ring cells, whose inverter is counted with the ring, and
the row column_contacts of that file holds that count to 0. Its fault
missing_switch_contact deletes the cut at (0.15, 0.20) um from the left
NMOS column of the built switch_gate (found 15, expected 16). Each fault
deletes one cut from the built GDS after ``make``, with
``tests/faults/missing_contact.py CELL X Y``, and DRC and LVS passed with
each.

Two such cuts were deleted from the GDS of the block, one from the bottom side of the substrate ring at
(220.57, -34.38) um and one from a PMOS column of inverter XIT17 at
(52.93, 3.91) um. With either, drc, lvs (1,174 devices and 39 ports
match), the head count of section 1.3 and the ring check of section 3.2
all passed.

Before CI, a run of ``signoff run signoff/bridge.toml --only spec,faults
-j 2`` on a copy of the project with the other faults of the file left
out passed all 9 items of spec in 641 s (column_contacts 0 cuts) and
caught both block faults of datasheet 5.11 in 54 s. A run of ``signoff run
signoff/primitives.toml --only spec,faults -j 2`` passed all 8 items of
spec in 18 s and caught all five faults of that file in 126 s.

6 Extraction with wire resistance
=================================

The specification asks for every row after Magic's R/C extraction. With
``parasitics = "rc"`` signoff's netlist of the block splits every net into
pieces joined by 7,086 wire resistors of 2 mOhm to 1.9e14 Ohm and puts each
of the 944 resistor bodies on a piece of the vss net. It carries 32,396
capacitors against 17,277 on the capacitance-only netlist, and it gives
every kit resistor ``postsim=1``, so that its contacts come from Magic
instead of the card's end term.

The benches run on this netlist under three rules:

- Every DC deck reads a copy of the netlist without its capacitors, which
  carry nothing in DC but cost most of the matrix factor time, and names
  the 39 driven nets in a nodeset, which removes the gmin stepping of a
  cold start (section 4.1 describes the decks, section 6.1 gives the
  cost). The DC decks run at abstol 1e-15.
- The settling transient keeps every capacitor and runs at
  ``abstol=1e-13`` (0.1 pA), because at 1e-15 it stalled on some R/C
  netlists and 1e-13 leaves its figure nearly unchanged (section 6.4).
- The whole R/C sign-off passes, but on two cores, which is CI's budget,
  it alone takes longer than all of CI may (section 6.4).
  ``signoff/bridge.toml`` therefore signs off on ``parasitics = "c"``, and
  ``signoff/pending`` keeps a row whose reason starts with 'tool:' with
  these causes and times. ``make rccheck`` runs every binding row on the
  R/C netlist in CI beside it (section 6.5).

The measurements that led to these rules follow in the order they were
made.

6.1 Cost of a DC deck
---------------------

On the block of commit 250084e the current bench's deck (one operating
point and a sweep of 14 points, typical corner, one core, ``.options acct``
with ``rusage all``) gave the costs below on both netlists, as the deck was
first written and with the changes tried on it.

================== ======================= ====== ==================== ====== =======
Netlist            Deck                    Time   Iterations           Matrix Matrix
                                                                       load   factor
================== ======================= ====== ==================== ====== =======
c                  as written              1.6 s  188                  0.35 s 0.19 s
c, postsim=1 added as written              6.8 s  195                  0.56 s 4.4 s
rc                 as written              53 s   1,828, gmin stepping 5.9 s  40.6 s
rc                 capacitors left out     20.7 s 3,597, gmin stepping 9.6 s  6.7 s
rc                 capacitors left out,    16.8 s 223                  14.6 s 0.8 s
                   nodeset of 1,000 nets
================== ======================= ====== ==================== ====== =======

The copy of the netlist without its capacitors removes the factor cost,
and the nodeset of the 39 driven nets removes the cold start's gmin
stepping at a small fraction of the cost of 1,000 nets. With both, the
current bench's deck takes 5.4 s on the R/C netlist, 177 iterations with
no gmin stepping.

Smaller nodesets were tried on the same deck outside CI. The 7 control
nets alone (the complements of dac, enable and pwm and the changeover
gates) started cold at codes 9 to 15 but fell back to gmin stepping at
code 0 and with the DAC at H. Sets of one to three nets passed or failed
with no pattern that another corner would keep, so the decks name all 39,
and a code's trim complement is as cheap to name as any other. With them,
58 of 60 cold operating points (five corners, 2.7, 3.3 and 3.6 V, four
levels, code 12) converged directly. The two others, at the fast corners
with the DAC at H and 2.7 V, needed gmin stepping. A deck that sweeps from
code -1, where both Rn arms are open, fell back to gmin stepping, so the Rn
arms are swept from code 31 down.

6.2 DC decks without capacitors
-------------------------------

The figures on one netlist do not depend on the capacitors. The test
``tests/test_bridge_dc_netlist.py`` runs the balance deck on the R/C
netlist with and without them. The currents agree within 1.2e-6 of their
value and mu within 2.4e-8, because each run stops within the deck's
reltol of 1e-6 and the two matrices round differently. On the
capacitance-only netlist the same pair agreed within 1.1e-7. The agreement
of 1e-9 that the R/C issue asks for is kept in the test as a listed miss
(an expected failure).

6.3 Bench times
---------------

Each bench's command was timed outside CI on one core of two, at the
typical corner and, for a sampled row, in sample 1, on the netlists of the
layout as committed with this section. Every deck is one ngspice run, and
a deck that needed gmin stepping is counted. The times of one run of each
bench are given below.

=========================== ===== ======= ========== ===============
Bench                       Decks ``c``   ``rc``     Decks with gmin
                                  (s)     (s)        stepping on
                                                     ``rc``
=========================== ===== ======= ========== ===============
current                     1     3.1     5.5        0
linearity                   2     5.6     9.8        0
trim                        1     6.5     39.2       1
trim_dnl (sample 1)         1     4.0     6.7        0
supply                      2     8.1     33.8       1
supply_fixed_vcm (sample 1) 2     7.7     49.2       1
power_down                  1     1.9     4.1        0
trimmed_spread (sample 1)   2     6.9     10.6       0
settling                    2     46.6    401 to 444 0
=========================== ===== ======= ========== ===============

The DC benches cost 1.5 to 6 times as much on the R/C netlist, and a deck
that falls back to gmin stepping costs 20 to 40 s more. The remaining
falls come inside a sweep, where a step of the supply, the temperature or
pwm loses Newton, which no nodeset reaches. The settling transient keeps
every capacitor, and its factor time per iteration on the R/C netlist is
about 0.12 s (1,955 iterations for the first 45 us at typical, of which
239 s factoring), so it costs 18 times as much. The settling row is the
transient at abstol 1e-13 of section 6.4, on the CI netlist of commit
a908cdd (c) and on three R/C netlists, one run per core with up to seven
at once. At the DC decks' 1e-15 it took 38.1 s and 705.5 s.

6.4 Whole R/C sign-offs outside CI
----------------------------------

The whole R/C sign-off was first run outside CI, from a copy of the
working tree with these benches (before commit 01e2aa5), with ``signoff
run signoff/bridge.toml -D parasitics=rc -j 6`` on six cores. It took
74 min 31 s, of which pex took 157 s, the rows 3,874 s and the faults
596 s. The settling transient, then at abstol 1e-15, took 9 to 14 minutes
at four corners and had not finished after the 60 minutes that the bench
allows at fast_mos_low_res. Probes of that deck cut short, outside CI,
took 80 s to 200 ns (70 s of it the operating point, which needed gmin
stepping) and 113 s to 1 us. The deck cut at 2 us had not finished after
16 minutes and the one cut at 5 us after 35, so the time step collapses
between 1 and 2 us, before the first edge at 40 us.

Of the 245 DC decks of that run, 45 fell back to gmin stepping, 36 of them
in the supply deck of supply_fixed_vcm. The power-down deck at
fast_mos_high_res found no operating point by Newton, gmin or source
stepping. The bench refuses ngspice's transient op, which in an earlier
run at fast_mos_low_res ended at 30 nA against 0.76 nA found directly.

The swapped_k and inverted_dac faults failed on the clean copy in that
run, because the equation (3) check then named the merged trim complements
in its reduced copy's nodeset. That is mended. Both faults run the check
on the schematic netlist, which the parasitics do not change, so the CI
runs of datasheet 5.11 stand for them. A rerun of the faults alone with
``--only faults`` was stopped, because signoff first runs every row on a
clean copy on one core. Section 6.6 gives the figures of this run beside
those of the second run (datasheet 5.6).

The next CI run, on a clean clone of commit b727430, failed in the R/C
settling transient. The transient stopped at the low-to-high edge,
80.0005 us, with the time step at 2.5e-19 s and ngspice naming node
``x1.trim_b12``. The same deck on a copy of that run's netlist stopped at
the same point (1,111 s, outside CI), so the deck, not the load of the
machine, failed.

Magic's R/C extraction through signoff does not give the same netlist
twice. Two runs of ``signoff extract signoff/bridge.toml -D parasitics=rc``
on one build, one after the other, wrote 32,166 and 31,079 capacitors, and
the netlists of earlier runs held 29,571, 29,947 and 32,396. Which netlist
a CI run gets is therefore a draw, and a deck has to run on all of them.

Probes of 25 us with one edge each way were run on the failing netlist at
typical, outside CI, each on its own core with up to seven runs at once.
Their results for each current tolerance are given below.

================ ============ ============= =====
abstol           Largest step Settling      Time
                              after the
                              first edge
================ ============ ============= =====
1e-15 (DC decks) 200 ns       2.048 us      999 s
1e-14            200 ns       2.036 us      349 s
1e-13            200 ns       2.043 us      253 s
1e-12            200 ns       1.841 us      308 s
1e-14            20 ns        2.126 us      445 s
1e-12            20 ns        2.126 us      580 s
================ ============ ============= =====

The probe at 1e-15 passed its edges, but slowly, and the full deck at
1e-15 did not. At 1e-13 the figure stays within 0.005 us of the one at
1e-15, while 1e-12 moves it by 0.2 us, so the settling transient now runs
at ``abstol=1e-13`` (0.1 pA) and the DC decks keep 1e-15. The 20 ns runs
give 0.08 us more than the 200 ns ones on this netlist, and section 4.4
gives the same comparison on the schematic netlist. The full deck
at 1e-13 then ran to its end on the failing netlist and on the two fresh
ones. It gave 4.057, 4.058 and 4.062 us, eps 0.02425 on all three, in 444,
408 and 401 s, against 706 s for the deck at 1e-15 on the netlist of the
timing table of section 6.3.

The same deck at 1e-13 on the fast_mos_low_res netlist of the first whole
run, whose transient had stalled between 1 and 2 us, ran to its end in
453 s with 3.49 us and eps 0.0209.

The whole R/C sign-off was then run a second time outside CI, on a clone
of commit a908cdd after ``make all``, with ``signoff run
signoff/bridge.toml -D parasitics=rc -j 4`` on four cores. It ended with
SIGNOFF PASS in 2,487 s: lvs 11 s, drc 18 s, pex 152 s, the rows 1,482 s
and the ten faults 1,005 s. Every row gave a figure at every corner,
power-down at fast_mos_high_res included (0.767 nA), and datasheet 5.6
gives them beside the capacitance-only ones.

A third run, on another clone of a908cdd, with ``-j 2`` on two cores,
which is CI's budget, ended with SIGNOFF PASS in 4,303 s (71.7 minutes):
lvs 12 s, drc 25 s, pex 171 s, the rows 3,231 s and the faults 1,048 s.
Its figures equal those of the second run to the digits of datasheet 5.6,
except settling at fast_mos_low_res (3.50 us) and power-down. Power-down
gave 0.076, 0.018, 0.764 and 0.018 nA at typical, slow_mos_high_res,
fast_mos_low_res and slow_mos_low_res, and no operating point at
fast_mos_high_res on that run's netlist, where signoff reports the stretch
row as not measured (``signoff/pending``, row
``unbuilt:bridge_rc:power_down_current``). The whole R/C sign-off alone
thus takes 12 minutes more than all of CI may on two cores.

Four attempts were made outside CI on the power-down deck that failed at
fast_mos_high_res. With abstol 1e-13 and itl1=1000 it fell to the
transient op as before, whose end gives 0.763 and 0.764 nA at pwm 0 but
10.8 nA at pwm 1, where every other run gives at most 0.767 nA.
gminsteps=100 with srcsteps=100 hit a singular matrix. A sweep of enable
from the running block down to 0 in steps of 0.02 reached 0.763 and
0.764 nA at levels 0 and 1 with no fallback, but fell to the transient op
mid-sweep at level 2 there, and at level 0 at typical and
fast_mos_low_res, so it replaces no cold start. The best figure on that
netlist is 0.764 nA at pwm 0, and none at pwm 1, against the 10 nA
stretch row.

6.5 The R/C check in CI
-----------------------

``make rccheck`` (``vinebridge.bridge.rc``) reads every binding row of the
locked specification, runs its bench at the typical corner on the R/C
netlist that ``make extract`` writes, over all 40 samples for trim_dnl,
and holds every figure to the row's limit. The settling transient starts
first, and the other benches share the second core.

In ``.ci/run`` on a clean clone of commit 01e2aa5 the check held every
binding row with the figures below. Five of its 48 decks fell back to gmin
stepping.

================== ===================================
Row                Figure
================== ===================================
supply_current     4.323 uA
nonlinearity       0.0976 degC
trim_coverage      0.479 LSB
trim_dnl           0.0459 LSB (worst of 40, sample 17)
supply_sensitivity 0.0055 degC/V
settling           4.06 us
guard_ring         0
================== ===================================

In ``.ci/run`` on a clean clone of commit a908cdd (2,449 s in all on two
cores: deps 2 s, all 24 s, extract 146 s, checks 849 s, signoff 1,428 s)
it held every row again with the same figures, settling 4.0601 us on that
run's netlist. Seven of its 48 decks fell back to gmin stepping. In
``.ci/run`` on a clean clone of commit 1c3fba8 (2,325 s in all on two
cores: deps 4 s, all 38 s, extract 144 s, checks 709 s, signoff 1,430 s)
it gave the same figures again, with settling 4.0594 us and
supply_sensitivity 0.00546 degC/V on that run's netlist.

6.6 R/C against capacitance-only
--------------------------------

The capacitance-only figures at 37.5 degC (datasheet 5.6) come from
``signoff run signoff/bridge.toml`` in ``.ci/run`` on a clean clone of
commit ddd07bf, on the capacitance-only extracted netlist. The decks of
section 4.1 (no capacitors, nodesets, one start per deck) gave the same
figures to the digits shown in ``.ci/run`` on a clean clone of commit
01e2aa5, 8 of whose 245 decks fell back to gmin stepping. With the
settling transient at abstol 1e-13 (section 6.4), ``.ci/run`` on a clean
clone of commit a908cdd gave the same figures again, except settling at
the two corners with res_bcs, 3.51 us in place of 3.52 us.

The plots of datasheet 5.7 (``make plots``, commit fff2602) took 105 s on
two cores. The same command with ``--from-data`` redraws the PNGs from
the CSV files without a simulation, and on this machine gave the same
bytes. At every corner the generator requires the point at 37.5 degC of
the temperature sweep to agree within 1e-4 with mu of the same code in the
balance sweep, a deck of its own.

Every binding row holds at every corner on the capacitance-only netlist.
That netlist has no wire resistance, so the DC rows equal those of the
schematic (section 4.2) to three digits. The transient rows change with
the 19.9 pF of wiring. Settling grows from 3.00 to 4.01 us on the
schematic to 3.51 to 4.68 us, 16 to 17 % more at each corner and still
within the 8 us row, and eps grows from 1.75 to 2.33 % to 2.11 to 2.80 %,
15 to 22 % more. Power-down falls, as section 6.7 explains.

The schematic's transients were integrated with the trapezoidal rule, the
extracted netlist's with Gear. With the trapezoidal rule, single samples
3 nA off the settled level stood tens of microseconds after the edge on
the extracted netlist, twice the 0.1 % band. On the schematic with the
same options the typical corner settles in 3.43 us with eps 0.0201 (run
outside CI), against 3.53 us and 0.0204 with the trapezoidal rule, so the
growth to 4.09 us and 0.0245 is the wiring's. Every DC run and the
transient put a 1e15 Ohm shunt on each node, which keeps the matrix
regular where a node sits between open switches. The shunt moved the
typical current by less than 1e-5 of its value.

The R/C figures at 37.5 degC (datasheet 5.6) come from the second whole
R/C sign-off of section 6.4 (commit a908cdd, outside CI, four cores). In
the first one, with the settling transient at abstol 1e-15, settling at
fast_mos_low_res did not finish within the bench's 60 minutes and
power-down at fast_mos_high_res found no operating point. Every other
figure of that run equals the second run's to the digits shown, except
power-down at the other corners (0.076, 0.018, 0.764 and 0.018 nA then).

Every binding row holds at every corner on the R/C netlist too. Against
the capacitance-only figures four kinds change by more than 10 %:

- The trim residual grows from 0.392 to 0.479 LSB at the corners with
  res_wcs (+22 %). On the R/C netlist the worst setting at every corner is
  the sheet pair rsil 7.98 / rhigh 1020 Ohm/sq, whose residual depends on
  the MOS process only (0.4787 at ss, 0.4790 at tt, 0.4794 at ff). The
  extracted end term moves every balance by about half a code
  (section 7.4), which the sizing foresaw (0.495 LSB at that pair, design
  review 3.1). The 0.5 LSB row still holds, with the thin margin noted
  there.
- The supply shift grows by 11 % at typical (0.0049 to 0.0055 degC/V) and
  10 % at slow_mos_high_res. Code 12 balances at mu 0.492 on the R/C
  netlist and at 0.572 on the capacitance-only one. A series resistance
  common to every arm moves the balance in proportion to
  (Gn - G(H)) (G(L) - Gn), which is (G(L) - G(H))^2 a (1 - a) with
  a = (1 - mu) / 2 by equation (3). The product a (1 - a) grows by 12.7 %
  from mu 0.572 to 0.492, so the switches' share of the supply row grows
  as the balance moves to the middle of the DAC's range.
- The power-down current grows from 0.014 to 0.018 nA at the slow corners
  in the first R/C run (+28 %) and to 0.021 nA in the second (+50 %).
  Outside CI, the slow_mos_high_res deck of the first run with rshunt at
  1e15, 1e16 and 1e17 Ohm gave 0.0178, 0.0090 and 0.0076 nA on the R/C
  netlist and 0.0141, 0.0083 and 0.0077 nA on the capacitance-only one.
  The 1e15 Ohm shunts described above carry about 10 pA on the R/C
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
which section 7 traces to the end term.

6.7 Schematic against extracted
-------------------------------

Each row's worst figure on the schematic netlist (section 4.2, commit
9d62fd4, with settling from commit c310630 in section 4.4) is given below
against the extracted netlist (datasheet 5.6, commit ddd07bf).

========================================================== ======= ========= ========= ======
Row                                                        Limit   Schematic Extracted Change
========================================================== ======= ========= ========= ======
supply_current (uA)                                        6       5.127     5.127     0.0 %
nonlinearity (degC)                                        0.25    0.0981    0.0981    0.0 %
trim_coverage (LSB)                                        0.5     0.466     0.466     0.0 %
trim_dnl (LSB, 40 samples)                                 0.5     0.045     0.046     +2 %
supply_sensitivity (degC/V)                                0.02    0.0097    0.0097    0.0 %
settling (us)                                              8       4.01      4.68      +17 %
power_down_current, stretch (nA)                           10      2.26      0.764     -66 %
trimmed_spread, stretch (degC, 40 samples)                 2.5     2.09      2.03      -3 %
supply_sensitivity_fixed_vcm, stretch (degC/V, 40 samples) 0.02    0.258     0.302     +17 %
area, stretch (um2)                                        100,000 none      129,912
========================================================== ======= ========= ========= ======

Three rows change by more than 10 %. Settling grows with the 19.9 pF of
wiring that the extracted netlist adds to the arms (section 6.6). The
fixed common mode's worst sample grows because the 40 samples are not the
same circuits. signoff draws each device's mismatch in netlist order, and
the flat extracted netlist lists its devices in another order than the
schematic's subcircuits, so each seed gives other devices other values.
The medians, 0.076 and 0.087 degC/V, lie within the spread of 40 samples.

The power-down current is the leakage of the open switches. The extracted
devices carry pre_layout=0, with which the kit's HV cards shorten the gate
overlap (lov) and, for the PMOS, change dlq. Their junction areas and
perimeters equal the defaults that the schematic's devices get. The bench
on the schematic with the same options (the 1e15 Ohm shunt included) still
gives 2.27 nA at fast_mos_low_res and 0.186 nA at typical, run outside CI,
so the fall to 0.764 and 0.074 nA comes with the extraction, not with the
shunt.

7 Equation (3) after extraction
===============================

``make equation3`` measures Rp at both levels and both Rn arms on the
netlist extracted with wire resistance (``build/extracted/rc``), as
section 4.4 describes. The servo's reduced copy is still made from the
schematic netlist, whose hierarchy the reduction needs, and is held to the
extracted netlist in two ways, by its arms (section 7.1) and by its wiring
capacitance (section 7.2).

7.1 Reduced copy fitted to the extracted arms
---------------------------------------------

The copy's arms must equal the extracted ones within 1e-4 at every
temperature. The extracted heads, contacts and wires have no temperature
coefficient, unlike the card's end term that the copy's bars carry, so a
stretch of the bars alone cannot hold all three temperatures. The check
therefore fits, for each of Rp, RD and Rn, a scale of the copy's bars and
a wire of fixed resistance leading into them. It measures the copy as
drawn and with every bar 1 % longer, solves both by least squares over the
three temperatures (each arm is linear in both), and refits once from the
fitted copy if it still misses.

On the R/C netlist the fit gives the scales and wires below, and the
copy's arms then lie within 1.2e-06 of the extracted ones.

=== ========= ===========
Arm Bar scale Wire (kOhm)
=== ========= ===========
Rp  x0.99071  14.94
RD  x0.99073  6.21
Rn  x0.99958  1.50
=== ========= ===========

On the capacitance-only netlist, which keeps the card's end term, the fit
is the copy as drawn within 1.2 Ohm.

7.2 Wiring capacitance
----------------------

The copy also carries the extracted wiring capacitance
(``vinebridge.bridge.wiring``). Every capacitor of the extracted netlist
adds its value to the resistor group or named net of each of its two nets,
unless both are of one group, and one on a floating piece counts in series
with the rest of that piece. On the R/C netlist each piece NET__* counts
as NET. The nets inside a group are found by the point that Magic names
them after, on one of the group's bars. Each group's total is spread along
its long bars, a share on each inner node and half a share on each end,
and each named net's total is put on that net.

Both netlists give the wiring capacitances below.

=========================== ================
Group or net                Capacitance (pF)
=========================== ================
Rp1                         0.391
Rp2                         0.497
RD1                         0.338
RD2                         0.203
string T1                   0.622
string T2                   0.614
control nets                2.65
=========================== ================

The settling transient at the typical corner gives the copy eps = 0.0231
with the wiring, against 0.0205 without it and 0.0245 on the full
extracted netlist, runs outside CI.

In ``.ci/run`` on a clean clone of commit 01e2aa5 the check printed the
fit of section 7.1, the copy's arms within 1.2e-06 of the extracted ones,
and the equation (3) check at code 12 on the R/C netlist (datasheet 5.8).
The R/C netlist's arms are longer than the capacitance-only netlist's by
its heads, contacts and wires, so code 12 balances lower (0.4923 against
0.5719 at 37.5 degC). The servo counts 0.0065 to 0.0204 above
equation (3), against 0.0042 to 0.0190 on the capacitance-only netlist
(CI of commit 0f8b708), inside the 0.03 of the check.

7.3 Servo on the full extracted block
-------------------------------------

The servo on the full extracted block was run once outside CI at
37.5 degC, on one core each. ngspice holds trtol at 1 when a deck has
XSPICE parts, and with the servo's comparator and flip-flop it took steps
of about 9 ns on the full netlist, so an earlier run was stopped after 71
minutes.

The full block therefore runs a loop without XSPICE parts
(``behavioural_deck`` in ``vinebridge.bridge.servo``). The integrator is
tracked onto a hold capacitor in a 60 ns window at each period start, and
the comparator's decision of the held value is written onto the bit in a
second window, so no window closes a loop through the bridge. Ierr reaches
the integrator through current-controlled current sources. A behavioural
source of i(vp) left the R/C netlist's first step unsolved and took 3.5
minutes a period on the capacitance-only one. The loop is of second order,
the comparator deciding on a second integrator of the first one's output
less the bit, and the run is limited by its count of periods. On the
reduced copy held to the R/C netlist a triangular count of 64 periods
after 8 gave 0.50947 and one of 256 gave 0.50860, so 64 periods resolve mu
within about 0.001. Each full-netlist run is compared with the same loop
on the reduced copy held to that netlist's arms. The command was

``python3 -m vinebridge.bridge.servo --netlist NETLIST --full
--behavioural --order 2 --code 12 --settle 8 --count 64 --options "klu
rshunt=1e15 method=gear"``

with NETLIST the netlist that ``make extract`` (``rc``) or ``signoff
extract`` (``c``) wrote, and ``--fit NETLIST`` in place of ``--full
--netlist`` for the copy.

The runs at 37.5 degC and code 12 gave the figures below.

======= ======= ======= ========== ========== ============
Netlist Periods Time    mu, full   mu,        Equation (3)
        counted         block      reduced
                                   copy
======= ======= ======= ========== ========== ============
rc      64      1,792 s 0.50947    0.50947    0.4923
c       64      310 s   0.58807    0.58523    0.5719
c       256     831 s   0.58630    0.58618    0.5719
rc      256     7,301 s 0.50914    0.50860    0.4923
======= ======= ======= ========== ========== ============

The full block and its reduced copy count the same bits on the R/C netlist
over 64 periods, and agree within 0.0006 over 256 periods on it and within
0.0002 on the capacitance-only one, within the count's resolution, so the
reduced copy that the CI check uses stands for the full block. On the same
copy the second-order loop counts 0.0021 above the check's first-order
XSPICE loop (0.5095 against 0.5074), a difference of loops that was not
traced further. Both lie within the 0.03 of equation (3).

7.4 Balancing code and the end term
-----------------------------------

The sizing (``make sizing``) balances the drawn arms with the end term that
the resistor study extracted with ``rc`` (resistor study, section 2.3),
and also gives the codes with the model card's end term. The table below
compares both with the codes where mu crosses 0.5 on the extracted
netlists at the three RES corners (mos_tt, 37.5 degC), found by
interpolating mu between the codes either side, outside CI with the
balance search of the benches over every code.

========== ============ ======= ============ ========
RES corner Sizing, card ``c``   Sizing,      ``rc``
           end term     netlist extracted    netlist
                                end term
========== ============ ======= ============ ========
res_wcs    8.60         8.61    8.98         9.00
res_typ    11.55        11.56   12.03        12.05
res_bcs    16.46        16.47   17.08        17.11
========== ============ ======= ============ ========

Each netlist lands within 0.03 of a code on the sizing that uses its own
end term. The ``c`` netlist keeps the card's, and the ``rc`` netlist has
the heads, contacts and straps that the study extracted. The choice of the
extracted end term in the sizing is therefore borne out after extraction
with ``rc``, which is what the specification asks for, while the
signed-off ``c`` netlist sits about 0.4 to 0.6 of a code lower. At the
sheet pairs the sizing with the extracted end term leaves residuals of
0.488 and 0.495 LSB (codes 1.50 and 29.50), against the 0.5 LSB row, and
the trim bench on an ``rc`` netlist found 0.467 and 0.479 LSB
(design review 3.1). That margin is thin, and it is the ``rc`` netlist that
reaches it.

8 Crossings
===========

The binding rows hold at 3.3 V and 37.5 degC, at the typical corner and at
the four corners that cross ss and ff with res_bcs and res_wcs
(architecture section 8). The battery rail may run from 2.7 to 3.6 V and
the sensor reads from 27.5 to 47.5 degC, so the shortest benches of the
block and of the switch primitive also run at the eight crossings of
datasheet 5.9. The last two put res_bcs, 47.5 degC and 3.6 V together,
where the switch leakage is highest and a sensor that keeps its 37.5 degC
code draws the most current. These runs are made outside CI (architecture
section 12) and are not part of the sign-off. Each figure that a row of the
locked limits files defines at a crossing is held to that row, which the
command reads.

8.1 Benches and command
-----------------------

The block runs the current and trim benches of section 4.1, on the
capacitance-only netlist that it is signed off on and on Magic's R/C
netlist of section 6. The switch bench (``benches/switch.sp``) runs on
switch_pair and switch_gate as ``signoff/primitives.toml`` extracts them.
Every run takes its models, temperature and supply from the header of
``vinebridge.bridge.common`` at the crossing. The switch deck is composed
as signoff composes it, with the title, the header, the cells and then the
bench. The crossings are a constant of ``vinebridge.crossings``.

The sensor is trimmed once, at 37.5 degC, and keeps its code for life
(architecture section 13). The command therefore runs a trimmed bench. It
makes the trim bench's search at 37.5 degC with the crossing's MOS corner,
RES corner and supply, and keeps the code nearest the balance of the
corner's own RES setting and of each extreme sheet pair. At the crossing's
temperature and supply it then holds each setting at its code, at levels L
and H with pwm at 0 and at 1, and reads mu and the supply current. Each
clock period is H in its second half and H in its first half with
probability mu, so the supply current over a period is::

   I = (1 + mu) / 2 * I_H + (1 - mu) / 2 * I_L

which at mu = 0.5 is the 3/4 H and 1/4 L of the current bench. A mu
outside 0 to 1 is held at the end it passes, because the modulator then
gives all ones or all zeros. The trimmed bench is held to the rows below.

===============================================  ==============  =========  ============================
Figure                                           Row             Limit      Source
===============================================  ==============  =========  ============================
residual_lsb, at 37.5 degC                       trim_coverage   <= 0.5     signoff/bridge.limits.toml
bridge_ua, own setting, worse of pwm 0 and 1     supply_current  <= 6 uA    signoff/bridge.limits.toml
mu_least, over the three settings and both pwm   mu_above_zero   > 0        vinebridge.crossings
mu_greatest, over the same                       mu_below_one    < 1        vinebridge.crossings
===============================================  ==============  =========  ============================

The current bench is held to supply_current, and the switch bench to
switch_on_resistance and switch_leakage. The trim bench balances the
bridge at the crossing's own temperature. The trim_coverage row is a
balance at 37.5 degC, where the sensor is trimmed, so at 27.5 and
47.5 degC the trim bench is printed for information and held to no row,
and the trimmed bench holds trim_coverage with its search at 37.5 degC. A
printed run fails only when one of its figures is missing. The
modulator saturates once mu leaves 0 to 1, and the sensor then reads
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
that holds it, its status (met, missed, failed or printed) and the time of
the run. Its exit status is given below.

======  ===========================================================================
Status  Meaning
======  ===========================================================================
0       every held figure holds its row
1       an input is missing or unreadable, or a run failed or gave no figure
3       every run gave its figures, and one or more miss a row
======  ===========================================================================

8.2 Runs and their times
------------------------

The first run (commit 3a6e1cd) held the trim bench at 27.5 and 47.5 degC
to trim_coverage too. It took 7 min 44 s on two cores (15 min 6 s of CPU),
with two ngspice processes of one thread each at most, on a machine shared
with other work, and exited with status 3. The extraction of the two
switch cells took 1.5 s. The cells were extracted before the change to
``vinebridge/primitives/switches.py`` that adds the description of the
contacts (commit 87332c4), which leaves every layout byte-identical.
``signoff sim`` extracts the cells again, and at the two new crossings it
gave the same on-resistance and leakage as the cells used here
(section 8.4).

The recorded run, run CROSS of the datasheet, is ``make crossings`` on the
tree of this report, after ``make extract-c`` (16 s) and ``make extract``
(169 s) had written fresh netlists. It took 644 s with two jobs on a
machine of eight cores that was running another sign-off on two of them,
and exited with status 3 for the mu_below_one misses of section 8.5. Its
figures equal those of the first run to the digits of the tables below.
The R/C netlist is a new draw of Magic's extraction (section 6.4), and
its trimmed figures moved by at most 2.6e-6 of their value. The run times
of each bench are listed below.

=======  =======  ================  =============  ================  ===============
Bench    Netlist  First run, each   First run,     Recorded run,     Recorded run,
                  (s)               eight (s)      each (s)          eight (s)
=======  =======  ================  =============  ================  ===============
current  c        2.0 to 2.3        17.3           3.0 to 3.7        26.9
current  rc       3.5 to 5.1        33.7           6.2 to 9.4        56.8
trim     c        6.4 to 34.7       121.7          11.3 to 47.8      178.2
trim     rc       17.8 to 56.1      273.4          21.7 to 68.3      373.8
switch   c        0.2 to 0.4        2.1            0.4 to 0.6        3.4
trimmed  c        10.7 to 22.3      115.6          17.4 to 32.0      166.6
trimmed  rc       28.0 to 69.9      363.8          31.9 to 134.9     475.8
=======  =======  ================  =============  ================  ===============

At 27.5 degC the trim deck's window, which the sizing predicts at
37.5 degC, misses a balance, and the deck is run again over every code, so
these runs take about three times as long. The trimmed bench's search at
37.5 degC finds its balance in the first window. In the first run ten
decks fell back to gmin stepping from the nodeset: both trim decks at
slow_cold on the capacitance-only netlist, the first trim deck at three
47.5 degC crossings on the R/C netlist (fast_mos_high_res_hot_low_supply,
slow_mos_low_res_hot_low_supply and fast_mos_low_res_hot_high_supply), the
trimmed bench's search at slow_cold on the R/C netlist, and its held deck
at slow_cold on the capacitance-only netlist and at three 47.5 degC
crossings on the R/C netlist. In the recorded run twelve did: the same
two at slow_cold on the capacitance-only netlist, the first trim deck at
four 47.5 degC crossings on the R/C netlist (the three above and
fast_hot_low_supply), the trimmed bench's search at slow_cold on the R/C
netlist, and its held deck at slow_cold on both netlists and at
fast_mos_high_res_hot_low_supply, fast_mos_low_res_hot_high_supply and
slow_mos_low_res_hot_high_supply on the R/C netlist.

8.3 Figures
-----------

The supply current of the current bench, balanced at the crossing, is
held to the supply_current row (6 uA). The L level and the code are
printed beside it. Every crossing meets the row on both netlists (run
CROSS).

==================================  =======  =====  =====  ========  ======  =====  ===
Crossing                            Code, c  uA, c  L, c   Code, rc  uA, rc  L, rc  Row
==================================  =======  =====  =====  ========  ======  =====  ===
slow_cold                           7        3.248  3.689  7         3.222   3.658  met
fast_hot_low_supply                 19       4.023  4.573  19        3.984   4.525  met
slow_mos_low_res_cold_high_supply   14       5.766  6.546  15        5.627   6.393  met
slow_mos_low_res_hot_low_supply     19       4.018  4.567  19        3.978   4.518  met
fast_mos_high_res_cold_high_supply  7        4.338  4.929  7         4.303   4.886  met
fast_mos_high_res_hot_low_supply    10       3.074  3.491  11        3.005   3.417  met
slow_mos_low_res_hot_high_supply    19       5.367  6.101  19        5.314   6.036  met
fast_mos_low_res_hot_high_supply    19       5.369  6.104  19        5.316   6.039  met
==================================  =======  =====  =====  ========  ======  =====  ===

The trim bench balanced at the crossing's own temperature is printed for
information and held to no row (section 8.1), and its codes and residuals
are given in datasheet 5.9. Its residual is the worst of the corner's own
RES setting and the two extreme sheet pairs, as in section 4.1. The PWM
step was 1.000 to 1.003 codes at every crossing on both netlists.

The switch pair is held to the switch_on_resistance row (4 kOhm) and the
switch_leakage row (100 pA). One gate alone is printed beside them, at the
crossing and at 47.5 degC. Every crossing meets both rows.

==================================  =========  ========  ===========  ===============  ====
Crossing                            On (kOhm)  Off (pA)  Gate (kOhm)  Gate, 47.5 degC  Rows
==================================  =========  ========  ===========  ===============  ====
slow_cold                           2.159      0.08348   1.080        1.133            met
fast_hot_low_supply                 1.421      10.95     0.711        0.711            met
slow_mos_low_res_cold_high_supply   1.043      0.118     0.522        0.557            met
slow_mos_low_res_hot_low_supply     2.265      0.4558    1.133        1.133            met
fast_mos_high_res_cold_high_supply  0.784      16.24     0.392        0.419            met
fast_mos_high_res_hot_low_supply    1.421      10.95     0.711        0.711            met
slow_mos_low_res_hot_high_supply    1.113      0.5708    0.557        0.557            met
fast_mos_low_res_hot_high_supply    0.838      27.3      0.419        0.419            met
==================================  =========  ========  ===========  ===============  ====

The figures of the sensor trimmed at 37.5 degC are listed below for each
netlist. The residual is that of the search at 37.5 degC with the
crossing's corners and supply. Code, mu and current are those of the
corner's own RES setting, and the least and greatest mu are taken over the
own setting and both extreme sheet pairs. The margin is that of the least
and greatest mu to 0.07 and 0.89. On the capacitance-only netlist they
are given below.

==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============
Crossing                            LSB at 37.5  Code  mu, pwm 0  mu, pwm 1  uA, pwm 0  uA, pwm 1  Least mu  Greatest mu  Margin  Missed
==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============
slow_cold                           0.391        9     0.854      1.014      3.039      2.949      0.761     1.014        -0.124  mu_below_one
fast_hot_low_supply                 0.466        16    0.132      0.282      4.315      4.205      0.132     0.415        +0.062  none
slow_mos_low_res_cold_high_supply   0.466        16    0.724      0.859      5.498      5.357      0.724     0.979        -0.089  none
slow_mos_low_res_hot_low_supply     0.467        16    0.131      0.281      4.309      4.200      0.131     0.414        +0.061  none
fast_mos_high_res_cold_high_supply  0.393        9     0.854      1.014      4.059      3.938      0.761     1.014        -0.124  mu_below_one
fast_mos_high_res_hot_low_supply    0.392        9     0.276      0.454      3.186      3.087      0.173     0.454        +0.103  none
slow_mos_low_res_hot_high_supply    0.466        16    0.132      0.282      5.757      5.610      0.132     0.415        +0.062  none
fast_mos_low_res_hot_high_supply    0.465        16    0.132      0.282      5.759      5.612      0.132     0.415        +0.062  none
==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============

On the R/C netlist they are given below.

==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============
Crossing                            LSB at 37.5  Code  mu, pwm 0  mu, pwm 1  uA, pwm 0  uA, pwm 1  Least mu  Greatest mu  Margin  Missed
==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============
slow_cold                           0.477        9     0.783      0.945      3.036      2.942      0.783     1.089        -0.199  mu_below_one
fast_hot_low_supply                 0.479        17    0.192      0.336      4.197      4.092      0.192     0.548        +0.122  none
slow_mos_low_res_cold_high_supply   0.479        17    0.768      0.898      5.347      5.214      0.768     1.089        -0.199  mu_below_one
slow_mos_low_res_hot_low_supply     0.477        17    0.191      0.336      4.191      4.087      0.191     0.548        +0.121  none
fast_mos_high_res_cold_high_supply  0.480        9     0.783      0.945      4.055      3.928      0.783     1.089        -0.199  mu_below_one
fast_mos_high_res_hot_low_supply    0.479        9     0.205      0.386      3.182      3.083      0.205     0.548        +0.135  none
slow_mos_low_res_hot_high_supply    0.479        17    0.192      0.337      5.598      5.459      0.192     0.548        +0.122  none
fast_mos_low_res_hot_high_supply    0.480        17    0.192      0.337      5.601      5.461      0.192     0.548        +0.122  none
==================================  ===========  ====  =========  =========  =========  =========  ========  ===========  ======  ============

The sheet pairs keep the same codes at every crossing, and their mu
depends only on the netlist and the temperature, within 0.001. The table
below gives mu at every kept code, and at the lower of the two codes that
bracket the balance.

===  ====  ======================  ====  =========  =========  =====  =========  =========
Net  degC  Setting                 Code  mu, pwm 0  mu, pwm 1  Lower  mu, pwm 0  mu, pwm 1
===  ====  ======================  ====  =========  =========  =====  =========  =========
c    27.5  own, res_wcs            9     0.854      1.014      8      0.683      0.854
c    27.5  rsil 6.02 / rhigh 1700  1     0.761      0.979      1      0.761      0.979
c    27.5  rsil 7.98 / rhigh 1020  29    0.798      0.898      28     0.694      0.798
c    27.5  own, res_bcs            16    0.724      0.859      16     0.724      0.859
c    47.5  own, res_bcs            16    0.132      0.282      16     0.132      0.282
c    47.5  rsil 6.02 / rhigh 1700  1     0.173      0.415      1      0.173      0.415
c    47.5  rsil 7.98 / rhigh 1020  29    0.214      0.325      28     0.099      0.214
c    47.5  own, res_wcs            9     0.276      0.454      8      0.086      0.276
rc   27.5  own, res_wcs            9     0.783      0.945      9      0.783      0.945
rc   27.5  rsil 6.02 / rhigh 1700  2     0.885      1.089      1      0.664      0.886
rc   27.5  rsil 7.98 / rhigh 1020  30    0.831      0.929      29     0.730      0.831
rc   27.5  own, res_bcs            17    0.768      0.898      17     0.768      0.898
rc   47.5  own, res_bcs            17    0.192      0.336      17     0.192      0.336
rc   47.5  rsil 6.02 / rhigh 1700  2     0.321      0.548      1      0.076      0.322
rc   47.5  rsil 7.98 / rhigh 1020  30    0.260      0.368      29     0.147      0.260
rc   47.5  own, res_wcs            9     0.205      0.386      9      0.205      0.386
===  ====  ======================  ====  =========  =========  =====  =========  =========

The largest period current of a sheet pair is 5.719 uA on the
capacitance-only netlist (rsil 6.02 / rhigh 1700, code 1, pwm 0, at
fast_mos_low_res_hot_high_supply) and 5.476 uA on the R/C netlist. At the
lower code it is 5.712 uA on the R/C netlist (code 1). The supply_current
row is held at the corner's own setting, so these are printed only.

8.4 Comparisons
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

8.5 Reading
-----------

The supply current of the current bench holds at every crossing. Its worst
is 5.766 uA on the capacitance-only netlist (5.627 uA on the R/C netlist)
at ss, res_bcs, 27.5 degC and 3.6 V, against 5.124 uA at slow_mos_low_res
at 3.3 V and 37.5 degC (datasheet 5.6), which leaves 4 % to the row. At
the crossings at 47.5 degC and 3.6 V it reads 5.367 and 5.369 uA (5.314
and 5.316 uA on the R/C netlist). The L level reaches 6.55 uA. It is a
peak, printed and not held to the row (architecture section 4).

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

The trim bench balanced at the crossing's own temperature needs a code
beyond an end of the string for one of the two extreme sheet pairs, so
its printed residual exceeds 0.5 LSB at every crossing on the
capacitance-only netlist and at the five 47.5 degC crossings on the R/C
netlist. At 47.5 degC the pair of rsil 7.98 with rhigh 1020 Ohm/sq needs
0.64 steps beyond code 31 on the capacitance-only netlist and 1.23 steps
on the R/C netlist. At 27.5 degC the pair of rsil 6.02 with rhigh
1700 Ohm/sq needs 0.10 steps below code 0 on the capacitance-only netlist
and stays at code 0 on the R/C netlist. The corner's own RES setting stays
within 0.46 LSB at every crossing. The string is sized for a margin of 1.5
codes at 37.5 degC (architecture section 4), and the 5-bit trim is made
at 37.5 degC, as in the letter, section III-A. A balance sought at 27.5 or
47.5 degC is therefore not an operating case of the sensor and not the
trim_coverage row, which the first run held it to and listed as missed.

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
II-B), which a greatest mu of 0.979 would not leave (``signoff/pending``,
row unbuilt:readout:modulator_input_range).

The switch pair holds both rows at every crossing. The largest
on-resistance is 2.265 kOhm at ss, 2.7 V and 47.5 degC, where one gate
reads 1.133 kOhm against the 1.2 kOhm that the supply row allows
(architecture section 5). The largest leakage is 27.3 pA at ff, res_bcs,
3.6 V and 47.5 degC.

No locked row is missed by the sensor as it is used, trimmed at 37.5 degC
and read from 27.5 to 47.5 degC at 2.7 to 3.6 V, at these crossings. The
mu_below_one row of this command is missed where the kept code is the
upper bracketing code and pwm is at 1.

9 Process spread
================

The trimmed_spread row draws mismatch only, at the typical sheet
resistances. This study adds the kit's global spread of the sheet
resistances and follows each sensor through the one-point trim at
37.5 degC of "A 6.6-uW Wheatstone-Bridge Temperature Sensor for Biomedical
Applications" (sections II-B and III-A), once with the 5-bit string alone
and once with the 12-bit trim. It runs outside CI and is not part of the
sign-off.

9.1 Method
----------

Each of 200 draws (seeds 1 to 200) runs on the capacitance-only extracted
netlist at 3.3 V, with the capacitors left out as in every DC bench. Its
model header is written from the kit's own files. It holds the ``_norm``
parameters read out of section res_typ_stat of cornerRES.lib, then
resistors_stat.lib, which draws the global sheets by ``gauss`` (rsil
4.67 %, rhigh 8.33 %, independent, and rppd, res_area and res_rpara), and
resistors_mod_mismatch.lib in place of resistors_mod.lib, so that every
bar also carries its mismatch. The MOS devices are at mos_tt_mismatch, and
the other libraries are those of a signoff sample. Two behavioural sources
on spare nodes read the drawn rsh_rsil and rsh_rhigh back out of ngspice.

Runs confirmed the draws. Seed 1 gave rsh_rsil 7.29554 and rsh_rhigh
1230.89 Ohm/sq in every deck, including a separate deck of two bars, and
seeds 2 and 3 gave other values. The mismatch is on. At code 12 the ratio
of the two Rn arms is 0.99696 for seed 1 (twice) and 0.99843 for seed 2,
against 0.999985 at res_typ, and the trim string's worst DNL is 0.033 and
0.031 LSB against 0.0000.

A draw takes two decks. The first sweeps every code at the four levels at
37.5 degC. The second sweeps the four levels over 27.5 to 47.5 degC at the
codes that the trims pick, and moves the code source between sweeps with
``alter``, which leaves the drawn values alone. Neither deck uses
alterparam or reset, so each deck parses its draws once. The second deck
must read back the same sheets and the same mu at 37.5 degC within 1e-5
(draw 1 agreed within 3e-11), or the draw fails.

Both trims aim at the typical master line, the least-squares line of the
sizing's mu over the range at res_typ, mu = 1.58482 - 0.0290041 T, which
is 0.497164 at 37.5 degC. The error of a mu at T is
(mu - line(T)) / slope, so a positive error reads warm. The trims are:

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
codes, section 9.3) from code 11 to the top of code 10, whose range had
not been swept. The command sweeps such codes in a deck of their own with
the same seed, which must read back the same sheets and the same mu at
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

The same command, run again for the second line, read every draw from the
cache and took 6 s, of which 5.1 s was the deck of draw 106 at code 10. A
further run simulated nothing, took 1.0 s and wrote a byte-identical data
file. The plot command took 2.5 s. The columns and comment lines of the
first line are unchanged by the second.

9.2 Results
-----------

The drawn sheets agree with the library (datasheet 5.10). The means lie
0.50 (rsil) and 0.48 (rhigh) standard errors below the nominals, the
standard error being the library's sigma over the square root of 200, and
each sigma lies 0.12 of its own standard error above the library's. The
two sheets are correlated by -0.095 over the draws, against a standard
error of 0.07.

Datasheet 5.10 gives the errors over 27.5 to 47.5 degC after each trim at
37.5 degC, against the sizing's master line and against the typical
extracted line. The 3-sigma bounds there are the least mean - 3 sigma and
the greatest mean + 3 sigma over the five temperatures, and the worst draw
is the error of largest magnitude of any draw. A draw lies outside the
letter's bounds when any of its five errors does.

The letter gives both figures in section III-A for 21 ceramic-packaged
samples. After the 5-bit resistor trim at 37.5 degC "the residual spread
relative to a linear master curve is about +-2.5 degC" (Fig. 6(a)), with
no sigma named. After the 5-bit and 7-bit trims "the residual spread is
then below +0.2 degC/-0.1 degC (3 sigma)" (Fig. 6(d)), the figure also
given in the abstract, section IV and Table I.

The mean and sigma of the error at each temperature over the 200 draws
are given below against the sizing's master line.

=========== ======== ========= ======== ========= ======== =========
Temperature 5-bit              12-bit, exact duty 12-bit, k/128
----------- ------------------ ------------------ ------------------
(degC)      Mean     Sigma     Mean     Sigma     Mean     Sigma
=========== ======== ========= ======== ========= ======== =========
27.5        +0.081   1.547     +0.1000  0.0026    +0.1005  0.0128
32.5        -0.018   1.589     +0.0015  0.0023    +0.0020  0.0131
37.5        -0.020   1.632     -0.0002  0.0022    +0.0003  0.0135
42.5        +0.076   1.676     +0.0968  0.0024    +0.0973  0.0139
47.5        +0.273   1.720     +0.2941  0.0027    +0.2946  0.0144
=========== ======== ========= ======== ========= ======== =========

Against the typical extracted line they are given below.

=========== ======== ========= ======== ========= ======== =========
Temperature 5-bit              12-bit, exact duty 12-bit, k/128
----------- ------------------ ------------------ ------------------
(degC)      Mean     Sigma     Mean     Sigma     Mean     Sigma
=========== ======== ========= ======== ========= ======== =========
27.5        +0.128   1.534     +0.1900  0.0017    +0.1912  0.0122
32.5        -0.017   1.575     +0.0471  0.0011    +0.0483  0.0125
37.5        -0.065   1.618     +0.0001  0.0009    +0.0013  0.0129
42.5        -0.016   1.661     +0.0508  0.0013    +0.0521  0.0134
47.5        +0.132   1.706     +0.2010  0.0018    +0.2023  0.0139
=========== ======== ========= ======== ========= ======== =========

The histogram of datasheet 5.10 gives each draw's worst error. Its 12-bit
panel also holds the exact duty against the typical extracted line.

9.3 Reading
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
  either line. The larger sigmas in the tables come mostly from draw 106
  alone, whose trim cannot reach the target in its gap.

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
0.03 %. Every draw therefore balances about 0.4 code lower than its sheets
alone predict. The tests hold each draw within one code of the sizing's
prediction once the typical corner's own offset is taken out. A common
scale of Rn is taken out by the trim, so the error figures still match the
typical corner's. signoff's mismatch samples load the same library. A
separate run of one rhigh bar (w 1 um, l 20 um, mm_ok = 0) and one rsil
bar (w 0.5 um, l 20 um, mm_ok = 0) at 37.5 degC read 0.95 % and 0.016 %
higher with res_typ_mismatch than with res_typ.

10 CI and sign-off times
========================

The CI budget is 60 minutes on two cores (architecture section 12).
``make test`` prints the time of each of its stages, and ``.ci/run`` the
time of ``make test``. The stages of the CI runs recorded so far are given
below, in seconds on two cores. checks runs the R/C check, the tests and
the equation (3) check side by side, and signoff runs the primitives and
then the bridge.

=========  ======  =====  =======  ======  =======  =====
Commit     deps    all    extract  checks  signoff  Total
=========  ======  =====  =======  ======  =======  =====
a908cdd    2       24     146      849     1,428    2,449
1c3fba8    4       38     144      709     1,430    2,325
=========  ======  =====  =======  ======  =======  =====

At commit 283bd24 CI took 2,468 s on two cores, of which the build took
0.5 minutes, the extraction 3.1, the checks 14.2, the primitives' sign-off
with their 5 faults 3.5 and the bridge's with its 11 faults 19.7
(architecture section 12), where the bridge's budget is 18 minutes.

10.1 Fault builds
-----------------

signoff plants each fault in a copy of the project, with the build of the
clean tree, and runs the fault's build there before the check that must
fail. Each fault's build was ``make``, which rebuilds every cell. It now
remakes only the cells of its configuration whose views its patch changes
(``make cells CELLS="..."``), and the faults that delete a cut from the
built GDS build nothing. The cells that each patch changes were found by
applying it to a clone, building every cell and comparing the Magic Tcl,
schematic, symbol, ring and contact descriptions with those of the clean
build. The GDS and SPICE files always differ by their time stamp or
scratch path, so they were not compared.

======================  ============================================  ====================================
Fault                   Cells whose views the patch changes           Cells built
======================  ============================================  ====================================
short_rn_arm            bridge_rn_fixed, wheatstone_bridge            bridge_rn_fixed, wheatstone_bridge
no_dummy_switch,        wheatstone_bridge                             wheatstone_bridge
inverted_dac,
cut_resistor,
short_trim_tap_lvs,
short_trim_tap_dnl
ring_missing,           substrate_ring, nwell_ring,                   wheatstone_bridge in the bridge's
ring_open               wheatstone_bridge                             file, the two ring cells in the
                                                                      primitives' file
missing_ring_contact,   none, the built GDS is changed                none
missing_column_contact
short_group_b           the three primitive arrays, the three         rsil_array, rppd_array, rhigh_array
                        arrays of the block and wheatstone_bridge
missing_head_contact,   none, the built GDS is changed                none
missing_switch_contact
swapped_k               none, the Python model only                   none
======================  ============================================  ====================================

On two cores of the machine that ran the sign-offs below, ``make`` took
36.3 s, ``make cells CELLS=wheatstone_bridge`` 19.8 to 25.7 s (the block's
router takes most of it) and the three primitive arrays 3.1 s.

Both configurations were signed off before and after the change on two
cores of a machine of eight (``taskset`` to two cores, ``-j 2``), with
other work on the other six. The bridge ran before on a clone of commit
283bd24 with the locked limits of commit fc72fd4 copied in (run SO-283bd24
of the datasheet) and after on a clone of commit c01285d (run SO-c01285d).
The primitives ran before on the first clone and after on a clone of
commit fb5a238, each beside a bridge run. Every run ended with SIGNOFF
PASS and caught every fault with the same figure, and the two bridge runs
agree in every printed figure of every bench and corner. The times of each
check are given below.

===================  ==============  ==============  ==============  ==============
Check                Bridge, before  Bridge, after   Primitives,     Primitives,
                                                     before          after
===================  ==============  ==============  ==============  ==============
lvs                  21 s            24 s            11 s            10 s
pex                  25 s            27 s            11 s            10 s
drc                  31 s            39 s            25 s            22 s
spec                 719 s           725 s           32 s            25 s
faults               762 s           603 s           150 s           25 s
whole run (wall)     1,482 s         1,330 s         184 s           51 s
===================  ==============  ==============  ==============  ==============

The bridge's faults took 159 s less and its whole run 152 s less, and the
primitives' faults 125 s less. The rows and the single checks moved by a
few seconds with the load of the other cores. In the bridge's run of
commit c01285d the two ring faults also rebuilt the two ring cells, which
commit fb5a238 leaves out of the bridge's file, a saving of under a second
each.

11 Trim memory on the schematic
===============================

The trim memory exists as a schematic only (architecture section 13,
datasheet section 6). Its benches are the commands of
``vinebridge.trim_memory.benches``. This section records how they were
chosen and what was measured on the way.

11.1 Operating points with sense high
-------------------------------------

The read gating holds inhibit while sense is high, so a cold operating
point with sense high has two solutions. ngspice fell back to gmin stepping
on every cold operating point of the block and landed on inhibit high (no
read) in all five corner decks tried, with a nodeset of the gating nets and
with a nodeset of every block net taken from a read solution. A DC sweep of
sense from 0 V continues from the standby solution but jumped to the other
state at sense = vdd/2, where the analog part turns on, in steps of vdd/4,
vdd/20 and vdd/100. Every DC deck therefore holds the inhibit net at vss
with a bench source and fails if that source carries more than 1 nA, which
shows that the block holds the read state by itself (it carried 1.6 pA at
typical). With that hold and a nodeset of the read state the oxide deck
converged in 27 iterations without gmin stepping.

A transparent HV latch with its input at vdd also needed gmin stepping
alone (142 iterations), and 9 iterations with a nodeset of its own nets,
so the DC decks name each latch's nets in their nodeset.

11.2 Transients
---------------

One iteration of the block's transient costs about 4 ms of matrix load on
one core (434 kit devices, 3,096 equations), and ngspice spends 1.2 s
expanding and 0.7 s parsing the netlist of every run, against 0.34 s for
the model libraries alone. A read takes 60 to 120 time points, about 20 at
each edge of sense and load and 7 to 10 where a programmed bit's detector
switches.

The pattern transient of 28 reads in one run (architecture section 13.5)
was tried at the ten settings of the read rows (tt, ss/wcs, ff/bcs, ss/bcs
and ff/wcs, 2.7 and 3.6 V, 37.5 degC). The table below gives, for each
setting of ngspice, how many of the ten runs stopped with "Timestep too
small", always within 100 ns of an edge of sense, ngspice naming a net of
the read gating.

==============================================  =========  ==============
options of the transient                        stopped    mean time (s)
==============================================  =========  ==============
trap, KLU, rshunt 1e15, cshunt 0.1 fF            9 of 10    39
Gear, KLU, rshunt 1e15, cshunt 0.1 fF            10 of 10   68
Gear, KLU, rshunt 1e15, cshunt 1 fF, trtol 20    6 of 10    47
Gear, KLU, rshunt 1e15, cshunt 1 fF, trtol 40    5 of 10    31
Gear, KLU, rshunt 1e15, itl4 100                 5 of 10    104
trap, KLU, rshunt 1e15, itl4 100                 10 of 10   27
Gear, Sparse 1.3, rshunt 1e15                    7 of 10    67
Gear, KLU, no shunt                              8 of 10    79
Gear, KLU, rshunt 1e12                           7 of 10    92
trap, KLU, rshunt 1e12                           9 of 10    37
Gear, KLU, cshunt 10 fF                          7 of 10    105
Gear, KLU, trtol 1                               8 of 10    180
Gear, KLU, sense and load as tanh edges          10 of 10   29
==============================================  =========  ==============

The circuit changes tried on the way kept their place in the block,
because each is the better circuit: the detector's output is buffered by
an inverter before the latch, so that the latch cannot back-drive the
detector's 30 nA node, `program` sits at the foot of each NAND3's NMOS
stack and `sense` at the foot of the gating NANDs' stacks, so that an inner
node with the other input low is not kicked below vss, and `load` rises
1 us after `sense` and starts high in every transient, so that the first
operating point finds every latch transparent. Hysteresis switches for the
cell models stopped every run at the instant they changed, and the bench
switches are now single conductances that follow their control, with
0.1 fF on a channel spot's inner node.

At a maximum step of 2 us a held latch flipped at 11.5733 us in one read
(walking zero at ss, res bcs, 3.6 V) with its input, enable and supply
constant, and in a single read of walking one 1 at typical, 3.6 V, Gear at
a 50 ns step left the held latch of bit 1 at 1.63 V after the kick of the
fall of sense. Gear damps a growing mode at a step long against its time
constant, so it cannot show a latch's regeneration, and the trapezoidal
rule held the same latch at 3.6 V. The pattern bench therefore integrates
by the trapezoidal rule, and after a stop it starts again from standby at
the first read it did not finish, with a quarter of the step where the stop
made no progress. Before this change, with Gear and a 200 ns step, the
runs at typical needed more than six restarts (2.7 V, 186 s) and four
(3.6 V, 216 s, 136 bits wrong). With the trapezoidal rule and a 200 ns
step (``make memory-pattern`` on the tree of this section) they needed two
restarts at 2.7 V (152 s, 1 bit wrong, in walking one 0) and three at
3.6 V (139 s, 24 bits wrong: all ones 2, walking one 11 9, walking zero 1
11, walking zeros 4 and 9 one each). Read alone, walking one 11, walking
zero 1, all ones and walking one 0 at 3.6 V were correct, and walking one 0
at 2.7 V kept its bit 0 wrong: the trapezoidal rule crossed the whole
cascade at the fall of sense (read, the detector's output, its buffer and
the held latch) in one step of 49 ns and found the latch in its other
state. A bench source on a node of its own now sets a breakpoint every
5 ns over each edge of sense and load and 100 ns either side, and the same
read is then correct. With these breakpoints the full pattern run did not
finish its transient within the bench's 30-minute time-out at any of
typical 2.7 V, typical 3.6 V, slow_mos_high_res 2.7 V and fast_mos_low_res
3.6 V (one core each, commit ec52d03), so the read_pattern row is still not
run in CI and stands on ``signoff/pending``.

read_time runs two reads at a 50 ns maximum step in one transient (bit 0
at 1 MOhm as a channel spot with the others intact, then the reverse). It
finished at all ten settings in 20 to 27 s a run, with no restart.
standby_current is read from the operating point of standby with every
latch holding its bit of 0xAAA (a nodeset of the latched levels, each bit
checked after the solve), because the transient of a read followed by
30 us of standby stopped at its first time point under both rules at
typical, 3.3 V.

11.3 Threshold search
---------------------

A bisection by alterparam and an operating point re-expands the netlist at
every step (1.9 s), and one by alter and a cold operating point took 45 s
for the two models' 18 steps at typical (13 of 18 operating points fell
back to gmin stepping), which 90 runs of the row cannot afford. The search
is therefore made of DC sweeps of a bench source that sets log10 of both
cells' resistance (design review finding 16): a coarse sweep of 16 steps
over 3 to 200 MOhm and a fine one of 16 steps over the coarse step in which
a bit flips, with an overlap spot on bit 0 and a channel spot on bit 1. A
run takes 4.2 s at typical, 2 s of it the netlist. The bit's output
switches from rail to rail within one step of 1.7 %, so the figure is
known to that step.

11.4 Sign-off time
------------------

``signoff run signoff/trim_memory.toml -j 2`` on two cores took 492 s on
commit f94926e (run TM-f94926e): 436 s for the rows (read 10 runs of about
22 s, standby 10 of about 3 s, threshold 80 sample runs of about 4.5 s,
oxide 15 corner and 40 sample runs of about 3.5 s) and 54 s for the faults
(plate_on_vdd runs the 15 oxide runs; open_antifuse has no bench to run).
That is within the memory's 8 minutes of architecture section 12 only
because read_pattern is left out. The pattern transient at a 200 ns step
takes 45 to 180 s a run where it finishes, about 15 minutes on two cores
for its ten runs and as much again for open_antifuse.
