vinebridge balance shift from a differential error on outp and outn
* ---------------------------------------------------------------------------
* readout_offset.sp  balance shift from an outp-outn difference
* ---------------------------------------------------------------------------
* Run from the repository root:
*   d=$(mktemp -d) && cp benches/review/readout_offset.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d && (cd $d && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b readout_offset.sp)
*
* Two copies of the bridge hold the DAC at level H and level L, so every
* operating point gives mu by the three-point DC method. Switches are left
* out. The Rn arms carry code 12 and a 2.03 um rhigh piece for the
* remaining 0.44 step, which puts mu at 0.5 at 37.5 degC and res_typ.

.lib cornerRES.lib res_typ
.param supply = 3.3
.param offset = 0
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
.subckt rhigh_4 a b
XS1 a  n1 0 rhigh w=1u l=28.09u
XS2 n1 n2 0 rhigh w=1u l=28.09u
XS3 n2 n3 0 rhigh w=1u l=28.09u
XS4 n3 b  0 rhigh w=1u l=28.09u
.ends

.subckt trim_4 a b
XU1 a  n1 0 rhigh w=1u l=4.75u
XU2 n1 n2 0 rhigh w=1u l=4.75u
XU3 n2 n3 0 rhigh w=1u l=4.75u
XU4 n3 b  0 rhigh w=1u l=4.75u
.ends

* 16 segments, 12 trim steps and the 0.44 step piece
.subckt rn_arm node rail
X1  rail s4  rhigh_4
X2  s4   s8  rhigh_4
X3  s8   s12 rhigh_4
X4  s12  t0  rhigh_4
X5  t0   t4  trim_4
X6  t4   t8  trim_4
X7  t8   t12 trim_4
XF  t12  node 0 rhigh w=1u l=2.03u
.ends

* ---------------------------------------------------------------- bridges
Vdd vdd 0 {supply}

* level H
XPH1 vdd ph  rp_high
XNH1 ph  0   rn_arm
XNH2 nh  vdd rn_arm
XPH2 0   nh  rp_high
Vph  ph  0   {supply/2 + offset/2}
Vnh  nh  0   {supply/2 - offset/2}

* level L
XPL1 vdd pl  rp_low
XNL1 pl  0   rn_arm
XNL2 nl  vdd rn_arm
XPL2 0   nl  rp_low
Vpl  pl  0   {supply/2 + offset/2}
Vnl  nl  0   {supply/2 - offset/2}

.control
set num_threads = 1

* ---------------------------------------------------------------- runs
*                          balance  +-6.6mV  36.5C    38.5C    2.7V     3.6V     2.7V     3.6V
compose run_supply  values 3.3      3.3      3.3      3.3      2.7      3.6      2.7      3.6
compose run_temp    values 37.5     37.5     36.5     38.5     37.5     37.5     37.5     37.5
compose run_offset  values 0        13.2m    0        0        0        0        10.8m    10.8m
let run_mu     = vector(8)
let run_ierr_h = vector(8)
let run_ierr_l = vector(8)

echo "runs: Ierr in nA, mu from the three-point DC method"
let i = 0
while i < 8
  let v = run_supply[i]
  let t = run_temp[i]
  let d = run_offset[i]
  alterparam supply = $&v
  alterparam offset = $&d
  reset
  option temp = $&t
  op
  let ierr_h = i(vph) - i(vnh)
  let ierr_l = i(vpl) - i(vnl)
  let run_ierr_h[i] = ierr_h
  let run_ierr_l[i] = ierr_l
  let run_mu[i] = (ierr_h + ierr_l) / (ierr_l - ierr_h)
  let row = i
  let h_n = ierr_h * 1e9
  let l_n = ierr_l * 1e9
  let mu_x = run_mu[i]
  let d_m = d * 1e3
  echo "run $&row supply $&v temp $&t offset_mv $&d_m ierr_h $&h_n ierr_l $&l_n mu $&mu_x"
  let i = i + 1
end

* ---------------------------------------------------------------- results
* The loop balances the period average of Ierr, in which level H is held
* for (1 + mu) / 2 of the time. That weighting is applied at the balance mu.
let mu0    = run_mu[0]
let weight = (1 + mu0) / 2
let avg    = weight * run_ierr_h + (1 - weight) * run_ierr_l
let slope  = (run_mu[3] - run_mu[2]) / 2
let iavg_slope = (avg[3] - avg[2]) / 2
let shift_h    = run_ierr_h[1] - run_ierr_h[0]
let shift_l    = run_ierr_l[1] - run_ierr_l[0]
let shift_avg  = avg[1] - avg[0]
let error_degc = (run_mu[1] - run_mu[0]) / slope

let bare_per_volt   = (run_mu[5] - run_mu[4]) / slope / 0.9
let offset_per_volt = (run_mu[7] - run_mu[6]) / slope / 0.9
let per_volt_per_mv = (offset_per_volt - bare_per_volt) / 10.8
let limit_mv = 0.01 / abs(per_volt_per_mv)

let shift_h_n   = shift_h * 1e9
let shift_l_n   = shift_l * 1e9
let shift_avg_n = shift_avg * 1e9
let iavg_slope_n = iavg_slope * 1e9
echo "balance mu at 37.5 degC        $&mu0"
echo "Ierr shift, +-6.6 mV, H / L    $&shift_h_n / $&shift_l_n nA"
echo "Ierr shift, period average     $&shift_avg_n nA"
echo "dIerr/dT, period average       $&iavg_slope_n nA/K"
echo "dmu/dT                         $&slope /K"
echo "error for +-6.6 mV             $&error_degc degC"
echo "supply shift, no difference    $&bare_per_volt degC/V"
echo "supply shift, 10.8 mV fixed    $&offset_per_volt degC/V"
echo "supply shift per mV            $&per_volt_per_mv degC/V"
echo "difference for 0.01 degC/V     $&limit_mv mV"
.endc

.end
