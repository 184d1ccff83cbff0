* ==============================================================================
* cmp_turnoff.sp  Turn-off delay on a 5 mV/ms sense ramp
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* Threshold from a 1 mV/ms triangle, then the 5 mV/ms turn-off ramp
vsense sense_src 0 pwl(0 -6m 1m -6m 13m 6m 25m -6m 26m -10m 28m -10m 32m 10m 33m 10m)
rsense sense_src sense 100

vddc vddc 0 {vdd}
vtm tm 0 0
xcmp vddc 0 sense 0 gate dec tm vddc 0 0 0 0 hv_cmp

* Next stage: switch hv_nsw and its gate wiring
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
vbuf vbuf 0 {vdd}
xbuf dec 0 0 vbuf vbuf dec_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 1u 33m
let half = v(vddc)[0]/2

* Threshold, averaged over both ramp directions
meas tran tfall when v(gate)=half fall=1
meas tran trise when v(gate)=half rise=1
let vup = -6m + (tfall - 1m)*1
let vdown = 6m - (trise - 13m)*1
let vos_mv = 1e3*(vup + vdown)/2
let hyst_mv = 1e3*(vup - vdown)

* Delay after the 5 mV/ms ramp crosses that threshold
meas tran toff when v(gate)=half fall=2
let tcross = 28m + (vos_mv*1e-3 + 10m)/5
let delay_us = 1e6*(toff - tcross)
echo "result threshold_mv=$&vos_mv ramp_hysteresis_mv=$&hyst_mv delay_us=$&delay_us"
.endc
.end
