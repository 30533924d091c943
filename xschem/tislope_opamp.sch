v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tislope_opamp.sch    two-stage Miller integrator op-amp} -40 -620 0 0 0.5 0.5 {}
T {input stage} 160 -60 0 0 0.4 0.4 {}
T {Each half is two separate W 12 um, L 2 um devices, so every one
draws its own mismatch, and the layout places them A B B A between
the two dummies MD1 and MD2.
The wide pair runs near weak inversion, which lowers Vgs and
leaves the tail in saturation at ss, -40 C, 1.62 V.} 160 -30 0 0 0.3 0.3 {}
T {mirror load} 160 -440 0 0 0.4 0.4 {}
T {lvt PMOS for headroom. A pfet_01v8 diode needs about 1.2 V at
ss, -40 C and would leave the input pair in triode at 1.62 V.
L 1.5 um matches the output device, so vfirst sits at the
diode voltage and the systematic offset stays small.} 160 -410 0 0 0.3 0.3 {}
T {output stage} 1000 -440 0 0 0.4 0.4 {}
T {M6 is six mirror units (60 uA), so its current
density equals that of M3 and M4. MO sinks the
same 60 uA from six bias units.} 1000 -410 0 0 0.3 0.3 {}
T {compensation} 760 -60 0 0 0.4 0.4 {}
T {Cc 30 um x 30 um, about 1.85 pF, sets GBW near
15 MHz. Rz about 3.9 kOhm, twice 1/gm6, moves
the zero into the left half plane.} 760 -30 0 0 0.3 0.3 {}
T {bias} 160 360 0 0 0.4 0.4 {}
T {NMOS diode takes the 10 uA of tislope_bias. W/L 4 keeps
Vdsat near 0.11 V at ss, -40 C, so the tail stays saturated
with only 0.18 V across it. L 3 um for the output resistance
of the tail and the sink.} 160 390 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -480 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -460 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -440 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3
W=12
L=1.5
nf=2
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
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M4
W=12
L=1.5
nf=2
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
C {lab_pin.sym} 620 -230 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 620 -170 0 1 {name=l7 lab=vfirst}
C {lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M1A
W=12
L=2
nf=2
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
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 180 150 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 180 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MD1
W=12
L=2
nf=2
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
C {lab_pin.sym} -80 120 0 1 {name=ld09 lab=vssa}
C {lab_pin.sym} -120 150 0 0 {name=ld010 lab=vssa}
C {lab_pin.sym} -80 180 0 1 {name=ld011 lab=vssa}
C {lab_pin.sym} -80 150 0 1 {name=ld012 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 50 150 0 0 {name=MD2
W=12
L=2
nf=2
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
C {lab_pin.sym} 70 120 0 1 {name=ld19 lab=vssa}
C {lab_pin.sym} 30 150 0 0 {name=ld110 lab=vssa}
C {lab_pin.sym} 70 180 0 1 {name=ld111 lab=vssa}
C {lab_pin.sym} 70 150 0 1 {name=ld112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=M1B
W=12
L=2
nf=2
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
C {lab_pin.sym} 370 120 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 330 150 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 370 180 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 370 150 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M2A
W=12
L=2
nf=2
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
C {lab_pin.sym} 520 120 0 1 {name=l17 lab=vfirst}
C {lab_pin.sym} 480 150 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 650 150 0 0 {name=M2B
W=12
L=2
nf=2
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
C {lab_pin.sym} 670 120 0 1 {name=l21 lab=vfirst}
C {lab_pin.sym} 630 150 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 670 180 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 670 150 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M6
W=72
L=1.5
nf=12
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
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=vfirst}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 150 0 0 {name=RZ
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 800 120 0 1 {name=l29 lab=vfirst}
C {lab_pin.sym} 800 180 0 1 {name=l30 lab=vzero}
C {lab_pin.sym} 780 150 0 0 {name=l31 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 150 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 120 0 1 {name=l32 lab=vzero}
C {lab_pin.sym} 950 180 0 1 {name=l33 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MB
W=12
L=3
nf=2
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
C {lab_pin.sym} 220 470 0 1 {name=l34 lab=ibias}
C {lab_pin.sym} 180 500 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 220 530 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 220 500 0 1 {name=l37 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=MT
W=24
L=3
nf=4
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
C {lab_pin.sym} 470 470 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 430 500 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 470 530 0 1 {name=l40 lab=vssa}
C {lab_pin.sym} 470 500 0 1 {name=l41 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MO
W=72
L=3
nf=12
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
C {lab_pin.sym} 1120 470 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1080 500 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1120 530 0 1 {name=l44 lab=vssa}
C {lab_pin.sym} 1120 500 0 1 {name=l45 lab=vssa}
