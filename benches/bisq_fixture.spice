* BISQ testbench fixture

.csparam vddc = {vdd}
vdd vdd 0 {vdd}
ibias ibias 0 50u

* 200 ohm differential source, AC-coupled off chip
* The deck drives src (differential) and src_cm (common mode). Source and load
* resistors are noiseless, so that the noise bench can add the source's own noise at 290 K.
esrc_p src_p src_cm src 0 0.5
esrc_n src_n src_cm src 0 -0.5
rsrc_p src_p src_r_p 100 noisy=0
rsrc_n src_n src_r_n 100 noisy=0
cac_p src_r_p in_p 100p
cac_n src_r_n in_n 100p

* mixer input, 100 ohm differential and 0.5 pF a side
rload out_p out_n 100 noisy=0
cmix_p out_p 0 0.5p
cmix_n out_n 0 0.5p

* code pins through 1 kohm; the trim search alters the sources
vq0 q0_drive 0 0
vq1 q1_drive 0 0
vq2 q2_drive 0 0
vq3 q3_drive 0 0
vq4 q4_drive 0 0
vq5 q5_drive 0 0
vf0 f0_drive 0 0
vf1 f1_drive 0 0
vf2 f2_drive 0 0
vf3 f3_drive 0 0
rq0 q0_drive q0 1k
rq1 q1_drive q1 1k
rq2 q2_drive q2 1k
rq3 q3_drive q3 1k
rq4 q4_drive q4 1k
rq5 q5_drive q5 1k
rf0 f0_drive f0 1k
rf1 f1_drive f1 1k
rf2 f2_drive f2 1k
rf3 f3_drive f3 1k

xdut vdd 0 in_p in_n out_p out_n ibias q5 q4 q3 q2 q1 q0 f3 f2 f1 f0 bisq
