v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brurx_injector.sch  steered test current sink} -220 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -200 -310 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -200 -280 0 0 {name=p3 lab=data}
C {devices/iopin.sym} -200 -250 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=1.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=sink}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {mirror of the bias diode for 8 uA, L of 1u as the mirror unit,
1.58u rather than 1.6u centres the corner spread in 14.4 to 17.6 uA} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} -180 230 0 0 {name=l6 lab=sink}
C {devices/lab_pin.sym} -220 200 0 0 {name=l7 lab=steer_p}
C {devices/lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
T {switch to outp, 2u keeps the sink drain within 0.1 V
of the diode at ss_cold, two fingers on one drain strip
halve the junction on the TIA input} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l10 lab=sink}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=steer_n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {matched to M2} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 0 {name=l14 lab=sink}
C {devices/lab_pin.sym} 580 200 0 0 {name=l15 lab=en_n}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {dump to vdd when en is low, matched to M2,
keeps the sink on so nbias sees no step} 640 180 0 0 0.2 0.2 {}
T {steering logic, steer_p is en and data, steer_n is en and not data} -200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l17 lab=en_n}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l20 lab=vdd}
T {logic inverters near minimum size,
the controls change once per bit} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l21 lab=en_n}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l24 lab=vss}
T {half the PMOS width} 1040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -50 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l25 lab=data_n}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l27 lab=data}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l28 lab=vdd}
T {as M5} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l29 lab=data_n}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l31 lab=data}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l32 lab=vss}
T {as M6} 1340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l33 lab=nor_p}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l35 lab=en_n}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l36 lab=vdd}
T {NOR pull-ups in series, doubled width} 1640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -50 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l37 lab=steer_p}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l38 lab=nor_p}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l39 lab=data_n}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l40 lab=vdd}
T {as M9} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l41 lab=steer_p}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l43 lab=en_n}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l44 lab=vss}
T {NOR pull-downs, minimum} 1640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l45 lab=steer_p}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l47 lab=data_n}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l48 lab=vss}
T {as M11} 1840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l49 lab=nor_n}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l51 lab=en_n}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l52 lab=vdd}
T {matched to M9} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -50 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=l53 lab=steer_n}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l54 lab=nor_n}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l55 lab=data}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l56 lab=vdd}
T {matched to M10} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l57 lab=steer_n}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l59 lab=en_n}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l60 lab=vss}
T {matched to M11} 2140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l61 lab=steer_n}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l63 lab=data}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l64 lab=vss}
T {matched to M12} 2340 80 0 0 0.2 0.2 {}
