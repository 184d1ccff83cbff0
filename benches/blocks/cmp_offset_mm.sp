* ==============================================================================
* cmp_offset_mm.sp  Untrimmed offset and mid-code steps over mismatch
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Triangle of 20 mV/ms, shared by all samples
vsense sense_src 0 pwl(0 -10m 0.2m -10m 1.2m 10m 2.2m -10m)

* Code lines, shared by all samples
vddc vddc 0 {vdd}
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

* One sample, its own mismatch draw in every instance
.subckt sample vddc sense_src t4 t3 t2 t1 t0 gate
rsense sense_src sense 100
xcmp vddc 0 sense 0 gate dec 0 t4 t3 t2 t1 t0 hv_cmp
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
cdec dec 0 5f
.ends

x1 vddc sense_src t4 t3 t2 t1 t0 gate1 sample
x2 vddc sense_src t4 t3 t2 t1 t0 gate2 sample
x3 vddc sense_src t4 t3 t2 t1 t0 gate3 sample
x4 vddc sense_src t4 t3 t2 t1 t0 gate4 sample
x5 vddc sense_src t4 t3 t2 t1 t0 gate5 sample
x6 vddc sense_src t4 t3 t2 t1 t0 gate6 sample
x7 vddc sense_src t4 t3 t2 t1 t0 gate7 sample
x8 vddc sense_src t4 t3 t2 t1 t0 gate8 sample
x9 vddc sense_src t4 t3 t2 t1 t0 gate9 sample
x10 vddc sense_src t4 t3 t2 t1 t0 gate10 sample

.control
set num_threads=1
let offsets = vector(50)*0
let column = 0

* Codes 14 to 18, every sample in each run
foreach code 14 15 16 17 18
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vsel4 dc = $&b4
  alter vsel3 dc = $&b3
  alter vsel2 dc = $&b2
  alter vsel1 dc = $&b1
  alter vsel0 dc = $&b0
  tran 1u 2.2m
  let half = v(vddc)[0]/2
  meas tran tfall when v(gate1)=half fall=1
  meas tran trise when v(gate1)=half rise=1
  let offsets[column*10+0] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate2)=half fall=1
  meas tran trise when v(gate2)=half rise=1
  let offsets[column*10+1] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate3)=half fall=1
  meas tran trise when v(gate3)=half rise=1
  let offsets[column*10+2] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate4)=half fall=1
  meas tran trise when v(gate4)=half rise=1
  let offsets[column*10+3] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate5)=half fall=1
  meas tran trise when v(gate5)=half rise=1
  let offsets[column*10+4] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate6)=half fall=1
  meas tran trise when v(gate6)=half rise=1
  let offsets[column*10+5] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate7)=half fall=1
  meas tran trise when v(gate7)=half rise=1
  let offsets[column*10+6] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate8)=half fall=1
  meas tran trise when v(gate8)=half rise=1
  let offsets[column*10+7] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate9)=half fall=1
  meas tran trise when v(gate9)=half rise=1
  let offsets[column*10+8] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  meas tran tfall when v(gate10)=half fall=1
  meas tran trise when v(gate10)=half rise=1
  let offsets[column*10+9] = 1e3*((-10m + (tfall - 0.2m)*20) + (10m - (trise - 1.2m)*20))/2
  let column = column + 1
end

* Raw offset at code 16, steps around it
let raw = offsets[20,29]
let raw_mean = mean(raw)
let raw_sigma = sqrt(mean((raw - raw_mean)^2)*10/9)
echo "result raw_mean_mv=$&raw_mean raw_sigma_mv=$&raw_sigma"
let k = 0
while k < 10
  let s1 = offsets[10+k] - offsets[k]
  let s2 = offsets[20+k] - offsets[10+k]
  let s3 = offsets[30+k] - offsets[20+k]
  let s4 = offsets[40+k] - offsets[30+k]
  let raw16 = offsets[20+k]
  echo "result sample=$&k code16_mv=$&raw16 step14_mv=$&s1 step15_mv=$&s2 step16_mv=$&s3 step17_mv=$&s4"
  let k = k + 1
end
let mid = offsets[20,29] - offsets[10,19]
let mid_mean = mean(mid)
let mid_sigma = sqrt(mean((mid - mid_mean)^2)*10/9)
let mid_min = vecmin(mid)
let lsb = (mean(offsets[40,49]) - mean(offsets[0,9]))/4
let ratio = mid_sigma/lsb
echo "result lsb_mv=$&lsb step15to16_mean_mv=$&mid_mean step15to16_sigma_mv=$&mid_sigma sigma_over_lsb=$&ratio step15to16_min_mv=$&mid_min"
.endc
.end
