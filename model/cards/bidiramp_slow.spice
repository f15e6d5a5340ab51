* bidiramp model, corner slow at 1.425 V and -40 C, fitted at code 13 and its limit at codes 0, 13, 15 by bidiramp.model --p1db-sweep
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ code_ref=13
+ a0_1=0.038187963182
+ a1_1=0.075331304404
+ a0_2=0.0382117155722
+ a1_2=0.0489088663748
+ a0_3=1.51460052316
+ a1_3=0.0364818683078
+ a0_4=5.41106512434
+ a1_4=2.68517566513
+ a0_5=0.044984382957
+ a1_5=0.482833261431
+ yaa_f_d=0.000338419474746
+ yaa_f_e=0.0018268097621
+ yaa_f_b0_1=0.000356126271724
+ yaa_f_b1_1=0.00026726048174
+ yaa_f_b0_2=-0.000580522170422
+ yaa_f_b1_2=0.00546101238764
+ yaa_f_b0_3=-0.000645905629727
+ yaa_f_b1_3=0.0180834814533
+ yaa_f_b0_4=0.0325371161561
+ yaa_f_b1_4=0.0132601947954
+ yaa_f_b0_5=-3.15179379912e-06
+ yaa_f_b1_5=0.000136162973242
+ yba_f_d=-0.000250721190694
+ yba_f_e=7.2245333656e-05
+ yba_f_b0_1=-0.000277753658612
+ yba_f_b1_1=0.0357143981602
+ yba_f_b0_2=-0.00141097783193
+ yba_f_b1_2=-0.0370131928003
+ yba_f_b0_3=0.0492392141159
+ yba_f_b1_3=-0.0497427680062
+ yba_f_b0_4=0.0965534532608
+ yba_f_b1_4=0.0521316522038
+ yba_f_b0_5=-0.00028219497638
+ yba_f_b1_5=-0.000899904660997
+ yab_f_d=-6.15630656911e-06
+ yab_f_e=3.02063949351e-06
+ yab_f_b0_1=7.76558668687e-05
+ yab_f_b1_1=0.000193346990792
+ yab_f_b0_2=-8.19161387466e-05
+ yab_f_b1_2=-4.45674964502e-05
+ yab_f_b0_3=-0.00309824304626
+ yab_f_b1_3=-0.00382622311947
+ yab_f_b0_4=0.0120699606994
+ yab_f_b1_4=0.00363733932251
+ yab_f_b0_5=-2.66704789931e-06
+ yab_f_b1_5=-2.44172035433e-05
+ ybb_f_d=0.000355023406482
+ ybb_f_e=0.00182944382038
+ ybb_f_b0_1=-0.000483931721316
+ ybb_f_b1_1=0.00746980375473
+ ybb_f_b0_2=0.000356227895171
+ ybb_f_b1_2=-0.00131250390398
+ ybb_f_b0_3=-0.00111640308771
+ ybb_f_b1_3=0.0161204441355
+ ybb_f_b0_4=0.0410969758939
+ ybb_f_b1_4=0.0147784465828
+ ybb_f_b0_5=-0.000172852520059
+ ybb_f_b1_5=-0.000290656480576
+ yaa_r_d=0.000380766654709
+ yaa_r_e=0.0018274279951
+ yaa_r_b0_1=-0.000483683275482
+ yaa_r_b1_1=0.00749031798769
+ yaa_r_b0_2=0.000355825432222
+ yaa_r_b1_2=-0.00132657739837
+ yaa_r_b0_3=-0.00112309737386
+ yaa_r_b1_3=0.0161165042063
+ yaa_r_b0_4=0.0411959603935
+ yaa_r_b1_4=0.0147056957892
+ yaa_r_b0_5=-0.000173303306307
+ yaa_r_b1_5=-0.000324408063835
+ yba_r_d=-2.81809964521e-05
+ yba_r_e=7.56287779038e-06
+ yba_r_b0_1=7.76890463776e-05
+ yba_r_b1_1=0.000188696003401
+ yba_r_b0_2=-8.1925941287e-05
+ yba_r_b1_2=-4.17098143694e-05
+ yba_r_b0_3=-0.00309475220578
+ yba_r_b1_3=-0.00382616985807
+ yba_r_b0_4=0.0121042690585
+ yba_r_b1_4=0.00370186444568
+ yba_r_b0_5=-2.32395113246e-06
+ yba_r_b1_5=-1.35809411286e-05
+ yab_r_d=-0.000132433948354
+ yab_r_e=2.74739480371e-05
+ yab_r_b0_1=-0.000266985282498
+ yab_r_b1_1=0.035649190491
+ yab_r_b0_2=-0.0014190934174
+ yab_r_b1_2=-0.0369697500642
+ yab_r_b0_3=0.0492474275449
+ yab_r_b1_3=-0.0497013470651
+ yab_r_b0_4=0.095434763357
+ yab_r_b1_4=0.0517546176259
+ yab_r_b0_5=-0.000286178156197
+ yab_r_b1_5=-0.000817285494178
+ ybb_r_d=0.000370209852057
+ ybb_r_e=0.0018238046958
+ ybb_r_b0_1=0.000352301090484
+ ybb_r_b1_1=0.000276442860023
+ ybb_r_b0_2=-0.000577231372923
+ ybb_r_b1_2=0.00545847848284
+ ybb_r_b0_3=-0.000660017135061
+ ybb_r_b1_3=0.0180729789403
+ ybb_r_b0_4=0.0326577694277
+ ybb_r_b1_4=0.0131760822036
+ ybb_r_b0_5=-3.09112283928e-06
+ ybb_r_b1_5=9.85161471458e-05
+ scale_f_0=0.559658686995
+ scale_f_1=0.59160098492
+ scale_f_2=0.624238598074
+ scale_f_3=0.657487259592
+ scale_f_4=0.691201531585
+ scale_f_5=0.725346685775
+ scale_f_6=0.75977354269
+ scale_f_7=0.794388745155
+ scale_f_8=0.828888460761
+ scale_f_9=0.863546910136
+ scale_f_10=0.89807415998
+ scale_f_11=0.932393510695
+ scale_f_12=0.966365580749
+ scale_f_13=0.999999958855
+ scale_f_14=1.03317279917
+ scale_f_15=1.06583757619
+ scale_r_0=0.559660389523
+ scale_r_1=0.591602168257
+ scale_r_2=0.624240094769
+ scale_r_3=0.657488133184
+ scale_r_4=0.691202734435
+ scale_r_5=0.72534716338
+ scale_r_6=0.759774376605
+ scale_r_7=0.79438998831
+ scale_r_8=0.828888879296
+ scale_r_9=0.863547792669
+ scale_r_10=0.898075576462
+ scale_r_11=0.932394028969
+ scale_r_12=0.966366719482
+ scale_r_13=1.0000001523
+ scale_r_14=1.03317199501
+ scale_r_15=1.06583752114
+ idd_f_0=0.00192935
+ idd_f_1=0.00013114
+ idd_r_0=0.00192935
+ idd_r_1=0.00013114
+ idd_idle=0.000235777
+ r_iptat=26025.2123967
+ isat_f=0.0136811367517
+ isat_step_f=-0.00137954602096
+ isat_r=0.0136541389729
+ isat_step_r=-0.00138275440459
