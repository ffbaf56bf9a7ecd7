v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BISQ coil centre-tap damping} -460 -420 0 0 0.5 0.5 {}
T {40 ohm in the centre tap damps the
common-mode tank near 2.5 GHz, where the
followers show a negative conductance;
the differential tank never sees it
8 um wide for the 3 to 6 mA that the
input pair and array tails return through it} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=center}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1
W=8
L=6.4
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=center}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
