vinebridge trim coverage at matched and crossed RES corners
* ---------------------------------------------------------------------------
* trim_corners.sp  trim coverage at crossed RES corners
* ---------------------------------------------------------------------------
* Run from the repository root:
*   d=$(mktemp -d) && cp benches/review/trim_corners.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d && (cd $d && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b trim_corners.sp)
*
* Switches are ideal resistors (1 mOhm on, 1e15 Ohm off), so arm values are
* the kit resistors alone. The sheet parameters are declared again after the
* .lib line, so that alterparam can move rsil and rhigh one at a time.

.lib cornerRES.lib res_typ
.param rsh_rsil  = 7.0
.param rsh_rhigh = 1360
.param supply    = 3.3
.param code      = 12
.temp 37.5

* ---------------------------------------------------------------- rsil arms
.subckt rsil_10 a b
XR1  a  n1 0 rsil w=0.5u l=142.5u
XR2  n1 n2 0 rsil w=0.5u l=142.5u
XR3  n2 n3 0 rsil w=0.5u l=142.5u
XR4  n3 n4 0 rsil w=0.5u l=142.5u
XR5  n4 n5 0 rsil w=0.5u l=142.5u
XR6  n5 n6 0 rsil w=0.5u l=142.5u
XR7  n6 n7 0 rsil w=0.5u l=142.5u
XR8  n7 n8 0 rsil w=0.5u l=142.5u
XR9  n8 n9 0 rsil w=0.5u l=142.5u
XR10 n9 b  0 rsil w=0.5u l=142.5u
.ends

.subckt rsil_100 a b
X1  a  n1 rsil_10
X2  n1 n2 rsil_10
X3  n2 n3 rsil_10
X4  n3 n4 rsil_10
X5  n4 n5 rsil_10
X6  n5 n6 rsil_10
X7  n6 n7 rsil_10
X8  n7 n8 rsil_10
X9  n8 n9 rsil_10
X10 n9 b  rsil_10
.ends

* Rp, 300 units
.subckt rp_low rail node
X1 rail n1   rsil_100
X2 n1   n2   rsil_100
X3 n2   node rsil_100
.ends

* Rp + RD, 400 units
.subckt rp_high rail node
X1 rail mid  rp_low
X2 mid  node rsil_100
.ends

* ---------------------------------------------------------------- rhigh arms
* The fixed part of the first plan (16 segments, 651 kOhm) is followed by
* the trim string of 7 kOhm units, tapped to the bridge node.
.subckt rn_arm node rail tap=0
XS1  rail s1  0 rhigh w=1u l=28.09u
XS2  s1   s2  0 rhigh w=1u l=28.09u
XS3  s2   s3  0 rhigh w=1u l=28.09u
XS4  s3   s4  0 rhigh w=1u l=28.09u
XS5  s4   s5  0 rhigh w=1u l=28.09u
XS6  s5   s6  0 rhigh w=1u l=28.09u
XS7  s6   s7  0 rhigh w=1u l=28.09u
XS8  s7   s8  0 rhigh w=1u l=28.09u
XS9  s8   s9  0 rhigh w=1u l=28.09u
XS10 s9   s10 0 rhigh w=1u l=28.09u
XS11 s10  s11 0 rhigh w=1u l=28.09u
XS12 s11  s12 0 rhigh w=1u l=28.09u
XS13 s12  s13 0 rhigh w=1u l=28.09u
XS14 s13  s14 0 rhigh w=1u l=28.09u
XS15 s14  s15 0 rhigh w=1u l=28.09u
XS16 s15  t0  0 rhigh w=1u l=28.09u

