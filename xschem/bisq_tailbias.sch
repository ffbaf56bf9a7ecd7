v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ tail bias} -460 -420 0 0 0.5 0.5 {}
T {ceiling reference
6/0.5 from vbp gives 30 uA into a 2.6/2 diode, so
vtop sits near 0.96 V, above the zero-TC point.
30 um of poly from vtop to vceil. The 21.5/2 sense copy
pulls about 9 uA through it, so vceil sits near
0.67 V at 27 C and 1.8 V, and the ceiling falls
about 6 % per 0.1 V of supply as the rise does.
The 11.16/2 copy of the rise device on vdiv pulls
1.9 uA at 27 C and 3.8 uA at 85 C, so the
ceiling falls about 1 % a kelvin and the rise crosses
it well above the window, also under mismatch} 2400 -300 0 0 0.2 0.2 {}
T {fed from vbp, so it is not self-biased and
needs no start-up circuit} -460 -360 0 0 0.2 0.2 {}
T {zero-TC reference
12/0.5 from vbp gives 60 uA, which puts the
8/2 diode near its zero-TC point (about 0.88 V),
so vflat holds over temperature and follows
the NMOS threshold across process} -60 -300 0 0 0.2 0.2 {}
T {divider to vdiv
31.6 and 100 um of poly set vdiv near 0.57 V,
where the L 2 rise device gains about 1.4 % a
kelvin, so the tail current rises 1.75 times from
7 to 47 C at tt. With a rise of 1.64 the held
bandwidth at tt spread over 2.7 MHz in the window,
with 1.75 over 0.6 MHz.
2 pF on vdiv against supply and resistor noise} 300 -300 0 0 0.2 0.2 {}
T {supply sense vsense
60 um of poly into a 60/2 diode, about 20 uA at
1.8 V. The wide diode sits near threshold, so its
falling vgs offsets the poly's rise and the current
holds within 1 % over temperature. Its copies run
at low overdrive, one of them in the ceiling reference.
11.5/2 copy pulls 3.7 uA out of vdiv and lowers
vdiv about 40 mV a volt, so the array current falls
5 % per 0.1 V of supply and cancels the core's own
rise of Q with vdd} 700 -300 0 0 0.2 0.2 {}
T {rising current
70.5/2 in 3 fingers on vdiv, 12.8 uA at 27 C and
1.8 V, wider than the vbt diode, so that the low
vdiv still gives the current that the trim uses
8/2 PMOS mirror, 1:1 to the ceiling and to vbt,
L 2 for matching} 1200 -300 0 0 0.2 0.2 {}
T {ceiling
lvt 9.6/2 on vceil, 26.5 uA at 47 C and 1.8 V
at tt, 1.63 times the rise or more from 7 to 47 C
and 1.71 to 1.89 V at tt, ss and ff, and 1.34 times
in the worst of ten mismatch samples at tt, where
4.1/2 left 1.03. The rise meets it near 70 C, and
at 85 C and 1.62 V it holds the same 19 uA as the
4.1/2 did, which keeps the tails' headroom.
4/1 diode takes the rise above the ceiling, and
its 4/1 copy takes that out of vbt. Both carry
current only above the ceiling, so they are small.} 1600 -300 0 0 0.2 0.2 {}
T {vbt diode, 48/2 in 3 fingers, carries the lower
of rise and ceiling. The 320/2 array tail sink in
bisq_bias copies it 6.7 times, 90 uA at 27 C.} 2000 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=vbt}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vsense}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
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
L=31.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l9 lab=vflat}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l10 lab=vdiv}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -50 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l12 lab=vdiv}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1 W=31.5 L=31.5 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l15 lab=vdiv}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -150 0 0 {name=R3
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l18 lab=vsense}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l20 lab=vsense}
C {devices/lab_pin.sym} 680 0 0 0 {name=l21 lab=vsense}
C {devices/lab_pin.sym} 720 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
L=2
W=11.5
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l24 lab=vdiv}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=vsense}
C {devices/lab_pin.sym} 920 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
L=2
W=70.5
nf=3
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l28 lab=rise}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 lab=vdiv}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M6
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
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l32 lab=rise}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l33 lab=rise}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M7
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
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l36 lab=excess}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l37 lab=rise}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M8
L=2
W=9.6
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l40 lab=excess}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l41 lab=vceil}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M9
L=1
W=4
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l44 lab=excess}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l45 lab=excess}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=M10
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
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l48 lab=vbt}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l49 lab=rise}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M11
L=1
W=4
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
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l52 lab=vbt}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l53 lab=excess}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M12
L=2
W=48
nf=3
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
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l56 lab=vbt}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l57 lab=vbt}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=M14
L=0.5
W=6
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
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l60 lab=vtop}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M15
L=2
W=2.6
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
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l64 lab=vtop}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l65 lab=vtop}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -150 0 0 {name=R4
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -180 0 0 {name=l68 lab=vtop}
C {devices/lab_pin.sym} 2600 -120 0 0 {name=l69 lab=vceil}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M13
L=2
W=21.5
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
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l71 lab=vceil}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l72 lab=vsense}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M16
L=2
W=11.16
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
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l75 lab=vceil}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l76 lab=vdiv}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l78 lab=vss}
