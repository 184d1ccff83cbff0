* ==============================================================================
* cmp_tm.sp  Test-mode decision against trim code
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Code walk, 20 us per code (two tester clocks): up, down, then full-scale jumps
vcode code 0 pwl(0 0 20.000u 0 20.010u 1 40.000u 1 40.010u 2 60.000u 2 60.010u 3 80.000u 3 
+ 80.010u 4 100.000u 4 100.010u 5 120.000u 5 120.010u 6 140.000u 6 140.010u 7 160.000u 7 160.010u 8 
+ 180.000u 8 180.010u 9 200.000u 9 200.010u 10 220.000u 10 220.010u 11 240.000u 11 240.010u 12 
+ 260.000u 12 260.010u 13 280.000u 13 280.010u 14 300.000u 14 300.010u 15 320.000u 15 320.010u 16 
+ 340.000u 16 340.010u 17 360.000u 17 360.010u 18 380.000u 18 380.010u 19 400.000u 19 400.010u 20 
+ 420.000u 20 420.010u 21 440.000u 21 440.010u 22 460.000u 22 460.010u 23 480.000u 23 480.010u 24 
+ 500.000u 24 500.010u 25 520.000u 25 520.010u 26 540.000u 26 540.010u 27 560.000u 27 560.010u 28 
+ 580.000u 28 580.010u 29 600.000u 29 600.010u 30 620.000u 30 620.010u 31 640.000u 31 640.010u 31 
+ 660.000u 31 660.010u 30 680.000u 30 680.010u 29 700.000u 29 700.010u 28 720.000u 28 720.010u 27 
+ 740.000u 27 740.010u 26 760.000u 26 760.010u 25 780.000u 25 780.010u 24 800.000u 24 800.010u 23 
+ 820.000u 23 820.010u 22 840.000u 22 840.010u 21 860.000u 21 860.010u 20 880.000u 20 880.010u 19 
+ 900.000u 19 900.010u 18 920.000u 18 920.010u 17 940.000u 17 940.010u 16 960.000u 16 960.010u 15 
+ 980.000u 15 980.010u 14 1000.000u 14 1000.010u 13 1020.000u 13 1020.010u 12 1040.000u 12 
+ 1040.010u 11 1060.000u 11 1060.010u 10 1080.000u 10 1080.010u 9 1100.000u 9 1100.010u 8 
+ 1120.000u 8 1120.010u 7 1140.000u 7 1140.010u 6 1160.000u 6 1160.010u 5 1180.000u 5 1180.010u 4 
+ 1200.000u 4 1200.010u 3 1220.000u 3 1220.010u 2 1240.000u 2 1240.010u 1 1260.000u 1 1260.010u 0 
+ 1280.000u 0 1280.010u 31 1300.000u 31 1300.010u 0 1320.000u 0 1320.010u 31 1340.000u 31 
+ 1340.010u 0 1360.000u 0)

* Supply, test mode and code bits at the supply's level, 10 ns edges
vddc vddc 0 {vdd}
vtm tm_src 0 {vdd}
rtm tm_src tm 1k
bt4 t4_src 0 v=v(vddc)*(floor(v(code)/16) - 2*floor(v(code)/32))
bt3 t3_src 0 v=v(vddc)*(floor(v(code)/8) - 2*floor(v(code)/16))
bt2 t2_src 0 v=v(vddc)*(floor(v(code)/4) - 2*floor(v(code)/8))
bt1 t1_src 0 v=v(vddc)*(floor(v(code)/2) - 2*floor(v(code)/4))
bt0 t0_src 0 v=v(vddc)*(v(code) - 2*floor(v(code)/2))
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* Sense pin parked at the switch drain's idle level
vsense sense_src 0 0
rsense sense_src sense 100

xcmp vddc 0 sense 0 gate dec tm t4 t3 t2 t1 t0 hv_cmp

* Next stage: switch hv_nsw and its gate wiring, decision buffer
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
vbuf vbuf 0 {vdd}
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 0.1u 1360u
let half = v(vddc)[0]/2
let slots = 68
let decisions = vector(slots)*0
let settle = vector(slots)*0
let worst_settle = 0

* Decision at the end of every slot, and its settling after a change
let k = 0
while k < slots
  let t_end = (k + 1)*20u - 0.1u
  meas tran d find v(dec) at=$&t_end
  if d > half
    let decisions[k] = 1
  end
  if k > 0
    if decisions[k] <> decisions[k-1]
      let t_start = k*20u
      meas tran tx when v(dec)=half cross=1 td=$&t_start
      let settle[k] = (tx - t_start)*1e6
      if settle[k] > worst_settle
        let worst_settle = settle[k]
      end
    end
  end
  let k = k + 1
end
let going_up = decisions[0,31]
let going_down = decisions[32,63]
let jumps = decisions[64,67]
echo "result decisions_up=$&going_up"
echo "result decisions_down=$&going_down"
echo "result decisions_jumps=$&jumps"

* First late code going up, first early code going down
let k = 0
let up = -1
while k < 32
  if decisions[k] > 0.5
    if up < 0
      let up = k
    end
  end
  let k = k + 1
end
let k = 32
let down = -1
while k < 64
  if decisions[k] < 0.5
    if down < 0
      let down = 63 - k
    end
  end
  let k = k + 1
end
echo "result first_late_code_up=$&up first_early_code_down=$&down worst_settle_us=$&worst_settle"

* Supply current in test mode, gate clamp
meas tran itm avg i(vddc) from=0 to=1360u
meas tran gmax max v(gate) from=10u to=1360u
let itm_na = -itm*1e9
echo "result tm_supply_na=$&itm_na gate_max_v=$&gmax"
.endc
.end