* trim string
XU1  t0  t1  0 rhigh w=1u l=4.75u
XU2  t1  t2  0 rhigh w=1u l=4.75u
XU3  t2  t3  0 rhigh w=1u l=4.75u
XU4  t3  t4  0 rhigh w=1u l=4.75u
XU5  t4  t5  0 rhigh w=1u l=4.75u
XU6  t5  t6  0 rhigh w=1u l=4.75u
XU7  t6  t7  0 rhigh w=1u l=4.75u
XU8  t7  t8  0 rhigh w=1u l=4.75u
XU9  t8  t9  0 rhigh w=1u l=4.75u
XU10 t9  t10 0 rhigh w=1u l=4.75u
XU11 t10 t11 0 rhigh w=1u l=4.75u
XU12 t11 t12 0 rhigh w=1u l=4.75u
XU13 t12 t13 0 rhigh w=1u l=4.75u
XU14 t13 t14 0 rhigh w=1u l=4.75u
XU15 t14 t15 0 rhigh w=1u l=4.75u
XU16 t15 t16 0 rhigh w=1u l=4.75u
XU17 t16 t17 0 rhigh w=1u l=4.75u
XU18 t17 t18 0 rhigh w=1u l=4.75u
XU19 t18 t19 0 rhigh w=1u l=4.75u
XU20 t19 t20 0 rhigh w=1u l=4.75u
XU21 t20 t21 0 rhigh w=1u l=4.75u
XU22 t21 t22 0 rhigh w=1u l=4.75u
XU23 t22 t23 0 rhigh w=1u l=4.75u
XU24 t23 t24 0 rhigh w=1u l=4.75u
XU25 t24 t25 0 rhigh w=1u l=4.75u
XU26 t25 t26 0 rhigh w=1u l=4.75u
XU27 t26 t27 0 rhigh w=1u l=4.75u
XU28 t27 t28 0 rhigh w=1u l=4.75u
XU29 t28 t29 0 rhigh w=1u l=4.75u
XU30 t29 t30 0 rhigh w=1u l=4.75u
XU31 t30 t31 0 rhigh w=1u l=4.75u

* tap select
RT0  t0  node {(tap == 0) ? 1m : 1e15}
RT1  t1  node {(tap == 1) ? 1m : 1e15}
RT2  t2  node {(tap == 2) ? 1m : 1e15}
RT3  t3  node {(tap == 3) ? 1m : 1e15}
RT4  t4  node {(tap == 4) ? 1m : 1e15}
RT5  t5  node {(tap == 5) ? 1m : 1e15}
RT6  t6  node {(tap == 6) ? 1m : 1e15}
RT7  t7  node {(tap == 7) ? 1m : 1e15}
RT8  t8  node {(tap == 8) ? 1m : 1e15}
RT9  t9  node {(tap == 9) ? 1m : 1e15}
RT10 t10 node {(tap == 10) ? 1m : 1e15}
RT11 t11 node {(tap == 11) ? 1m : 1e15}
RT12 t12 node {(tap == 12) ? 1m : 1e15}
RT13 t13 node {(tap == 13) ? 1m : 1e15}
RT14 t14 node {(tap == 14) ? 1m : 1e15}
RT15 t15 node {(tap == 15) ? 1m : 1e15}
RT16 t16 node {(tap == 16) ? 1m : 1e15}
RT17 t17 node {(tap == 17) ? 1m : 1e15}
RT18 t18 node {(tap == 18) ? 1m : 1e15}
RT19 t19 node {(tap == 19) ? 1m : 1e15}
RT20 t20 node {(tap == 20) ? 1m : 1e15}
RT21 t21 node {(tap == 21) ? 1m : 1e15}
RT22 t22 node {(tap == 22) ? 1m : 1e15}
RT23 t23 node {(tap == 23) ? 1m : 1e15}
RT24 t24 node {(tap == 24) ? 1m : 1e15}
RT25 t25 node {(tap == 25) ? 1m : 1e15}
RT26 t26 node {(tap == 26) ? 1m : 1e15}
RT27 t27 node {(tap == 27) ? 1m : 1e15}
RT28 t28 node {(tap == 28) ? 1m : 1e15}
RT29 t29 node {(tap == 29) ? 1m : 1e15}
RT30 t30 node {(tap == 30) ? 1m : 1e15}
RT31 t31 node {(tap == 31) ? 1m : 1e15}
.ends

* ---------------------------------------------------------------- bridges
Vdd vdd 0 {supply}

* level H
XPH1 vdd  ph  rp_high
XNH1 ph   0   rn_arm tap={code}
XNH2 nh   vdd rn_arm tap={code}
XPH2 0    nh  rp_high
Vph  ph   0   {supply/2}
Vnh  nh   0   {supply/2}

