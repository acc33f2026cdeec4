* switch.sp: on-resistance and off leakage of the HV switch pair
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
Vsupply supply 0 {vdd}

* ---------------------------------------------------------------- on resistance
* 10 mV across the pair, centred on half the supply
Xpair_on  ron_a ron_b supply 0 supply 0 supply 0 switch_pair
Vron_a    ron_a 0 {vdd/2 + 5m}
Vron_b    ron_b 0 {vdd/2 - 5m}

* ---------------------------------------------------------------- off leakage
Xpair_ab  lab_a lab_b 0 supply 0 supply supply 0 switch_pair
Vlab_a    lab_a 0 {vdd}
Vlab_b    lab_b 0 0

Xpair_ba  lba_a lba_b 0 supply 0 supply supply 0 switch_pair
Vlba_a    lba_a 0 0
Vlba_b    lba_b 0 {vdd}

* ---------------------------------------------------------------- single gate
Xgate     gate_a gate_b supply 0 supply 0 switch_gate
Vgate_a   gate_a 0 {vdd/2 + 5m}
Vgate_b   gate_b 0 {vdd/2 - 5m}

.control
op

let on_kohm = 0.01 / abs(i(vron_b)) / 1k
print on_kohm

* read at the grounded far end, the node that the open switch isolates
let off_ab = abs(i(vlab_b))
let off_ba = abs(i(vlba_a))
let off_pa = 1e12 * off_ab
if off_ba gt off_ab
  let off_pa = 1e12 * off_ba
end
print off_pa

let gate_kohm = 0.01 / abs(i(vgate_b)) / 1k
print gate_kohm

* The next op gives the same figure as a run started at .temp 47.5, so
* option temp is enough for the OSDI PSP models.
option temp = 47.5
op
let gate_kohm_hot = 0.01 / abs(i(vgate_b)) / 1k
print gate_kohm_hot
.endc
.end
