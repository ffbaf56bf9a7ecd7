v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ tail bias} -460 -420 0 0 0.5 0.5 {}
T {fed from vbp, so it is not self-biased and
needs no start-up circuit} -460 -360 0 0 0.2 0.2 {}
T {zero-TC reference
12/0.5 from vbp gives 60 uA, which puts the
8/2 diode near its zero-TC point (about 0.88 V)
so vflat holds over temperature and follows
the NMOS threshold across process} -60 -300 0 0 0.2 0.2 {}
T {divider to vbt
30 and 100 um of poly set vbt near 0.6 V, where
the L 2 sink in bisq_bias rises about 1.2 % a
kelvin, enough to follow the coil's loss and the
unit's falling gm between 7 and 47 C} 300 -300 0 0 0.2 0.2 {}
T {supply sense
60 um of poly into a 10/2 diode, mirrored 1:4.5
out of vbt, pulls vbt down about 30 mV a volt so
the array current falls with the supply and cancels
the core's own rise of Q with vdd} 700 -300 0 0 0.2 0.2 {}
T {2 pF on vbt against supply and resistor noise} 1100 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=vbt}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1
L=0.5
W=12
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=vflat}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=2
W=8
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=vflat}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=vflat}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -150 0 0 {name=R1
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l9 lab=vflat}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l10 lab=vbt}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -50 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l12 lab=vbt}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -150 0 0 {name=R3
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l16 lab=vsense}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3
L=2
W=10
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l18 lab=vsense}
C {devices/lab_pin.sym} 680 0 0 0 {name=l19 lab=vsense}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
L=2
W=2.2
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l22 lab=vbt}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 lab=vsense}
C {devices/lab_pin.sym} 920 30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C1 W=31.5 L=31.5 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l26 lab=vbt}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l27 lab=vss}