* level L
XPL1 vdd  pl  rp_low
XNL1 pl   0   rn_arm tap={code}
XNL2 nl   vdd rn_arm tap={code}
XPL2 0    nl  rp_low
Vpl  pl   0   {supply/2}
Vnl  nl   0   {supply/2}

* ---------------------------------------------------------------- lone arms
Vrp  mrp  0 1
XTP  0    mrp rp_low
Vrd  mrd  0 1
XTD  0    mrd rsil_100
Vrn0 mrn0 0 1
XTN0 mrn0 0 rn_arm tap=0
Vrn1 mrn1 0 1
XTN1 mrn1 0 rn_arm tap=31

.control
set num_threads = 1

* Rows 0 to 2 are the matched corners, rows 3 and 4 move rsil alone, rows
* 5 and 6 move rhigh alone, and rows 7 and 8 are the opposite extremes.
* Rows 9 and 10 are the rhigh sheets at which code 0 and code 31 balance
* with rsil typical. They are solved from rows 0 and 5, since every rhigh
* arm is affine in its sheet resistance.
compose sheet_rsil  values 7.0  6.02 7.98 6.02 7.98 7.0  7.0  6.02 7.98 7.0  7.0
compose sheet_rhigh values 1360 1020 1700 1360 1360 1020 1700 1700 1020 1360 1360
let rn0_row  = vector(11)
let rn31_row = vector(11)
let need_row = vector(11)

echo "rows: sheets in Ohm/sq, resistances in kOhm, mu from the three-point DC method"
let i = 0
while i < 11

  if i = 9
    let slope0  = (rn0_row[0]  - rn0_row[5])  / (1360 - 1020)
    let slope31 = (rn31_row[0] - rn31_row[5]) / (1360 - 1020)
    let sheet_rhigh[9]  = 1360 + (need_row[0] - rn0_row[0])  / slope0
    let sheet_rhigh[10] = 1360 + (need_row[0] - rn31_row[0]) / slope31
  end

  let s = sheet_rsil[i]
  let h = sheet_rhigh[i]
  alterparam rsh_rsil  = $&s
  alterparam rsh_rhigh = $&h
  reset
  op

  let rp   = -1 / i(vrp)
  let rd   = -1 / i(vrd)
  let rn0  = -1 / i(vrn0)
  let rn31 = -1 / i(vrn1)
  let step = (rn31 - rn0) / 31
  let k    = rp / rd
  let need = (2 * k + 2) * rp / (2 * k + 0.5)
  let needed_code = (need - rn0) / step
  let rn0_row[i]  = rn0
  let rn31_row[i] = rn31
  let need_row[i] = need

  let rp_k   = floor(rp / 100 + 0.5) / 10
  let rd_k   = floor(rd / 100 + 0.5) / 10
  let rn0_k  = floor(rn0 / 100 + 0.5) / 10
  let rn31_k = floor(rn31 / 100 + 0.5) / 10
  let step_k = floor(step / 10 + 0.5) / 100
  let need_k = floor(need / 100 + 0.5) / 10
  let code_x = floor(needed_code * 100 + 0.5) / 100
  let h_x    = floor(h * 10 + 0.5) / 10

  * Vectors of this op are gone once the next op runs, so the row text is
  * held in a shell variable.
  set arms = "rsil $&s rhigh $&h_x rp $&rp_k rd $&rd_k rn0 $&rn0_k rn31 $&rn31_k step $&step_k need $&need_k needed_code $&code_x"

  * nearest code inside the string
  let n = floor(needed_code + 0.5)
  if n < 0
    let n = 0
  end
  if n > 31
    let n = 31
  end
  set nearest = "$&n"
  alterparam code = $nearest
  reset
  op

  * three-point DC method
  let ierr_h = i(vph) - i(vnh)
  let ierr_l = i(vpl) - i(vnl)
  let mu     = (ierr_h + ierr_l) / (ierr_l - ierr_h)
  let mu_x   = floor(mu * 1000 + 0.5) / 1000
  let row    = i
  echo "row $&row $arms code $nearest mu $&mu_x"

  let i = i + 1
end
.endc

.end
