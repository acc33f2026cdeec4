* arrays.sp: group resistances of the unit-resistor arrays
* ---------------------------------------------------------------------------
* Each group is driven end to end with 0.1 V and its taps are left open, so
* the reading is the series value of its units.  The post step
* (python3 -m vinebridge.benches.arrays) compares it with the model card.

* ---------------------------------------------------------------- cells
Xrsil rsil_a0 rsil_a1 rsil_a2 rsil_a3 rsil_a4 rsil_a5 rsil_a6 rsil_a7 0
+ rsil_b0 rsil_b1 rsil_b2 rsil_b3 rsil_b4 rsil_b5 rsil_b6 rsil_b7 0
+ 0 rsil_array
Xrppd rppd_a0 rppd_a1 rppd_a2 rppd_a3 rppd_a4 rppd_a5 rppd_a6 rppd_a7 0
+ rppd_b0 rppd_b1 rppd_b2 rppd_b3 rppd_b4 rppd_b5 rppd_b6 rppd_b7 0
+ 0 rppd_array
Xrhigh rhigh_a0 rhigh_a1 rhigh_a2 rhigh_a3 rhigh_a4 rhigh_a5 rhigh_a6 rhigh_a7
+ rhigh_a8 rhigh_a9 rhigh_a10 rhigh_a11 rhigh_a12 rhigh_a13 rhigh_a14
+ rhigh_a15 rhigh_a16 rhigh_a17 rhigh_a18 rhigh_a19 rhigh_a20 rhigh_a21
+ rhigh_a22 rhigh_a23 rhigh_a24 rhigh_a25 rhigh_a26 rhigh_a27 rhigh_a28
+ rhigh_a29 rhigh_a30 0
+ rhigh_b0 rhigh_b1 rhigh_b2 rhigh_b3 rhigh_b4 rhigh_b5 rhigh_b6 rhigh_b7
+ rhigh_b8 rhigh_b9 rhigh_b10 rhigh_b11 rhigh_b12 rhigh_b13 rhigh_b14
+ rhigh_b15 rhigh_b16 rhigh_b17 rhigh_b18 rhigh_b19 rhigh_b20 rhigh_b21
+ rhigh_b22 rhigh_b23 rhigh_b24 rhigh_b25 rhigh_b26 rhigh_b27 rhigh_b28
+ rhigh_b29 rhigh_b30 0
+ 0 rhigh_array

* ---------------------------------------------------------------- drive
Vrsila rsil_a0 0 0.1
Vrsilb rsil_b0 0 0.1
Vrppda rppd_a0 0 0.1
Vrppdb rppd_b0 0 0.1
Vrhigha rhigh_a0 0 0.1
Vrhighb rhigh_b0 0 0.1

.control
op
let r_rsil_a = 0.1 / abs(i(vrsila))
let r_rsil_b = 0.1 / abs(i(vrsilb))
let r_rppd_a = 0.1 / abs(i(vrppda))
let r_rppd_b = 0.1 / abs(i(vrppdb))
let r_rhigh_a = 0.1 / abs(i(vrhigha))
let r_rhigh_b = 0.1 / abs(i(vrhighb))
echo resistance rsil_array A $&r_rsil_a
echo resistance rsil_array B $&r_rsil_b
echo resistance rppd_array A $&r_rppd_a
echo resistance rppd_array B $&r_rppd_b
echo resistance rhigh_array A $&r_rhigh_a
echo resistance rhigh_array B $&r_rhigh_b
.endc
.end
