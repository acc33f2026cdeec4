=====================================
vinebridge front end: datasheet
=====================================

1 Design and conditions
=======================

vinebridge is the front end of a body-temperature sensor for an implant on
IHP SG13G2. It is built from the kit's 3.3 V devices (sg13_hv_nmos,
sg13_hv_pmos) and its rsil and rhigh resistors, and it runs straight from a
battery rail. The design follows the Wheatstone-bridge sensor of "A 6.6-uW
Wheatstone-Bridge Temperature Sensor for Biomedical Applications", section
II. Two cross-connected branches of rsil (positive TC) and rhigh (negative
TC) arms are balanced by a 1-bit return-to-zero DAC in the rsil arms, and
the fraction mu of ones that balances them falls by about 0.029 for each
kelvin. A 5-bit trim string in the rhigh arms absorbs the process spread,
and a PWM resistor of one step lets the 7-bit PWM trim of the trim logic
interpolate between codes.

This datasheet gives each part's function, ports, conditions and figures,
and the faults that its sign-off catches. The runs, probes, attempts and
timings behind the figures, and the history of the sign-off on Magic's R/C
netlist, are in ``doc/characterisation.rst``. The resistor study and the
sizing are in ``doc/resistor_study.rst``.

1.1 Parts
---------

The release contains the parts below. Every part is judged by
``signoff run``, and a part is signed off where its last line reads
SIGNOFF PASS.

=================  ==================================  ==========================
Part               Content                             Sign-off
=================  ==================================  ==========================
arrays             rsil_array, rppd_array,             ``signoff/primitives.toml``
                   rhigh_array
switches, logic    switch_pair, switch_gate,           ``signoff/primitives.toml``
                   hv_inverter, hv_nand2
guard rings        substrate_ring, nwell_ring          ``signoff/primitives.toml``
memory cells       antifuse, vread_stack,              ``signoff/primitives.toml``
                   read_cascode, hv_nand3, hv_latch
wheatstone_bridge  the bridge block                    ``signoff/bridge.toml``
trim_memory        the 12-bit trim memory, schematic   ``signoff/trim_memory.toml``
=================  ==================================  ==========================

The trim memory (architecture section 13) is built as a schematic with its
read benches (section 6). Its layout, its program benches and the trim
logic with the 5-to-32 decoder and the 7-bit PWM generator (architecture
section 14) are not built yet. Their rows, cells and faults stand on
``signoff/pending``, as do the readout's integrator and modulator.

1.2 Operating conditions
------------------------

The conditions below hold for every figure of this datasheet unless a
table names others.

============  ============================  ==================================
Quantity      Range                         Note
============  ============================  ==================================
supply vdd    2.7 to 3.6 V, 3.3 V typical   the battery rail
temperature   27.5 to 47.5 degC             trimmed once at 37.5 degC
outp, outn    VDD/2 +-0.2 % of VDD          common mode, held by the readout
outp - outn   within 0.25 mV                after chopping (design review 2.2)
DAC clock     32 kHz                        the readout's, later work
============  ============================  ==================================

1.3 Corners
-----------

The binding rows hold at the five corners of the locked limits files
(``signoff/bridge.limits.toml``, ``signoff/primitives.limits.toml``) at
3.3 V and 37.5 degC, and the rows that depend on the supply also at 2.7 and
3.6 V. The crossings of section 5.9 add supply and temperature to the MOS
and RES corners.

=================  ====  =====  =======  ===========
Corner             MOS   RES    vdd (V)  temp (degC)
=================  ====  =====  =======  ===========
typical            tt    typ    3.3      37.5
slow_mos_high_res  ss    wcs    3.3      37.5
fast_mos_low_res   ff    bcs    3.3      37.5
slow_mos_low_res   ss    bcs    3.3      37.5
fast_mos_high_res  ff    wcs    3.3      37.5
=================  ====  =====  =======  ===========

1.4 Runs
--------

Every figure names the run that made it, by the labels below. A CI run is
``.ci/run`` on a clean clone of the commit on two cores. Figures of the
capacitance-only netlist ("c") are the signed-off ones, and figures of
Magic's R/C netlist ("rc") stand beside them (section 5.6).

============  ====================================================================
Label         Run
============  ====================================================================
P-cca5e15     ``signoff run signoff/primitives.toml`` on commit cca5e15
P-afb6e8b     ``signoff run signoff/primitives.toml`` on commit afb6e8b
CI-ddd07bf    CI of commit ddd07bf; its figures recur to the digits shown in the
              CI runs of 01e2aa5 and a908cdd
CI-01e2aa5    CI of commit 01e2aa5 (equation (3) on the R/C netlist)
CI-1c3fba8    CI of commit 1c3fba8 (every fault, ``make rccheck``)
RC-a908cdd    ``signoff run signoff/bridge.toml -D parasitics=rc -j 4``, outside
              CI, on a clone of commit a908cdd: SIGNOFF PASS in 2,487 s
SO-283bd24    ``signoff run signoff/bridge.toml -j 2`` on two cores, outside CI,
              on a clone of commit 283bd24 with the locked limits of commit
              fc72fd4 (characterisation 10.1)
SO-c01285d    the same on a clone of commit c01285d, where each fault builds only
              the cells that its patch changes (characterisation 10.1)
