* ==============================================================================
* cmp_held.sp  Trim at 27 C and 0.9 V, then the held offset
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Triangle of 3 mV/ms for the threshold
vsense sense_src 0 pwl(0 -6m 0.5m -6m 4.5m 6m 8.5m -6m)
rsense sense_src sense 100

* Supply, test mode and code, all at the supply's level
vddc vddc 0 0.9
vseltm seltm 0 1
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
btm tm_src 0 v=v(vddc)*v(seltm)
bt4 t4_src 0 v=v(vddc)*v(sel4)
bt3 t3_src 0 v=v(vddc)*v(sel3)
bt2 t2_src 0 v=v(vddc)*v(sel2)
bt1 t1_src 0 v=v(vddc)*v(sel1)
bt0 t0_src 0 v=v(vddc)*v(sel0)
rtm tm_src tm 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

xcmp vddc 0 sense 0 gate dec tm t4 t3 t2 t1 t0 hv_cmp

* Next stage: switch hv_nsw and its gate wiring, decision buffer
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
vbuf vbuf 0 0.9
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Search at 27 C and 0.9 V, MSB first, a late decision clears the bit
option temp=27
let code = 0
let weight = 16
let worst = 0
let lowest = 1e3
let highest = -1e3
while weight >= 1
  let code = code + weight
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
  tran 1u 200u
  let decision = v(dec)[length(v(dec))-1]
  if decision > 0.45
    let code = code - weight
  end
  let weight = floor(weight/2)
end
echo "result trim_code=$&code"

* Held code in harvest over supply and temperature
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
alter vseltm dc = 0
foreach t 0 27 70
  option temp=$t
  foreach v 0.6 0.9 1.2
    alter vddc dc = $v
    alter vbuf dc = $v
    tran 2u 8.5m
    let half = $v/2
    meas tran tfall when v(gate)=half fall=1
    meas tran trise when v(gate)=half rise=1
    let vos_mv = 1e3*((-6m + (tfall - 0.5m)*3) + (6m - (trise - 4.5m)*3))/2
    echo "result temp=$t vdd=$v held_mv=$&vos_mv"
    if abs(vos_mv) > worst
      let worst = abs(vos_mv)
    end
    if vos_mv < lowest
      let lowest = vos_mv
    end
    if vos_mv > highest
      let highest = vos_mv
    end
  end
end
echo "result held_worst_mv=$&worst held_min_mv=$&lowest held_max_mv=$&highest"
.endc
.end
