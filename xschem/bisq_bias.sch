v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ bias} -460 -420 0 0 0.5 0.5 {}
T {mirror master, 50 uA from ibias in 10/0.5,
so every 12/0.5 mirror unit carries 60 uA;
12/0.5 left the shifter lag at 14.9 deg
at ss_hot on the extracted core} -60 -300 0 0 0.2 0.2 {}
T {RC filter on vbp
20k and 2 pF, corner near 4 MHz} 140 -300 0 0 0.2 0.2 {}
T {NMOS reference for the input replica sink
L 1 to match the 30 uA sink} 400 -300 0 0 0.2 0.2 {}
T {array tail branch vbq, 1.5 tail units at 90 uA
at 27 C, so a unit tail carries 60 uA. At 40 uA
ff_hot ran out of code with the coil's
temperature coefficient.
gate vbt from bisq_tailbias, 6.7 times its vbt
diode, which sets the branch's temperature and
supply slopes and its ceiling
L 2 keeps the sink flat against vbq
22 pF decoupling, 20 times the MSB tail gate,
so a code step does not dip the bias} 700 -300 0 0 0.2 0.2 {}
T {tail bias filter
25 um of poly and 22 pF from vbt to the sink's gate,
a pole near 0.21 MHz (0.17 to 0.26 MHz over the
corners), so the tail bias's noise is cut well below
the channel. It sits ahead of the sink and not on
vbq, so vbq still recovers from a code step at the
speed of its own diode.} 560 260 0 0 0.2 0.2 {}
T {cell gate replica: one 2/0.35 cell device at
52 uA, the density of a unit at 85 C, so vgc
leaves room for the hottest unit. 10.5 um of
poly drops its source below vdd by the tail
headroom.
1296/2 sink in 81 fingers, 2.7 times the supply
sense, so the drop shrinks at a low supply and
does not move with the poly's spread} 1100 -300 0 0 0.2 0.2 {}
T {input gate replica: 1/40 of an input device
at 30 uA, same headroom for the input tail} 1500 -300 0 0 0.2 0.2 {}
T {sink diode for the vgc replica
60/2 copies the supply sense 1:1 into an 8/2
PMOS mirror, L 2 throughout for matching.
480/2 diode, eight times sparser than the sense
diode, so the sink's vdsat drops about 40 mV
at 85 C. At ss, 1.62 V, 85 C and low poly the
sink and the hottest unit tail share about
0.22 V, and at the sense diode's own density
the sink kept only 0.05 V over its vdsat.} 1900 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vbq}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=vgi}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=vgc}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=vbt}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=vsense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1
L=0.5
W=10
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C1 W=31.5 L=31.5 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=1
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M4
L=0.5
W=12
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
C {devices/lab_pin.sym} 720 -170 0 0 {name=l18 lab=vbq}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l19 lab=vbq}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5
L=2
W=320
nf=20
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l22 lab=vbq}
C {devices/lab_pin.sym} 680 0 0 0 {name=l23 lab=vbt_filtered}
C {devices/lab_pin.sym} 720 30 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C2 W=52 L=52 MF=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l26 lab=vbq}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -250 0 0 {name=R2
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l29 lab=cell_replica}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=M6
L=0.35
W=2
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l31 lab=cell_replica}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l32 lab=vgc}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l33 lab=vgc}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l34 lab=cell_replica}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M7
L=2
W=1296
nf=81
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
C {devices/lab_pin.sym} 1120 70 0 0 {name=l35 lab=vgc}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l36 lab=vsink}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C3 W=31.5 L=31.5 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l39 lab=vgc}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -250 0 0 {name=R3
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -280 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1500 -220 0 0 {name=l42 lab=input_replica}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=M8
L=0.35
W=6.25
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
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l44 lab=input_replica}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l45 lab=vgi}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l46 lab=vgi}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l47 lab=input_replica}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M9
L=1
W=5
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
C {devices/lab_pin.sym} 1520 70 0 0 {name=l48 lab=vgi}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C4 W=31.5 L=31.5 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l52 lab=vgi}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M10
L=2
W=60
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
C {devices/lab_pin.sym} 1920 70 0 0 {name=l54 lab=sense_copy}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l55 lab=vsense}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=M11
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l59 lab=sense_copy}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l60 lab=sense_copy}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=M12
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l63 lab=sense_copy}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l64 lab=vsink}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M13
L=2
W=480
nf=30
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
C {devices/lab_pin.sym} 2120 70 0 0 {name=l66 lab=vsink}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l67 lab=vsink}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 0 0 {name=R4
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l70 lab=vbt}
C {devices/lab_pin.sym} 560 230 0 0 {name=l71 lab=vbt_filtered}
C {devices/lab_pin.sym} 540 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C5 W=52 L=52 MF=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 760 170 0 0 {name=l73 lab=vbt_filtered}
C {devices/lab_pin.sym} 760 230 0 0 {name=l74 lab=vss}
