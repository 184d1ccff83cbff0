* ==============================================================================
* bridge_ron.sp  Power switch on-resistance and drop at peak current
* ==============================================================================

.param vdd=0.9 ipscale=1.0 ip=150u
.param vgate={vdd}

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/xschem/hv_nsw.spice

* Gate drive through a real source impedance
Vgate  gate_src 0 {vgate}
Rgate  gate_src gate 1k

* Small-signal on-resistance at 10 mV
Vdrain drain 0 10m
Xsw1   drain gate 0 0 hv_nsw

* Drop at the transducer's peak current
Ipeak  drop 0 {ip*ipscale}
Xsw2   drop gate 0 0 hv_nsw

.control
set num_threads=1
tran 1u 200u
meas tran i_on  find i(Vdrain) at=200u
meas tran v_drop find v(drop) at=200u
let ron_ohm    = -10m / i_on
let mn_drop_mv = -1000 * v_drop
print ron_ohm mn_drop_mv
.endc

.end
