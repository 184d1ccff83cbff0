* ==============================================================================
* cmp_gatefall.sp  Switch gate discharge at a 0.45 V start-up supply
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice
.param vstart=0.45

vddc vddc 0 {vstart}
vbuf vbuf 0 {vstart}

* Release to +0.3 V, from -0.1 V and from the body-diode level
vsense_a sense_a_src 0 pwl(0 -0.1 3m -0.1 3.001m 0.3 4m 0.3)
vsense_b sense_b_src 0 pwl(0 -0.3 3m -0.3 3.001m 0.3 4m 0.3)

.subckt gate_case vddc vbuf sense_src gate
rsense sense_src sense 10k
xcmp vddc 0 sense 0 gate dec 0 vddc 0 0 0 0 hv_cmp
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2
.ends

xa vddc vbuf sense_a_src gate_a gate_case
xb vddc vbuf sense_b_src gate_b gate_case

.control
set num_threads=1
tran 1u 4m
let vs = v(vddc)[0]
let half = vs/2
let tenth = vs/10

meas tran before_a find v(gate_a) at=2.99m
meas tran half_a when v(gate_a)=half cross=last
meas tran tenth_a when v(gate_a)=tenth cross=last
let half_us = 1e6*(half_a - 3m)
let tenth_us = 1e6*(tenth_a - 3m)
echo "result from=-0.1V vddc_v=$&vs gate_before_v=$&before_a fall_half_us=$&half_us fall_tenth_us=$&tenth_us"

meas tran before_b find v(gate_b) at=2.99m
meas tran half_b when v(gate_b)=half cross=last
meas tran tenth_b when v(gate_b)=tenth cross=last
let half_us = 1e6*(half_b - 3m)
let tenth_us = 1e6*(tenth_b - 3m)
echo "result from=-0.3V vddc_v=$&vs gate_before_v=$&before_b fall_half_us=$&half_us fall_tenth_us=$&tenth_us"

meas tran idle avg i(vddc) from=3.5m to=4m
let idle_na = -idle*1e9/2
echo "result idle_per_comparator_na=$&idle_na"
.endc
.end
