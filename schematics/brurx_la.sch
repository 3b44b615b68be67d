v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brurx_la.sch  two-stage resistively loaded limiting amplifier} -220 -320 0 0 0.4 0.4 {}
T {stage 1, gain about 3} -20 -80 0 0 0.2 0.2 {}
T {850 Ohm loads drop about 0.26 V, as much as the stage-2 tail can give away at ss} 70 20 0 0 0.2 0.2 {}
T {L of 0.35u lowers the threshold about 0.1 V at ss_cold
for tail headroom, width for gm at 300 uA} 60 100 0 0 0.2 0.2 {}
T {600 uA, sixty 2u/1u mirror units} 210 240 0 0 0.2 0.2 {}
T {stage 2, gain about 4} 780 -80 0 0 0.2 0.2 {}
T {2.7 kOhm loads drop about 0.4 V and set the output common mode for the slicer} 870 20 0 0 0.2 0.2 {}
T {small width keeps the Miller load on stage 1 low,
L of 0.25u for threshold and output resistance} 860 100 0 0 0.2 0.2 {}
T {300 uA, thirty 2u/1u mirror units} 1010 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -210 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 -90 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 1 0 {name=R1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 130 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 70 0 0 0 {name=l2 lab=stage1_n}
C {sg13g2_pr/rppd.sym} 300 0 1 0 {name=R2 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 330 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 270 0 0 0 {name=l4 lab=stage1_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.35u w=50u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=stage1_n}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M2 l=0.35u w=50u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l9 lab=stage1_p}
C {devices/lab_pin.sym} 280 120 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 320 150 0 0 {name=l11 lab=tail1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 260 0 0 {name=Mtail1 l=1u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 230 0 0 {name=l13 lab=tail1}
C {devices/lab_pin.sym} 130 260 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 170 290 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 170 260 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 1 0 {name=R3 w=1e-6 l=10.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 930 0 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 870 0 0 0 {name=l18 lab=outn}
C {sg13g2_pr/rppd.sym} 1100 0 1 0 {name=R4 w=1e-6 l=10.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l20 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M3 l=0.25u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 780 120 0 0 {name=l22 lab=stage1_p}
C {devices/lab_pin.sym} 820 150 0 0 {name=l23 lab=tail2}
C {devices/lab_pin.sym} 820 120 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M4 l=0.25u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l26 lab=stage1_n}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l27 lab=tail2}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 260 0 0 {name=Mtail2 l=1u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 230 0 0 {name=l29 lab=tail2}
C {devices/lab_pin.sym} 930 260 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 970 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 970 260 0 0 {name=l32 lab=vss}
