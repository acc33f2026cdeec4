* memory_devices.sp: device points of the trim memory's hand sizing
* ---------------------------------------------------------------------------
* Run at the typical corner, 3.3 V, 37.5 degC by tests/test_trim_memory_hand.py

Vsupply vdd 0 3.3

* ---------------------------------------------------------------- mirror units
Imaster_p pmos_unit 0 30n
XMP pmos_unit pmos_unit vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 m=1
Imaster_n vdd nmos_unit 20n
XMN nmos_unit nmos_unit 0 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1

* ---------------------------------------------------------------- VREAD stack
Istack vdd stack_top 480n
XMSP stack_mid stack_mid stack_top stack_top sg13_hv_pmos w=3u l=1u ng=1 m=1
XMSN stack_mid stack_mid 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* ---------------------------------------------------------------- detector
Idet vdd detector 30n
XMDET detector detector 0 0 sg13_lv_nmos w=0.5u l=25u ng=1 m=1

* ---------------------------------------------------------------- program driver
Vdrain pd_drain 0 1.5
XMPD pd_drain 0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* ---------------------------------------------------------------- reference unit
Vunit unit 0 1
XRU unit 0 0 rhigh w=0.5e-6 l=100e-6 m=1 b=0

.control
op
let vsg_unit = v(vdd) - v(pmos_unit)
let vgs_unit = v(nmos_unit)
let vread_v = v(stack_top)
let trip_v = v(detector)
let pd_ma = i(vdrain) * 1e3
let unit_kohm = 1 / -i(vunit) / 1e3
print vsg_unit vgs_unit vread_v trip_v pd_ma unit_kohm
.endc
.end
