vinebridge resistor study: straight bars of two lengths over temperature
* ---------------------------------------------------------------------------
* resistor_study.sp  rsil, rppd and rhigh bars from 17.5 to 57.5 degC
* ---------------------------------------------------------------------------
* The runner (python3 -m vinebridge.study) writes corner.inc beside this deck
* with the .lib line of one RES corner, and runs it once per corner. Each bar
* has its own 0.1 V source and its body on ground, so the reading is the bar
* alone at a field far below the model's velocity term.

.include corner.inc

* ---------------------------------------------------------------- bars
Vrsil_s  rsil_s  0 0.1
Vrsil_l  rsil_l  0 0.1
Vrppd_s  rppd_s  0 0.1
Vrppd_l  rppd_l  0 0.1
Vrhigh_s rhigh_s 0 0.1
Vrhigh_l rhigh_l 0 0.1

XRrsil_s  rsil_s  0 0 rsil  w=0.5u l=20u
XRrsil_l  rsil_l  0 0 rsil  w=0.5u l=140u
XRrppd_s  rppd_s  0 0 rppd  w=1u   l=5u
XRrppd_l  rppd_l  0 0 rppd  w=1u   l=50u
XRrhigh_s rhigh_s 0 0 rhigh w=1u   l=5u
XRrhigh_l rhigh_l 0 0 rhigh w=1u   l=50u

.control
set numdgt = 12
foreach celsius 17.5 22.5 27.5 32.5 37.5 42.5 47.5 52.5 57.5
  option temp = $celsius
  op
  echo study temp $celsius
  let rsil_s  = 0.1 / abs(i(vrsil_s))
  let rsil_l  = 0.1 / abs(i(vrsil_l))
  let rppd_s  = 0.1 / abs(i(vrppd_s))
  let rppd_l  = 0.1 / abs(i(vrppd_l))
  let rhigh_s = 0.1 / abs(i(vrhigh_s))
  let rhigh_l = 0.1 / abs(i(vrhigh_l))
  print rsil_s rsil_l rppd_s rppd_l rhigh_s rhigh_l
  destroy all
end
echo study done
.endc
.end
