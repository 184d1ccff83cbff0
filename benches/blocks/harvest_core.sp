Hosvane core harvest at one corner
* ==============================================================================
* harvest_core.sp  Rectifier core harvesting from the transducer model
* ==============================================================================

.param vdd=0.9 ipscale=1.0 ip=150u iload=20u
.param vstart=0.9 rstrap=10k

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/xschem/hv_pair.spice
.include ../../build/xschem/hv_nsw.spice
.include ../../build/xschem/hv_cmp.spice
.include ../../spice/hv_core.spice

* ------------------------------------------------------------------------------
* Transducer: IP sine with CP and RP, floating between VP and VN
* ------------------------------------------------------------------------------
Iip    vn vp_t  SIN(0 {ip*ipscale} 200)
Cp     vp_t vn  100n
Rp     vp_t vn  100Meg
Vin    vp_t vp  0

* ------------------------------------------------------------------------------
* Output, load and comparator supply ammeter
* ------------------------------------------------------------------------------
Cout   vout 0   1u
Iload  vout 0   {iload}
Vddc   vout vddc 0

* ------------------------------------------------------------------------------
* Trim straps at code 10000 and TM low, driven from VOUT through a resistance
* ------------------------------------------------------------------------------
Ehigh  strap_hi 0 vout 0 1
Rt14   strap_hi t1_4 {rstrap}
Rt13   0        t1_3 {rstrap}
Rt12   0        t1_2 {rstrap}
Rt11   0        t1_1 {rstrap}
Rt10   0        t1_0 {rstrap}
Rt24   strap_hi t2_4 {rstrap}
Rt23   0        t2_3 {rstrap}
Rt22   0        t2_2 {rstrap}
Rt21   0        t2_1 {rstrap}
Rt20   0        t2_0 {rstrap}
Rtm    0        tm   {rstrap}

* Decision outputs see a kit buffer's input
Cdec1  dec1 0 5f
Cdec2  dec2 0 5f

Xdut   vp vn vout vddc 0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 tm dec1 dec2
+ hv_core

* ------------------------------------------------------------------------------
* Start relay: holds VOUT near its steady state for 0.5 ms, so 50 ms settle it
* ------------------------------------------------------------------------------
Vstart vstart_src 0 {vstart}
Rstart vstart_src vstart_sw 10
Vhold  hold 0 PWL(0 1 0.5m 1 0.51m 0)
Shold  vstart_sw vout hold 0 relay
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 2u 70m 0 5u

let vp     = v(vp)
let vn     = v(vn)
let vout   = v(vout)
let i_in   = i(Vin)
let i_vddc = i(Vddc)
let gn1    = v(xdut.gn1)
let gn2    = v(xdut.gn2)
wrdata harvest_core.txt vp vn vout i_in i_vddc gn1 gn2
.endc

.end
