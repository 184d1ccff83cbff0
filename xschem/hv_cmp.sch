v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
hv_cmp.sch  Trimmed common-gate active-diode comparator
==============================================================================} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=VDDC}
C {iopin.sym} 40 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -500 0 0 {name=p3 lab=SENSE}
C {ipin.sym} 40 -470 0 0 {name=p4 lab=REF}
C {opin.sym} 40 -440 0 0 {name=p5 lab=GATE}
C {opin.sym} 40 -410 0 0 {name=p6 lab=DEC}
C {ipin.sym} 40 -380 0 0 {name=p7 lab=TM}
C {ipin.sym} 40 -350 0 0 {name=p8 lab=T4}
C {ipin.sym} 40 -320 0 0 {name=p9 lab=T3}
C {ipin.sym} 40 -290 0 0 {name=p10 lab=T2}
C {ipin.sym} 40 -260 0 0 {name=p11 lab=T1}
C {ipin.sym} 40 -230 0 0 {name=p12 lab=T0}
T {Test-mode switches} 300 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -490 0 0 {name=MTMP
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -460 0 1 {name=l1 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 380 -520 0 1 {name=l2 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 340 -490 0 0 {name=l3 sig_type=std_logic lab=TM}
C {lab_pin.sym} 380 -490 0 1 {name=l4 sig_type=std_logic lab=VDDC}
T {TM_B from VDDC, long L for leakage} 300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -490 0 0 {name=MTMN
L=0.5
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 -520 0 1 {name=l5 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 840 -460 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -490 0 0 {name=l7 sig_type=std_logic lab=TM}
C {lab_pin.sym} 840 -490 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {long L for leakage} 760 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -490 0 0 {name=MSER
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -520 0 1 {name=l9 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 1300 -460 0 1 {name=l10 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1260 -490 0 0 {name=l11 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 1300 -490 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {series switch, drop under 0.2 mV} 1220 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -490 0 0 {name=MSHU
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1760 -520 0 1 {name=l13 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 1760 -460 0 1 {name=l14 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1720 -490 0 0 {name=l15 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1760 -490 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as MSER, so trim sees its drop} 1680 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -490 0 0 {name=MDUM
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -520 0 1 {name=l17 sig_type=std_logic lab=REF_INT}
C {lab_pin.sym} 2220 -460 0 1 {name=l18 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2180 -490 0 0 {name=l19 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2220 -490 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {always on, cancels the MSER drop} 2140 -440 0 0 0.2 0.2 {}
T {Mirror and stack resistors} 300 -250 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -140 0 0 {name=MPR
L=1
W=200
nf=8
mult=1
ad=29
pd=202.32
as=36.25
ps=252.9
nrd=0.0014
nrs=0.0014
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -110 0 1 {name=l21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 380 -170 0 1 {name=l22 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 340 -140 0 0 {name=l23 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 380 -140 0 1 {name=l24 sig_type=std_logic lab=VDDC}
T {200 um2 for matching, W/L for 0.45 V start-up} 300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -140 0 0 {name=MPS
L=1
W=200
nf=8
mult=1
ad=29
pd=202.32
as=36.25
ps=252.9
nrd=0.0014
nrs=0.0014
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 -110 0 1 {name=l25 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 840 -170 0 1 {name=l26 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 800 -140 0 0 {name=l27 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 840 -140 0 1 {name=l28 sig_type=std_logic lab=VDDC}
T {same as MPR} 760 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -140 0 0 {name=RREF1
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 -170 0 1 {name=l29 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1280 -110 0 1 {name=l30 sig_type=std_logic lab=RREF1}
C {lab_pin.sym} 1260 -140 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {8 x 300 um, 2.4 MOhm: sets the ff_hot current. The 0p35 cell is the name the layout extracts to} 1220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -140 0 0 {name=RREF2
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 -170 0 1 {name=l32 sig_type=std_logic lab=RREF1}
C {lab_pin.sym} 1740 -110 0 1 {name=l33 sig_type=std_logic lab=RREF2}
C {lab_pin.sym} 1720 -140 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {segment of RREF} 1680 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -140 0 0 {name=RREF3
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -170 0 1 {name=l35 sig_type=std_logic lab=RREF2}
C {lab_pin.sym} 2200 -110 0 1 {name=l36 sig_type=std_logic lab=RREF3}
C {lab_pin.sym} 2180 -140 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {segment of RREF} 2140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 -140 0 0 {name=RREF4
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2660 -170 0 1 {name=l38 sig_type=std_logic lab=RREF3}
C {lab_pin.sym} 2660 -110 0 1 {name=l39 sig_type=std_logic lab=RREF4}
C {lab_pin.sym} 2640 -140 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {segment of RREF} 2600 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 -140 0 0 {name=RREF5
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -170 0 1 {name=l41 sig_type=std_logic lab=RREF4}
C {lab_pin.sym} 3120 -110 0 1 {name=l42 sig_type=std_logic lab=RREF5}
C {lab_pin.sym} 3100 -140 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {segment of RREF} 3060 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3580 -140 0 0 {name=RREF6
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3580 -170 0 1 {name=l44 sig_type=std_logic lab=RREF5}
C {lab_pin.sym} 3580 -110 0 1 {name=l45 sig_type=std_logic lab=RREF6}
C {lab_pin.sym} 3560 -140 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {segment of RREF} 3520 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 60 0 0 {name=RREF7
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 30 0 1 {name=l47 sig_type=std_logic lab=RREF6}
C {lab_pin.sym} 360 90 0 1 {name=l48 sig_type=std_logic lab=RREF7}
C {lab_pin.sym} 340 60 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {segment of RREF} 300 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 60 0 0 {name=RREF8
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 30 0 1 {name=l50 sig_type=std_logic lab=RREF7}
C {lab_pin.sym} 820 90 0 1 {name=l51 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 800 60 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {segment of RREF} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 60 0 0 {name=RSEN1
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 30 0 1 {name=l53 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1280 90 0 1 {name=l54 sig_type=std_logic lab=RSEN1}
C {lab_pin.sym} 1260 60 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {matches RREF, so STAGE1 = MIRROR at balance} 1220 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 60 0 0 {name=RSEN2
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 30 0 1 {name=l56 sig_type=std_logic lab=RSEN1}
C {lab_pin.sym} 1740 90 0 1 {name=l57 sig_type=std_logic lab=RSEN2}
C {lab_pin.sym} 1720 60 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {segment of RSEN} 1680 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 60 0 0 {name=RSEN3
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 30 0 1 {name=l59 sig_type=std_logic lab=RSEN2}
C {lab_pin.sym} 2200 90 0 1 {name=l60 sig_type=std_logic lab=RSEN3}
C {lab_pin.sym} 2180 60 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {segment of RSEN} 2140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 60 0 0 {name=RSEN4
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2660 30 0 1 {name=l62 sig_type=std_logic lab=RSEN3}
C {lab_pin.sym} 2660 90 0 1 {name=l63 sig_type=std_logic lab=RSEN4}
C {lab_pin.sym} 2640 60 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {segment of RSEN} 2600 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 60 0 0 {name=RSEN5
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 30 0 1 {name=l65 sig_type=std_logic lab=RSEN4}
C {lab_pin.sym} 3120 90 0 1 {name=l66 sig_type=std_logic lab=RSEN5}
C {lab_pin.sym} 3100 60 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {segment of RSEN} 3060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3580 60 0 0 {name=RSEN6
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3580 30 0 1 {name=l68 sig_type=std_logic lab=RSEN5}
C {lab_pin.sym} 3580 90 0 1 {name=l69 sig_type=std_logic lab=RSEN6}
C {lab_pin.sym} 3560 60 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {segment of RSEN} 3520 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 260 0 0 {name=RSEN7
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 230 0 1 {name=l71 sig_type=std_logic lab=RSEN6}
C {lab_pin.sym} 360 290 0 1 {name=l72 sig_type=std_logic lab=RSEN7}
C {lab_pin.sym} 340 260 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {segment of RSEN} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 260 0 0 {name=RSEN8
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 230 0 1 {name=l74 sig_type=std_logic lab=RSEN7}
C {lab_pin.sym} 820 290 0 1 {name=l75 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 800 260 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {segment of RSEN} 760 310 0 0 0.2 0.2 {}
T {Reference device} 300 500 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 610 0 0 {name=MNRB
L=1
W=200
nf=40
mult=1
ad=29
pd=211.6
as=30.45
ps=222.18
nrd=0.0014
nrs=0.0014
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 580 0 1 {name=l77 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 380 640 0 1 {name=l78 sig_type=std_logic lab=REF_INT}
C {lab_pin.sym} 340 610 0 0 {name=l79 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 380 610 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {40 units of 5 um x 1 um, one per finger} 300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 610 0 0 {name=MNR16
L=1
W=80
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.0036
nrs=0.0036
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 580 0 1 {name=l81 sig_type=std_logic lab=REF_SEG16}
C {lab_pin.sym} 840 640 0 1 {name=l82 sig_type=std_logic lab=REF_INT}
C {lab_pin.sym} 800 610 0 0 {name=l83 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 840 610 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {16 units, balances code 16} 760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 610 0 0 {name=MWR16
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362
nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 580 0 1 {name=l85 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1300 640 0 1 {name=l86 sig_type=std_logic lab=REF_SEG16}
C {lab_pin.sym} 1260 610 0 0 {name=l87 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1300 610 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {always on, matches MW16} 1220 660 0 0 0.2 0.2 {}
T {Sense device and trim} 300 850 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 960 0 0 {name=MNSB
L=1
W=200
nf=40
mult=1
ad=29
pd=211.6
as=30.45
ps=222.18
nrd=0.0014
nrs=0.0014
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 930 0 1 {name=l89 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 380 990 0 1 {name=l90 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 340 960 0 0 {name=l91 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 380 960 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {40 units, same as MNRB} 300 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 960 0 0 {name=MNS16
L=1
W=80
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.0036
nrs=0.0036
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 930 0 1 {name=l93 sig_type=std_logic lab=SEG16}
C {lab_pin.sym} 840 990 0 1 {name=l94 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 800 960 0 0 {name=l95 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 840 960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {16 units, own instance for mismatch} 760 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MW16
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362
nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 930 0 1 {name=l97 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 1300 990 0 1 {name=l98 sig_type=std_logic lab=SEG16}
C {lab_pin.sym} 1260 960 0 0 {name=l99 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1300 960 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {0.5 um per unit, regular Vt for low leakage} 1220 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 960 0 0 {name=MNS8
L=1
W=40
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.0072
nrs=0.0072
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1760 930 0 1 {name=l101 sig_type=std_logic lab=SEG8}
C {lab_pin.sym} 1760 990 0 1 {name=l102 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 1720 960 0 0 {name=l103 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1760 960 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {8 units, own instance for mismatch} 1680 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MW8
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 930 0 1 {name=l105 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 2220 990 0 1 {name=l106 sig_type=std_logic lab=SEG8}
C {lab_pin.sym} 2180 960 0 0 {name=l107 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2220 960 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {0.5 um per unit, regular Vt for low leakage} 2140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 960 0 0 {name=MNS4
L=1
W=20
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2680 930 0 1 {name=l109 sig_type=std_logic lab=SEG4}
C {lab_pin.sym} 2680 990 0 1 {name=l110 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 2640 960 0 0 {name=l111 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 2680 960 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {4 units, own instance for mismatch} 2600 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 960 0 0 {name=MW4
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3140 930 0 1 {name=l113 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 3140 990 0 1 {name=l114 sig_type=std_logic lab=SEG4}
C {lab_pin.sym} 3100 960 0 0 {name=l115 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3140 960 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {0.5 um per unit, regular Vt for low leakage} 3060 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 960 0 0 {name=MNS2
L=1
W=10
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3600 930 0 1 {name=l117 sig_type=std_logic lab=SEG2}
C {lab_pin.sym} 3600 990 0 1 {name=l118 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 3560 960 0 0 {name=l119 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 3600 960 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {2 units, own instance for mismatch} 3520 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1160 0 0 {name=MW2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1130 0 1 {name=l121 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 380 1190 0 1 {name=l122 sig_type=std_logic lab=SEG2}
C {lab_pin.sym} 340 1160 0 0 {name=l123 sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 1160 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {0.5 um per unit, regular Vt for low leakage} 300 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1160 0 0 {name=MNS1
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 1130 0 1 {name=l125 sig_type=std_logic lab=SEG1}
C {lab_pin.sym} 840 1190 0 1 {name=l126 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 800 1160 0 0 {name=l127 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 840 1160 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1 unit, own instance for mismatch} 760 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1160 0 0 {name=MW1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 1130 0 1 {name=l129 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 1300 1190 0 1 {name=l130 sig_type=std_logic lab=SEG1}
C {lab_pin.sym} 1260 1160 0 0 {name=l131 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1300 1160 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {0.5 um per unit, regular Vt for low leakage} 1220 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 1160 0 0 {name=MNSE
L=1
W=10
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1760 1130 0 1 {name=l133 sig_type=std_logic lab=SEG_LATE}
C {lab_pin.sym} 1760 1190 0 1 {name=l134 sig_type=std_logic lab=SENSE_INT}
C {lab_pin.sym} 1720 1160 0 0 {name=l135 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1760 1160 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {2 units, about 0.85 mV late outside TM, most offset margin of 0, 2 and 4} 1680 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1160 0 0 {name=MWE
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1130 0 1 {name=l137 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 2220 1190 0 1 {name=l138 sig_type=std_logic lab=SEG_LATE}
C {lab_pin.sym} 2180 1160 0 0 {name=l139 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 2220 1160 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {on while TM is low} 2140 1210 0 0 0.2 0.2 {}
T {Output stage} 300 1400 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1510 0 0 {name=MPK
L=1
W=12.5
nf=1
mult=1
ad=3.625
pd=25.58
as=3.625
ps=25.58
nrd=0.0232
nrs=0.0232
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 1540 0 1 {name=l141 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 380 1480 0 1 {name=l142 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 340 1510 0 0 {name=l143 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 380 1510 0 1 {name=l144 sig_type=std_logic lab=VDDC}
T {copy of MPR at 1/16, kept saturated} 300 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1510 0 0 {name=MNK
L=1
W=14
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd=0.0207
nrs=0.0207
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 1480 0 1 {name=l145 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 840 1540 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1510 0 0 {name=l147 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 840 1510 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {sink reference} 760 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1510 0 0 {name=MCUT
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 1540 0 1 {name=l149 sig_type=std_logic lab=PULLUP}
C {lab_pin.sym} 1300 1480 0 1 {name=l150 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1260 1510 0 0 {name=l151 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1300 1510 0 1 {name=l152 sig_type=std_logic lab=VDDC}
T {opens the pull-up in TM} 1220 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 1510 0 0 {name=MPO1
L=1
W=12.5
nf=1
mult=1
ad=3.625
pd=25.58
as=3.625
ps=25.58
nrd=0.0232
nrs=0.0232
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1760 1540 0 1 {name=l153 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1760 1480 0 1 {name=l154 sig_type=std_logic lab=PULLUP}
C {lab_pin.sym} 1720 1510 0 0 {name=l155 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1760 1510 0 1 {name=l156 sig_type=std_logic lab=VDDC}
T {copy of MPK, two make 1/8 of MPS} 1680 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1510 0 0 {name=MPO2
L=1
W=12.5
nf=1
mult=1
ad=3.625
pd=25.58
as=3.625
ps=25.58
nrd=0.0232
nrs=0.0232
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 1540 0 1 {name=l157 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2220 1480 0 1 {name=l158 sig_type=std_logic lab=PULLUP}
C {lab_pin.sym} 2180 1510 0 0 {name=l159 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 2220 1510 0 1 {name=l160 sig_type=std_logic lab=VDDC}
T {copy of MPK, two make 1/8 of MPS} 2140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1510 0 0 {name=MNO1
L=1
W=14
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd=0.0207
nrs=0.0207
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2680 1480 0 1 {name=l161 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2680 1540 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1510 0 0 {name=l163 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 2680 1510 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {copy of MNK, trips at STAGE1 = MIRROR} 2600 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 1510 0 0 {name=MNO2
L=1
W=14
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd=0.0207
nrs=0.0207
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3140 1480 0 1 {name=l165 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3140 1540 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 1510 0 0 {name=l167 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 3140 1510 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {copy of MNK, trips at STAGE1 = MIRROR} 3060 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1510 0 0 {name=MCLP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3600 1480 0 1 {name=l169 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3600 1540 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 1510 0 0 {name=l171 sig_type=std_logic lab=TM}
C {lab_pin.sym} 3600 1510 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {holds GATE low in TM} 3520 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1710 0 0 {name=MNX
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 1680 0 1 {name=l173 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 380 1740 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1710 0 0 {name=l175 sig_type=std_logic lab=SENSE_DRAIN}
C {lab_pin.sym} 380 1710 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {start-up pull-down, 1.5 % of the sink at balance} 300 1760 0 0 0.2 0.2 {}
T {Decision stage} 300 1950 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2060 0 0 {name=MHDR
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 2090 0 1 {name=l177 sig_type=std_logic lab=DEC_SUPPLY}
C {lab_pin.sym} 380 2030 0 1 {name=l178 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 340 2060 0 0 {name=l179 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 380 2060 0 1 {name=l180 sig_type=std_logic lab=VDDC}
T {powers the stage in TM, MCUT / 2} 300 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2060 0 0 {name=MPD
L=1
W=12.5
nf=1
mult=1
ad=3.625
pd=25.58
as=3.625
ps=25.58
nrd=0.0232
nrs=0.0232
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 2090 0 1 {name=l181 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 840 2030 0 1 {name=l182 sig_type=std_logic lab=DEC_SUPPLY}
C {lab_pin.sym} 800 2060 0 0 {name=l183 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 840 2060 0 1 {name=l184 sig_type=std_logic lab=VDDC}
T {copy of MPK, same trip as GATE} 760 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 2060 0 0 {name=MND
L=1
W=14
nf=1
mult=1
ad=4.06
pd=28.58
as=4.06
ps=28.58
nrd=0.0207
nrs=0.0207
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 2030 0 1 {name=l185 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1300 2090 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2060 0 0 {name=l187 sig_type=std_logic lab=SINK_BIAS}
C {lab_pin.sym} 1300 2060 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {copy of MNK} 1220 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2060 0 0 {name=MDCL
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 2030 0 1 {name=l189 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1760 2090 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2060 0 0 {name=l191 sig_type=std_logic lab=TM_B}
C {lab_pin.sym} 1760 2060 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {DEC low while TM is low} 1680 2110 0 0 0.2 0.2 {}
