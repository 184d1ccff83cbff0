v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
hv_pair.sch  Cross-coupled PMOS upper half of the bridge
==============================================================================} -280 -620 0 0 0.3 0.3 {}
T {Each side: 4 x W = 300 um, nf = 6 (50 um fingers), 1.2 mm in all.
L = 0.17 um: drop at peak current 4.2 mV at tt, 0.9 V and 27 mV at
ss_cold with VOUT at its harvest level of 0.81 V. The off side then
leaks 0.11 uA at ff_hot, 1.2 V, where L = 0.15 um would leak near 5 uA.
Drop and leakage from make bridge-blocks on this schematic.
nf = 6 rather than 30 leaves 48 pair devices in the extraction instead
of 240, which shortens every extracted core run. The tt drop rises from
4.08 mV only. Gate resistance of a 50 um finger is harmless at 200 Hz.
Junction areas as drawn by the kit generator: strips of 0.31 um
between fingers and 0.30 um at both ends, which are sources.} -280 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -240 -200 0 1 {name=p1 lab=VP}
C {devices/iopin.sym} -240 -170 0 1 {name=p2 lab=VN}
C {devices/iopin.sym} -240 -140 0 1 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1a
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1s lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1b lab=VOUT}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1d lab=VP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1g lab=VN}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1b
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2s lab=VOUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2b lab=VOUT}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2d lab=VP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2g lab=VN}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1c
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3s lab=VOUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l3b lab=VOUT}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3d lab=VP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3g lab=VN}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1d
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l4s lab=VOUT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4b lab=VOUT}
C {devices/lab_pin.sym} 620 30 0 1 {name=l4d lab=VP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l4g lab=VN}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2a
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5s lab=VOUT}
C {devices/lab_pin.sym} 20 160 0 1 {name=l5b lab=VOUT}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5d lab=VN}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5g lab=VP}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP2b
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l6s lab=VOUT}
C {devices/lab_pin.sym} 220 160 0 1 {name=l6b lab=VOUT}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6d lab=VN}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6g lab=VP}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP2c
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 130 0 1 {name=l7s lab=VOUT}
C {devices/lab_pin.sym} 420 160 0 1 {name=l7b lab=VOUT}
C {devices/lab_pin.sym} 420 190 0 1 {name=l7d lab=VN}
C {devices/lab_pin.sym} 380 160 0 0 {name=l7g lab=VP}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP2d
W=300
L=0.17
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.31'"
pd="'2*int((nf+1)/2) * (W/nf + 0.31)'"
as="'(int((nf+2)/2) - 2) * W/nf * 0.31 + 2 * W/nf * 0.30'"
ps="'2*(int((nf+2)/2) - 2) * (W/nf + 0.31) + 4 * (W/nf + 0.30)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 130 0 1 {name=l8s lab=VOUT}
C {devices/lab_pin.sym} 620 160 0 1 {name=l8b lab=VOUT}
C {devices/lab_pin.sym} 620 190 0 1 {name=l8d lab=VN}
C {devices/lab_pin.sym} 580 160 0 0 {name=l8g lab=VP}
T {MP1a to MP1d: VP to VOUT, gate VN} -40 -80 0 0 0.25 0.25 {}
T {MP2a to MP2d: VN to VOUT, gate VP} -40 80 0 0 0.25 0.25 {}
