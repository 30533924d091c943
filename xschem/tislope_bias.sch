v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tislope_bias.sch    beta-multiplier bias generator with start-up} -40 -620 0 0 0.5 0.5 {}
T {PMOS mirror} 160 -440 0 0 0.4 0.4 {}
T {lvt PMOS, because the PMOS and NMOS diodes in series
must fit in 1.62 V at ss, -40 C. L 2 um keeps the two
branches equal as the supply moves.} 160 -410 0 0 0.3 0.3 {}
T {core} 160 60 0 0 0.4 0.4 {}
T {MN2 is four MN1 units (K = 4). RB about 18.4 kOhm sets 5 uA
a branch at tt. The gm of MN1 then follows 1/RB, so the
op-amp GBW tracks the poly sheet rather than the process.} 160 90 0 0 0.3 0.3 {}
T {output} 760 -440 0 0 0.4 0.4 {}
T {MP3 is two mirror units and sources
10 uA into the NMOS diode of the op-amp.} 760 -410 0 0 0.3 0.3 {}
T {start-up} 1100 -440 0 0 0.4 0.4 {}
T {With no current, nbias is low, MS2 pulls kick
high and MS1 pulls pbias down until the loop
runs. MS3 then holds kick near vssa, so MS1
leaks only nanoamperes at 125 C. MS2 is a weak
pull-up (L 20 um) that draws about 1 uA.} 1100 -410 0 0 0.3 0.3 {}
T {wire load estimate} 1500 60 0 0 0.4 0.4 {}
C {opin.sym} -200 -500 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 -480 0 0 {name=p2 lab=vdda}
C {iopin.sym} -200 -460 0 0 {name=p3 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1
W=4
L=2
nf=1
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
C {lab_pin.sym} 220 -230 0 1 {name=lMP1t lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=lMP1g lab=pbias}
C {lab_pin.sym} 220 -170 0 1 {name=lMP1b lab=nbias}
C {lab_pin.sym} 220 -200 0 1 {name=lMP1w lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=MP2
W=4
L=2
nf=1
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
C {lab_pin.sym} 520 -230 0 1 {name=lMP2t lab=vdda}
C {lab_pin.sym} 480 -200 0 0 {name=lMP2g lab=pbias}
C {lab_pin.sym} 520 -170 0 1 {name=lMP2b lab=pbias}
C {lab_pin.sym} 520 -200 0 1 {name=lMP2w lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN1
W=2
L=2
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
C {lab_pin.sym} 220 220 0 1 {name=lMN1t lab=nbias}
C {lab_pin.sym} 180 250 0 0 {name=lMN1g lab=nbias}
C {lab_pin.sym} 220 280 0 1 {name=lMN1b lab=vssa}
C {lab_pin.sym} 220 250 0 1 {name=lMN1w lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MN2
W=8
L=2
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
C {lab_pin.sym} 520 220 0 1 {name=lMN2t lab=pbias}
C {lab_pin.sym} 480 250 0 0 {name=lMN2g lab=nbias}
C {lab_pin.sym} 520 280 0 1 {name=lMN2b lab=vsrc}
C {lab_pin.sym} 520 250 0 1 {name=lMN2w lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 420 0 0 {name=RB
L=17.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 520 390 0 1 {name=lRBt lab=vsrc}
C {lab_pin.sym} 520 450 0 1 {name=lRBb lab=vssa}
C {lab_pin.sym} 500 420 0 0 {name=lRBw lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MP3
W=8
L=2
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
C {lab_pin.sym} 820 -230 0 1 {name=lMP3t lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=lMP3g lab=pbias}
C {lab_pin.sym} 820 -170 0 1 {name=lMP3b lab=ibias}
C {lab_pin.sym} 820 -200 0 1 {name=lMP3w lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MS1
W=1
L=1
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
C {lab_pin.sym} 1120 220 0 1 {name=lMS1t lab=pbias}
C {lab_pin.sym} 1080 250 0 0 {name=lMS1g lab=kick}
C {lab_pin.sym} 1120 280 0 1 {name=lMS1b lab=vssa}
C {lab_pin.sym} 1120 250 0 1 {name=lMS1w lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MS2
W=0.42
L=20
nf=1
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
C {lab_pin.sym} 1320 -230 0 1 {name=lMS2t lab=vdda}
C {lab_pin.sym} 1280 -200 0 0 {name=lMS2g lab=vssa}
C {lab_pin.sym} 1320 -170 0 1 {name=lMS2b lab=kick}
C {lab_pin.sym} 1320 -200 0 1 {name=lMS2w lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MS3
W=2
L=1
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
C {lab_pin.sym} 1320 220 0 1 {name=lMS3t lab=kick}
C {lab_pin.sym} 1280 250 0 0 {name=lMS3g lab=nbias}
C {lab_pin.sym} 1320 280 0 1 {name=lMS3b lab=vssa}
C {lab_pin.sym} 1320 250 0 1 {name=lMS3w lab=vssa}
C {capa.sym} 1520 150 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1520 120 0 1 {name=lC1t lab=nbias}
C {lab_pin.sym} 1520 180 0 1 {name=lC1b lab=vssa}
C {capa.sym} 1620 150 0 0 {name=C2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1620 120 0 1 {name=lC2t lab=pbias}
C {lab_pin.sym} 1620 180 0 1 {name=lC2b lab=vssa}
C {capa.sym} 1720 150 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1720 120 0 1 {name=lC3t lab=vsrc}
C {lab_pin.sym} 1720 180 0 1 {name=lC3b lab=vssa}
C {capa.sym} 1820 150 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1820 120 0 1 {name=lC4t lab=kick}
C {lab_pin.sym} 1820 180 0 1 {name=lC4b lab=vssa}
