* bidiramp model, corner tt at 1.5 V and 27 C, fitted at code 13 and its limit at codes 0, 13, 15 by bidiramp.model --p1db-sweep
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ code_ref=13
+ a0_1=0.0406944694551
+ a1_1=0.0844614748733
+ a0_2=0.0419941366386
+ a1_2=0.0554716494438
+ a0_3=1.59829572303
+ a1_3=0.0621008071305
+ a0_4=5.4758141253
+ a1_4=2.77060381497
+ a0_5=0.120095495883
+ a1_5=0.954456626826
+ yaa_f_d=0.000176633297969
+ yaa_f_e=0.00185767685401
+ yaa_f_b0_1=0.000301148957318
+ yaa_f_b1_1=-2.24796912818e-05
+ yaa_f_b0_2=-0.00057443396113
+ yaa_f_b1_2=0.00569043739677
+ yaa_f_b0_3=2.19213007388e-05
+ yaa_f_b1_3=0.0183137713408
+ yaa_f_b0_4=0.0329905840733
+ yaa_f_b1_4=0.013503592546
+ yaa_f_b0_5=1.22888562774e-05
+ yaa_f_b1_5=0.000332014604383
+ yba_f_d=-6.97560053931e-05
+ yba_f_e=2.28554661087e-05
+ yba_f_b0_1=0.000771063339939
+ yba_f_b1_1=0.0345704993582
+ yba_f_b0_2=-0.00269502332727
+ yba_f_b1_2=-0.036302802025
+ yba_f_b0_3=0.0505739854397
+ yba_f_b1_3=-0.0517804219277
+ yba_f_b0_4=0.104406034401
+ yba_f_b1_4=0.0543831974537
+ yba_f_b0_5=-0.000700044471334
+ yba_f_b1_5=-0.00110137038173
+ yab_f_d=3.06695562907e-06
+ yab_f_e=9.80424017496e-07
+ yab_f_b0_1=7.4122997537e-05
+ yab_f_b1_1=0.000128684328134
+ yab_f_b0_2=-8.1725692049e-05
+ yab_f_b1_2=1.98547330943e-05
+ yab_f_b0_3=-0.0031884710986
+ yab_f_b1_3=-0.00369199208129
+ yab_f_b0_4=0.0120043595079
+ yab_f_b1_4=0.00349328311998
+ yab_f_b0_5=-8.77890134223e-06
+ yab_f_b1_5=-4.07089818977e-05
+ ybb_f_d=0.000186243686162
+ ybb_f_e=0.00185972555821
+ ybb_f_b0_1=-0.000423811861596
+ ybb_f_b1_1=0.00784835034445
+ ybb_f_b0_2=0.000258924333525
+ ybb_f_b1_2=-0.00169258765122
+ ybb_f_b0_3=-0.000857831535698
+ ybb_f_b1_3=0.0159466792477
+ ybb_f_b0_4=0.0433723085961
+ ybb_f_b1_4=0.0154839251837
+ ybb_f_b0_5=-0.000397087586706
+ ybb_f_b1_5=-0.000151134338541
+ yaa_r_d=0.000203921880969
+ yaa_r_e=0.00185887656761
+ yaa_r_b0_1=-0.00042375354267
+ yaa_r_b1_1=0.00785682118954
+ yaa_r_b0_2=0.000258553675852
+ yaa_r_b1_2=-0.00169980233974
+ yaa_r_b0_3=-0.000859608858596
+ yaa_r_b1_3=0.0159436084762
+ yaa_r_b0_4=0.043477914123
+ yaa_r_b1_4=0.0154445241613
+ yaa_r_b0_5=-0.000399642281747
+ yaa_r_b1_5=-0.000191210103089
+ yba_r_d=-8.99567687781e-06
+ yba_r_e=2.80085653808e-06
+ yba_r_b0_1=7.4184800803e-05
+ yba_r_b1_1=0.000127179202007
+ yba_r_b0_2=-8.17324387805e-05
+ yba_r_b1_2=2.09572039086e-05
+ yba_r_b0_3=-0.00318620621205
+ yba_r_b1_3=-0.00369146644191
+ yba_r_b0_4=0.0119972579183
+ yba_r_b1_4=0.00352558400231
+ yba_r_b0_5=-7.64413688438e-06
+ yba_r_b1_5=-2.81752850503e-05
+ yab_r_d=-4.65196261007e-05
+ yab_r_e=9.17228037571e-06
+ yab_r_b0_1=0.000782892924497
+ yab_r_b1_1=0.0345390446318
+ yab_r_b0_2=-0.00270359783981
+ yab_r_b1_2=-0.03627538942
+ yab_r_b0_3=0.0505694623647
+ yab_r_b1_3=-0.0517489823104
+ yab_r_b0_4=0.103756547782
+ yab_r_b1_4=0.0542496557102
+ yab_r_b0_5=-0.000702512081203
+ yab_r_b1_5=-0.000977737548941
+ ybb_r_d=0.000200659046586
+ ybb_r_e=0.00185598107955
+ ybb_r_b0_1=0.000296861186886
+ ybb_r_b1_1=-2.48853755591e-05
+ ybb_r_b0_2=-0.000570810446572
+ ybb_r_b1_2=0.00569332811075
+ ybb_r_b0_3=1.20861594164e-05
+ ybb_r_b1_3=0.0183037213681
+ ybb_r_b0_4=0.0331295588952
+ ybb_r_b1_4=0.0134549039905
+ ybb_r_b0_5=1.07590247967e-05
+ ybb_r_b1_5=0.00028423507179
+ scale_f_0=0.530419120796
+ scale_f_1=0.562150847094
+ scale_f_2=0.594927409919
+ scale_f_3=0.628698225655
+ scale_f_4=0.663331414365
+ scale_f_5=0.698834995996
+ scale_f_6=0.73506173382
+ scale_f_7=0.771931319776
+ scale_f_8=0.809050174881
+ scale_f_9=0.846854898575
+ scale_f_10=0.884959158432
+ scale_f_11=0.923274145994
+ scale_f_12=0.961615280824
+ scale_f_13=0.999999871564
+ scale_f_14=1.03825228434
+ scale_f_15=1.07629657794
+ scale_r_0=0.530419840214
+ scale_r_1=0.562151875856
+ scale_r_2=0.594927950237
+ scale_r_3=0.628698198664
+ scale_r_4=0.663331679232
+ scale_r_5=0.698834584405
+ scale_r_6=0.735061623226
+ scale_r_7=0.771930420848
+ scale_r_8=0.809049601863
+ scale_r_9=0.846854694211
+ scale_r_10=0.884959377324
+ scale_r_11=0.923274848115
+ scale_r_12=0.961615051949
+ scale_r_13=1.00000018958
+ scale_r_14=1.03825159406
+ scale_r_15=1.0762982279
+ idd_f_0=0.00229844
+ idd_f_1=0.00015432
+ idd_r_0=0.00229844
+ idd_r_1=0.00015432
+ idd_idle=0.000303592
+ r_iptat=19168.3388942
+ isat_f=0.0294141104886
+ isat_step_f=-0.000679004791931
+ isat_r=0.0294078058131
+ isat_step_r=-0.000680456138151
