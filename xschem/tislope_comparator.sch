v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tislope_comparator.sch    double-tail clocked comparator with SR latch} -820 -560 0 0 0.5 0.5 {}
T {gated clock buffer} -820 -420 0 0 0.4 0.4 {}
T {input stage} -20 -420 0 0 0.4 0.4 {}
T {kickback dummies} -20 -600 0 0 0.4 0.4 {}
T {M31 and M32 are MOS capacitors on inp and inn, channel on while
eval is low and off while it is high, so they give back the charge
that the pair draws when it turns on. L = 1 um matches the pair's
gate area (4 x 1 against 20 x 0.15 um) with a fifth of its overlap,
so the cancellation holds over 0.5 to 1.3 V at every corner.} 300 -600 0 0 0.3 0.3 {}
T {latch stage} 680 -420 0 0 0.4 0.4 {}
T {NOR SR latch} 1180 -420 0 0 0.4 0.4 {}
T {wire load estimates} 1880 -420 0 0 0.4 0.4 {}
T {eval is high only while clk is low and en is high.
With en low both stages stay in reset and the SR latch holds.} -820 140 0 0 0.3 0.3 {}
T {Input pair 20 um / 0.15 um in five fingers runs at
gm/I near 11 while di_p and di_n fall. Its integrated gm
against the MIM load sets the noise of a decision, which
does not depend on the width at a given gm/I. The width
is kept small because the pair's gate charge kicks vint.
The halves are separate instances so that mismatch draws apart.} -20 300 0 0 0.3 0.3 {}
T {Precharge M4 and M5 at 4 um return di_p and di_n within
about 1 ns, which ends the kick on the inputs early.} 240 -120 0 0 0.3 0.3 {}
T {Tail 16 um sits in triode during evaluation,
so the pair, not the tail, sets the current.} -20 440 0 0 0.3 0.3 {}
T {16 um x 16 um MIM loads on di_p and di_n set the
integration capacitance for the noise budget and most
of the power (about 0.55 pF a side with the devices).} 360 120 0 0 0.3 0.3 {}
T {Outputs reset low through M11 and M12 while
di_p and di_n are precharged, so the SR latch
sees (0, 0) and holds between decisions.} 680 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -330 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -820 -300 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -270 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -780 -300 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -800 -150 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -180 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -820 -150 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -120 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -780 -150 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -330 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -620 -300 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 -270 0 1 {name=l11 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} -580 -300 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -600 -150 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -180 0 1 {name=l13 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} -620 -150 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -580 -120 0 1 {name=l15 sig_type=std_logic lab=eval_pre}
C {lab_pin.sym} -580 -150 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -30 0 1 {name=l17 sig_type=std_logic lab=eval_pre}
C {lab_pin.sym} -620 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -580 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} -450 0 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -430 -30 0 1 {name=l21 sig_type=std_logic lab=eval_pre}
C {lab_pin.sym} -470 0 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -430 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -430 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M26 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -330 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -300 0 0 {name=l26 sig_type=std_logic lab=eval_pre}
C {lab_pin.sym} -280 -270 0 1 {name=l27 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} -280 -300 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -180 0 1 {name=l29 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} -320 -150 0 0 {name=l30 sig_type=std_logic lab=eval_pre}
C {lab_pin.sym} -280 -120 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -280 -150 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -150 -300 0 0 {name=M28 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -130 -330 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -170 -300 0 0 {name=l34 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} -130 -270 0 1 {name=l35 sig_type=std_logic lab=eval}
C {lab_pin.sym} -130 -300 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -150 -150 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -130 -180 0 1 {name=l37 sig_type=std_logic lab=eval}
C {lab_pin.sym} -170 -150 0 0 {name=l38 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} -130 -120 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -130 -150 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l41 sig_type=std_logic lab=di_p}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l45 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 180 0 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l50 sig_type=std_logic lab=eval}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 200 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l54 sig_type=std_logic lab=eval}
C {lab_pin.sym} 20 -170 0 1 {name=l55 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 20 -200 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=l58 sig_type=std_logic lab=eval}
C {lab_pin.sym} 220 -170 0 1 {name=l59 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 220 -200 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l61 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 400 30 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l63 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 520 30 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l66 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} 820 -270 0 1 {name=l67 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 820 -300 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -180 0 1 {name=l69 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 680 -150 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 -120 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 -150 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -180 0 1 {name=l73 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 880 -150 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 -120 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 -150 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 20 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 50 0 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 80 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 50 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 20 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 50 0 0 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 80 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 50 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 170 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 200 0 0 {name=l86 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 720 230 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 200 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l90 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 920 230 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 -300 0 0 {name=l94 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 -270 0 1 {name=l95 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1220 -300 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -180 0 1 {name=l97 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1180 -150 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -120 0 1 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -150 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 30 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -30 0 1 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 1330 0 0 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1370 30 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1370 0 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -330 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 -300 0 0 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 -270 0 1 {name=l111 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1520 -300 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -180 0 1 {name=l113 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1480 -150 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -120 0 1 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -150 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 0 0 0 {name=l118 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 30 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1670 -30 0 1 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1630 0 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1670 30 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1670 0 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M31 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -480 0 1 {name=l141 sig_type=std_logic lab=eval}
C {lab_pin.sym} -20 -450 0 0 {name=l142 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -420 0 1 {name=l143 sig_type=std_logic lab=eval}
C {lab_pin.sym} 20 -450 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=M32 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -480 0 1 {name=l145 sig_type=std_logic lab=eval}
C {lab_pin.sym} 180 -450 0 0 {name=l146 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -420 0 1 {name=l147 sig_type=std_logic lab=eval}
C {lab_pin.sym} 220 -450 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 -300 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1900 -330 0 1 {name=l125 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 1900 -270 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {capa.sym} 2000 -300 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2000 -330 0 1 {name=l127 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 2000 -270 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 -150 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1900 -180 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 -120 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {capa.sym} 2000 -150 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2000 -180 0 1 {name=l131 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 -120 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 0 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1900 -30 0 1 {name=l133 sig_type=std_logic lab=eval}
C {lab_pin.sym} 1900 30 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {capa.sym} 2000 0 0 0 {name=C8 m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2000 -30 0 1 {name=l135 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} 2000 30 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 150 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1900 120 0 1 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 180 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {capa.sym} 2000 150 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 2000 120 0 1 {name=l139 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 2000 180 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {ipin.sym} 2200 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 2200 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} 2200 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} 2200 -210 0 0 {name=p4 lab=en}
C {opin.sym} 2200 -180 0 0 {name=p5 lab=q}
C {opin.sym} 2200 -150 0 0 {name=p6 lab=qb}
C {iopin.sym} 2200 -120 0 0 {name=p7 lab=vdda}
C {iopin.sym} 2200 -90 0 0 {name=p8 lab=vssa}
