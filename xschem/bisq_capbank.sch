v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ capacitor bank} -460 -420 0 0 0.5 0.5 {}
T {fixed MIM pair, drawn antiparallel
so the bottom-plate parasitics balance;
its side is make's FIXED_MIM (13.3 um),
which trims ss_hot to code 3 and ff_cold
to code 12 on the extracted core} -60 -300 0 0 0.2 0.2 {}
T {bit k: 2^k units of a 111 fF MIM pair in series; the switches' off
capacitance leaves 32 to 54 fF a step (7.4 to 12.5 MHz), the smallest
that keeps two codes of reserve at every corner with about a code to spare;
switches of 6.6 um fingers (a contact cut lands at the middle of each
stripe), 5, 11, 21 and 47 of them, each odd so that both plates carry
equal junction area when off, and wide enough that the on bits' loops
cost at most 2.2 % of the coil's loss at any corner;
50k to the inverted bit holds the off
plates at vdd, so the switch junctions are reverse biased} 300 -340 0 0 0.2 0.2 {}
T {two inverters a bit: the first drives the plate
resistors, the second (2/1 um) the switch gate,
whose 310 um MSB settles to 1 % in about 6 ns at ss_hot} 800 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=f0}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=f1}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=f2}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=f3}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 W=13.3 L=13.3 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=tank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C2 W=13.3 L=13.3 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l3 lab=tank_n}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l4 lab=tank_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C10 W=7.3 L=7.3 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=tank_p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=plate_p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C11 W=7.3 L=7.3 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 lab=tank_n}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 lab=plate_n0}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M10
L=0.15
W=33
nf=5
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
C {devices/lab_pin.sym} 340 170 0 0 {name=l14 lab=plate_p0}
C {devices/lab_pin.sym} 300 200 0 0 {name=l15 lab=f0_on}
C {devices/lab_pin.sym} 340 230 0 0 {name=l16 lab=plate_n0}
C {devices/lab_pin.sym} 340 200 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 100 0 0 {name=R10
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l18 lab=f0_b}
C {devices/lab_pin.sym} 500 130 0 0 {name=l19 lab=plate_p0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 100 0 0 {name=R11
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l21 lab=f0_b}
C {devices/lab_pin.sym} 600 130 0 0 {name=l22 lab=plate_n0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M20
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 -70 0 0 {name=l24 lab=f0_b}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l25 lab=f0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M21
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 820 70 0 0 {name=l28 lab=f0_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l29 lab=f0}
C {devices/lab_pin.sym} 820 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M30
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -70 0 0 {name=l32 lab=f0_on}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l33 lab=f0_b}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M31
L=0.15
W=1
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
C {devices/lab_pin.sym} 920 70 0 0 {name=l36 lab=f0_on}
C {devices/lab_pin.sym} 880 100 0 0 {name=l37 lab=f0_b}
C {devices/lab_pin.sym} 920 130 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C12 W=7.3 L=7.3 MF=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l40 lab=tank_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l41 lab=plate_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C13 W=7.3 L=7.3 MF=2 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l42 lab=tank_n}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l43 lab=plate_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M11
L=0.15
W=72.6
nf=11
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
C {devices/lab_pin.sym} 1040 170 0 0 {name=l44 lab=plate_p1}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l45 lab=f1_on}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l46 lab=plate_n1}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=R12
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l48 lab=f1_b}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l49 lab=plate_p1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 100 0 0 {name=R13
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l51 lab=f1_b}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l52 lab=plate_n1}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M22
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l54 lab=f1_b}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l55 lab=f1}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M23
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1520 70 0 0 {name=l58 lab=f1_b}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l59 lab=f1}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M32
L=0.15
W=2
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
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l62 lab=f1_on}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l63 lab=f1_b}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M33
L=0.15
W=1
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
C {devices/lab_pin.sym} 1620 70 0 0 {name=l66 lab=f1_on}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l67 lab=f1_b}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C14 W=7.3 L=7.3 MF=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l70 lab=tank_p}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l71 lab=plate_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C15 W=7.3 L=7.3 MF=4 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l72 lab=tank_n}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l73 lab=plate_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1720 200 0 0 {name=M12
L=0.15
W=138.6
nf=21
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
C {devices/lab_pin.sym} 1740 170 0 0 {name=l74 lab=plate_p2}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l75 lab=f2_on}
C {devices/lab_pin.sym} 1740 230 0 0 {name=l76 lab=plate_n2}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 100 0 0 {name=R14
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l78 lab=f2_b}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l79 lab=plate_p2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 100 0 0 {name=R15
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l81 lab=f2_b}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l82 lab=plate_n2}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M24
L=0.15
W=1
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
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l84 lab=f2_b}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l85 lab=f2}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M25
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2220 70 0 0 {name=l88 lab=f2_b}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l89 lab=f2}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=M34
L=0.15
W=2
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
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l92 lab=f2_on}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l93 lab=f2_b}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M35
L=0.15
W=1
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
C {devices/lab_pin.sym} 2320 70 0 0 {name=l96 lab=f2_on}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l97 lab=f2_b}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C16 W=7.3 L=7.3 MF=8 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l100 lab=tank_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l101 lab=plate_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C17 W=7.3 L=7.3 MF=8 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l102 lab=tank_n}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l103 lab=plate_n3}
C {sky130_fd_pr/nfet_01v8.sym} 2420 200 0 0 {name=M13
L=0.15
W=310.2
nf=47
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
C {devices/lab_pin.sym} 2440 170 0 0 {name=l104 lab=plate_p3}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l105 lab=f3_on}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l106 lab=plate_n3}
C {devices/lab_pin.sym} 2440 200 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=R16
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l108 lab=f3_b}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l109 lab=plate_p3}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 100 0 0 {name=R17
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l111 lab=f3_b}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l112 lab=plate_n3}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -100 0 0 {name=M26
L=0.15
W=1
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
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l114 lab=f3_b}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l115 lab=f3}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=M27
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2920 70 0 0 {name=l118 lab=f3_b}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l119 lab=f3}
C {devices/lab_pin.sym} 2920 130 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=M36
L=0.15
W=2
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
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l122 lab=f3_on}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l123 lab=f3_b}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M37
L=0.15
W=1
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
C {devices/lab_pin.sym} 3020 70 0 0 {name=l126 lab=f3_on}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l127 lab=f3_b}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l129 lab=vss}
