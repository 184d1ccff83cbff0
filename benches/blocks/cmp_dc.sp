* ==============================================================================
* cmp_dc.sp  Comparator supply current with the gate high and low
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Sense drive, shared by the four supplies
vsense sense_src 0 pwl(0 -20m 1m -20m 1.01m 0.3 2m 0.3)

* Comparators at 0.6, 0.9, 1.0 and 1.2 V
.subckt cmp_bench vddc sense_src
rsense sense_src sense 100
xcmp vddc 0 sense 0 gate dec 0 vddc 0 0 0 0 hv_cmp
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
vbuf vbuf 0 0.9
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2
.ends

v060 vdd060 0 0.6
v090 vdd090 0 0.9
v100 vdd100 0 1.0
v120 vdd120 0 1.2
x060 vdd060 sense_src cmp_bench
x090 vdd090 sense_src cmp_bench
x100 vdd100 sense_src cmp_bench
x120 vdd120 sense_src cmp_bench


.control
set num_threads=1
tran 1u 2m

* Gate high window, then gate low window
meas tran ihigh avg i(v060) from=0.8m to=1m
meas tran ilow avg i(v060) from=1.8m to=2m
meas tran ghigh find v(x060.gate) at=1m
meas tran glow find v(x060.gate) at=2m
let ih = -ihigh*1e9
let il = -ilow*1e9
echo "result vdd=0.60 ihigh_na=$&ih ilow_na=$&il gate_high_v=$&ghigh gate_low_v=$&glow"

meas tran ihigh avg i(v090) from=0.8m to=1m
meas tran ilow avg i(v090) from=1.8m to=2m
meas tran ghigh find v(x090.gate) at=1m
meas tran glow find v(x090.gate) at=2m
let ih = -ihigh*1e9
let il = -ilow*1e9
echo "result vdd=0.90 ihigh_na=$&ih ilow_na=$&il gate_high_v=$&ghigh gate_low_v=$&glow"

meas tran ihigh avg i(v100) from=0.8m to=1m
meas tran ilow avg i(v100) from=1.8m to=2m
meas tran ghigh find v(x100.gate) at=1m
meas tran glow find v(x100.gate) at=2m
let ih = -ihigh*1e9
let il = -ilow*1e9
echo "result vdd=1.00 ihigh_na=$&ih ilow_na=$&il gate_high_v=$&ghigh gate_low_v=$&glow"

meas tran ihigh avg i(v120) from=0.8m to=1m
meas tran ilow avg i(v120) from=1.8m to=2m
meas tran ghigh find v(x120.gate) at=1m
meas tran glow find v(x120.gate) at=2m
let ih = -ihigh*1e9
let il = -ilow*1e9
echo "result vdd=1.20 ihigh_na=$&ih ilow_na=$&il gate_high_v=$&ghigh gate_low_v=$&glow"
.endc
.end
