v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ level shifters} -460 -420 0 0 0.5 0.5 {}
T {source followers, 1.8 mA each
1.0 mA left the pole at 1.7 GHz at ss_hot on
the extracted core, which adds about 0.2 pF on
each follower output and each output line
360 um rather than 240 um for more gm at the
same current, against the lag at ss_hot
well tied to the source} -60 80 0 0 0.2 0.2 {}
T {30 mirror units of 12/0.5} 140 -300 0 0 0.2 0.2 {}
T {coupling caps 1.5 pF, six times the
full-scale array gate load
bottom plate on the follower side} 400 -150 0 0 0.2 0.2 {}
T {cell gate bias from vgc, 20k
high-pass corner near 5 MHz} 700 -150 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=tank_n}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=ls_p}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=ls_n}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vgc}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W=360
nf=36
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=follower_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=follower_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.35
W=360
nf=36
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=tank_n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=follower_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=follower_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
L=0.5
W=360
nf=30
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=follower_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
L=0.5
W=360
nf=30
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
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=follower_n}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C1 W=27.2 L=27.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l17 lab=ls_p}
C {devices/lab_pin.sym} 450 30 0 0 {name=l18 lab=follower_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C2 W=27.2 L=27.2 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l19 lab=ls_n}
C {devices/lab_pin.sym} 550 30 0 0 {name=l20 lab=follower_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l21 lab=vgc}
C {devices/lab_pin.sym} 750 30 0 0 {name=l22 lab=ls_p}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 0 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l24 lab=vgc}
C {devices/lab_pin.sym} 850 30 0 0 {name=l25 lab=ls_n}
C {devices/lab_pin.sym} 830 0 0 0 {name=l26 lab=vss}
