v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ output buffer} -460 -420 0 0 0.5 0.5 {}
T {source followers into the mixer, 4 mA each
2.3 mA peak flows at the 1 dB point into 100 ohm
and 0.5 pF; 3 mA costs 1.5 dB of compression
pfet_01v8 at L 0.15: least gate load on the tank
for this gm; its low gds costs only 0.04 of gain
well tied to the source} -60 80 0 0 0.2 0.2 {}
T {80 mirror units of 10/0.5, 50 uA each} 140 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=tank_n}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=768
nf=64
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=out_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=768
nf=64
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=tank_n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=out_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=out_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
L=0.5
W=800
nf=80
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
L=0.5
W=800
nf=80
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
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=out_n}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
