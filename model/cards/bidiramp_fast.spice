* bidiramp model, corner fast at 1.575 V and 85 C, fitted at code 14 and its limit at codes 0, 14, 15 by bidiramp.model --p1db-sweep
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ code_ref=14
+ a0_1=0.0437715748604
+ a1_1=0.0942526383489
+ a0_2=0.0465718087258
+ a1_2=0.0639451803799
+ a0_3=1.7012799525
+ a1_3=0.0920657109905
+ a0_4=5.62160804191
+ a1_4=2.9003081747
+ a0_5=0.177324924534
+ a1_5=1.14030310389
+ yaa_f_d=0.000116318998968
+ yaa_f_e=0.00186946315965
+ yaa_f_b0_1=0.000258451973651
+ yaa_f_b1_1=-0.000222151823409
+ yaa_f_b0_2=-0.000590891145717
+ yaa_f_b1_2=0.00579886129584
+ yaa_f_b0_3=0.000708763050163
+ yaa_f_b1_3=0.018511203738
+ yaa_f_b0_4=0.034357858303
+ yaa_f_b1_4=0.0134833921472
+ yaa_f_b0_5=3.41282622203e-05
+ yaa_f_b1_5=0.000473855787454
+ yba_f_d=3.08439498415e-05
+ yba_f_e=-9.62927744186e-07
+ yba_f_b0_1=0.00151216333289
+ yba_f_b1_1=0.0337212847667
+ yba_f_b0_2=-0.00378140034193
+ yba_f_b1_2=-0.0360729362412
+ yba_f_b0_3=0.0520328248399
+ yba_f_b1_3=-0.0541337470633
+ yba_f_b0_4=0.116193594489
+ yba_f_b1_4=0.0570010995378
+ yba_f_b0_5=-0.000883996698883
+ yba_f_b1_5=-0.00098737844588
+ yab_f_d=8.20664766362e-06
+ yab_f_e=-2.02179893175e-07
+ yab_f_b0_1=7.11321089358e-05
+ yab_f_b1_1=8.92711161163e-05
+ yab_f_b0_2=-8.21127754347e-05
+ yab_f_b1_2=6.07904626712e-05
+ yab_f_b0_3=-0.00331227653804
+ yab_f_b1_3=-0.00354436634291
+ yab_f_b0_4=0.012040779032
+ yab_f_b1_4=0.00332272368939
+ yab_f_b0_5=-1.13637687528e-05
+ yab_f_b1_5=-3.52155208179e-05
+ ybb_f_d=0.000123761097518
+ ybb_f_e=0.00187018373291
+ ybb_f_b0_1=-0.000409914866905
+ ybb_f_b1_1=0.00799417432877
+ ybb_f_b0_2=0.000179065606677
+ ybb_f_b1_2=-0.0019305769192
+ ybb_f_b0_3=-0.000379766910614
+ ybb_f_b1_3=0.0158286481014
+ ybb_f_b0_4=0.0460884913675
+ ybb_f_b1_4=0.0158387880574
+ ybb_f_b0_5=-0.000455854285409
+ ybb_f_b1_5=-1.17457505203e-05
+ yaa_r_d=0.000148264447243
+ yaa_r_e=0.00186638809485
+ yaa_r_b0_1=-0.000409594151583
+ yaa_r_b1_1=0.00800016701822
+ yaa_r_b0_2=0.000178528212281
+ yaa_r_b1_2=-0.00193614516326
+ yaa_r_b0_3=-0.000379375483329
+ yaa_r_b1_3=0.0158282857291
+ yaa_r_b0_4=0.0461355220008
+ yaa_r_b1_4=0.0157783664253
+ yaa_r_b0_5=-0.000460440807166
+ yaa_r_b1_5=-5.14240170358e-05
+ yba_r_d=-1.27038518098e-06
+ yba_r_e=1.48721613641e-06
+ yba_r_b0_1=7.11187896048e-05
+ yba_r_b1_1=8.8375493082e-05
+ yba_r_b0_2=-8.20743413749e-05
+ yba_r_b1_2=6.1509561825e-05
+ yba_r_b0_3=-0.00331097337972
+ yba_r_b1_3=-0.00354419143435
+ yba_r_b0_4=0.0120411655906
+ yba_r_b1_4=0.00334872703032
+ yba_r_b0_5=-9.91787053503e-06
+ yba_r_b1_5=-2.52167303669e-05
+ yab_r_d=-3.39765798436e-05
+ yab_r_e=7.24327547901e-06
+ yab_r_b0_1=0.00152404439612
+ yab_r_b1_1=0.0336939334026
+ yab_r_b0_2=-0.00378998837308
+ yab_r_b1_2=-0.0360452277194
+ yab_r_b0_3=0.0520299489484
+ yab_r_b1_3=-0.054113203789
+ yab_r_b0_4=0.115770032575
+ yab_r_b1_4=0.057102769773
+ yab_r_b0_5=-0.000878266375688
+ yab_r_b1_5=-0.00080813530852
+ ybb_r_d=0.000148148542777
+ ybb_r_e=0.00186443702129
+ ybb_r_b0_1=0.000254264548844
+ ybb_r_b1_1=-0.000226162831022
+ ybb_r_b0_2=-0.000587170214541
+ ybb_r_b1_2=0.00580202107633
+ ybb_r_b0_3=0.000700230693704
+ ybb_r_b1_3=0.0185038121339
+ ybb_r_b0_4=0.0344366020786
+ ybb_r_b1_4=0.0134115031469
+ ybb_r_b0_5=3.08745610417e-05
+ ybb_r_b1_5=0.000425348918025
+ scale_f_0=0.484940113017
+ scale_f_1=0.51469555328
+ scale_f_2=0.545725954811
+ scale_f_3=0.578028089688
+ scale_f_4=0.611509108617
+ scale_f_5=0.646231545957
+ scale_f_6=0.682082167337
+ scale_f_7=0.719021465016
+ scale_f_8=0.75663029356
+ scale_f_9=0.79547516365
+ scale_f_10=0.835138733452
+ scale_f_11=0.875548396019
+ scale_f_12=0.916505910126
+ scale_f_13=0.958058814981
+ scale_f_14=0.999999352761
+ scale_f_15=1.04224779406
+ scale_r_0=0.484940685249
+ scale_r_1=0.514695124258
+ scale_r_2=0.545725818499
+ scale_r_3=0.578027504358
+ scale_r_4=0.611508827563
+ scale_r_5=0.646230723377
+ scale_r_6=0.682081658393
+ scale_r_7=0.719021304373
+ scale_r_8=0.756629470923
+ scale_r_9=0.795474705271
+ scale_r_10=0.83513868274
+ scale_r_11=0.875548800244
+ scale_r_12=0.916505498319
+ scale_r_13=0.958057496578
+ scale_r_14=0.999999984332
+ scale_r_15=1.04224749395
+ idd_f_0=0.00251967
+ idd_f_1=0.000164622666667
+ idd_r_0=0.00251967
+ idd_r_1=0.000164622666667
+ idd_idle=0.000362557
+ r_iptat=15093.7153447
+ isat_f=0.0372294649186
+ isat_step_f=-0.000602843206443
+ isat_r=0.0372286802494
+ isat_step_r=-0.000604966334754
