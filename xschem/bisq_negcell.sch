v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ negative-gm cell} -460 -420 0 0 0.5 0.5 {}
T {weight 1 to 32 is the finger count, so each
weight keeps its own mismatch draw (never m)} -20 200 0 0 0.2 0.2 {}
T {cross-coupled pair, 2 um a finger
gm near 0.1 mS a finger at 20 uA,
Vov about 0.25 V (low excess noise)
well tied to the tail node} -20 80 0 0 0.2 0.2 {}
T {tail, about 60 uA a finger at 27 C from vbq,
rising with temperature to a ceiling
L 0.5 for matching} 140 -300 0 0 0.2 0.2 {}
T {code switch: tail gate to vbq when q is high,
pulled to vdd when q is low, so no switch
sits in series with the signal current;
scaled with the weight, so the MSB tail gate
settles as fast as the LSB's on a code step} 380 -320 0 0 0.2 0.2 {}
T {minimum inverter for the switch} 760 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=ls_p}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=ls_n}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbq}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W="'2*weight'"
nf=weight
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ls_n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.35
W="'2*weight'"
nf=weight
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ls_p}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M3
L=0.5
W="'8*weight'"
nf=weight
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
C {devices/lab_pin.sym} 120 -170 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 lab=tail_gate}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4
L=0.15
W="'0.42*weight'"
nf=weight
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
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=vbq}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=q_b}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l15 lab=tail_gate}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5
L=0.15
W="'0.42*weight'"
nf=weight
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vbq}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=tail_gate}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6
L=0.15
W="'0.42*weight'"
nf=weight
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
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=tail_gate}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 820 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l27 lab=q_b}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=q_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
