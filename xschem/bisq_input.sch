v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ input pair} -460 -420 0 0 0.5 0.5 {}
T {PFET common-source pair, drains crossed
gm near 10 mS a device at 1.2 mA, Vov about 0.2 V;
0.8 mA left ff_hot at 11 dB of gain
L 0.35: pfet_01v8 at L 0.15 has gm/gds of 8
and would double the tank loss
50 fingers of 5 um, as drawn
well tied to the shared tail} -60 80 0 0 0.2 0.2 {}
T {shared tail, 2.4 mA
40 mirror units of 12/0.5} 140 -300 0 0 0.2 0.2 {}
T {gate bias from vgi
10k keeps its noise 1 % of the source} 400 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=tank_p}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=tank_n}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vgi}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W=250
nf=50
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tank_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.35
W=250
nf=50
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=tank_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M3
L=0.5
W=480
nf=40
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
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 0 0 0 {name=R2
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=vgi}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=in_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l16 lab=vgi}
C {devices/lab_pin.sym} 550 30 0 0 {name=l17 lab=in_n}
C {devices/lab_pin.sym} 530 0 0 0 {name=l18 lab=vss}
