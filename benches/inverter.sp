* inverter.sp: levels and trip point of the HV inverter
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
Vsupply supply 0 {vdd}

* ---------------------------------------------------------------- inverter
Xinverter input output supply 0 hv_inverter
Vinput    input 0 0

.control
* the supply is read back, because {vdd} is not replaced in .control
op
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
