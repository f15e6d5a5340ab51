v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=COL}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=EMIT}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VB}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=ONB}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q0 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=COL}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one of 10 units, 0.3 to 0.6 mA, own mismatch draw} 145 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=Q1 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l5 sig_type=std_logic lab=COL}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 540 -170 0 1 {name=l7 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {unit 2 of 10} 565 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 940 -200 0 0 {name=Q2 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l9 sig_type=std_logic lab=COL}
C {lab_pin.sym} 920 -200 0 0 {name=l10 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 960 -170 0 1 {name=l11 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 960 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit 3 of 10} 985 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 -200 0 0 {name=Q3 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l13 sig_type=std_logic lab=COL}
C {lab_pin.sym} 1340 -200 0 0 {name=l14 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 1380 -170 0 1 {name=l15 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 1380 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit 4 of 10} 1405 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q4 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l17 sig_type=std_logic lab=COL}
C {lab_pin.sym} 80 60 0 0 {name=l18 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 120 90 0 1 {name=l19 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 120 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit 5 of 10} 145 15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 60 0 0 {name=Q5 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l21 sig_type=std_logic lab=COL}
C {lab_pin.sym} 500 60 0 0 {name=l22 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 540 90 0 1 {name=l23 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 540 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit 6 of 10} 565 15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 940 60 0 0 {name=Q6 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l25 sig_type=std_logic lab=COL}
C {lab_pin.sym} 920 60 0 0 {name=l26 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 960 90 0 1 {name=l27 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 960 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit 7 of 10} 985 15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 60 0 0 {name=Q7 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l29 sig_type=std_logic lab=COL}
C {lab_pin.sym} 1340 60 0 0 {name=l30 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 1380 90 0 1 {name=l31 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 1380 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit 8 of 10} 1405 15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 320 0 0 {name=Q8 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l33 sig_type=std_logic lab=COL}
C {lab_pin.sym} 80 320 0 0 {name=l34 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 120 350 0 1 {name=l35 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 120 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit 9 of 10} 145 275 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 320 0 0 {name=Q9 Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l37 sig_type=std_logic lab=COL}
C {lab_pin.sym} 500 320 0 0 {name=l38 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 540 350 0 1 {name=l39 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 540 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit 10 of 10} 565 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 840 0 0 {name=CB w=19.5u l=24u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 100 810 0 1 {name=l65 sig_type=std_logic lab=IN}
C {lab_pin.sym} 100 870 0 1 {name=l66 sig_type=std_logic lab=STOP}
T {0.7 pF, well above the base capacitance} 145 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 840 0 0 {name=RB w=2u l=2.8u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 520 810 0 1 {name=l67 sig_type=std_logic lab=VB}
C {lab_pin.sym} 520 870 0 1 {name=l68 sig_type=std_logic lab=BASE}
T {400 ohm, light RF load, low DC impedance for BVceo} 565 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 840 0 0 {name=MPD w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 810 0 1 {name=l69 sig_type=std_logic lab=VB}
C {lab_pin.sym} 920 840 0 0 {name=l70 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 960 870 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {holds the idle bias node at VSS} 985 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1360 840 0 0 {name=RS w=4u l=1.6u model=rsil spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1360 810 0 1 {name=l73 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1360 870 0 1 {name=l74 sig_type=std_logic lab=BASE}
T {5 ohm base stop, holds K above 1 at code 15 with slow passives} 1405 795 0 0 0.2 0.2 {}
