Hosvane core alone harvesting from the transducer model
* ==============================================================================
* core.sp  Drawn core, straps at code 10000, harvest window
* ==============================================================================

.param vdd=0.9 ipscale=1.0 ip=150u iload=20u
.param rstrap=10k rtm=100k cdec=2.1f

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/hv_core_schematic.spice

* ------------------------------------------------------------------------------
* Transducer: IP sine with CP and RP, floating between VP and VN
* ------------------------------------------------------------------------------

Iip     vn vp_t  SIN(0 {ip*ipscale} 200)
Cp      vp_t vn  100n
Rp      vp_t vn  100Meg
Vin     vp_t vp  0

* ------------------------------------------------------------------------------
* Output, load and comparator supply ammeter
* ------------------------------------------------------------------------------

Cout    vout 0     1u
Iload   vout 0     {iload}
Vddc    vout vddc  0

* ------------------------------------------------------------------------------
* Straps at code 10000 and TM low, decisions into kit buffer inputs
* ------------------------------------------------------------------------------

Rt14    vout t1_4  {rstrap}
Rt13    0    t1_3  {rstrap}
Rt12    0    t1_2  {rstrap}
Rt11    0    t1_1  {rstrap}
Rt10    0    t1_0  {rstrap}
Rt24    vout t2_4  {rstrap}
Rt23    0    t2_3  {rstrap}
Rt22    0    t2_2  {rstrap}
Rt21    0    t2_1  {rstrap}
Rt20    0    t2_0  {rstrap}
Rtm     0    tm    {rtm}

* Input capacitance of sky130_fd_sc_hd__buf_1, pin A, from the kit's tt Liberty
Cdec1   dec1 0 {cdec}
Cdec2   dec2 0 {cdec}

Xdut    vp vn vout vddc 0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 tm dec1 dec2
+       hv_core

* ------------------------------------------------------------------------------
* Tester relay, precharging the output to the charge-balance level
* ------------------------------------------------------------------------------

* Steady VOUT from the charge balance, (2 IP / pi - ILoad - 1 uA) / (4 CP f),
* held until the relay opens at 0.5 ms, so 50 ms settle it before the window.
* The level is written on the source, where the corner's parameters reach it.
Vforce  force 0 {min(max((0.63662*ip*ipscale - iload - 1u) / (4*100n*200), 0.5), 1.2)}
Srelay  force vout relay_coil 0 hv_relay
Vcoil   relay_coil 0 pwl(0 1 0.5m 1 0.501m 0)
.model  hv_relay sw vt=0.5 vh=0.1 ron=20 roff=1e10

.control
set num_threads=1
save v(vp) v(vn) v(vout) i(vin) i(vddc) v(xdut.gn1) v(xdut.gn2)
tran 2u 70m 0 5u
set wr_singlescale
set wr_vecnames
option numdgt=12
let vp     = v(vp)
let vn     = v(vn)
let vout   = v(vout)
let i_in   = i(vin)
let i_vddc = i(vddc)
let gn1    = v(xdut.gn1)
let gn2    = v(xdut.gn2)
wrdata core.txt vp vn vout i_in i_vddc gn1 gn2
.endc

.end
