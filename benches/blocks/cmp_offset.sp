* ==============================================================================
* cmp_offset.sp  Offset against trim code, nominal devices
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Triangle of 20 mV/ms for each code
vsense sense_src 0 pwl(0 -12m 0.2m -12m 1.4m 12m 2.6m -12m)
rsense sense_src sense 100

* Supply and code lines
vddc vddc 0 {vdd}
vtm tm 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bt4 t4_src 0 v=v(vddc)*v(sel4)
bt3 t3_src 0 v=v(vddc)*v(sel3)
bt2 t2_src 0 v=v(vddc)*v(sel2)
bt1 t1_src 0 v=v(vddc)*v(sel1)
bt0 t0_src 0 v=v(vddc)*v(sel0)
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

xcmp vddc 0 sense 0 gate dec tm t4 t3 t2 t1 t0 hv_cmp

* Next stage: switch hv_nsw and its gate wiring, decision buffer
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
vbuf vbuf 0 {vdd}
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let offsets = vector(32)*0
let code = 0

* Every code, triangle up and down
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vsel4 dc = $&b4
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  tran 1u 2.6m
  let half = v(vddc)[0]/2
  meas tran tfall when v(gate)=half fall=1
  meas tran trise when v(gate)=half rise=1
  let offsets[code] = 1e3*((-12m + (tfall - 0.2m)*20) + (12m - (trise - 1.4m)*20))/2
  let value = offsets[code]
  echo "result code=$&code offset_mv=$&value"
  let code = code + 1
end

* Step sizes
let steps = offsets[1,31] - offsets[0,30]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let lsb_mid = offsets[16] - offsets[15]
let lsb_mean = (offsets[31] - offsets[0])/31
let at16 = offsets[16]
echo "result offset_code16_mv=$&at16 lsb_mid_mv=$&lsb_mid lsb_mean_mv=$&lsb_mean step_min_mv=$&step_min step_max_mv=$&step_max"
if step_min > 0
  echo "result monotonic=yes"
else
  echo "result monotonic=no"
end
.endc
.end
