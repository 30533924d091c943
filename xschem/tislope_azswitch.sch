v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tislope_azswitch.sch    auto-zero switch with balanced junction leakage} -40 -340 0 0 0.5 0.5 {}
T {switch} -40 -120 0 0 0.4 0.4 {}
T {turn-on delay} 400 -120 0 0 0.4 0.4 {}
T {gate drive} 700 -120 0 0 0.4 0.4 {}
T {Side a goes on vneg. The PMOS carries the switch at ss, -40 C,
1.62 V, where the NMOS is off at 0.9 V, and 80/0.5 um gives about
0.8 kOhm, 17 ns with C_int. L 0.5 um keeps its channel leakage at
125 C and 1.62 V with vint at 1.3 V near 10 pA. The NMOS width is
set so that its n+ drain on side a cancels the p+ source of the PMOS
at 125 C.} -40 -270 0 0 0.3 0.3 {}
T {No dummies. A dummy with source and drain on vneg doubles its
junction area in Magic's extraction, and the charge that the switch
leaves on C_int is removed by ZERO and by the calibration.} -40 120 0 0 0.3 0.3 {}
T {The NAND passes a falling en at once but a rising one only after
the two L 0.6 um inverters, so the switch opens within 0.5 ns and
closes 0.9 to 1.7 ns late over the corners. The input switches share
rin, and this keeps the next one from closing before the last one has
opened, so the sequence needs no clock with every switch open.} 400 380 0 0 0.3 0.3 {}
T {gate_p carries about 0.35 pF of PMOS gate,
gate_n only the small NMOS.} 700 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=3.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=80
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M7
W=0.84
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 -30 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 430 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 30 0 1 {name=l27 sig_type=std_logic lab=en_late_b}
C {lab_pin.sym} 470 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M8
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 170 0 1 {name=l29 sig_type=std_logic lab=en_late_b}
C {lab_pin.sym} 430 200 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 230 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 470 200 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=M9
W=0.84
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 0 0 0 {name=l34 sig_type=std_logic lab=en_late_b}
C {lab_pin.sym} 600 30 0 1 {name=l35 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 600 0 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=M10
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 1 {name=l37 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 560 200 0 0 {name=l38 sig_type=std_logic lab=en_late_b}
C {lab_pin.sym} 600 230 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M11
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 -30 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 730 0 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 30 0 1 {name=l43 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 770 0 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M12
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 0 0 0 {name=l46 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 900 30 0 1 {name=l47 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 900 0 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M13
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 170 0 1 {name=l49 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 730 200 0 0 {name=l50 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 770 230 0 1 {name=l51 sig_type=std_logic lab=stack}
C {lab_pin.sym} 770 200 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=M14
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 170 0 1 {name=l53 sig_type=std_logic lab=stack}
C {lab_pin.sym} 860 200 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 230 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 200 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1010 0 0 0 {name=M15
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1030 -30 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 990 0 0 0 {name=l58 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1030 30 0 1 {name=l59 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1030 0 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1010 200 0 0 {name=M16
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1030 170 0 1 {name=l61 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 990 200 0 0 {name=l62 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1030 230 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1030 200 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {iopin.sym} 800 -200 0 0 {name=p1 lab=a}
C {iopin.sym} 800 -170 0 0 {name=p2 lab=b}
C {ipin.sym} 800 -140 0 0 {name=p3 lab=en}
C {iopin.sym} 800 -110 0 0 {name=p4 lab=vdda}
C {iopin.sym} 800 -80 0 0 {name=p5 lab=vssa}
