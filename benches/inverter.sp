* inverter.sp: levels of the HV inverter and NAND, inverter trip point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
Vsupply supply 0 {vdd}

* ---------------------------------------------------------------- inverter
Xinverter input output supply 0 hv_inverter
Vinput    input 0 0

* ---------------------------------------------------------------- nand
Xnand_one  supply 0 nand_one supply 0 hv_nand2
Xnand_zero supply supply nand_zero supply 0 hv_nand2

.control
* the supply is read back, because {vdd} is not replaced in .control
op
let nand_swing_v = v(nand_one) - v(nand_zero)
print nand_swing_v
let full = v(supply)
let half = full / 2
set full = "$&full"
set half = "$&half"
dc vinput 0 $full 0.005
let high = output[0]
let low = output[length(output) - 1]
let swing_v = high - low
print swing_v
meas dc trip_v when v(output) = $half fall=1
.endc
.end
