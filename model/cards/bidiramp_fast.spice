* bidiramp model, corner fast at 1.575 V and 85 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0419821005972
+ a1_1=0.0955685958675
+ a0_2=0.0469498860246
+ a1_2=0.062685059611
+ a0_3=1.53703468453
+ a1_3=0.124902040666
+ a0_4=1.61339395218
+ a1_4=0.137705298504
+ a0_5=1.70338839522
+ a1_5=0.161978226543
+ a0_6=1.80467767985
+ a1_6=0.193195025604
+ a0_7=4.48475367667
+ a1_7=2.6064856216
+ yaa_f0_d=-0.00156434204791
+ yaa_f0_e=0.00210631738292
+ yaa_f0_b0_1=0.000174689873499
+ yaa_f0_b1_1=-0.000247955975009
+ yaa_f0_b0_2=-0.000501367718761
+ yaa_f0_b1_2=0.00590473585469
+ yaa_f0_b0_3=0.000623559695318
+ yaa_f0_b1_3=-0.000184020637657
+ yaa_f0_b0_4=-0.000438325257761
+ yaa_f0_b1_4=0.00194364054239
+ yaa_f0_b0_5=-0.00346356943331
+ yaa_f0_b1_5=-0.00320006837623
+ yaa_f0_b0_6=0.00451674900471
+ yaa_f0_b1_6=0.01909269485
+ yaa_f0_b0_7=0.0340507131067
+ yaa_f0_b1_7=0.0219927130965
+ yba_f0_d=-0.00514963835809
+ yba_f0_e=0.000683838190205
+ yba_f0_b0_1=0.00121352701848
+ yba_f0_b1_1=0.0182089466002
+ yba_f0_b0_2=-0.00286583162
+ yba_f0_b1_2=-0.0195094043048
+ yba_f0_b0_3=0.000274484513903
+ yba_f0_b1_3=-0.000424224315376
+ yba_f0_b0_4=0.00207979864171
+ yba_f0_b1_4=0.00109580255572
+ yba_f0_b0_5=-0.00440030739165
+ yba_f0_b1_5=0.00461664728123
+ yba_f0_b0_6=0.0412121314507
+ yba_f0_b1_6=-0.0499625147002
+ yba_f0_b0_7=0.0684076890691
+ yba_f0_b1_7=0.0692840916991
+ yab_f0_d=-0.000844697138479
+ yab_f0_e=0.00014081246142
+ yab_f0_b0_1=5.55287232105e-05
+ yab_f0_b1_1=3.7513734584e-05
+ yab_f0_b0_2=-6.75662350356e-05
+ yab_f0_b1_2=0.000115573604243
+ yab_f0_b0_3=-7.73368886165e-05
+ yab_f0_b1_3=-3.82741993349e-05
+ yab_f0_b0_4=0.00025187800987
+ yab_f0_b1_4=-0.000173274221499
+ yab_f0_b0_5=0.000466150591318
+ yab_f0_b1_5=0.00058759429207
+ yab_f0_b0_6=-0.00509865815298
+ yab_f0_b1_6=-0.0046838752645
+ yab_f0_b0_7=0.0153855619384
+ yab_f0_b1_7=0.00731255587729
+ ybb_f0_d=-0.00265721126225
+ ybb_f0_e=0.00231159913149
+ ybb_f0_b0_1=-0.000335367430181
+ ybb_f0_b1_1=0.00669070063417
+ ybb_f0_b0_2=7.50676672915e-05
+ ybb_f0_b1_2=-0.000753701319602
+ ybb_f0_b0_3=0.000414218134965
+ ybb_f0_b1_3=8.68222838683e-05
+ ybb_f0_b0_4=-0.00100432454086
+ ybb_f0_b1_4=0.00100254207445
+ ybb_f0_b0_5=-0.00152994255045
+ ybb_f0_b1_5=-0.00281614097983
+ ybb_f0_b0_6=0.00307172500351
+ ybb_f0_b1_6=0.0175591061537
+ ybb_f0_b0_7=0.0416816728278
+ ybb_f0_b1_7=0.02723936425
+ yaa_r0_d=-0.0026204353905
+ yaa_r0_e=0.00230715472817
+ yaa_r0_b0_1=-0.000336013428856
+ yaa_r0_b1_1=0.00669216324009
+ yaa_r0_b0_2=7.65384077747e-05
+ yaa_r0_b1_2=-0.000762908919652
+ yaa_r0_b0_3=0.000415569641083
+ yaa_r0_b1_3=8.30988742238e-05
+ yaa_r0_b0_4=-0.000983072232453
+ yaa_r0_b1_4=0.00102704527958
+ yaa_r0_b0_5=-0.00168007673717
+ yaa_r0_b1_5=-0.0028365635079
+ yaa_r0_b0_6=0.00342274283814
+ yaa_r0_b1_6=0.0178260630099
+ yaa_r0_b0_7=0.0409295889005
+ yaa_r0_b1_7=0.0268133417575
+ yba_r0_d=-0.000840758921228
+ yba_r0_e=0.000140361584357
+ yba_r0_b0_1=5.53425320361e-05
+ yba_r0_b1_1=3.67675680026e-05
+ yba_r0_b0_2=-6.73797239209e-05
+ yba_r0_b1_2=0.000115971746912
+ yba_r0_b0_3=-7.8236681759e-05
+ yba_r0_b1_3=-3.45710314211e-05
+ yba_r0_b0_4=0.000235223445878
+ yba_r0_b1_4=-0.000183281939473
+ yba_r0_b0_5=0.000514847487795
+ yba_r0_b1_5=0.000571279372907
+ yba_r0_b0_6=-0.00513128647446
+ yba_r0_b1_6=-0.00465564283547
+ yba_r0_b0_7=0.0153739743587
+ yba_r0_b1_7=0.00728920311835
+ yab_r0_d=-0.00517098864131
+ yab_r0_e=0.000689750836967
+ yab_r0_b0_1=0.00121580894408
+ yab_r0_b1_1=0.0182208221802
+ yab_r0_b0_2=-0.00287130715602
+ yab_r0_b1_2=-0.0195311914358
+ yab_r0_b0_3=0.000219727299329
+ yab_r0_b1_3=-0.000409122646491
+ yab_r0_b0_4=0.00211161749149
+ yab_r0_b1_4=0.000903533565656
+ yab_r0_b0_5=-0.00392157959782
+ yab_r0_b1_5=0.00495067596028
+ yab_r0_b0_6=0.0407825910183
+ yab_r0_b1_6=-0.0501999384389
+ yab_r0_b0_7=0.0687498601734
+ yab_r0_b1_7=0.0694179761577
+ ybb_r0_d=-0.00161269319032
+ ybb_r0_e=0.0021149903448
+ ybb_r0_b0_1=0.000175645927109
+ ybb_r0_b1_1=-0.000243107459428
+ ybb_r0_b0_2=-0.00050299829126
+ ybb_r0_b1_2=0.00590692989686
+ ybb_r0_b0_3=0.000621057458846
+ ybb_r0_b1_3=-0.000195164603243
+ ybb_r0_b0_4=-0.000383744901349
+ ybb_r0_b1_4=0.0019655447483
+ ybb_r0_b0_5=-0.00360033714706
+ ybb_r0_b1_5=-0.00316085975185
+ ybb_r0_b0_6=0.00439293539535
+ ybb_r0_b1_6=0.0187785932602
+ ybb_r0_b0_7=0.034850329092
+ ybb_r0_b1_7=0.0224288007817
+ yaa_f1_d=-8.29012075657e-05
+ yaa_f1_e=0.00184194566707
+ yaa_f1_b0_1=0.000141470178029
+ yaa_f1_b1_1=-8.82034723486e-05
+ yaa_f1_b0_2=-0.000476466762718
+ yaa_f1_b1_2=0.00570671875972
+ yaa_f1_b0_3=0.00023313924847
+ yaa_f1_b1_3=1.28660403903e-05
+ yaa_f1_b0_4=-0.00056108779976
+ yaa_f1_b1_4=8.47760162652e-05
+ yaa_f1_b0_5=-0.000876923037021
+ yaa_f1_b1_5=0.0182298781324
+ yaa_f1_b0_6=0.00179539729022
+ yaa_f1_b1_6=-0.000459038818017
+ yaa_f1_b0_7=0.0295247344544
+ yaa_f1_b1_7=0.0166345504691
+ yba_f1_d=-0.00162273438056
+ yba_f1_e=9.65889604012e-05
+ yba_f1_b0_1=0.00148293556116
+ yba_f1_b1_1=0.023343742633
+ yba_f1_b0_2=-0.003664558921
+ yba_f1_b1_2=-0.0252666360008
+ yba_f1_b0_3=0.0015248683854
+ yba_f1_b1_3=0.000267990707436
+ yba_f1_b0_4=-0.00381147000241
+ yba_f1_b1_4=0.00428708808468
+ yba_f1_b0_5=0.0503835931285
+ yba_f1_b1_5=-0.0573069299722
+ yba_f1_b0_6=-0.00112281930266
+ yba_f1_b1_6=0.00131247469214
+ yba_f1_b0_7=0.0748580502494
+ yba_f1_b1_7=0.0635108201862
+ yab_f1_d=-0.000323309852335
+ yab_f1_e=4.13922979647e-05
+ yab_f1_b0_1=5.43412568307e-05
+ yab_f1_b1_1=5.13584942975e-05
+ yab_f1_b0_2=-6.68839783437e-05
+ yab_f1_b1_2=0.000103135446058
+ yab_f1_b0_3=6.47566061011e-05
+ yab_f1_b1_3=-6.31649775113e-05
+ yab_f1_b0_4=0.000228302614201
+ yab_f1_b1_4=0.000324427946664
+ yab_f1_b0_5=-0.00400725376531
+ yab_f1_b1_5=-0.00422379621904
+ yab_f1_b0_6=0.000132245656596
+ yab_f1_b1_6=0.000130555746592
+ yab_f1_b0_7=0.0114159925976
+ yab_f1_b1_7=0.00516288643971
+ ybb_f1_d=-0.000979668791893
+ ybb_f1_e=0.00201059234162
+ ybb_f1_b0_1=-0.000334496136902
+ ybb_f1_b1_1=0.00687843454332
+ ybb_f1_b0_2=5.11486021183e-05
+ ybb_f1_b1_2=-0.000992288564362
+ ybb_f1_b0_3=0.00012054765721
+ ybb_f1_b1_3=0.00028497802547
+ ybb_f1_b0_4=-0.00127133522621
+ ybb_f1_b1_4=-0.000579654608108
+ ybb_f1_b0_5=0.000508179461504
+ ybb_f1_b1_5=0.0160346695412
+ ybb_f1_b0_6=0.0011753811712
+ ybb_f1_b1_6=0.000154551798752
+ ybb_f1_b0_7=0.0370944392393
+ ybb_f1_b1_7=0.0213709987932
+ yaa_r1_d=-0.000968144576594
+ yaa_r1_e=0.00201058485552
+ yaa_r1_b0_1=-0.000335276951319
+ yaa_r1_b1_1=0.00687856018993
+ yaa_r1_b0_2=5.27681107413e-05
+ yaa_r1_b1_2=-0.00100038524216
+ yaa_r1_b0_3=0.000115744400139
+ yaa_r1_b1_3=0.000299998840438
+ yaa_r1_b0_4=-0.00135142204397
+ yaa_r1_b1_4=-0.000626865628584
+ yaa_r1_b0_5=0.000813614070099
+ yaa_r1_b1_5=0.016349430786
+ yaa_r1_b0_6=0.0011297719551
+ yaa_r1_b1_6=0.000110685674459
+ yaa_r1_b0_7=0.0365466495904
+ yaa_r1_b1_7=0.0210587400674
+ yba_r1_d=-0.000321686232492
+ yba_r1_e=4.14153860462e-05
+ yba_r1_b0_1=5.41369443022e-05
+ yba_r1_b1_1=5.06419462172e-05
+ yba_r1_b0_2=-6.66784137003e-05
+ yba_r1_b1_2=0.000103453261732
+ yba_r1_b0_3=6.04428382437e-05
+ yba_r1_b1_3=-6.43248438713e-05
+ yba_r1_b0_4=0.000246719904048
+ yba_r1_b1_4=0.000314393182211
+ yba_r1_b0_5=-0.0040309730973
+ yba_r1_b1_5=-0.00421556580123
+ yba_r1_b0_6=0.000141064705358
+ yba_r1_b1_6=0.000137069454048
+ yba_r1_b0_7=0.0114155081228
+ yba_r1_b1_7=0.00514904229524
+ yab_r1_d=-0.00165976074513
+ yab_r1_e=0.000105806321463
+ yab_r1_b0_1=0.00148634365611
+ yab_r1_b1_1=0.0233618749517
+ yab_r1_b0_2=-0.00367215696434
+ yab_r1_b1_2=-0.0252965376258
+ yab_r1_b0_3=0.00152293749322
+ yab_r1_b1_3=0.000234223287791
+ yab_r1_b0_4=-0.00360516948181
+ yab_r1_b1_4=0.00441762845372
+ yab_r1_b0_5=0.0503310916308
+ yab_r1_b1_5=-0.0576603051408
+ yab_r1_b0_6=-0.00121319872934
+ yab_r1_b1_6=0.00146662214499
+ yab_r1_b0_7=0.0752847989462
+ yab_r1_b1_7=0.0637166917126
+ ybb_r1_d=-9.72261765439e-05
+ ybb_r1_e=0.00184425327194
+ ybb_r1_b0_1=0.000142322430694
+ ybb_r1_b1_1=-8.32422148095e-05
+ ybb_r1_b0_2=-0.000478027022518
+ ybb_r1_b1_2=0.00570862588641
+ ybb_r1_b0_3=0.000238413782646
+ ybb_r1_b1_3=2.05000892542e-05
+ ybb_r1_b0_4=-0.00062310088234
+ ybb_r1_b1_4=8.12074683915e-05
+ ybb_r1_b0_5=-0.000958245239925
+ ybb_r1_b1_5=0.0180302897388
+ ybb_r1_b0_6=0.001765693298
+ ybb_r1_b1_6=-0.000493707060101
+ ybb_r1_b0_7=0.030093556351
+ ybb_r1_b1_7=0.0169224767467
+ yaa_f2_d=0.00108709257033
+ yaa_f2_e=0.00163721900532
+ yaa_f2_b0_1=0.000111608546743
+ yaa_f2_b1_1=0.000121411650436
+ yaa_f2_b0_2=-0.000455235840302
+ yaa_f2_b1_2=0.00547435405018
+ yaa_f2_b0_3=0.000532034876046
+ yaa_f2_b1_3=-0.000194991623844
+ yaa_f2_b0_4=-0.000883113286837
+ yaa_f2_b1_4=0.019343075246
+ yaa_f2_b0_5=-0.000699008351186
+ yaa_f2_b1_5=-0.00126458654061
+ yaa_f2_b0_6=0.00113367395868
+ yaa_f2_b1_6=0.00016764707301
+ yaa_f2_b0_7=0.0259647926328
+ yaa_f2_b1_7=0.0123101258109
+ yba_f2_d=0.00287850543443
+ yba_f2_e=-0.000643967253664
+ yba_f2_b0_1=0.00173242979617
+ yba_f2_b1_1=0.0287571156611
+ yba_f2_b0_2=-0.00449624660473
+ yba_f2_b1_2=-0.0314022641747
+ yba_f2_b0_3=0.000464075049552
+ yba_f2_b1_3=0.000575151601202
+ yba_f2_b0_4=0.0521988414558
+ yba_f2_b1_4=-0.0550614608963
+ yba_f2_b0_5=-0.00275438694523
+ yba_f2_b1_5=-0.00584856102045
+ yba_f2_b0_6=0.0035261143512
+ yba_f2_b1_6=0.00152819940899
+ yba_f2_b0_7=0.0846837333864
+ yba_f2_b1_7=0.0544113653727
+ yab_f2_d=6.13285210613e-05
+ yab_f2_e=-2.89449518621e-05
+ yab_f2_b0_1=5.29672846963e-05
+ yab_f2_b1_1=6.2226672039e-05
+ yab_f2_b0_2=-6.59242753781e-05
+ yab_f2_b1_2=9.2343444923e-05
+ yab_f2_b0_3=9.78428298021e-05
+ yab_f2_b1_3=2.03267108029e-05
+ yab_f2_b0_4=-0.00294116910867
+ yab_f2_b1_4=-0.00323821865973
+ yab_f2_b0_5=-0.000409093746291
+ yab_f2_b1_5=-0.000247909430171
+ yab_f2_b0_6=0.000283252862367
+ yab_f2_b1_6=1.18422459931e-06
+ yab_f2_b0_7=0.00852860889067
+ yab_f2_b1_7=0.00351490434937
+ ybb_f2_d=0.000418730867338
+ ybb_f2_e=0.00176401344296
+ ybb_f2_b0_1=-0.000328397267666
+ ybb_f2_b1_1=0.00710110205918
+ ybb_f2_b0_2=2.0253519007e-05
+ ybb_f2_b1_2=-0.0012530548314
+ ybb_f2_b0_3=0.000459837836041
+ ybb_f2_b1_3=9.99882704206e-05
+ ybb_f2_b0_4=-0.00180966837407
+ ybb_f2_b1_4=0.0165858500923
+ ybb_f2_b0_5=0.000762121540521
+ ybb_f2_b1_5=-0.00153461967027
+ ybb_f2_b0_6=0.000770517092899
+ ybb_f2_b1_6=0.000748167566534
+ ybb_f2_b0_7=0.0335978131069
+ ybb_f2_b1_7=0.0164311868919
+ yaa_r2_d=0.000406782802602
+ yaa_r2_e=0.00176825228928
+ yaa_r2_b0_1=-0.000329237864766
+ yaa_r2_b1_1=0.00709965428883
+ yaa_r2_b0_2=2.19450743104e-05
+ yaa_r2_b1_2=-0.00125976084641
+ yaa_r2_b0_3=0.000419806518713
+ yaa_r2_b1_3=9.8160626593e-05
+ yaa_r2_b0_4=-0.00161696692681
+ yaa_r2_b1_4=0.0168574573708
+ yaa_r2_b0_5=0.000745546764228
+ yaa_r2_b1_5=-0.00160340055932
+ yaa_r2_b0_6=0.00077574660946
+ yaa_r2_b1_6=0.000759421855471
+ yaa_r2_b0_7=0.0332267908662
+ yaa_r2_b1_7=0.0162251567819
+ yba_r2_d=6.17269471494e-05
+ yba_r2_e=-2.8739353287e-05
+ yba_r2_b0_1=5.27743797631e-05
+ yba_r2_b1_1=6.16602223708e-05
+ yba_r2_b0_2=-6.57267056276e-05
+ yba_r2_b1_2=9.25813003377e-05
+ yba_r2_b0_3=0.000103513690742
+ yba_r2_b1_3=1.77654257015e-05
+ yba_r2_b0_4=-0.00296789317451
+ yba_r2_b1_4=-0.00325010559583
+ yba_r2_b0_5=-0.000376545924086
+ yba_r2_b1_5=-0.000232364862663
+ yba_r2_b0_6=0.000272235043719
+ yba_r2_b1_6=3.12204941259e-06
+ yba_r2_b0_7=0.00852964096871
+ yba_r2_b1_7=0.0035061298544
+ yab_r2_d=0.00286032373215
+ yab_r2_e=-0.000638754787501
+ yab_r2_b0_1=0.00173647392321
+ yab_r2_b1_1=0.0287817224315
+ yab_r2_b0_2=-0.00450564861968
+ yab_r2_b1_2=-0.0314415641898
+ yab_r2_b0_3=0.000560316953381
+ yab_r2_b1_3=0.000654505480512
+ yab_r2_b0_4=0.052353180289
+ yab_r2_b1_4=-0.0556281641593
+ yab_r2_b0_5=-0.00279889900604
+ yab_r2_b1_5=-0.00537247141983
+ yab_r2_b0_6=0.00339303647134
+ yab_r2_b1_6=0.00143201511409
+ yab_r2_b0_7=0.0850870657948
+ yab_r2_b1_7=0.0545604761689
+ ybb_r2_d=0.00109146078807
+ ybb_r2_e=0.00163647103734
+ ybb_r2_b0_1=0.000112367956199
+ ybb_r2_b1_1=0.000126363691664
+ ybb_r2_b0_2=-0.000456723437962
+ ybb_r2_b1_2=0.00547597359491
+ ybb_r2_b0_3=0.000498709476713
+ ybb_r2_b1_3=-0.000195842003931
+ ybb_r2_b0_4=-0.000957151628291
+ ybb_r2_b1_4=0.0192297567579
+ ybb_r2_b0_5=-0.000771172782787
+ ybb_r2_b1_5=-0.00137006485664
+ ybb_r2_b0_6=0.00117436931796
+ ybb_r2_b1_6=0.000178441802091
+ ybb_r2_b0_7=0.0264004057526
+ ybb_r2_b1_7=0.0125088064386
+ yaa_f3_d=0.00213650914291
+ yaa_f3_e=0.00145304085161
+ yaa_f3_b0_1=8.27840689265e-05
+ yaa_f3_b1_1=0.00034012586258
+ yaa_f3_b0_2=-0.000435217682827
+ yaa_f3_b1_2=0.00523582492378
+ yaa_f3_b0_3=5.65557675023e-05
+ yaa_f3_b1_3=0.017869244181
+ yaa_f3_b0_4=0.000452493554817
+ yaa_f3_b1_4=0.0019081598513
+ yaa_f3_b0_5=-0.00252554321652
+ yaa_f3_b1_5=-0.00134965597524
+ yaa_f3_b0_6=0.00162116560022
+ yaa_f3_b1_6=-0.000172896760309
+ yaa_f3_b0_7=0.0229951108386
+ yaa_f3_b1_7=0.00835070022385
+ yba_f3_d=0.00794494063711
+ yba_f3_e=-0.001493166909
+ yba_f3_b0_1=0.00194816529414
+ yba_f3_b1_1=0.0342021900209
+ yba_f3_b0_2=-0.00530928439402
+ yba_f3_b1_2=-0.0375719472091
+ yba_f3_b0_3=0.05984991784
+ yba_f3_b1_3=-0.0628355076118
+ yba_f3_b0_4=-0.00464539196191
+ yba_f3_b1_4=0.000536115461039
+ yba_f3_b0_5=-0.000829124238554
+ yba_f3_b1_5=-0.00581691989306
+ yba_f3_b0_6=0.00423177414151
+ yba_f3_b1_6=0.0018151408992
+ yba_f3_b0_7=0.0955251524218
+ yba_f3_b1_7=0.0433053481147
+ yab_f3_d=0.000301947253237
+ yab_f3_e=-7.00401337648e-05
+ yab_f3_b0_1=5.19806255991e-05
+ yab_f3_b1_1=7.30562715983e-05
+ yab_f3_b0_2=-6.52340909334e-05
+ yab_f3_b1_2=8.18781735189e-05
+ yab_f3_b0_3=-0.00228380090546
+ yab_f3_b1_3=-0.00308496591876
+ yab_f3_b0_4=-0.000352202834484
+ yab_f3_b1_4=0.000252298531198
+ yab_f3_b0_5=-0.000234757831474
+ yab_f3_b1_5=-0.000457251741398
+ yab_f3_b0_6=0.00034146418088
+ yab_f3_b1_6=8.54184020176e-05
+ yab_f3_b0_7=0.00657861101803
+ yab_f3_b1_7=0.00241994865287
+ ybb_f3_d=0.00170341547947
+ ybb_f3_e=0.00153708581215
+ ybb_f3_b0_1=-0.000320741716612
+ ybb_f3_b1_1=0.00732046041953
+ ybb_f3_b0_2=-1.28294658957e-05
+ ybb_f3_b1_2=-0.00150813332385
+ ybb_f3_b0_3=6.74067745493e-05
+ ybb_f3_b1_3=0.0158935085639
+ ybb_f3_b0_4=-0.00053088647911
+ ybb_f3_b1_4=0.00142255359369
+ ybb_f3_b0_5=-0.00117799732879
+ ybb_f3_b1_5=-0.00183688568735
+ ybb_f3_b0_6=0.00144466292658
+ ybb_f3_b1_6=0.000431500298845
+ ybb_f3_b0_7=0.0307854817254
+ ybb_f3_b1_7=0.011836884789
+ yaa_r3_d=0.00166904412622
+ yaa_r3_e=0.00154525454281
+ yaa_r3_b0_1=-0.000321471242712
+ yaa_r3_b1_1=0.00731867729627
+ yaa_r3_b0_2=-1.12341017314e-05
+ yaa_r3_b1_2=-0.00151406970481
+ yaa_r3_b0_3=0.000175379547458
+ yaa_r3_b1_3=0.0162521041327
+ yaa_r3_b0_4=-0.000682034360912
+ yaa_r3_b1_4=0.00117690105183
+ yaa_r3_b0_5=-0.000929776790297
+ yaa_r3_b1_5=-0.00180185631528
+ yaa_r3_b0_6=0.00136855999786
+ yaa_r3_b1_6=0.000475361666606
+ yaa_r3_b0_7=0.0305397606849
+ yaa_r3_b1_7=0.0117308065438
+ yba_r3_d=0.000303818539961
+ yba_r3_e=-7.01932308989e-05
+ yba_r3_b0_1=5.17710614172e-05
+ yba_r3_b1_1=7.24379534421e-05
+ yba_r3_b0_2=-6.50223006001e-05
+ yba_r3_b1_2=8.21349179997e-05
+ yba_r3_b0_3=-0.00231173279599
+ yba_r3_b1_3=-0.00311431595608
+ yba_r3_b0_4=-0.000286886984876
+ yba_r3_b1_4=0.000277735796858
+ yba_r3_b0_5=-0.000273193660978
+ yba_r3_b1_5=-0.000436328832888
+ yba_r3_b0_6=0.000341420235821
+ yba_r3_b1_6=7.20859227407e-05
+ yba_r3_b0_7=0.00657503254153
+ yba_r3_b1_7=0.00240595998361
+ yab_r3_d=0.00795927616145
+ yab_r3_e=-0.00149346755201
+ yab_r3_b0_1=0.00195188872876
+ yab_r3_b1_1=0.0342269904443
+ yab_r3_b0_2=-0.00531956732698
+ yab_r3_b1_2=-0.037617702306
+ yab_r3_b0_3=0.0604941558268
+ yab_r3_b1_3=-0.0636459730336
+ yab_r3_b0_4=-0.0047450502125
+ yab_r3_b1_4=0.00175101482055
+ yab_r3_b0_5=-0.00167700615593
+ yab_r3_b1_5=-0.00628177391551
+ yab_r3_b0_6=0.00457041883106
+ yab_r3_b1_6=0.00175072629639
+ yab_r3_b0_7=0.0960040138349
+ yab_r3_b1_7=0.0433492867872
+ ybb_r3_d=0.00214300084098
+ ybb_r3_e=0.00145235162548
+ ybb_r3_b0_1=8.36573339625e-05
+ ybb_r3_b1_1=0.000346564590573
+ ybb_r3_b0_2=-0.000436814844028
+ ybb_r3_b1_2=0.00523642203084
+ ybb_r3_b0_3=-4.68091486213e-05
+ ybb_r3_b1_3=0.0178739740411
+ ybb_r3_b0_4=0.000249220413923
+ ybb_r3_b1_4=0.00165847183289
+ ybb_r3_b0_5=-0.00227475992628
+ ybb_r3_b1_5=-0.00135644565376
+ ybb_r3_b0_6=0.00157214805153
+ ybb_r3_b1_6=-0.00011630556409
+ ybb_r3_b0_7=0.0233495940115
+ ybb_r3_b1_7=0.00852451904214
+ scale_f_0=0.999999405095
+ scale_f_1=0.996447948985
+ scale_f_2=0.99513713552
+ scale_f_3=0.995559801647
+ scale_f_4=0.9972970852
+ scale_f_5=0.999999570256
+ scale_f_6=0.998661400274
+ scale_f_7=0.998247794887
+ scale_f_8=0.998480453559
+ scale_f_9=0.999127430951
+ scale_f_10=0.999999473911
+ scale_f_11=1.00010967983
+ scale_f_12=1.00026234073
+ scale_f_13=1.00034880229
+ scale_f_14=1.00028962506
+ scale_f_15=1.00000633053
+ scale_r_0=0.999999964749
+ scale_r_1=0.996450282042
+ scale_r_2=0.995139379842
+ scale_r_3=0.995561307993
+ scale_r_4=0.997298455659
+ scale_r_5=0.999999883608
+ scale_r_6=0.9986624979
+ scale_r_7=0.998249809136
+ scale_r_8=0.998481955452
+ scale_r_9=0.999128322307
+ scale_r_10=0.999999555686
+ scale_r_11=1.00010934303
+ scale_r_12=1.00026259353
+ scale_r_13=1.00035063621
+ scale_r_14=1.00028774602
+ scale_r_15=1.00000632986
+ idd_f_0=0.00520687
+ idd_f_1=0.000256432666667
+ idd_r_0=0.00520687
+ idd_r_1=0.000256432666667
+ idd_idle=0.000356553
+ r_iptat=15093.7153447
+ below_t=5
+ above_t=10
+ code_t=9
+ isat_f0=0.0446758926673
+ isat_f1=0.040986686816
+ isat_f2=0.0366856998268
+ isat_f3=0.0297139173486
+ isat_ratio_f=0.994815858785
+ isat_r0=0.0447747209199
+ isat_r1=0.041080810046
+ isat_r2=0.0367735771028
+ isat_r3=0.0297892561934
+ isat_ratio_r=0.994820000907
