* ==============================================================================
* cmp_held_mm.sp  Held offset after trim, mismatch samples
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Triangle of 3 mV/ms for the threshold, shared by all samples
vsense sense_src 0 pwl(0 -6m 0.5m -6m 4.5m 6m 8.5m -6m)

* Supply and test mode
vddc vddc 0 0.9
vseltm seltm 0 1
btm tm_src 0 v=v(vddc)*v(seltm)
rtm tm_src tm 1k

* One sample with its own code lines, at the supply's level
.subckt sample vddc sense_src tm sel4 sel3 sel2 sel1 sel0 gate dec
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
rsense sense_src sense 100
xcmp vddc 0 sense 0 gate dec tm t4 t3 t2 t1 t0 hv_cmp
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
cdec dec 0 5f
.ends

vsel4_1 sel4_1 0 0
vsel3_1 sel3_1 0 0
vsel2_1 sel2_1 0 0
vsel1_1 sel1_1 0 0
vsel0_1 sel0_1 0 0

x1 vddc sense_src tm sel4_1 sel3_1 sel2_1 sel1_1 sel0_1 gate1 dec1 sample

vsel4_2 sel4_2 0 0
vsel3_2 sel3_2 0 0
vsel2_2 sel2_2 0 0
vsel1_2 sel1_2 0 0
vsel0_2 sel0_2 0 0

x2 vddc sense_src tm sel4_2 sel3_2 sel2_2 sel1_2 sel0_2 gate2 dec2 sample

vsel4_3 sel4_3 0 0
vsel3_3 sel3_3 0 0
vsel2_3 sel2_3 0 0
vsel1_3 sel1_3 0 0
vsel0_3 sel0_3 0 0

x3 vddc sense_src tm sel4_3 sel3_3 sel2_3 sel1_3 sel0_3 gate3 dec3 sample

vsel4_4 sel4_4 0 0
vsel3_4 sel3_4 0 0
vsel2_4 sel2_4 0 0
vsel1_4 sel1_4 0 0
vsel0_4 sel0_4 0 0

x4 vddc sense_src tm sel4_4 sel3_4 sel2_4 sel1_4 sel0_4 gate4 dec4 sample

vsel4_5 sel4_5 0 0
vsel3_5 sel3_5 0 0
vsel2_5 sel2_5 0 0
vsel1_5 sel1_5 0 0
vsel0_5 sel0_5 0 0

x5 vddc sense_src tm sel4_5 sel3_5 sel2_5 sel1_5 sel0_5 gate5 dec5 sample


.control
set num_threads=1
let codes = vector(5)*0
let held = vector(5)*0
let worst = 0
let lowest = 1e3
let highest = -1e3
let weight = 16

* Search at 27 C and 0.9 V, every sample at once, MSB first
option temp=27
while weight >= 1
  let codes = codes + weight
  let c = codes[0]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vsel4_1 dc = $&b4
  alter vsel3_1 dc = $&b3
  alter vsel2_1 dc = $&b2
  alter vsel1_1 dc = $&b1
  alter vsel0_1 dc = $&b0
  let c = codes[1]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vsel4_2 dc = $&b4
  alter vsel3_2 dc = $&b3
  alter vsel2_2 dc = $&b2
  alter vsel1_2 dc = $&b1
  alter vsel0_2 dc = $&b0
  let c = codes[2]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vsel4_3 dc = $&b4
  alter vsel3_3 dc = $&b3
  alter vsel2_3 dc = $&b2
  alter vsel1_3 dc = $&b1
  alter vsel0_3 dc = $&b0
  let c = codes[3]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vsel4_4 dc = $&b4
  alter vsel3_4 dc = $&b3
  alter vsel2_4 dc = $&b2
  alter vsel1_4 dc = $&b1
  alter vsel0_4 dc = $&b0
  let c = codes[4]
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter vsel4_5 dc = $&b4
  alter vsel3_5 dc = $&b3
  alter vsel2_5 dc = $&b2
  alter vsel1_5 dc = $&b1
  alter vsel0_5 dc = $&b0
  tran 1u 200u
  if v(dec1)[length(v(dec1))-1] > 0.45
    let codes[0] = codes[0] - weight
  end
  if v(dec2)[length(v(dec2))-1] > 0.45
    let codes[1] = codes[1] - weight
  end
  if v(dec3)[length(v(dec3))-1] > 0.45
    let codes[2] = codes[2] - weight
  end
  if v(dec4)[length(v(dec4))-1] > 0.45
    let codes[3] = codes[3] - weight
  end
  if v(dec5)[length(v(dec5))-1] > 0.45
    let codes[4] = codes[4] - weight
  end
  let weight = floor(weight/2)
