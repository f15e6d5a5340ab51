v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=DIR}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {opin.sym} -300 80 0 0 {name=p3 lab=ON_F}
C {opin.sym} -300 120 0 0 {name=p4 lab=ONB_F}
C {opin.sym} -300 160 0 0 {name=p5 lab=ON_R}
C {opin.sym} -300 200 0 0 {name=p6 lab=ONB_R}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 390 0 0 {name=MPDIR
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -320 390 0 0 {name=l1 sig_type=std_logic lab=DIR}
C {lab_pin.sym} -280 360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 420 0 1 {name=l3 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} -280 390 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives R predriver DIR input} -360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 650 0 0 {name=MNDIR
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 650 0 0 {name=l5 sig_type=std_logic lab=DIR}
C {lab_pin.sym} -280 620 0 1 {name=l6 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} -280 680 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 650 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {fast R turn-off on DIR rise} -360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPPRE0_F
l=0.45u
w=54u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=DIR}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {fast turn-off when DIR changes} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=MPPRE1_F
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 0 0 0 {name=l13 sig_type=std_logic lab=CLEAR_R}
C {lab_pin.sym} 760 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 30 0 1 {name=l15 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {turns off when other side blocks} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MNPRE0_F
l=0.45u
w=44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 260 0 0 {name=l17 sig_type=std_logic lab=CLEAR_R}
C {lab_pin.sym} 420 230 0 1 {name=l18 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 420 290 0 1 {name=l19 sig_type=std_logic lab=STACK_F}
C {lab_pin.sym} 420 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {two-high stack, sharp ON rise} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 260 0 0 {name=MNPRE1_F
l=0.45u
w=44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 260 0 0 {name=l21 sig_type=std_logic lab=DIR}
C {lab_pin.sym} 760 230 0 1 {name=l22 sig_type=std_logic lab=STACK_F}
C {lab_pin.sym} 760 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {two-high stack, sharp ON rise} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPON_F
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l25 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 1100 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 30 0 1 {name=l27 sig_type=std_logic lab=ON_F}
C {lab_pin.sym} 1100 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {100 fF rise within 150 ps} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=MNON_F
l=0.45u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 260 0 0 {name=l29 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 1100 230 0 1 {name=l30 sig_type=std_logic lab=ON_F}
C {lab_pin.sym} 1100 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {100 fF fall within 150 ps} 1020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=MPSEL_F
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 0 0 0 {name=l33 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 1440 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 30 0 1 {name=l35 sig_type=std_logic lab=SEL_F}
C {lab_pin.sym} 1440 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {ONB predriver, sharp edges} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 260 0 0 {name=MNSEL_F
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 260 0 0 {name=l37 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 1440 230 0 1 {name=l38 sig_type=std_logic lab=SEL_F}
C {lab_pin.sym} 1440 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {ONB predriver, sharp edges} 1360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MPONB_F
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 0 0 0 {name=l41 sig_type=std_logic lab=SEL_F}
C {lab_pin.sym} 1780 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 30 0 1 {name=l43 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 1780 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {100 fF rise within 150 ps} 1700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 260 0 0 {name=MNONB_F
l=0.45u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 260 0 0 {name=l45 sig_type=std_logic lab=SEL_F}
C {lab_pin.sym} 1780 230 0 1 {name=l46 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 1780 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {100 fF fall within 150 ps} 1700 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPBUSY0_F
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 0 0 0 {name=l49 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 2120 -30 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l51 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 2120 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {light load on ONB output} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 0 0 0 {name=MPBUSY1_F
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 0 0 0 {name=l53 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 2460 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 30 0 1 {name=l55 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 2460 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {blocks other side as we start} 2380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 0 0 0 {name=MPBUSY2_F
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2760 0 0 0 {name=l57 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} 2800 -30 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 30 0 1 {name=l59 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 2800 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {blocks other side when DIR leaves} 2720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=MPBUSY3_F
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3100 0 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3140 -30 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 30 0 1 {name=l63 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 3140 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {EN low blocks both sides} 3060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MNBUSY0_F
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 260 0 0 {name=l65 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 2120 230 0 1 {name=l66 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 2120 290 0 1 {name=l67 sig_type=std_logic lab=BUSYS1_F}
C {lab_pin.sym} 2120 260 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 260 0 0 {name=MNBUSY1_F
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 260 0 0 {name=l69 sig_type=std_logic lab=PREB_F}
C {lab_pin.sym} 2460 230 0 1 {name=l70 sig_type=std_logic lab=BUSYS1_F}
C {lab_pin.sym} 2460 290 0 1 {name=l71 sig_type=std_logic lab=BUSYS2_F}
C {lab_pin.sym} 2460 260 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 260 0 0 {name=MNBUSY2_F
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2760 260 0 0 {name=l73 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} 2800 230 0 1 {name=l74 sig_type=std_logic lab=BUSYS2_F}
C {lab_pin.sym} 2800 290 0 1 {name=l75 sig_type=std_logic lab=BUSYS3_F}
C {lab_pin.sym} 2800 260 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2720 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 260 0 0 {name=MNBUSY3_F
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 260 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3140 230 0 1 {name=l78 sig_type=std_logic lab=BUSYS3_F}
C {lab_pin.sym} 3140 290 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 260 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 3060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 0 0 0 {name=MPCLEAR_F
l=0.45u
w=22u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3440 0 0 0 {name=l81 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 3480 -30 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 30 0 1 {name=l83 sig_type=std_logic lab=CLEAR_F}
C {lab_pin.sym} 3480 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives other predriver's clear input} 3400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 260 0 0 {name=MNCLEAR_F
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3440 260 0 0 {name=l85 sig_type=std_logic lab=BUSY_F}
C {lab_pin.sym} 3480 230 0 1 {name=l86 sig_type=std_logic lab=CLEAR_F}
C {lab_pin.sym} 3480 290 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 260 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {fast block of other side} 3400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MPPRE0_R
l=0.45u
w=54u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1040 0 0 {name=l89 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} 420 1010 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1070 0 1 {name=l91 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 420 1040 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {fast turn-off when DIR changes} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1040 0 0 {name=MPPRE1_R
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1040 0 0 {name=l93 sig_type=std_logic lab=CLEAR_F}
C {lab_pin.sym} 760 1010 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1070 0 1 {name=l95 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 760 1040 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {turns off when other side blocks} 680 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MNPRE0_R
l=0.45u
w=44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1300 0 0 {name=l97 sig_type=std_logic lab=CLEAR_F}
C {lab_pin.sym} 420 1270 0 1 {name=l98 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 420 1330 0 1 {name=l99 sig_type=std_logic lab=STACK_R}
C {lab_pin.sym} 420 1300 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {two-high stack, sharp ON rise} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1300 0 0 {name=MNPRE1_R
l=0.45u
w=44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1300 0 0 {name=l101 sig_type=std_logic lab=DIRB}
C {lab_pin.sym} 760 1270 0 1 {name=l102 sig_type=std_logic lab=STACK_R}
C {lab_pin.sym} 760 1330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {two-high stack, sharp ON rise} 680 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1040 0 0 {name=MPON_R
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1040 0 0 {name=l105 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 1100 1010 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1070 0 1 {name=l107 sig_type=std_logic lab=ON_R}
C {lab_pin.sym} 1100 1040 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {100 fF rise within 150 ps} 1020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1300 0 0 {name=MNON_R
l=0.45u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1300 0 0 {name=l109 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 1100 1270 0 1 {name=l110 sig_type=std_logic lab=ON_R}
C {lab_pin.sym} 1100 1330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {100 fF fall within 150 ps} 1020 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1040 0 0 {name=MPSEL_R
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 1040 0 0 {name=l113 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 1440 1010 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1070 0 1 {name=l115 sig_type=std_logic lab=SEL_R}
C {lab_pin.sym} 1440 1040 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {ONB predriver, sharp edges} 1360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1300 0 0 {name=MNSEL_R
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 1300 0 0 {name=l117 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 1440 1270 0 1 {name=l118 sig_type=std_logic lab=SEL_R}
C {lab_pin.sym} 1440 1330 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1300 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {ONB predriver, sharp edges} 1360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1040 0 0 {name=MPONB_R
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1040 0 0 {name=l121 sig_type=std_logic lab=SEL_R}
C {lab_pin.sym} 1780 1010 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1070 0 1 {name=l123 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 1780 1040 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {100 fF rise within 150 ps} 1700 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1300 0 0 {name=MNONB_R
l=0.45u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 1300 0 0 {name=l125 sig_type=std_logic lab=SEL_R}
C {lab_pin.sym} 1780 1270 0 1 {name=l126 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 1780 1330 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1300 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {100 fF fall within 150 ps} 1700 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MPBUSY0_R
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 1040 0 0 {name=l129 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 2120 1010 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1070 0 1 {name=l131 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 2120 1040 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {light load on ONB output} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1040 0 0 {name=MPBUSY1_R
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1040 0 0 {name=l133 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 2460 1010 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 1070 0 1 {name=l135 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 2460 1040 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {blocks other side as we start} 2380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 1040 0 0 {name=MPBUSY2_R
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2760 1040 0 0 {name=l137 sig_type=std_logic lab=DIR}
C {lab_pin.sym} 2800 1010 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1070 0 1 {name=l139 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 2800 1040 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {blocks other side when DIR leaves} 2720 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1040 0 0 {name=MPBUSY3_R
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3100 1040 0 0 {name=l141 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3140 1010 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 1070 0 1 {name=l143 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 3140 1040 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {EN low blocks both sides} 3060 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MNBUSY0_R
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 1300 0 0 {name=l145 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 2120 1270 0 1 {name=l146 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 2120 1330 0 1 {name=l147 sig_type=std_logic lab=BUSYS1_R}
C {lab_pin.sym} 2120 1300 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1300 0 0 {name=MNBUSY1_R
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1300 0 0 {name=l149 sig_type=std_logic lab=PREB_R}
C {lab_pin.sym} 2460 1270 0 1 {name=l150 sig_type=std_logic lab=BUSYS1_R}
C {lab_pin.sym} 2460 1330 0 1 {name=l151 sig_type=std_logic lab=BUSYS2_R}
C {lab_pin.sym} 2460 1300 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 1300 0 0 {name=MNBUSY2_R
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2760 1300 0 0 {name=l153 sig_type=std_logic lab=DIR}
C {lab_pin.sym} 2800 1270 0 1 {name=l154 sig_type=std_logic lab=BUSYS2_R}
C {lab_pin.sym} 2800 1330 0 1 {name=l155 sig_type=std_logic lab=BUSYS3_R}
C {lab_pin.sym} 2800 1300 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 2720 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1300 0 0 {name=MNBUSY3_R
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3100 1300 0 0 {name=l157 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3140 1270 0 1 {name=l158 sig_type=std_logic lab=BUSYS3_R}
C {lab_pin.sym} 3140 1330 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 1300 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {four-high stack, part of dead time} 3060 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 1040 0 0 {name=MPCLEAR_R
l=0.45u
w=22u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3440 1040 0 0 {name=l161 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 3480 1010 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1070 0 1 {name=l163 sig_type=std_logic lab=CLEAR_R}
C {lab_pin.sym} 3480 1040 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {drives other predriver's clear input} 3400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 1300 0 0 {name=MNCLEAR_R
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3440 1300 0 0 {name=l165 sig_type=std_logic lab=BUSY_R}
C {lab_pin.sym} 3480 1270 0 1 {name=l166 sig_type=std_logic lab=CLEAR_R}
C {lab_pin.sym} 3480 1330 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1300 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {fast block of other side} 3400 1350 0 0 0.2 0.2 {}
T {bda_ctrl direction control} -300 -200 0 0 0.4 0.4 {}
T {DIR inverter} -340 330 0 0 0.4 0.4 {}
T {forward side} 340 -110 0 0 0.4 0.4 {}
T {reverse side} 340 930 0 0 0.4 0.4 {}
