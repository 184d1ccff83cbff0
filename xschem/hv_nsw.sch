v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
hv_nsw.sch  Active-diode power switch
==============================================================================} -280 -260 0 0 0.3 0.3 {}
T {W = 34 um: Ron 97 Ohm at tt with the gate at 0.9 V.
Sized from the held offset rather than the drop, so a
late turn-off returns little charge (design review DR1)} 80 -110 0 0 0.25 0.25 {}
T {nf = 4: 8.5 um fingers. Junction areas as drawn by the
kit generator: 0.33 um strips between fingers, 0.31 um
at both ends, which are sources.} 80 -20 0 0 0.25 0.25 {}
C {devices/iopin.sym} -240 -160 0 1 {name=p1 lab=D}
C {devices/iopin.sym} -240 -130 0 1 {name=p2 lab=G}
C {devices/iopin.sym} -240 -100 0 1 {name=p3 lab=S}
C {devices/iopin.sym} -240 -70 0 1 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1
W=34
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.33'"
pd="'2*int((nf+1)/2) * (W/nf + 0.33)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.33 + 2 * W/nf * 0.31'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.33) + 4 * (W/nf + 0.31)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p5 lab=D}
C {devices/lab_pin.sym} -20 -60 0 0 {name=p6 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=S}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p8 lab=B}