end
echo "result trim_codes=$&codes"

* Held codes in harvest, extremes of supply and temperature
let c = codes[0]
let b4 = floor(c/16)
let b3 = floor(c/8) - 2*floor(c/16)
let b2 = floor(c/4) - 2*floor(c/8)
let b1 = floor(c/2) - 2*floor(c/4)
let b0 = c - 2*floor(c/2)
alter vsel4_1 dc = $&b4
alter vsel3_1 dc = $&b3
alter vsel2_1 dc = $&b2
alter vsel1_1 dc = $&b1
alter vsel0_1 dc = $&b0
let c = codes[1]
let b4 = floor(c/16)
let b3 = floor(c/8) - 2*floor(c/16)
let b2 = floor(c/4) - 2*floor(c/8)
let b1 = floor(c/2) - 2*floor(c/4)
let b0 = c - 2*floor(c/2)
alter vsel4_2 dc = $&b4
alter vsel3_2 dc = $&b3
alter vsel2_2 dc = $&b2
alter vsel1_2 dc = $&b1
alter vsel0_2 dc = $&b0
let c = codes[2]
let b4 = floor(c/16)
let b3 = floor(c/8) - 2*floor(c/16)
let b2 = floor(c/4) - 2*floor(c/8)
let b1 = floor(c/2) - 2*floor(c/4)
let b0 = c - 2*floor(c/2)
alter vsel4_3 dc = $&b4
alter vsel3_3 dc = $&b3
alter vsel2_3 dc = $&b2
alter vsel1_3 dc = $&b1
alter vsel0_3 dc = $&b0
let c = codes[3]
let b4 = floor(c/16)
let b3 = floor(c/8) - 2*floor(c/16)
let b2 = floor(c/4) - 2*floor(c/8)
let b1 = floor(c/2) - 2*floor(c/4)
let b0 = c - 2*floor(c/2)
alter vsel4_4 dc = $&b4
alter vsel3_4 dc = $&b3
alter vsel2_4 dc = $&b2
alter vsel1_4 dc = $&b1
alter vsel0_4 dc = $&b0
let c = codes[4]
let b4 = floor(c/16)
let b3 = floor(c/8) - 2*floor(c/16)
let b2 = floor(c/4) - 2*floor(c/8)
let b1 = floor(c/2) - 2*floor(c/4)
let b0 = c - 2*floor(c/2)
alter vsel4_5 dc = $&b4
alter vsel3_5 dc = $&b3
alter vsel2_5 dc = $&b2
alter vsel1_5 dc = $&b1
alter vsel0_5 dc = $&b0
alter vseltm dc = 0
foreach t 0 27 70
  option temp=$t
  foreach v 0.6 0.9 1.2
    alter vddc dc = $v
    tran 2u 8.5m
    let half = $v/2
    meas tran tfall when v(gate1)=half fall=1
    meas tran trise when v(gate1)=half rise=1
    let held[0] = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    meas tran tfall when v(gate2)=half fall=1
    meas tran trise when v(gate2)=half rise=1
    let held[1] = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    meas tran tfall when v(gate3)=half fall=1
    meas tran trise when v(gate3)=half rise=1
    let held[2] = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    meas tran tfall when v(gate4)=half fall=1
    meas tran trise when v(gate4)=half rise=1
    let held[3] = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    meas tran tfall when v(gate5)=half fall=1
    meas tran trise when v(gate5)=half rise=1
    let held[4] = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    echo "result temp=$t vdd=$v held_mv=$&held"
    if vecmax(abs(held)) > worst
      let worst = vecmax(abs(held))
    end
    if vecmin(held) < lowest
      let lowest = vecmin(held)
    end
    if vecmax(held) > highest
      let highest = vecmax(held)
    end
  end
end
echo "result held_worst_mv=$&worst held_min_mv=$&lowest held_max_mv=$&highest"
.endc
.end