PLOTS         ``make plots``, outside CI, commit fff2602
CROSS         ``make crossings``, outside CI, the tree of this datasheet
SPREAD        ``make spread``, outside CI, commit 805afac
TM-f94926e    ``signoff run signoff/trim_memory.toml -j 2`` on two cores, outside
              CI, on commit f94926e (the trim memory's schematic): 492 s, and again with
              its pending rows: SIGNOFF OPEN in 471 s, the same figures
============  ====================================================================

2 Unit-resistor arrays
======================

2.1 Function and cells
----------------------

A resistor array is one row of straight unit bars of equal width and
length in rsil, rppd or rhigh. The groups are interdigitated by a pattern
string that repeats along the row, each group's units are joined in series
by Metal2 straps, and every junction is a port that can be tapped. A dummy
bar closes each end of the row. Construction and rules are given in
characterisation 1.1.

Three array cells are signed off as primitives, with the units of the
bridge sizing: the 2 kOhm rsil unit of the Rp arms, the same 2 kOhm in
rppd for the rival pair, and the 22.3 kOhm rhigh trim step drawn as the
two 31-unit trim strings of the Rn arms.

===========  =====  ======  ======  ======  =======  ==========
Cell         Model  w (um)  l (um)  Groups  Pattern  Area (um2)
===========  =====  ======  ======  ======  =======  ==========
rsil_array   rsil   0.5     142.5   2 x 8   AB       1815.8
rppd_array   rppd   1.0     7.5     2 x 8   AB       286.27
rhigh_array  rhigh  1.0     15.335  2 x 31  AB       1719.9
===========  =====  ======  ======  ======  =======  ==========

2.2 Ports
---------

The ports of an array are listed below.

==============  ===============================================================
Port            Function
==============  ===============================================================
a0 to aN        taps of group A, from one end of the group (N units) to the other
b0 to bN        taps of group B
dum             both heads of every dummy bar
==============  ===============================================================

2.3 Figures
-----------

The arrays bench drives each group of the extracted netlist end to end and
compares it with its units times the model-card value of one bar
(characterisation 1.2). The group resistance at 37.5 degC is given below
(run P-cca5e15). Groups A and B read the same value in every cell, and the
MOS corner does not change these figures.

==========  ===================  ===================  =====================
RES corner  rsil_array, 8 units  rppd_array, 8 units  rhigh_array, 31 units
==========  ===================  ===================  =====================
res_typ     15994.9 Ohm          15997.6 Ohm          690776 Ohm
res_wcs     18213.3 Ohm          17542 Ohm            862260 Ohm
res_bcs     13776.4 Ohm          14453.3 Ohm          519292 Ohm
==========  ===================  ===================  =====================

Every row is met at all five corners (run P-cca5e15).

====================================  ======  ==========  ==================
Row (figure)                          Limit   Worst       Corner
====================================  ======  ==========  ==================
array_value (value_error_pct)         1.0 %   0.00028 %   slow_mos_high_res
array_matching (group_mismatch_pct)   0.2 %   0 %         every corner
head_contacts (missing_count)         0 cuts  0 cuts      every corner
====================================  ======  ==========  ==================

With Magic's R/C extraction the value error reaches 1.78 % (rsil_array),
because Magic's head contacts replace the card's end term, and the groups
differ by 0.027 % (characterisation 1.4). The arrays are signed off on the
capacitance-only netlist.

2.4 Faults
----------

Each fault below is planted in a copy of the project by
``signoff run signoff/primitives.toml``. Both were caught in run
CI-1c3fba8 and in both primitives runs of characterisation 10.1.

=====================  ===============================================  ===================
Fault                  Planted                                          Check that fails
=====================  ===============================================  ===================
short_group_b          group B bars of every array 0.5 % short, layout  spec:array_matching
missing_head_contact   one Cont cut deleted from a rhigh head           spec:head_contacts
=====================  ===============================================  ===================

3 Switches and logic cells
==========================

3.1 Function and cells
----------------------

A transmission gate is an sg13_hv_nmos and an sg13_hv_pmos with the same
source and drain, with the body ties inside the cell. The switch pair is a
gate with its series dummy, which is also the bridge's power-down switch.
Every gate length is 0.45 um. The HV inverter and NAND make the control
complements of the block. Construction is given in characterisation 2.1,
and the sizing of the gates against the supply row in characterisation 2.2.

============  =========================  ==========  ==========  =============================
Cell          Devices                    NMOS W      PMOS W      Use in the block
============  =========================  ==========  ==========  =============================
switch_pair   gate and series dummy, 4   5.5 um      10 um       Rp arms: S_L or S_H with S_D
switch_gate   one gate, 2                5.5 um      10 um       trim taps, S_bypass, S_lsb
hv_inverter   2                          1 um        2 um        complements of the controls
hv_nand2      4                          1 um        1 um        enable gating of the PWM switch
============  =========================  ==========  ==========  =============================

3.2 Ports
---------

The ports of each cell are listed in order below.

============  ==================================================
Cell          Ports, in order
============  ==================================================
switch_pair   a, b, on, on_b, enable, enable_b, vdd, vss
switch_gate   a, b, on, on_b, vdd, vss
hv_inverter   in, out, vdd, vss
hv_nand2      a, b, out, vdd, vss
============  ==================================================

3.3 Figures
-----------

The switch bench holds the switch pair with both gates on at half the
supply and reads its on-resistance, and holds a second pair off with the
full supply across it for the leakage (characterisation 2.3). One gate
alone is printed beside them at the corner's temperature and at 47.5 degC.
The figures below are at 37.5 degC on the extracted netlist (run
P-afb6e8b). The RES corner does not move them.

==========  =======  ============  ===========  ==============  ==================
MOS corner  vdd (V)  on (kOhm)     off (pA)     gate (kOhm)     gate, 47.5 degC
==========  =======  ============  ===========  ==============  ==================
tt          2.7      1.720         0.94         0.860           0.883
tt          3.6      0.932         2.45         0.466           0.482
ss          2.7      2.212         0.20         1.106           1.133
ss          3.6      1.078         0.26         0.539           0.557
ff          2.7      1.381         6.53         0.691           0.711
ff          3.6      0.811         20.58        0.406           0.419
==========  =======  ============  ===========  ==============  ==================

Both rows are met at every corner (run P-afb6e8b). One gate at ss, 2.7 V,
47.5 degC reads 1.133 kOhm against the 1.2 kOhm that the bridge's supply
row allows (architecture section 5), and a hand calculation of the gate
at ss, 2.7 V gives 1.112 kOhm against 1.106 kOhm simulated
(characterisation 2.3).

=====================================  ========  ===========  ==========================
Row (figure)                           Limit     Worst        Corner
=====================================  ========  ===========  ==========================
switch_on_resistance (switch.on_kohm)  4 kOhm    2.212 kOhm   slow_mos_high_res, 2.7 V
switch_leakage (switch.off_pa)         100 pA    20.6 pA      fast_mos_low_res, 3.6 V
column_contacts (missing_count)        0 cuts    0 cuts       every corner
=====================================  ========  ===========  ==========================

At the crossings of supply and temperature the worst on-resistance is
2.265 kOhm and the worst leakage 27.3 pA (section 5.9). At typical and
3.3 V the inverter's trip point is 1.49 V and both logic cells swing the
full supply (``signoff sim signoff/primitives.toml inverter``).

3.4 Faults
----------

The fault of the MOS cells was caught in run CI-1c3fba8 and in both
primitives runs of characterisation 10.1.

=======================  ========================================================  ====================
Fault                    Planted                                                   Check that fails
=======================  ========================================================  ====================
missing_switch_contact   the Cont cut at (0.15, 0.20) um of switch_gate deleted    spec:column_contacts
                         (found 15, expected 16)
=======================  ========================================================  ====================

4 Guard rings
=============

4.1 Function and cells
----------------------

A guard ring is a closed band of tie diffusion around an inside area of
any size, with a row of contacts under a closed Metal1 ring that carries
its port. A substrate ring is p+ on the substrate, tied to vss. An n-well
ring is n+ on an annular NWell, tied to vdd, and collects electrons in the
substrate before they reach what it surrounds. Each ring is signed off
around an HV inverter, because LVS needs a device in the cell, so its ports
are those of the inverter (in, out, vdd, vss). The block uses the same
generator with its own inside (characterisation 3.1).

==============  ============  ===========  ==========  ====
Cell            Kind          Inside (um)  Band (um)   Net
==============  ============  ===========  ==========  ====
substrate_ring  p+ substrate  6 x 10       0.6         vss
nwell_ring      n+ on NWell   7 x 11       0.6         vdd
==============  ============  ===========  ==========  ====

4.2 Ring check and faults
-------------------------

R/C extraction turns a ring into a tie on its net, so a ring that is
missing, open or cut still simulates. The project's ring check reads the
GDS and a description of the rings that each cell must have, and counts
each ring that is missing, not closed, narrower than its band, cut by
another layer or not tied to its labelled net (characterisation 3.2). The
row guard_ring holds the count to 0 on both ring cells and on the block,
and is met in runs CI-1c3fba8, SO-283bd24 and SO-c01285d. The faults
below were caught in the same runs.

=============  ==============================================  ==================================
Fault          Planted                                         Check that fails
=============  ==============================================  ==================================
ring_missing   every ring drawn as Metal1 only                 spec:guard_ring (primitives, block)
ring_open      a 1 um gap across the left side, every layer    spec:guard_ring (primitives, block)
=============  ==============================================  ==================================

5 Bridge block
==============

5.1 Function
------------

The block ``wheatstone_bridge`` is the cross-connected bridge of
architecture section 3. Branch 1 runs from vdd through Rp arm 1 to outp
and through Rn arm 1 to vss, and branch 2 from vdd through Rn arm 2 to outn
and through Rp arm 2 to vss. With outp and outn held at one voltage the
error current is Ierr = I(outp) - I(outn) = VDD (Gp - Gn), and the loop
balances the time average of Gp against Gn. Each Rp arm switches between
level L (Rp) and level H (Rp + RD), with k = Rp / RD = 2.5. The DAC is
return-to-zero with H as its rest level, so at balance

    mu = (2k + 1) - (2k + 2) Rp / Rn                                   (3)

and mu falls as the temperature rises. Every switch sits at the bridge
node end of its arm, near half the supply, and every path through an arm
crosses exactly two switches of one size, so the switches' supply
dependence is common to every arm.

==============  =====================================================
Arm             Path from the far rail to the bridge node
==============  =====================================================
Rp, level L     Rp, S_L, S_D
Rp, level H     Rp, RD, S_H, S_D
Rn, pwm 0       fixed segments, string to tap c, S_tap(c), S_bypass
Rn, pwm 1       fixed segments, string to tap c, S_tap(c), R_lsb, S_lsb
==============  =====================================================

The resistors are three arrays of the unit-resistor primitive, sized by
``make sizing`` (``doc/resistor_study.rst``, section 3): Rp 598.7 kOhm,
RD 239.5 kOhm, a fixed Rn of 493.7 kOhm in 8 segments and a trim step of
22.30 kOhm at res_typ and 37.5 degC.

===============  ============================  ==========================================
Array            Model and unit                Groups
===============  ============================  ==========================================
bridge_rsil      rsil, w 0.5 um, l 142.5 um    Rp1 and Rp2, 295 units each; RD1 and RD2,
                                               118 units each (k = 2.5)
bridge_rn_fixed  rhigh, w 1 um, l 14.135 um    fixed Rn1 and Rn2, 8 segments of 3 bars
bridge_rhigh     rhigh, w 1 um, l 15.335 um    trim strings T1 and T2, 31 units each with
                                               a tap at every junction; R_lsb1 and R_lsb2
===============  ============================  ==========================================

Every switch is a ``switch_gate``. HV inverters make the complements of
dac, enable, pwm and the 32 trim lines, and two HV NANDs gate S_bypass
(enable and not pwm) and S_lsb (enable and pwm). A low enable opens both
changeover switches of each Rn arm and the dummy switch of each Rp arm,
and the bridge then draws only leakage.

5.2 Ports
---------

The ports follow architecture section 6. Every control port is a
single-ended HV logic input.

=================  ========  =====================================================
Port               Dir.      Function
=================  ========  =====================================================
vdd, vss           supply    battery rail and ground
outp, outn         analog    bridge nodes, held by the readout at VDD/2
dac                input     1 puts RD in both Rp arms (level H)
trim0 to trim31    input     one-hot tap select of both strings (trim[31:0])
pwm                input     1 puts R_lsb in both Rn arms, one trim step
enable             input     0 opens the dummy and changeover switches
=================  ========  =====================================================

5.3 Operating conditions
------------------------

The bridge is specified with outp and outn held at VDD/2 (section 1.2) and
the controls at HV logic levels. Every bench holds outp and outn with ideal
sources, steps dac, and drives one trim line and pwm directly, because the
readout and the trim logic are not built. The one-point trim is made at
37.5 degC, and the sensor keeps its code over the whole range. With the
code kept, mu must stay inside 0 to 1 from 27.5 to 47.5 degC, which the
modulator of later work must accept (section 5.9).

5.4 Specification and benches
-----------------------------

The rows of ``signoff/bridge.limits.toml`` are judged on the extracted
netlist at the five corners of section 1.3. Each bench is a command
(``python3 -m vinebridge.bridge.benches BENCH``) that writes its own decks
around the block, whose methods are in characterisation 4.1.

============================  ===============  ========================================================
Row                           Limit            Bench, method
============================  ===============  ========================================================
supply_current                <= 6 uA          current: average over a period at the balancing code
nonlinearity                  <= 0.25 degC     linearity: mu at 27.5 to 47.5 degC, worst deviation
                                               from the best-fit line through its slope
trim_coverage                 <= 0.5 LSB       trim: balance at 37.5 degC, worst of the corner's own
                                               RES and the sheet pairs rsil 6.02 / rhigh 1700 and
                                               rsil 7.98 / rhigh 1020 Ohm/sq
trim_dnl                      <= 0.5 LSB, 40   trim_dnl: Rn arm at every code, worst DNL of 31 steps
supply_sensitivity            <= 0.02 degC/V   supply: balance at 2.7 and 3.6 V, pwm 0 and 1
settling                      <= 8 us          settling: Ierr within 0.1 % of the step after each
                                               RZ edge, each level held 40 us
guard_ring                    0 rings          the ring check on the block's GDS
column_contacts               0 cuts           the contact check on the block's GDS
power_down_current            <= 10 nA,        power_down: supply current with enable low
                              stretch
area                          <= 0.1 mm2,      wheatstone_bridge.area_um2 from lvs
                              stretch
trimmed_spread                <= 2.5 degC,     after the 5-bit trim at 37.5 degC, worst error over
                              stretch, 40      the range against the typical master line
supply_sensitivity_fixed_vcm  <= 0.02 degC/V,  as supply with outp and outn at 1.65 V
                              stretch, 40
============================  ===============  ========================================================

5.5 Layout and checks
---------------------

The block is drawn as one flat Magic cell from the same circuit as the
schematic. The picture below is drawn from the built GDS by ``make
picture``, with Metal3, Metal4 and their vias hidden.

.. image:: floorplan.png
   :width: 100 %

The rsil array lies on top, the switch row and the driver row below it,
and the two rhigh arrays at the bottom, so that the switches that hold
outp and outn sit between the two resistor types. An n-well ring (vdd)
surrounds both MOS rows, and one substrate ring (vss) surrounds the whole
block. The signal nets run on Metal3 and Metal4, and every port is
labelled on Metal3 in the top cell, vdd and vss on the ring metal. The
routing, the matching of the arrays and the area are described in
characterisation 5.

============================  ======================================  ===============  ==========
Part                          Bars or devices                         W x H (um)       Area (um2)
============================  ======================================  ===============  ==========
bridge_rsil                   826 rsil units and 2 dummies            562.86 x 148.60  83,641
bridge_rn_fixed               48 rhigh units and 2 dummies            69.60 x 17.99    1,252
bridge_rhigh                  64 rhigh units and 2 dummies            92.00 x 21.59    1,987
MOS rows in the n-well ring   74 switch_gate, 37 hv_inverter,         324.70 x 39.42   12,800
                              2 hv_nand2
block, to the substrate ring  1,174 devices                           568.86 x 227.62  129,481
============================  ======================================  ===============  ==========

The checks below pass on the block (runs CI-ddd07bf, CI-1c3fba8 and
SO-c01285d).

======================  ===============================================================
Check                   Result
======================  ===============================================================
drc                     no violation of the kit's full KLayout deck
lvs                     1,174 devices and 39 ports match, with sizes
pex                     capacitance only, 19.9 pF of wiring
guard_ring              both rings closed and tied, open_count 0
column_contacts         14,852 cuts in 698 contact regions, missing_count 0
area (stretch)          129,912 um2 against 100,000 um2, missed
======================  ===============================================================

The area row is missed, because the parts alone take 99,680 um2, 83,641 of
it the rsil array, whose area follows from Rp, RD and the rsil sheet
(``signoff/pending``, row unbuilt:bridge_spec:area).

5.6 Figures at every corner
---------------------------

The block is signed off on the capacitance-only extracted netlist, and
every binding row is met at every corner. The figures below are at 3.3 V
and 37.5 degC (runs SO-283bd24 and SO-c01285d, which agree in every digit
and give the figures of run CI-ddd07bf, settling at the two res_bcs
corners aside, which read 3.52 us there). The supply figure is the worse
of pwm at 0 and 1, with the same at 47.5 degC in brackets.

=================  ====  ============  ==============  ========  ================  ==========  ======  ==============
Corner             Code  Current (uA)  Nonlin. (degC)  Trim      Supply            Settling    eps     Power-down
                                                       (LSB)     (degC/V)          (us)                (nA)
=================  ====  ============  ==============  ========  ================  ==========  ======  ==============
typical            12    4.361         0.0980          0.439     0.0049 (0.0067)   4.09        0.0245  0.074
slow_mos_high_res  9     3.830         0.0980          0.392     0.0062 (0.0084)   4.68        0.0279  0.014
fast_mos_low_res   16    5.127         0.0980          0.465     0.0051 (0.0062)   3.51        0.0211  0.764
slow_mos_low_res   16    5.124         0.0979          0.466     0.0097 (0.0115)   3.51        0.0211  0.014
fast_mos_high_res  9     3.832         0.0981          0.393     0.0033 (0.0044)   4.68        0.0280  0.763
limit                    6             0.25            0.5       0.02              8                   10, stretch
=================  ====  ============  ==============  ========  ================  ==========  ======  ==============

eps is the dynamic gain term of architecture section 3, the charge that a
low pulse moves beyond its settled levels over the settled charge of one
32 kHz half period, from the settling transient. The rows with 40
mismatch samples at the typical corner give the figures below (runs
CI-ddd07bf, SO-283bd24 and SO-c01285d). The stretch row with outp and outn fixed at 1.65 V misses, as
design review finding 4 foresaw, so the readout must hold them at VDD/2
(``signoff/pending``, row unbuilt:readout:vcm_tracking).

=========================================  ======  ======  ======  =============
Row                                        Limit   Least   Median  Worst
=========================================  ======  ======  ======  =============
trim_dnl (LSB)                             0.5     0.028   0.034   0.046
trimmed_spread, stretch (degC)             2.5     0.63    1.21    2.03
supply_sensitivity_fixed_vcm (degC/V)      0.02    0.0025  0.087   0.302, 32 out
=========================================  ======  ======  ======  =============

The same rows on Magic's R/C netlist, whose wire resistance the
capacitance-only netlist leaves out, are given below (run RC-a908cdd). The
whole R/C sign-off does not fit the CI budget on two cores, so CI signs
off on "c" and ``make rccheck`` holds every binding row at the typical
corner on "rc" (characterisation 6.4 and 6.5). Every binding row holds at
every corner here too. The supply column gives the figure at 47.5 degC in
brackets.

=================  ====  ============  ==============  ========  ================  ==========  ======  ==============
Corner             Code  Current (uA)  Nonlin. (degC)  Trim      Supply            Settling    eps     Power-down
                                                       (LSB)     (degC/V)          (us)                (nA)
=================  ====  ============  ==============  ========  ================  ==========  ======  ==============
typical            12    4.323         0.0976          0.479     0.0055 (0.0069)   4.06        0.0243  0.079
slow_mos_high_res  9     3.801         0.0977          0.479     0.0068 (0.0086)   4.63        0.0276  0.021
fast_mos_low_res   17    5.009         0.0975          0.479     0.0049 (0.0062)   3.49        0.0209  0.767
slow_mos_low_res   17    5.007         0.0974          0.479     0.0092 (0.0114)   3.50        0.0209  0.021
fast_mos_high_res  9     3.802         0.0978          0.479     0.0036 (0.0045)   4.63        0.0276  0.767
=================  ====  ============  ==============  ========  ================  ==========  ======  ==============

=========================================  ======  ======  ======  =============
Row, R/C netlist                           Limit   Least   Median  Worst
=========================================  ======  ======  ======  =============
trim_dnl (LSB)                             0.5     0.026   0.034   0.046
trimmed_spread, stretch (degC)             2.5     1.24    2.05    2.61, 2 out
supply_sensitivity_fixed_vcm (degC/V)      0.02    0.0040  0.088   0.299, 33 out
=========================================  ======  ======  ======  =============

The R/C netlist draws 0.9 to 2.3 % less current, because Magic's heads,
contacts and straps add more than the card's end term, and every balance
moves by about half a code. That raises the trim residual at the res_wcs
corners to 0.479 LSB and makes trimmed_spread miss its stretch row in 2 of
40 samples, as expected until the PWM trim exists (``signoff/pending``,
row unbuilt:bridge_rc:trimmed_spread). The reasons for every change of
more than 10 % are given in characterisation 6.6. The power-down figure
at fast_mos_high_res is missing on some of signoff's R/C netlists, which
differ from run to run (row unbuilt:bridge_rc:power_down_current). In run
CI-1c3fba8, ``make rccheck`` held every binding row at typical on "rc":
supply_current 4.323 uA, nonlinearity 0.0976 degC, trim_coverage
0.479 LSB, trim_dnl 0.0459 LSB (worst of 40, sample 17),
supply_sensitivity 0.00546 degC/V, settling 4.0594 us and guard_ring 0.

5.7 Plots
---------

The three plots below and the CSV files they are drawn from
(``doc/plots``) come from run PLOTS, ``python3 -m vinebridge.bridge.plots
--netlist build/extracted/c/wheatstone_bridge.spice --work build/plots
--out doc/plots --jobs 2``, on the capacitance-only netlist at 3.3 V with
the decks of the signoff benches. The same command with ``--from-data``
redraws them without a simulation.

.. image:: plots/mu_corners.png
   :width: 100 %

The plot above shows mu at the balancing code from 27.5 to 47.5 degC at
the five corners. The corners of one RES corner balance at the same code
and lie on top of each other, because at one RES corner the MOS process
moves mu by under 0.0002. The values are given below.

=================  ====  =============  =============  =============  ======  ==============
Corner             Code  mu, 27.5 degC  mu, 37.5 degC  mu, 47.5 degC  Span    Nonlin. (degC)
=================  ====  =============  =============  =============  ======  ==============
typical            12    0.8551         0.5719         0.2774         0.5778  0.0980
slow_mos_high_res  9     0.8540         0.5707         0.2761         0.5779  0.0980
fast_mos_low_res   16    0.7242         0.4338         0.1318         0.5924  0.0980
slow_mos_low_res   16    0.7242         0.4337         0.1317         0.5925  0.0979
fast_mos_high_res  9     0.8540         0.5707         0.2762         0.5779  0.0981
=================  ====  =============  =============  =============  ======  ==============

Equation (3) on the sizing's arms gives mu 0.4953 at code 12 and
37.5 degC at res_typ and a span of 0.5806. The offset of 0.077 is the half
code by which the card's end term of the capacitance-only netlist moves
the balance (characterisation 7.4).

.. image:: plots/trim_dnl.png
   :width: 100 %

The plot above shows the DNL of every step of both Rn arms' trim strings
(31 steps each) in the 40 mismatch samples of the trim_dnl row (seeds 1 to
40, typical corner), each from its own trim_dnl deck, in LSB of the arm's
end-to-end step. The upper panel shows all samples against the limit of
+-0.5 LSB, and the lower panel every string on a finer scale. The worst
step is 0.0461 LSB in sample 17, Rn arm 2, step 1 (code 1 to 2). Over the
40 samples the worst step of each sample lies between 0.0276 and
0.0461 LSB, with a median of 0.0337 LSB. The trim_dnl bench, run again on
sample 17 in a folder of its own, gave worst_lsb 0.0461454172, the plotted
value to every printed digit.

.. image:: plots/settling.png
   :width: 100 %

The plot above shows the settling transient at the typical corner (code
12, Gear, abstol 1e-13), each edge's Ierr against the time after that
edge. The upper panel shows Ierr with the settled level of each edge,
-341.1 nA at level H and 1252.4 nA at level L, and the lower panel the
distance from the settled level in percent of the step, with the 0.1 %
band. The H-to-L edge settles in 2.09 us and the L-to-H edge in 4.09 us,
the settling row's figure at typical. A single exponential through the
deviation 1 us and 2 us after each edge reaches 0.1 % at 2.09 us and
4.16 us. During the 5 ns ramp of the DAC input, about 4 ns after each
edge, Ierr peaks at 258 uA (H to L) and at -5.4 uA (L to H), off the scale
of the upper panel. Ierr is back within 1 % of the step 1.4 us and 2.7 us
after the edges.

5.8 Equation (3)
----------------

The equation (3) check (``make equation3``) measures Rp at both levels
and both Rn arms on the R/C netlist at the code that balances at
37.5 degC, and compares equation (3) of them with mu from the settled
levels (within 0.001) and with a clocked servo on a reduced copy of the
netlist (within 0.03, which allows for the gain term eps). It passed in run
CI-01e2aa5, at code 12 and the typical corner.

==================  =============  ==============  ======  ==========
Temperature (degC)  Equation (3)   Settled levels  Servo   Difference
==================  =============  ==============  ======  ==========
27.5                0.7751         0.7751          0.7816  +0.0065
37.5                0.4923         0.4923          0.5074  +0.0151
47.5                0.1983         0.1983          0.2186  +0.0204
==================  =============  ==============  ======  ==========

The servo reads above equation (3) by about eps (1 - mu), as architecture
section 3 foresees. The same loop on the full extracted block, outside CI,
counted the same bits as the reduced copy over 64 periods on the R/C
netlist (mu 0.50947) and agreed with it within 0.0006 over 256 periods
(characterisation 7.3). The faults swapped_k and inverted_dac make the
check fail (section 5.11).

5.9 Crossings
-------------

The binding rows are specified at 3.3 V and 37.5 degC. The battery rail
runs from 2.7 to 3.6 V and the sensor reads from 27.5 to 47.5 degC, so the
shortest benches of the block and of the switch primitive also run at the
eight crossings below, outside CI (run CROSS, characterisation 8).

==================================  ===  ===  ====  =======
Crossing                            MOS  RES  degC  vdd (V)
==================================  ===  ===  ====  =======
slow_cold                           ss   wcs  27.5  2.7
fast_hot_low_supply                 ff   bcs  47.5  2.7
slow_mos_low_res_cold_high_supply   ss   bcs  27.5  3.6
slow_mos_low_res_hot_low_supply     ss   bcs  47.5  2.7
fast_mos_high_res_cold_high_supply  ff   wcs  27.5  3.6
fast_mos_high_res_hot_low_supply    ff   wcs  47.5  2.7
slow_mos_low_res_hot_high_supply    ss   bcs  47.5  3.6
fast_mos_low_res_hot_high_supply    ff   bcs  47.5  3.6
==================================  ===  ===  ====  =======

The sensor is trimmed once, at 37.5 degC, and keeps its codes. At each
crossing the figures below are read. Current is the current bench, with
the bridge balanced at the crossing (supply_current, 6 uA). Trim at 37.5
is the trim_coverage residual of the search at 37.5 degC with the
crossing's MOS corner, RES corner and supply (0.5 LSB). Trimmed is the
period current of the sensor that keeps that code at the crossing, and
least and greatest mu are taken over the corner's own RES setting and the
two extreme sheet pairs at both pwm levels, which must stay inside 0 to 1.
The switch pair's on-resistance (kOhm) and leakage (pA) are held to the
primitives' rows (4 kOhm, 100 pA). On the capacitance-only netlist they
are given below.

==================================  =======  ============  =======  ========  ===========  =========  ==========
Crossing                            Current  Trim at 37.5  Trimmed  Least mu  Greatest mu  Switch on  Switch off
==================================  =======  ============  =======  ========  ===========  =========  ==========
slow_cold                           3.248    0.391         3.039    0.761     1.014        2.159      0.0835
fast_hot_low_supply                 4.023    0.466         4.315    0.132     0.415        1.421      10.9
slow_mos_low_res_cold_high_supply   5.766    0.466         5.498    0.724     0.979        1.043      0.118
slow_mos_low_res_hot_low_supply     4.018    0.467         4.309    0.131     0.414        2.265      0.456
fast_mos_high_res_cold_high_supply  4.338    0.393         4.059    0.761     1.014        0.784      16.2
fast_mos_high_res_hot_low_supply    3.074    0.392         3.186    0.173     0.454        1.421      10.9
slow_mos_low_res_hot_high_supply    5.367    0.466         5.757    0.132     0.415        1.113      0.571
fast_mos_low_res_hot_high_supply    5.369    0.465         5.759    0.132     0.415        0.838      27.3
==================================  =======  ============  =======  ========  ===========  =========  ==========

On the R/C netlist they are given below.

==================================  =======  ============  =======  ========  ===========
Crossing                            Current  Trim at 37.5  Trimmed  Least mu  Greatest mu
==================================  =======  ============  =======  ========  ===========
slow_cold                           3.222    0.477         3.036    0.783     1.089
fast_hot_low_supply                 3.984    0.479         4.197    0.192     0.548
slow_mos_low_res_cold_high_supply   5.627    0.479         5.347    0.768     1.089
slow_mos_low_res_hot_low_supply     3.978    0.477         4.191    0.191     0.548
fast_mos_high_res_cold_high_supply  4.303    0.480         4.055    0.783     1.089
fast_mos_high_res_hot_low_supply    3.005    0.479         3.182    0.205     0.548
slow_mos_low_res_hot_high_supply    5.314    0.479         5.598    0.192     0.548
fast_mos_low_res_hot_high_supply    5.316    0.480         5.601    0.192     0.548
==================================  =======  ============  =======  ========  ===========

Every locked row holds at every crossing on both netlists. The worst
current is 5.766 uA at ss, res_bcs, 27.5 degC and 3.6 V, 4 % inside the
row, and the worst trim residual 0.480 LSB on the R/C netlist. The
greatest mu passes 1 at 27.5 degC where the code kept from 37.5 degC is
the upper of the two that bracket the balance and pwm is 1 (1.014 on "c",
1.089 on "rc"). The sensor with its PWM trim keeps the lower code, where
mu stays within 0.076 to 0.979, so the modulator must take mu up to 0.98
(``signoff/pending``, row unbuilt:readout:modulator_input_range).

The trim bench balanced at the crossing's own temperature is given below
for information. It is not the trim_coverage row, which is a balance at
37.5 degC, where the sensor is trimmed. At 47.5 degC the sheet pair rsil
7.98 / rhigh 1020 Ohm/sq would need a code beyond 31, and at 27.5 degC the
pair rsil 6.02 / rhigh 1700 Ohm/sq one below 0 on the capacitance-only
netlist, because the string is sized with a margin of 1.5 codes at
37.5 degC. A sensor never seeks its balance there, so these residuals are
printed and held to no row (characterisation 8.5).

==================================  =======  ======  ========  =======
Crossing                            Code, c  LSB, c  Code, rc  LSB, rc
==================================  =======  ======  ========  =======
slow_cold                           7        0.603   7         0.408
fast_hot_low_supply                 19       1.138   19        1.728
slow_mos_low_res_cold_high_supply   14       0.604   15        0.321
slow_mos_low_res_hot_low_supply     19       1.140   19        1.729
fast_mos_high_res_cold_high_supply  7        0.604   7         0.407
fast_mos_high_res_hot_low_supply    10       1.138   11        1.728
slow_mos_low_res_hot_high_supply    19       1.138   19        1.728
fast_mos_low_res_hot_high_supply    19       1.137   19        1.727
==================================  =======  ======  ========  =======

5.10 Process spread
-------------------

The trimmed_spread row draws mismatch only, at the typical sheets. The
process-spread study adds the kit's global spread of the sheet resistances
and follows each sensor through the one-point trim at 37.5 degC of "A
6.6-uW Wheatstone-Bridge Temperature Sensor for Biomedical Applications"
(sections II-B and III-A), once with the 5-bit string alone and once with
the 12-bit trim. Run SPREAD drew 200 sensors (seeds 1 to 200) on the
capacitance-only netlist at 3.3 V, outside CI. Its method is given in
characterisation 9. The drawn sheets agree with the kit's statistical
library.

======  ==============  =======  ======  =======  ====================
Sheet   Mean (Ohm/sq)   Library  Sigma   Library  Range (Ohm/sq)
======  ==============  =======  ======  =======  ====================
rsil    6.988           7.0      4.70 %  4.67 %   6.23 to 7.93
rhigh   1356.2          1360     8.38 %  8.33 %   1088 to 1606
======  ==============  =======  ======  =======  ====================

The errors over 27.5 to 47.5 degC after each trim are given below, against
the sizing's master line and against the typical extracted line (the
least-squares line of the typical corner's own 12-bit-trimmed mu). The
3-sigma bounds are the least mean - 3 sigma and the greatest mean +
3 sigma over the five temperatures. The letter gives about +-2.5 degC after
the 5-bit trim and below +0.2 degC / -0.1 degC (3 sigma) after the 12-bit
trim (section III-A).

==============================  ===============  ==============  ===============  ============================  =======
Trim                            Mean - 3 sigma   Mean + 3 sigma  Least, greatest  Worst draw                    Outside
                                (degC)           (degC)          (degC)           (degC)                        letter
==============================  ===============  ==============  ===============  ============================  =======
5-bit                           -4.95 at 42.5    +5.43 at 47.5   -2.88, +3.69     +3.69 (seed 153, 47.5 degC)   36
12-bit, exact duty              -0.007 at 37.5   +0.302 at 47.5  -0.032, +0.299   +0.299 (seed 66, 47.5 degC)   200
12-bit, k/128                   -0.040 at 37.5   +0.338 at 47.5  -0.032, +0.321   +0.321 (seed 38, 47.5 degC)   200
5-bit, typical line             -5.00 at 42.5    +5.25 at 47.5   -2.98, +3.46     +3.46 (seed 153, 47.5 degC)   30
12-bit, exact, typical line     -0.003 at 37.5   +0.207 at 47.5  -0.000, +0.216   +0.216 (seed 106, 47.5 degC)  150
12-bit, k/128, typical line     -0.038 at 37.5   +0.244 at 47.5  -0.024, +0.263   +0.263 (seed 106, 47.5 degC)  110
==============================  ===============  ==============  ===============  ============================  =======

.. image:: plots/process_spread.png

The histogram above gives each draw's worst error, and its 12-bit panel
also holds the exact duty against the typical extracted line. After the
12-bit trim nearly the whole error is the curvature of mu, about +0.19 to
+0.20 degC at both ends after a one-point trim at 37.5 degC, and the draws
add a sigma of about 0.002 degC. The upper bound misses the letter's
+0.2 degC by 0.007 degC against the typical extracted line
(``signoff/pending``, row unbuilt:spread:letter_accuracy). Architecture
section 14.4 moves the trim target to centre the curvature, which the trim
logic will build.

5.11 Faults
-----------

Each fault of ``signoff/bridge.toml`` is planted in a copy of the project
and must fail its check. Every one was caught in run CI-1c3fba8 (eleven in
676 s on two cores), in run SO-283bd24 and in run SO-c01285d, where each
fault builds only the cells that its patch changes.

======================  ==========================================================  =====================================
Fault                   Planted                                                     Check that fails, figure
======================  ==========================================================  =====================================
short_rn_arm            Rn arm 1 with 6 of its 8 fixed segments, layout and         spec:trim_coverage (the string
                        schematic                                                   saturates at rsil 7.98 / rhigh 1020)
no_dummy_switch         the dummy switch of Rp arm 1 replaced by a wire             spec:supply_sensitivity
swapped_k               k taken as RD / Rp in the Python model of equation (3)      the equation (3) check
inverted_dac            the DAC sense of the block inverted                         the equation (3) check
cut_resistor            a GatPoly sliver 0.08 um wide beside the first rsil bar,    drc (Gat.a)
                        0.10 um from the next
short_trim_tap_lvs      Metal1 along the bar of trim unit 16 of T1, head to head,   lvs
                        layout only
short_trim_tap_dnl      the same patch                                              spec:trim_dnl (1.0009 LSB at sample
                                                                                    31, 40 of 40 outside, CI-1c3fba8)
ring_missing            every guard ring drawn as Metal1 only                       spec:guard_ring
ring_open               every guard ring with a 1 um gap across its left side       spec:guard_ring
missing_ring_contact    the Cont cut at (220.57, -34.38) um of the substrate ring   spec:column_contacts (found 1,668,
                        deleted from the built GDS                                  expected 1,669)
missing_column_contact  the Cont cut at (52.93, 3.91) um of a PMOS column of XIT17  spec:column_contacts (found 5,
                        deleted from the built GDS                                  expected 6)
======================  ==========================================================  =====================================

6 Trim memory
=============

6.1 Function
------------

The block ``trim_memory`` holds the sensor's 12 trim bits, the coarse code
c[4:0] and the fine code f[6:0], in one-time-programmable gate-oxide
antifuses on the battery rail (architecture section 13). It reads them
while ``sense`` is high, latches them while ``load`` is high, and then draws
only leakage. It is built as a schematic from code
(``vinebridge.trim_memory.schematic``); its layout is the next step, so
every figure below is of the schematic.

Each bit has one slice, and the 12 slices share one bias cell.

======  ==========================================  ===============================
Part    Devices                                     Role
======  ==========================================  ===============================
AF      antifuse cell, sg13_lv_nmos W 1/L 1 um      plate pl<i> to bit node x<i>
PS      sg13_hv_nmos W 1/L 0.45 um                  pl<i> to the VREAD line in a read
PZ      two sg13_hv_nmos W 1/L 0.45 um in series    pl<i> to vss unless read or selected
PD      sg13_hv_pmos W 2/L 0.45 um, hv_nand3        vdd to pl<i> while programmed
ISO     sg13_hv_nmos W 1/L 0.45 um                  x<i> to the sense node sn<i> in a read
MN      sg13_hv_nmos W 0.5/L 4 um (one unit)        sink of I_ref on sn<i>
DET     read_cascode cell: sg13_lv_nmos W 0.5/L     decision, under an HV cascode on VREAD
        25 um, sg13_hv_nmos W 1/L 1 um
load    sg13_hv_pmos W 0.5/L 4 um (one unit)        I_det into the detector's output
MU, MR  sg13_hv_pmos, sg13_hv_nmos W 1/L 0.45 um    output to vdd, sn<i> to vss in standby
PN      sg13_hv_nmos W 2/L 0.45 um                  x<i> to vss in standby and in programming
latch   hv_inverter and hv_latch                    buffers the detector's output, holds q<i>
bias    6 and 16 PMOS units, 9 NMOS units, the      I_0 through the reference, I_ref,
        rhigh reference (33 bars W 0.5/L 100 um),   I_det and the stack current, VREAD
        vread_stack cell (W 3/L 1 um HV PMOS in
        its own well over W 1/L 4 um LV NMOS)
gating  hv_inverter and hv_nand2 cells              read = sense and not inhibit
======  ==========================================  ===============================

``read`` is ``sense`` and not ``inhibit``. ``inhibit`` is set by ``program``
and held while ``sense`` is high, so a read after programming starts from
standby. With ``read`` low the reference is open, both bias lines are
clamped off, VREAD is pulled to vss, and PZ, MR and PN hold every plate,
sense node and bit node at vss. The memory cells are signed off alone in
``signoff/primitives.toml`` (SIGNOFF PASS on commit 6bb92c2), and their
sizes are given below.

============  ==========================================  ================
Cell          Devices                                     Size (um)
============  ==========================================  ================
antifuse      sg13_lv_nmos W 1/L 1 um, source and drain   1.74 x 2.52
              tied, outside the thick-oxide marker
vread_stack   HV PMOS in its own well over LV NMOS        5.33 x 6.57
read_cascode  LV detector under an HV cascode             53.26 x 2.52
              (drawn at W 1/L 50 um; the block uses
              W 0.5/L 25 um)
hv_nand3      3 series NMOS W 1 um, 3 PMOS W 2 um         4.03 x 7.61
hv_latch      transmission-gate D-latch, 10 devices       6.20 x 7.61
============  ==========================================  ================

6.2 Ports
---------

The block's ports are listed below. d<i> and q<i> run from bit 0 to bit
11.

=========  =========  ==================================================
Port       Direction  Meaning
=========  =========  ==================================================
vdd, vss   supply     battery rail (2.7 to 3.6 V) and ground
sense      input      1 starts a read
load       input      1 makes the latches transparent
program    input      1 drives the plate of every bit whose d<i> is 1
d<i>       input      selects bit i for programming
q<i>       output     1 for a programmed bit, an HV logic level
=========  =========  ==================================================

The nets x<i>, pl<i>, sn<i>, out<i>, ob<i>, vread, pbias, nbias, read,
read_b, inhibit and the latches' inner nets are named in the benches and
must be labelled in the layout's top cell.

6.3 Read sequence
-----------------

``program`` is low during a read. ``sense`` must be low while vdd rises and
before each read, because with ``sense`` high at power-up ``inhibit`` can
come up set, and the memory then reads nothing until ``sense`` has been
low. ``sense`` rises, ``load`` rises, ``load`` falls no earlier than 10 us
after ``sense`` rose and at least 1 us before ``sense`` falls, and the
latches then hold q[11:0]. The benches raise ``load`` 1 us after ``sense``
and drop it exactly 10 us after ``sense`` rose.

6.4 Hand sizing
---------------

The bias is sized by hand from single devices at tt, 3.3 V, 37.5 degC
(``benches/memory_devices.sp``, held to its printed values by
``tests/test_trim_memory_hand.py``): an HV PMOS unit as a diode at 30 nA
has a Vsg of 0.728 V, an HV NMOS unit at 20 nA a Vgs of 0.579 V, the stack
at 480 nA sits at 0.998 V, the detector's W 0.5/L 25 um device at 30 nA at
0.255 V, and one rhigh bar is 316.4 kOhm. The hand figures follow.

=====================  ===============================================  ==========
Quantity               Hand calculation                                 Value
=====================  ===============================================  ==========
R_ref                  33 bars of 316.4 kOhm                            10.44 MOhm
I_0                    (3.3 - 0.728 - 0.579) V / R_ref                  190.9 nA
I_ref                  I_0 / 9 (one of the 9 NMOS master units)         21.2 nA
I_det                  I_0 / 6 (one of the 6 PMOS master units)         31.8 nA
stack current          16 / 6 I_0                                       509 nA
VREAD                  stack at 480 nA                                  0.998 V
R_th                   (VREAD - 0.255 V) / I_ref                        35.0 MOhm
read current           I_0 + stack + 12 I_det (12 programmed bits)      1.082 uA
program current        PD with vss on its gate and 1.8 V across it      0.371 mA
=====================  ===============================================  ==========

The schematic at the same point gives a read current of 1.082 uA with
I_ref 21 nA through one programmed cell (within 10 % of the hand figures),
VREAD 1.006 V with every cell intact (within 20 mV), R_th 36.0 MOhm for
both cell models (within 10 %), and 0.40 mA of program current into a cell
broken to 1 kOhm (within 25 %, because PD sees 2.6 V there, not 1.8 V).
These comparisons are ``tests/test_trim_memory_hand.py``.

6.5 Specification and benches
-----------------------------

The specification is ``signoff/trim_memory.limits.toml`` (architecture
section 13.4). Each bench is a command of ``vinebridge.trim_memory.benches``
that writes its deck around the block (characterisation 11).

=========================  =======================================================
Bench                      Method
=========================  =======================================================
read                       read_current from the operating point with sense and
                           load high and every cell an overlap spot of 1 kOhm;
                           read_time from one transient at a 50 ns maximum step,
                           bit 0 a channel spot of 1 MOhm with the others intact,
                           then the reverse, from sense rising to the last q<i>
                           inside 10 % of its rail
standby                    operating point with sense, load and program low and
                           the latches holding 0xAAA (channel spots of 1 MOhm on
                           its ones), each q<i> checked
threshold                  two DC sweeps of log10 of the cell resistance over
                           3 to 200 MOhm, an overlap spot on bit 0 and a channel
                           spot on bit 1, coarse then fine (1.7 % steps); both
                           models printed, the smaller is the figure
oxide                      operating point with every cell intact and sense and
                           load high, each cell's plate-to-X voltage read at its
                           own gate net
pattern                    28 reads in one transient (architecture section 13.5),
                           trapezoidal rule, 200 ns step with breakpoints every
                           5 ns over the edges, restarts from standby after a
                           stop; outside CI (``make memory-pattern``,
                           signoff/pending, characterisation 11.2)
=========================  =======================================================

Every DC deck holds the inhibit net at vss with a bench source and fails if
that source carries more than 1 nA (characterisation 11.1).

6.6 Figures at every corner
---------------------------

The figures below are of the schematic, from run TM-f94926e. The corners
are those of section 1.3, at 37.5 degC unless a column says otherwise.

=================  =======  ==============  ===============  =============
Corner             vdd (V)  read_current    standby_current  read_time
                            (uA)            (nA)             (us)
=================  =======  ==============  ===============  =============
typical            2.7                                       3.611
typical            3.3      1.082           0.061
typical            3.6      1.237           0.095            2.638
slow_mos_high_res  2.7                                       4.264
slow_mos_high_res  3.3      0.838           0.011
slow_mos_high_res  3.6      0.962           0.013            3.090
fast_mos_low_res   2.7                                       2.897
fast_mos_low_res   3.3      1.483           0.544
fast_mos_low_res   3.6      1.688           0.823            2.140
slow_mos_low_res   2.7                                       2.935
slow_mos_low_res   3.3      1.348           0.011
slow_mos_low_res   3.6      1.551           0.013            2.156
fast_mos_high_res  2.7                                       4.259
fast_mos_high_res  3.3      0.919           0.544
fast_mos_high_res  3.6      1.044           0.823            3.109
=================  =======  ==============  ===============  =============

Every row is met: read_current at most 3 uA, standby_current at most
10 nA and read_time at most 10 us. read_time is the slower of a read of one
programmed bit (a channel spot of 1 MOhm) among intact ones and the
reverse, and the slower is always the read of eleven programmed bits.

The oxide voltage of an intact cell, the plate-to-X voltage of the worst of
the 12 cells in a read with every cell intact, is given below at 3.6 V
(limit 1.32 V). It is VREAD itself less a few millivolts.

=================  =========  =========  =========
Corner             27.5 degC  37.5 degC  47.5 degC
=================  =========  =========  =========
typical            1.035      1.024      1.014
slow_mos_high_res  1.097      1.086      1.074
fast_mos_low_res   0.984      0.976      0.967
slow_mos_low_res   1.167      1.158      1.149
fast_mos_high_res  0.915      0.904      0.892
=================  =========  =========  =========

Over 40 samples at the typical corner, 3.6 V and 27.5 degC the oxide
voltage lies between 1.024 and 1.043 V (oxide_voltage_samples, limit
1.32 V). The read threshold over 40 samples at the typical corner lies
between 26.6 and 54.3 MOhm at 2.7 and 3.6 V (limit 3 to 200 MOhm); the
figure is the smaller of the two models of each sample. Per model, the 40
samples give 39.4 to 64.5 MOhm (overlap spot) and 41.7 to 66.6 MOhm
(channel spot) at 2.7 V, and 26.6 to 42.1 and 27.5 to 43.5 MOhm at 3.6 V,
with means of 49.3, 49.9, 32.6 and 32.8 MOhm. The two models sit on
different bits (an overlap spot on bit 0, a channel spot on bit 1), so
their difference in a sample includes the two bits' mismatch. The margin to
a programmed cell of 1 MOhm is therefore at least 26.

read_pattern has no figure in CI (``signoff/pending``, characterisation
11.2). Outside CI, at the typical corner with the trapezoidal rule, the
pattern bench read 1 bit wrong of 336 at 2.7 V and 24 at 3.6 V. Each of
the wrong reads tried alone was correct but one, which the solver crossed in
one 49 ns step and which is correct with breakpoints over the edges
(characterisation 11.2). The program rows wait for the program benches.

6.7 Faults
----------

Each fault is a patch of the block's generator, applied by signoff to a
copy, which then rebuilds the block.

===============  ===============================================  ========================
Fault            Planted                                          Gate, result
===============  ===============================================  ========================
plate_on_vdd     the VREAD stack left out, so the line rises to   spec:oxide_voltage,
                 vdd through its feed                             caught (2.35 V at typical,
                                                                  3.6 V, 27.5 degC)
open_antifuse    the plate of bit 5 cut from PS, PZ and PD        spec:read_pattern, not
                                                                  run (signoff/pending)
===============  ===============================================  ========================
