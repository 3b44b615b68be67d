v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brurx_bias.sch  NMOS mirror reference from iref} -220 -320 0 0 0.4 0.4 {}
T {two 2u/1u fingers at 10 uA each set the mirror unit;
L of 1u keeps the copies matched and their output resistance high} 60 -60 0 0 0.2 0.2 {}
T {1.3 kOhm with the mirror gates filters the kick of the latch
and injector. Its noise reaches both sinks alike and cancels.
Start-up is set by iref charging 2.4 pF of gates, not by this RC} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 1 0 {name=R1 w=0.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 70 200 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 lab=nbias}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -200 -210 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -150 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
