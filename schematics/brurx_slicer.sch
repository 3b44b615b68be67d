v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brurx_slicer.sch  StrongARM latch and NAND SR latch} -220 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -310 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -280 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -200 -250 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -200 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {clocked tail, wide for a short integration,
the latch resolves in about 130 ps at ss_hot} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M2 l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l5 lab=fall_p}
C {devices/lab_pin.sym} -180 280 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -220 250 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} -180 250 0 0 {name=l8 lab=vss}
T {input pair, W L of 2 um2 for about 3 mV sigma of the pair,
L of 0.25u keeps it fast at the 0.7 to 1.0 V input common mode} -160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M3 l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l9 lab=fall_n}
C {devices/lab_pin.sym} 220 280 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 180 250 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 220 250 0 0 {name=l12 lab=vss}
T {matched to M2} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M4 l=0.25u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l13 lab=latch_p}
C {devices/lab_pin.sym} -180 130 0 0 {name=l14 lab=fall_p}
C {devices/lab_pin.sym} -220 100 0 0 {name=l15 lab=latch_n}
C {devices/lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
T {latch NMOS, the largest share of the offset,
L of 0.25u holds it near 4 mV sigma at the input} -160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.25u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 lab=latch_n}
C {devices/lab_pin.sym} 220 130 0 0 {name=l18 lab=fall_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l19 lab=latch_p}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
T {matched to M4} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l21 lab=latch_p}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l23 lab=latch_n}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l24 lab=vdd}
T {latch PMOS, half the NMOS width,
wider PMOS slowed the regeneration} -160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l25 lab=latch_n}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l27 lab=latch_p}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l28 lab=vdd}
T {matched to M6} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -50 0 0 {name=M8 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -20 0 0 {name=l29 lab=latch_p}
C {devices/lab_pin.sym} -480 -80 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -520 -50 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l32 lab=vdd}
T {reset of the latch node, strong enough that
no trace of the last decision is left at ss_hot} -460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=M9 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l33 lab=latch_n}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l36 lab=vdd}
T {matched to M8} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 150 0 0 {name=M10 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 180 0 0 {name=l37 lab=fall_p}
C {devices/lab_pin.sym} -480 120 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -520 150 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} -480 150 0 0 {name=l40 lab=vdd}
T {reset of the pair drain, clears
the charge left from the last decision} -460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M11 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 180 0 0 {name=l41 lab=fall_n}
C {devices/lab_pin.sym} 520 120 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 480 150 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 520 150 0 0 {name=l44 lab=vdd}
T {matched to M10} 540 130 0 0 0.2 0.2 {}
T {Two inverters buffer each latch node. Both nodes then see the same load in reset
whatever the SR state, and the delay keeps q still past the flop hold.} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M20 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 70 0 0 {name=l45 lab=buf_p}
C {devices/lab_pin.sym} -780 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -820 100 0 0 {name=l47 lab=latch_p}
C {devices/lab_pin.sym} -780 100 0 0 {name=l48 lab=vss}
T {first buffer, 1.4u for the drawn buf wiring and the gates it drives,
more than the latch node loses to its larger gate, trip point about half the supply} -760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -50 0 0 {name=M21 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -20 0 0 {name=l49 lab=buf_p}
C {devices/lab_pin.sym} -780 -80 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -820 -50 0 0 {name=l51 lab=latch_p}
C {devices/lab_pin.sym} -780 -50 0 0 {name=l52 lab=vdd}
T {2.1u for the rising edge that drives a set
into the drawn buf wiring and the gates on it} -760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 100 0 0 {name=M22 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 70 0 0 {name=l53 lab=buf_n}
C {devices/lab_pin.sym} -1080 130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -1120 100 0 0 {name=l55 lab=latch_n}
C {devices/lab_pin.sym} -1080 100 0 0 {name=l56 lab=vss}
T {matched to M20} -1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -50 0 0 {name=M23 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 -20 0 0 {name=l57 lab=buf_n}
C {devices/lab_pin.sym} -1080 -80 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} -1120 -50 0 0 {name=l59 lab=latch_n}
C {devices/lab_pin.sym} -1080 -50 0 0 {name=l60 lab=vdd}
T {matched to M21} -1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 0 {name=l61 lab=set_n}
C {devices/lab_pin.sym} -780 430 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -820 400 0 0 {name=l63 lab=buf_p}
C {devices/lab_pin.sym} -780 400 0 0 {name=l64 lab=vss}
T {second buffer, 1.5u for a fast fall of set_n,
the edge that sets q, into the drawn set wiring} -760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 250 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 280 0 0 {name=l65 lab=set_n}
C {devices/lab_pin.sym} -780 220 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -820 250 0 0 {name=l67 lab=buf_p}
C {devices/lab_pin.sym} -780 250 0 0 {name=l68 lab=vdd}
T {as wide as the NMOS, its rising edge
only restores set_n during reset} -760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 400 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 370 0 0 {name=l69 lab=reset_n}
C {devices/lab_pin.sym} -1080 430 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -1120 400 0 0 {name=l71 lab=buf_n}
C {devices/lab_pin.sym} -1080 400 0 0 {name=l72 lab=vss}
T {matched to M24} -1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 250 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 280 0 0 {name=l73 lab=reset_n}
C {devices/lab_pin.sym} -1080 220 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} -1120 250 0 0 {name=l75 lab=buf_n}
C {devices/lab_pin.sym} -1080 250 0 0 {name=l76 lab=vdd}
T {matched to M25} -1060 230 0 0 0.2 0.2 {}
T {NAND SR latch, set by set_n low and reset by reset_n low.
Both are high during reset, so q holds for the whole cycle.} 800 -180 0 0 0.2 0.2 {}
T {The first buffer of the other side also pulls each NAND stack down, beside the holding NMOS.
A reset then drops q in one stage instead of waiting for qb through the other NAND.
Series with M14 keeps q still past the flop hold at ff_cold.} 800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l79 lab=set_n}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l80 lab=vdd}
T {set pull-up, 2u so q rises
as fast as a reset drops it} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l84 lab=vdd}
T {holding pull-up, 0.3u so a reset through
the series pull-down fights little of it} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 820 130 0 0 {name=l86 lab=set_mid}
C {devices/lab_pin.sym} 780 100 0 0 {name=l87 lab=set_n}
C {devices/lab_pin.sym} 820 100 0 0 {name=l88 lab=vss}
T {series pull-down,
set input next to the output so a set acts fast} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l89 lab=set_mid}
C {devices/lab_pin.sym} 820 280 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 780 250 0 0 {name=l91 lab=qb}
C {devices/lab_pin.sym} 820 250 0 0 {name=l92 lab=vss}
T {holding pull-down, as M14} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -50 0 0 {name=M16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l95 lab=reset_n}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l96 lab=vdd}
T {matched to M12} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -50 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l99 lab=q}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l100 lab=vdd}
T {matched to M13} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l102 lab=reset_mid}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l103 lab=reset_n}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l104 lab=vss}
T {matched to M14} 1340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l105 lab=reset_mid}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l108 lab=vss}
T {matched to M15} 1340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M28 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l127 lab=set_mid}
C {devices/lab_pin.sym} 820 430 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l129 lab=buf_n}
C {devices/lab_pin.sym} 820 400 0 0 {name=l130 lab=vss}
T {pull-down of q on a reset, beside M15, so q need not
wait for qb, 2u since it works in series with M14} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M29 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l131 lab=reset_mid}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l133 lab=buf_p}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l134 lab=vss}
T {matched to M28} 1340 380 0 0 0.2 0.2 {}
