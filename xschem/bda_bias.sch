v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IPTAT}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=CODE3}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=CODE1}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=CODE0}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=ON_F}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=ONB_F}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=ON_R}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=ONB_R}
C {opin.sym} -200 -180 0 0 {name=p12 lab=VREFF}
C {opin.sym} -200 -160 0 0 {name=p13 lab=VREFR}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MIN w=30u l=1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input diode, 50 uA PTAT at 27 C} 145 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=CPG w=25.8u l=25.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 1 {name=l6 sig_type=std_logic lab=IPTAT}
T {1 pF, quiet mirror gate line} 565 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -200 0 0 {name=MB w=1340u l=1u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=l8 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 960 -170 0 1 {name=l9 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 960 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {44.7 x input, 2.23 mA fixed bank, 67 um fingers to keep the extracted device count down} 985 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -200 0 0 {name=MTF w=640u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 1 {name=l11 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1340 -200 0 0 {name=l12 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 1380 -170 0 1 {name=l13 sig_type=std_logic lab=CF}
C {lab_pin.sym} 1380 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {steers bank and idle DAC units, 2.47 mA, 0.36 V at ss 85 C} 1405 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1780 -200 0 0 {name=QRF[13:0] Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=l15 sig_type=std_logic lab=CF}
C {lab_pin.sym} 1760 -200 0 0 {name=l16 sig_type=std_logic lab=BRF}
C {lab_pin.sym} 1800 -170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {14 units at the stage unit density, sets code 0} 1825 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=RBRF w=2u l=2.75u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 2200 -230 0 1 {name=l19 sig_type=std_logic lab=CF}
C {lab_pin.sym} 2200 -170 0 1 {name=l20 sig_type=std_logic lab=BRF}
T {393 ohm copies the stage base drop at 10:14} 2245 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=RDF w=8u l=4.35u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 100 30 0 1 {name=l21 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 100 90 0 1 {name=l22 sig_type=std_logic lab=CF}
T {150 ohm, 2.5 mV per LSB at 27 C} 145 15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=CVF w=18.3u l=18.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 520 90 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {0.5 pF, charges in 2 ns} 565 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 60 0 0 {name=MDF w=240u l=0.45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l25 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 60 0 0 {name=l26 sig_type=std_logic lab=ONB_F}
C {lab_pin.sym} 960 90 0 1 {name=l27 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 960 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {steers DAC sum, 0.18 V at full scale, ss 85 C} 985 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 60 0 0 {name=MTR w=640u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l29 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1340 60 0 0 {name=l30 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 1380 90 0 1 {name=l31 sig_type=std_logic lab=CR}
C {lab_pin.sym} 1380 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {steers bank and idle DAC units, 2.47 mA, 0.36 V at ss 85 C} 1405 15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1780 60 0 0 {name=QRR[13:0] Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=1" model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1800 30 0 1 {name=l33 sig_type=std_logic lab=CR}
C {lab_pin.sym} 1760 60 0 0 {name=l34 sig_type=std_logic lab=BRR}
C {lab_pin.sym} 1800 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {14 units at the stage unit density, sets code 0} 1825 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 60 0 0 {name=RBRR w=2u l=2.75u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 2200 30 0 1 {name=l37 sig_type=std_logic lab=CR}
C {lab_pin.sym} 2200 90 0 1 {name=l38 sig_type=std_logic lab=BRR}
T {393 ohm copies the stage base drop at 10:14} 2245 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RDR w=8u l=4.35u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 100 290 0 1 {name=l39 sig_type=std_logic lab=VREFR}
C {lab_pin.sym} 100 350 0 1 {name=l40 sig_type=std_logic lab=CR}
T {150 ohm, 2.5 mV per LSB at 27 C} 145 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CVR w=18.3u l=18.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 290 0 1 {name=l41 sig_type=std_logic lab=VREFR}
C {lab_pin.sym} 520 350 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {0.5 pF, charges in 2 ns} 565 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 320 0 0 {name=MDR w=240u l=0.45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 1 {name=l43 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 320 0 0 {name=l44 sig_type=std_logic lab=ONB_R}
C {lab_pin.sym} 960 350 0 1 {name=l45 sig_type=std_logic lab=VREFR}
C {lab_pin.sym} 960 320 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {steers DAC sum, 0.18 V at full scale, ss 85 C} 985 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 320 0 0 {name=MSD w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l47 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1340 320 0 0 {name=l48 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1380 350 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {dumps DAC sum in dead time and idle} 1405 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 320 0 0 {name=MNA w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 290 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 320 0 0 {name=l52 sig_type=std_logic lab=ON_F}
C {lab_pin.sym} 1800 350 0 1 {name=l53 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 1800 320 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {NOR series pair} 1825 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 320 0 0 {name=MNB w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 1 {name=l55 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 2180 320 0 0 {name=l56 sig_type=std_logic lab=ON_R}
C {lab_pin.sym} 2220 350 0 1 {name=l57 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2220 320 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {NOR series pair} 2245 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 580 0 0 {name=MNC w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l59 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 80 580 0 0 {name=l60 sig_type=std_logic lab=ON_F}
C {lab_pin.sym} 120 610 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 580 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {NOR} 145 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 580 0 0 {name=MND w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l63 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 500 580 0 0 {name=l64 sig_type=std_logic lab=ON_R}
C {lab_pin.sym} 540 610 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 580 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {NOR} 565 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 580 0 0 {name=MIP0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 550 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 580 0 0 {name=l68 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 960 610 0 1 {name=l69 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 960 580 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {code inverter} 985 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 580 0 0 {name=MIN0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 1 {name=l71 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1340 580 0 0 {name=l72 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1380 610 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 580 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {code inverter} 1405 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 580 0 0 {name=MIP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 550 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 580 0 0 {name=l76 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1800 610 0 1 {name=l77 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1800 580 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {code inverter} 1825 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 580 0 0 {name=MIN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 550 0 1 {name=l79 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 2180 580 0 0 {name=l80 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 2220 610 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 580 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {code inverter} 2245 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 840 0 0 {name=MIP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 840 0 0 {name=l84 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 120 870 0 1 {name=l85 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 120 840 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {code inverter} 145 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MIN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l87 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 500 840 0 0 {name=l88 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 540 870 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 840 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {code inverter} 565 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 840 0 0 {name=MIP3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 810 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 840 0 0 {name=l92 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 960 870 0 1 {name=l93 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 960 840 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {code inverter} 985 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 840 0 0 {name=MIN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 810 0 1 {name=l95 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 1340 840 0 0 {name=l96 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1380 870 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 840 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {code inverter} 1405 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 840 0 0 {name=MU0 w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 810 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 840 0 0 {name=l100 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1800 870 0 1 {name=l101 sig_type=std_logic lab=DU0}
C {lab_pin.sym} 1800 840 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {bit 0, 1 unit of 16.7 uA at 27 C} 1825 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 840 0 0 {name=MW0 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 810 0 1 {name=l103 sig_type=std_logic lab=DU0}
C {lab_pin.sym} 2180 840 0 0 {name=l104 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 2220 870 0 1 {name=l105 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2220 840 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {unit to DAC sum when the bit is set} 2245 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=MK0 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l107 sig_type=std_logic lab=DU0}
C {lab_pin.sym} 80 1100 0 0 {name=l108 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 120 1130 0 1 {name=l109 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 120 1100 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {unit back to the bank when clear} 145 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MU1[1:0] w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1100 0 0 {name=l112 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 540 1130 0 1 {name=l113 sig_type=std_logic lab=DU1[1:0]}
C {lab_pin.sym} 540 1100 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {bit 1, 2 units of 16.7 uA at 27 C} 565 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1100 0 0 {name=MW1[1:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1070 0 1 {name=l115 sig_type=std_logic lab=DU1[1:0]}
C {lab_pin.sym} 920 1100 0 0 {name=l116 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 960 1130 0 1 {name=l117 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 960 1100 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {unit to DAC sum when the bit is set} 985 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1100 0 0 {name=MK1[1:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 1 {name=l119 sig_type=std_logic lab=DU1[1:0]}
C {lab_pin.sym} 1340 1100 0 0 {name=l120 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1380 1130 0 1 {name=l121 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1380 1100 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {unit back to the bank when clear} 1405 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1100 0 0 {name=MU2[3:0] w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1100 0 0 {name=l124 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1800 1130 0 1 {name=l125 sig_type=std_logic lab=DU2[3:0]}
C {lab_pin.sym} 1800 1100 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {bit 2, 4 units of 16.7 uA at 27 C} 1825 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1100 0 0 {name=MW2[3:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l127 sig_type=std_logic lab=DU2[3:0]}
C {lab_pin.sym} 2180 1100 0 0 {name=l128 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 2220 1130 0 1 {name=l129 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2220 1100 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {unit to DAC sum when the bit is set} 2245 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1360 0 0 {name=MK2[3:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l131 sig_type=std_logic lab=DU2[3:0]}
C {lab_pin.sym} 80 1360 0 0 {name=l132 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 120 1390 0 1 {name=l133 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 120 1360 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {unit back to the bank when clear} 145 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=MU3[7:0] w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1360 0 0 {name=l136 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 540 1390 0 1 {name=l137 sig_type=std_logic lab=DU3[7:0]}
C {lab_pin.sym} 540 1360 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {bit 3, 8 units of 16.7 uA at 27 C} 565 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1360 0 0 {name=MW3[7:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1330 0 1 {name=l139 sig_type=std_logic lab=DU3[7:0]}
C {lab_pin.sym} 920 1360 0 0 {name=l140 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 960 1390 0 1 {name=l141 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 960 1360 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {unit to DAC sum when the bit is set} 985 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1360 0 0 {name=MK3[7:0] w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 1 {name=l143 sig_type=std_logic lab=DU3[7:0]}
C {lab_pin.sym} 1340 1360 0 0 {name=l144 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1380 1390 0 1 {name=l145 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1380 1360 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {unit back to the bank when clear} 1405 1315 0 0 0.2 0.2 {}
