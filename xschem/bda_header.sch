v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=ON}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VC}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 120 -230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first stage, light load on ON} 145 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -200 0 0 {name=MN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=ON}
C {lab_pin.sym} 540 -170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {first stage} 565 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -200 0 0 {name=MP2 w=8u ng=2 l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 -200 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 960 -230 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {taper x4} 985 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -200 0 0 {name=MN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1340 -200 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1380 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {taper x4} 1405 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MP3 w=40u ng=8 l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l17 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 80 60 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 120 30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives 2 pF of header gate} 145 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=MN3 w=20u ng=4 l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l21 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 500 60 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {pulls header gate down in 0.5 ns} 565 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 60 0 0 {name=MH w=1200u ng=30 l=0.45u m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l25 sig_type=std_logic lab=VC}
C {lab_pin.sym} 920 60 0 0 {name=l26 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 960 30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {100 mV drop at 11 mA at slow corner} 985 15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 60 0 0 {name=CDEC w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1360 30 0 1 {name=l29 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1360 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {4 pF RF ground, holds VC while off} 1405 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RKEEP w=0.5u l=19u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 100 290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 350 0 1 {name=l32 sig_type=std_logic lab=VC}
T {10 kohm keeps the idle VC at VDD, no DC when on} 145 275 0 0 0.2 0.2 {}
