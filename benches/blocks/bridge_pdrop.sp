* ==============================================================================
* bridge_pdrop.sp  PMOS pair drop at peak current and off-side leakage
* ==============================================================================

.param vdd=0.9 ipscale=1.0 ip=150u
.param vout={vdd}

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/xschem/hv_pair.spice

* VN sits one switch drop under VSS while MP1 conducts
Vout   vout_src 0 {vout}
Rout   vout_src vout 10
Vvn    vn_src 0 -15m
Rvn    vn_src vn 10
Ipeak  0 vp {ip*ipscale}
Xpair  vp vn vout hv_pair

.control
set num_threads=1
tran 1u 200u
meas tran v_vp    find v(vp) at=200u
meas tran v_vout  find v(vout) at=200u
meas tran i_vn    find i(Vvn) at=200u
let mp_drop_mv = 1000 * (v_vp - v_vout)
let mp_leak_na = 1e9 * i_vn
print mp_drop_mv mp_leak_na
.endc

.end
