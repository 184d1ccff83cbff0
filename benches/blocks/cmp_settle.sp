* ==============================================================================
* cmp_settle.sp  Test-mode decision settling after a trim code step
* ==============================================================================

* Corner from run_cmp.sh: kit section, cells, temperature, supply, seed
.include cmp_corner.inc
.include ../../build/xschem/hv_cmp.spice
.include ../../build/xschem/hv_nsw.spice

* ------------------------------------------------------------------------------
* Code and test mode
* ------------------------------------------------------------------------------

* Each bit moves from its f level to its t level on sel, with the 20 ns edge
* of the logic's output, and reaches the pin through a kit buffer as in the
* macro. TM moves the same way, so a case can raise TM with the code held.
vsel sel 0 pwl(0 0 20u 0 20.02u 1)
vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vt4 t4v 0 0
vt3 t3v 0 0
vt2 t2v 0 0
vt1 t1v 0 0
vt0 t0v 0 0
vftm ftm 0 1
bl4 l4 0 v=v(vddc)*(v(f4) + (v(t4v) - v(f4))*v(sel))
bl3 l3 0 v=v(vddc)*(v(f3) + (v(t3v) - v(f3))*v(sel))
bl2 l2 0 v=v(vddc)*(v(f2) + (v(t2v) - v(f2))*v(sel))
bl1 l1 0 v=v(vddc)*(v(f1) + (v(t1v) - v(f1))*v(sel))
bl0 l0 0 v=v(vddc)*(v(f0) + (v(t0v) - v(f0))*v(sel))
bltm ltm 0 v=v(vddc)*(v(ftm) + (1 - v(ftm))*v(sel))
xb4 l4 0 0 vddc vddc t4 sky130_fd_sc_hd__buf_1
xb3 l3 0 0 vddc vddc t3 sky130_fd_sc_hd__buf_1
xb2 l2 0 0 vddc vddc t2 sky130_fd_sc_hd__buf_1
xb1 l1 0 0 vddc vddc t1 sky130_fd_sc_hd__buf_1
xb0 l0 0 0 vddc vddc t0 sky130_fd_sc_hd__buf_1
xbtm ltm 0 0 vddc vddc tm sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------

* Forced supply, trim at 0.9 V
vddc vddc 0 0.9

* In TM the shunt ties both inputs to REF, so no input voltage moves the
* balance. An ideal sink on the summing node acts as a fractional trim
* segment: it places the balance between or on codes in the trim's own units.
* The sense pin idles at ground, cut off by the series switch in TM.
vref ref 0 0
iofs xcmp.sense_drain 0 dc 0
vsense sense_src 0 0
rsense sense_src sense 100

xcmp vddc 0 sense ref gate dec tm t4 t3 t2 t1 t0 hv_cmp

* Wiring of the extracted core on the slow nodes (hv_core, xcmp1)
cw_stage1 xcmp.stage1 0 91f
cw_mirror xcmp.mirror 0 107f
cw_drain  xcmp.sense_drain 0 202f
cw_bias   xcmp.bias 0 298f
cw_sint   xcmp.sense_int 0 226f
cw_rint   xcmp.ref_int 0 180f
cw_dec    dec 0 66f

* Next stages: switch and gate wiring, decision buffer as in the macro
xswitch 0 gate 0 0 hv_nsw
cwire gate 0 15f
xbdec dec 0 0 vddc vddc dec_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option temp=27
* Bookkeeping vectors live in the const plot, seen from every analysis plot;
* the first analysis's plot is made current by its name, and each later one
* becomes current by itself
setplot const
let ith = vector(32)
let code = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let lo = 0
let hi = 0
let ilsb = 0
let base = 0
let frac = 0
let iset = 0
let worst_half = 0
let worst_tm = 0
let k = 0
let cf = 0
let ct = 0
let tmf = 0
let t_end = 0
let d_before = 0
let d_after = 0
let settle_us = 0
let lsb_from = 0
let lsb_to = 0
let vs = 0
let half = 0.45
let high_below = 0
let want_high = 0
let final_ok = 0
let window = 2m
let t_step = 20u
let cases = 10
let c_from = vector(cases)
let c_to = vector(cases)
let c_iofs = vector(cases)
let c_tm = vector(cases)
let c_sense = vector(cases)*0

* ---- Static threshold of every code ----------------------------------------------
* Sink current at which DEC crosses the logic level, code held, TM high;
* coarse over the whole range, then fine around the coarse crossing
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vf4 dc = $&b4
  alter vf3 dc = $&b3
  alter vf2 dc = $&b2
  alter vf1 dc = $&b1
  alter vf0 dc = $&b0
  dc iofs -200n 200n 1n
  if code eq 0
    setplot dc1
  end
  meas dc ixc when v(dec_out)=half cross=1
  let high_below = v(dec_out)[0] gt half
  let lo = ixc - 1.5n
  let hi = ixc + 1.5n
  dc iofs $&lo $&hi 5p
  meas dc ixf when v(dec_out)=half cross=1
  let ith[code] = ixf
  let code = code + 1
