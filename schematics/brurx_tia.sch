v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brurx_tia.sch  shunt-feedback inverter TIA with common-mode sink} -220 -320 0 0 0.4 0.4 {}
T {three times the NMOS width centres the trip point, unskewed} 60 -140 0 0 0.2 0.2 {}
T {about 0.4 mA at tt, small so that the Cgd
across Rf stays near 21 fF} 60 20 0 0 0.2 0.2 {}
T {Rf of 3.7 kOhm in rppd (14 squares and contacts) keeps Zt above 68 dBOhm
with slow devices and low passives, and the bandwidth on the full-overlap
bound near 525 MHz at ss_cold, 1 um wide for its mismatch} 70 220 0 0 0.2 0.2 {}
T {common-mode sink of 60 uA, twelve strings of two 2u/1u mirror units in series.
Its current through Rf lifts the output about 0.2 V
so the LA stage-1 tail keeps its headroom at ss_cold and with low passives.
The strings give four times the area of single units,
which halves the current mismatch that reaches the input} 60 340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -210 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 100 200 1 0 {name=R1 w=1e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 130 200 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 70 200 0 0 {name=l10 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M3 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} -20 360 0 0 {name=l12 lab=nbias}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=sink}
C {devices/lab_pin.sym} 20 360 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=sink}
C {devices/lab_pin.sym} -20 480 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 20 510 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l18 lab=vss}