end
let ilsb = (ith[0] - ith[31])/31
let ilsb_na = 1e9*ilsb
echo "result static lsb_na=$&ilsb_na"

* Balance code at no sink: the last code whose threshold lies above zero,
* kept two codes from either end for the steps
let base = 2
let code = 2
while code < 29
  if ith[code] > 0
    let base = code
  end
  let code = code + 1
end
let frac = ith[base]/(ith[base] - ith[base+1])
let ib_na = 1e9*ith[base]
let ib1_na = 1e9*ith[base+1]
echo "result static balance_code=$&base fraction_to_next=$&frac ith_na=$&ib_na ith_next_na=$&ib1_na"

* ---- Steps across balance -----------------------------------------------------------
* Balance midway between two codes for +-0.5 LSB, on a code for +-1 and +-2
let iset = (ith[base] + ith[base+1])/2
let c_from[0] = base
let c_to[0] = base + 1
let c_iofs[0] = iset
let c_from[1] = base + 1
let c_to[1] = base
let c_iofs[1] = iset
let c_from[2] = base - 1
let c_to[2] = base + 1
let c_iofs[2] = ith[base]
let c_from[3] = base + 1
let c_to[3] = base - 1
let c_iofs[3] = ith[base]
let c_from[4] = base - 2
let c_to[4] = base + 2
let c_iofs[4] = ith[base]
let c_from[5] = base + 2
let c_to[5] = base - 2
let c_iofs[5] = ith[base]
let c_tm[0] = 1
let c_tm[1] = 1
let c_tm[2] = 1
let c_tm[3] = 1
let c_tm[4] = 1
let c_tm[5] = 1
* TM rising with the code held 0.5 LSB either side of balance
let c_from[6] = base
let c_to[6] = base
let c_iofs[6] = iset
let c_tm[6] = 0
let c_from[7] = base + 1
let c_to[7] = base + 1
let c_iofs[7] = iset
let c_tm[7] = 0
* The search's first trial: TM rises from harvest with the comparator firmly
* off (sense 0.1 V above REF, its first stage at the rail) and the code moves
* from 0, the sequencer's reset value, to one 0.5 LSB either side of balance
let c_from[8] = 0
let c_to[8] = base
let c_iofs[8] = iset
let c_tm[8] = 0
let c_sense[8] = 0.1
let c_from[9] = 0
let c_to[9] = base + 1
let c_iofs[9] = iset
let c_tm[9] = 0
let c_sense[9] = 0.1

let k = 0
while k < cases
  let cf = c_from[k]
  let ct = c_to[k]
  let b4 = floor(cf/16)
  let b3 = floor(cf/8) - 2*floor(cf/16)
  let b2 = floor(cf/4) - 2*floor(cf/8)
  let b1 = floor(cf/2) - 2*floor(cf/4)
  let b0 = cf - 2*floor(cf/2)
  alter vf4 dc = $&b4
  alter vf3 dc = $&b3
  alter vf2 dc = $&b2
  alter vf1 dc = $&b1
  alter vf0 dc = $&b0
  let b4 = floor(ct/16)
  let b3 = floor(ct/8) - 2*floor(ct/16)
  let b2 = floor(ct/4) - 2*floor(ct/8)
  let b1 = floor(ct/2) - 2*floor(ct/4)
  let b0 = ct - 2*floor(ct/2)
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  let tmf = c_tm[k]
  alter vftm dc = $&tmf
  let iset = c_iofs[k]
  alter iofs dc = $&iset
  let vs = c_sense[k]
  alter vsense dc = $&vs
  let t_end = t_step + window
  tran 0.1u $&t_end 0 1u
  let d_before = v(dec_out)[0]
  let d_after = v(dec_out)[length(v(dec_out))-1]
  * Settled at the last crossing after the step, at once if none; a final
  * level that disagrees with the static threshold counts as the window
  let settle_us = 0
  meas tran ncross when v(dec_out)=half cross=LAST from=$&t_step
  if length(ncross) > 0
    let settle_us = 1e6*(ncross - t_step)
  end
  let want_high = (iset lt ith[ct]) eq high_below
  let final_ok = (d_after gt half) eq want_high
  if final_ok < 0.5
    let settle_us = 1e6*window
  end
  let lsb_from = (iset - ith[cf])/ilsb
  let lsb_to = (iset - ith[ct])/ilsb
  echo "result case=$&k from=$&cf to=$&ct tm_before=$&tmf sense_before=$&vs overdrive_from_lsb=$&lsb_from overdrive_to_lsb=$&lsb_to final_ok=$&final_ok settle_us=$&settle_us"
  if k < 2
    if settle_us > worst_half
      let worst_half = settle_us
    end
  end
  if k > 5
    if settle_us > worst_tm
      let worst_tm = settle_us
    end
  end
  let k = k + 1
end
echo "result settle_half_lsb_us=$&worst_half settle_tm_rise_us=$&worst_tm"
.endc
.end
