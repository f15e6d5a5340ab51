* bidiramp model, corner slow at 1.425 V and -40 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0359478494948
+ a1_1=0.0752811551062
+ a0_2=0.038868588207
+ a1_2=0.0478735268759
+ a0_3=1.42786686435
+ a1_3=0.0711676176713
+ a0_4=1.4829278455
+ a1_4=0.0849066391295
+ a0_5=1.55063027607
+ a1_5=0.105382570328
+ a0_6=1.63295744187
+ a1_6=0.136139226694
+ a0_7=4.26589331136
+ a1_7=2.11869545469
+ yaa_f0_d=-0.000854473296907
+ yaa_f0_e=0.00202933900297
+ yaa_f0_b0_1=0.000141418579183
+ yaa_f0_b1_1=-0.000207782327106
+ yaa_f0_b0_2=-0.000372371024119
+ yaa_f0_b1_2=0.00600847384704
+ yaa_f0_b0_3=0.000132923037374
+ yaa_f0_b1_3=-3.76178955912e-05
+ yaa_f0_b0_4=-1.38728697039e-05
+ yaa_f0_b1_4=0.000395998627193
+ yaa_f0_b0_5=-0.000875648526477
+ yaa_f0_b1_5=-0.000319511685194
+ yaa_f0_b0_6=0.000924102741405
+ yaa_f0_b1_6=0.0173528665009
+ yaa_f0_b0_7=0.0276470365262
+ yaa_f0_b1_7=0.0183905425253
+ yba_f0_d=-0.0035300473802
+ yba_f0_e=0.000581818122532
+ yba_f0_b0_1=0.000987365664037
+ yba_f0_b1_1=0.0167721932913
+ yba_f0_b0_2=-0.00216695496008
+ yba_f0_b1_2=-0.0174589074892
+ yba_f0_b0_3=6.73166586173e-05
+ yba_f0_b1_3=-5.39364988538e-06
+ yba_f0_b0_4=5.06121622594e-05
+ yba_f0_b1_4=0.000128517639675
+ yba_f0_b0_5=-0.000133525842907
+ yba_f0_b1_5=0.000406609897596
+ yba_f0_b0_6=0.0354709127697
+ yba_f0_b1_6=-0.0392188635868
+ yba_f0_b0_7=0.0440012451506
+ yba_f0_b1_7=0.0525664192249
+ yab_f0_d=-0.000620064877788
+ yab_f0_e=0.000126348366722
+ yab_f0_b0_1=5.80662508891e-05
+ yab_f0_b1_1=2.88709896459e-05
+ yab_f0_b0_2=-6.65356380423e-05
+ yab_f0_b1_2=0.000119713566324
+ yab_f0_b0_3=-1.18036624493e-05
+ yab_f0_b1_3=-1.29274929935e-05
+ yab_f0_b0_4=5.69490388303e-05
+ yab_f0_b1_4=-2.22957865543e-05
+ yab_f0_b0_5=7.17598342916e-05
+ yab_f0_b1_5=8.85365366225e-05
+ yab_f0_b0_6=-0.00443097722621
+ yab_f0_b1_6=-0.00492929377816
+ yab_f0_b0_7=0.0144451778209
+ yab_f0_b1_7=0.0066015554931
+ ybb_f0_d=-0.00164086282878
+ ybb_f0_e=0.00221693112701
+ ybb_f0_b0_1=-0.000193013684852
+ ybb_f0_b1_1=0.00666483417165
+ ybb_f0_b0_2=2.99128304129e-05
+ ybb_f0_b1_2=-0.000619858573477
+ ybb_f0_b0_3=5.71639597626e-05
+ ybb_f0_b1_3=3.65111738582e-05
+ ybb_f0_b0_4=-0.000184537251631
+ ybb_f0_b1_4=0.000125351585185
+ ybb_f0_b0_5=-0.00030887099324
+ ybb_f0_b1_5=-0.000357831477322
+ ybb_f0_b0_6=0.000406566088401
+ ybb_f0_b1_6=0.0161705609524
+ ybb_f0_b0_7=0.0331359505395
+ ybb_f0_b1_7=0.0217119941663
+ yaa_r0_d=-0.00161625742005
+ yaa_r0_e=0.00221337427387
+ yaa_r0_b0_1=-0.000193377250791
+ yaa_r0_b1_1=0.00666648726568
+ yaa_r0_b0_2=3.08164219657e-05
+ yaa_r0_b1_2=-0.000628169050946
+ yaa_r0_b0_3=6.28432132026e-05
+ yaa_r0_b1_3=3.34351513576e-05
+ yaa_r0_b0_4=-0.000176701520927
+ yaa_r0_b1_4=0.000151096175878
+ yaa_r0_b0_5=-0.000410575047014
+ yaa_r0_b1_5=-0.000366198704157
+ yaa_r0_b0_6=0.00067761172522
+ yaa_r0_b1_6=0.016410631062
+ yaa_r0_b0_7=0.0325308067434
+ yaa_r0_b1_7=0.0213722277261
+ yba_r0_d=-0.000614316051273
+ yba_r0_e=0.000125320293572
+ yba_r0_b0_1=5.79176413066e-05
+ yba_r0_b1_1=2.82110627214e-05
+ yba_r0_b0_2=-6.63949099425e-05
+ yba_r0_b1_2=0.000120058674598
+ yba_r0_b0_3=-1.33699574928e-05
+ yba_r0_b1_3=-1.05325314879e-05
+ yba_r0_b0_4=4.73817592132e-05
+ yba_r0_b1_4=-3.0835113486e-05
+ yba_r0_b0_5=0.000106082865644
+ yba_r0_b1_5=7.47255718184e-05
+ yba_r0_b0_6=-0.00445630146121
+ yba_r0_b1_6=-0.00490398257596
+ yba_r0_b0_7=0.0144289014751
+ yba_r0_b1_7=0.00657670287951
+ yab_r0_d=-0.00353029122678
+ yab_r0_e=0.000584384200479
+ yab_r0_b0_1=0.000988535433936
+ yab_r0_b1_1=0.0167778676183
+ yab_r0_b0_2=-0.00217000359666
+ yab_r0_b1_2=-0.0174718843595
+ yab_r0_b0_3=3.65149393556e-05
+ yab_r0_b1_3=-7.59511849336e-06
+ yab_r0_b0_4=0.000100109654016
+ yab_r0_b1_4=3.39547220908e-05
+ yab_r0_b0_5=0.000132539267903
+ yab_r0_b1_5=0.000593491034689
+ yab_r0_b0_6=0.0352015049731
+ yab_r0_b1_6=-0.0393671802174
+ yab_r0_b0_7=0.0442047070094
+ yab_r0_b1_7=0.0526042914578
+ ybb_r0_d=-0.000886286183418
+ ybb_r0_e=0.00203643387821
+ ybb_r0_b0_1=0.000142383876178
+ ybb_r0_b1_1=-0.000203014514614
+ ybb_r0_b0_2=-0.000373755281603
+ ybb_r0_b1_2=0.00601010768149
+ ybb_r0_b0_3=0.000138873193738
+ ybb_r0_b1_3=-4.22004895228e-05
+ ybb_r0_b0_4=-8.64175072709e-07
+ ybb_r0_b1_4=0.000423751223598
+ ybb_r0_b0_5=-0.000980701525199
+ ybb_r0_b1_5=-0.000321790689387
+ ybb_r0_b0_6=0.000843482214328
+ ybb_r0_b1_6=0.0170785257561
+ ybb_r0_b0_7=0.0282677974107
+ ybb_r0_b1_7=0.0187335584097
+ yaa_f1_d=0.000505365243173
+ yaa_f1_e=0.0017433239085
+ yaa_f1_b0_1=0.000111185491918
+ yaa_f1_b1_1=-4.78120784458e-05
+ yaa_f1_b0_2=-0.000349107388032
+ yaa_f1_b1_2=0.0058240709503
+ yaa_f1_b0_3=6.47818663675e-05
+ yaa_f1_b1_3=-5.37890018704e-06
+ yaa_f1_b0_4=-2.61692244604e-06
+ yaa_f1_b1_4=0.000114815595282
+ yaa_f1_b0_5=-0.000935733238045
+ yaa_f1_b1_5=0.0174898478987
+ yaa_f1_b0_6=0.000508115388667
+ yaa_f1_b1_6=-6.7744988973e-05
+ yaa_f1_b0_7=0.0237437629016
+ yaa_f1_b1_7=0.0142215873555
+ yba_f1_d=-0.000252069826555
+ yba_f1_e=-3.60524448276e-05
+ yba_f1_b0_1=0.00120408770265
+ yba_f1_b1_1=0.0213095110494
+ yba_f1_b0_2=-0.00274238554356
+ yba_f1_b1_2=-0.0223756257623
+ yba_f1_b0_3=9.12803667316e-05
+ yba_f1_b1_3=0.000224405307155
+ yba_f1_b0_4=-0.00111726657441
+ yba_f1_b1_4=2.46185087693e-06
+ yba_f1_b0_5=0.0431668224064
+ yba_f1_b1_5=-0.0445400514309
+ yba_f1_b0_6=-7.18809617448e-05
+ yba_f1_b1_6=0.000221443165149
+ yba_f1_b0_7=0.0460894891959
+ yba_f1_b1_7=0.047549760366
+ yab_f1_d=-0.000102838392089
+ yab_f1_e=8.00577727986e-06
+ yab_f1_b0_1=5.65749667738e-05
+ yab_f1_b1_1=4.29806499898e-05
+ yab_f1_b0_2=-6.56635091685e-05
+ yab_f1_b1_2=0.000107180465084
+ yab_f1_b0_3=2.57130687555e-05
+ yab_f1_b1_3=1.75907476086e-06
+ yab_f1_b0_4=-3.46335629528e-05
+ yab_f1_b1_4=7.81516785847e-05
+ yab_f1_b0_5=-0.00359287240541
+ yab_f1_b1_5=-0.00442020158858
+ yab_f1_b0_6=2.90593218616e-05
+ yab_f1_b1_6=1.77614489969e-05
+ yab_f1_b0_7=0.010745517616
+ yab_f1_b1_7=0.0046753581048
+ ybb_f1_d=-0.000112229374878
+ ybb_f1_e=0.0018937382541
+ ybb_f1_b0_1=-0.000198507282572
+ ybb_f1_b1_1=0.00682738344181
+ ybb_f1_b0_2=1.92139560403e-05
+ ybb_f1_b1_2=-0.000818362269289
+ ybb_f1_b0_3=8.28905194395e-06
+ ybb_f1_b1_3=7.53216158997e-05
+ ybb_f1_b0_4=-0.000221794821659
+ ybb_f1_b1_4=-0.0001110597007
+ ybb_f1_b0_5=-0.000482000192499
+ ybb_f1_b1_5=0.0159152621677
+ ybb_f1_b0_6=0.000411329442447
+ ybb_f1_b1_6=0.000221631195234
+ ybb_f1_b0_7=0.0287642285421
+ ybb_f1_b1_7=0.0170707129343
+ yaa_r1_d=-0.000103493030917
+ yaa_r1_e=0.00189330613783
+ yaa_r1_b0_1=-0.000198984816019
+ yaa_r1_b1_1=0.006827968471
+ yaa_r1_b0_2=2.0233635571e-05
+ yaa_r1_b1_2=-0.000825925640891
+ yaa_r1_b0_3=8.19832451515e-06
+ yaa_r1_b1_3=8.42996174743e-05
+ yaa_r1_b0_4=-0.000279984524915
+ yaa_r1_b1_4=-0.000127160080224
+ yaa_r1_b0_5=-0.000237122227023
+ yaa_r1_b1_5=0.0161901457628
+ yaa_r1_b0_6=0.00036971047569
+ yaa_r1_b1_6=0.000181968880676
+ yaa_r1_b0_7=0.0283042613616
+ yaa_r1_b1_7=0.0168022345961
+ yba_r1_d=-0.00010059484057
+ yba_r1_e=7.88336939392e-06
+ yba_r1_b0_1=5.64305565526e-05
+ yba_r1_b1_1=4.24137462297e-05
+ yba_r1_b0_2=-6.55231424926e-05
+ yba_r1_b1_2=0.000107425430655
+ yba_r1_b0_3=2.27865833578e-05
+ yba_r1_b1_3=-2.05574070731e-07
+ yba_r1_b0_4=-1.71344742789e-05
+ yba_r1_b1_4=7.05961235537e-05
+ yba_r1_b0_5=-0.00362427402121
+ yba_r1_b1_5=-0.00441391815461
+ yba_r1_b0_6=4.55475421768e-05
+ yba_r1_b1_6=2.36836982705e-05
+ yba_r1_b0_7=0.0107423697072
+ yba_r1_b1_7=0.00466259572426
+ yab_r1_d=-0.000271570248658
+ yab_r1_e=-2.89688222091e-05
+ yab_r1_b0_1=0.00120618619186
+ yab_r1_b1_1=0.0213220645823
+ yab_r1_b0_2=-0.00274691858657
+ yab_r1_b1_2=-0.0223952544379
+ yab_r1_b0_3=0.000103616151698
+ yab_r1_b1_3=0.000195970574972
+ yab_r1_b0_4=-0.000963203890311
+ yab_r1_b1_4=0.000122412953302
+ yab_r1_b0_5=0.0430644335866
+ yab_r1_b1_5=-0.0448697071478
+ yab_r1_b0_6=-8.1117189593e-05
+ yab_r1_b1_6=0.000388803328792
+ yab_r1_b0_7=0.0463279583245
+ yab_r1_b1_7=0.0476549539437
+ ybb_r1_d=0.000508481314185
+ ybb_r1_e=0.00174251327634
+ ybb_r1_b0_1=0.000111992943382
+ ybb_r1_b1_1=-4.35040344853e-05
+ ybb_r1_b0_2=-0.000350375470649
+ ybb_r1_b1_2=0.00582582272292
+ ybb_r1_b0_3=6.71973994795e-05
+ ybb_r1_b1_3=4.3880632647e-06
+ ybb_r1_b0_4=-6.82497354093e-05
+ ybb_r1_b1_4=0.000105102076769
+ ybb_r1_b0_5=-0.00097520438906
+ ybb_r1_b1_5=0.0173109241641
+ ybb_r1_b0_6=0.000467159966046
+ ybb_r1_b1_6=-0.00010872945248
+ ybb_r1_b0_7=0.0241706979217
+ ybb_r1_b1_7=0.0144329267066
+ yaa_f2_d=0.00156232074733
+ yaa_f2_e=0.00152496687114
+ yaa_f2_b0_1=8.45265405667e-05
+ yaa_f2_b1_1=0.000136110954858
+ yaa_f2_b0_2=-0.00032907379288
+ yaa_f2_b1_2=0.00562831302415
+ yaa_f2_b0_3=0.000102269823577
+ yaa_f2_b1_3=6.86142615271e-07
+ yaa_f2_b0_4=-0.00101806905797
+ yaa_f2_b1_4=0.0180976156828
+ yaa_f2_b0_5=-0.000305596632518
+ yaa_f2_b1_5=-0.00045249773137
+ yaa_f2_b0_6=0.000447934005845
+ yaa_f2_b1_6=1.61835701392e-05
+ yaa_f2_b0_7=0.020772231823
+ yaa_f2_b1_7=0.0108796012098
+ yba_f2_d=0.00323632031847
+ yba_f2_e=-0.000686454655367
+ yba_f2_b0_1=0.00140149402128
+ yba_f2_b1_1=0.0257970427324
+ yba_f2_b0_2=-0.00330033442737
+ yba_f2_b1_2=-0.0272372797177
+ yba_f2_b0_3=2.2075942029e-05
+ yba_f2_b1_3=0.000287610692929
+ yba_f2_b0_4=0.0466300464153
+ yba_f2_b1_4=-0.0495212207422
+ yba_f2_b0_5=0.000320570456794
+ yba_f2_b1_5=-0.000781924442106
+ yba_f2_b0_6=0.000539254572639
+ yba_f2_b1_6=0.000613830653942
+ yba_f2_b0_7=0.0496827830925
+ yba_f2_b1_7=0.0414985605536
+ yab_f2_d=0.000235925363263
+ yab_f2_e=-6.5664736848e-05
+ yab_f2_b0_1=5.54030628908e-05
+ yab_f2_b1_1=5.37025848441e-05
+ yab_f2_b0_2=-6.48745756204e-05
+ yab_f2_b1_2=9.7357734973e-05
+ yab_f2_b0_3=3.40072661254e-05
+ yab_f2_b1_3=1.46577140841e-05
+ yab_f2_b0_4=-0.00314824202513
+ yab_f2_b1_4=-0.00386360621893
+ yab_f2_b0_5=-6.19973151974e-05
+ yab_f2_b1_5=-9.9174932877e-05
+ yab_f2_b0_6=0.000112667058879
+ yab_f2_b1_6=1.40463873387e-05
+ yab_f2_b0_7=0.00825544457258
+ yab_f2_b1_7=0.00334966254635
+ ybb_f2_d=0.00109639184737
+ ybb_f2_e=0.00164279310379
+ ybb_f2_b0_1=-0.000200327112371
+ ybb_f2_b1_1=0.006996216186
+ ybb_f2_b0_2=4.83975806097e-06
+ ybb_f2_b1_2=-0.00101128279347
+ ybb_f2_b0_3=5.83339211026e-05
+ ybb_f2_b1_3=8.39330641258e-05
+ ybb_f2_b0_4=-0.00110752353113
+ ybb_f2_b1_4=0.0164096946469
+ ybb_f2_b0_5=0.000151095099461
+ ybb_f2_b1_5=-0.000604170775415
+ ybb_f2_b0_6=0.000415022734664
+ ybb_f2_b1_6=0.000297941651347
+ ybb_f2_b0_7=0.025532270711
+ ybb_f2_b1_7=0.0133216450386
+ yaa_r2_d=0.00108899020159
+ yaa_r2_e=0.00164605471124
+ yaa_r2_b0_1=-0.000200888316973
+ yaa_r2_b1_1=0.00699483045246
+ yaa_r2_b0_2=5.95830544367e-06
+ yaa_r2_b1_2=-0.00101744613246
+ yaa_r2_b0_3=1.71150264969e-05
+ yaa_r2_b1_3=8.28818433395e-05
+ yaa_r2_b0_4=-0.00086883612371
+ yaa_r2_b1_4=0.0166976269862
+ yaa_r2_b0_5=3.38769117156e-05
+ yaa_r2_b1_5=-0.000672598639385
+ yaa_r2_b0_6=0.000452965717326
+ yaa_r2_b1_6=0.00028265735626
+ yaa_r2_b0_7=0.025209876587
+ yaa_r2_b1_7=0.0131222865989
+ yba_r2_d=0.000235942531169
+ yba_r2_e=-6.53571913599e-05
+ yba_r2_b0_1=5.52918154963e-05
+ yba_r2_b1_1=5.36103344287e-05
+ yba_r2_b0_2=-6.4764713274e-05
+ yba_r2_b1_2=9.7337745896e-05
+ yba_r2_b0_3=4.24142841562e-05
+ yba_r2_b1_3=9.70621674471e-06
+ yba_r2_b0_4=-0.00319001319175
+ yba_r2_b1_4=-0.00386830842609
+ yba_r2_b0_5=-1.85421974121e-05
+ yba_r2_b1_5=-9.70695091161e-05
+ yba_r2_b0_6=0.000104943019908
+ yba_r2_b1_6=2.39848177502e-05
+ yba_r2_b0_7=0.00825233579394
+ yba_r2_b1_7=0.00334418436637
+ yab_r2_d=0.00324235889181
+ yab_r2_e=-0.00068658140824
+ yab_r2_b0_1=0.00140402320452
+ yab_r2_b1_1=0.0258166612071
+ yab_r2_b0_2=-0.00330597062896
+ yab_r2_b1_2=-0.0272643204459
+ yab_r2_b0_3=0.000143801376112
+ yab_r2_b1_3=0.000361477466729
+ yab_r2_b0_4=0.046587330579
+ yab_r2_b1_4=-0.0500761704918
+ yab_r2_b0_5=0.000507527061726
+ yab_r2_b1_5=-0.000323012340597
+ yab_r2_b0_6=0.000339093116689
+ yab_r2_b1_6=0.000576389579359
+ yab_r2_b0_7=0.0498082169886
+ yab_r2_b1_7=0.0415275583297
+ ybb_r2_d=0.00158124429931
+ ybb_r2_e=0.0015213506555
+ ybb_r2_b0_1=8.52085182262e-05
+ ybb_r2_b1_1=0.00013927189956
+ ybb_r2_b0_2=-0.000330224020925
+ ybb_r2_b1_2=0.00563056828358
+ ybb_r2_b0_3=6.10090812518e-05
+ ybb_r2_b1_3=4.54028152425e-07
+ ybb_r2_b0_4=-0.00102708509988
+ ybb_r2_b1_4=0.0179914713286
+ ybb_r2_b0_5=-0.000433224499311
+ ybb_r2_b1_5=-0.000535165968903
+ ybb_r2_b0_6=0.000497841467901
+ ybb_r2_b1_6=2.32301910198e-06
+ ybb_r2_b0_7=0.0211138148765
+ ybb_r2_b1_7=0.0110236403083
+ yaa_f3_d=0.0023968268277
+ yaa_f3_e=0.00135423646489
+ yaa_f3_b0_1=6.11084235506e-05
+ yaa_f3_b1_1=0.000314233372699
+ yaa_f3_b0_2=-0.000311673014915
+ yaa_f3_b1_2=0.00544344267413
+ yaa_f3_b0_3=-0.000941139602675
+ yaa_f3_b1_3=0.0177889137453
+ yaa_f3_b0_4=-0.000105579827632
+ yaa_f3_b1_4=0.000503595974158
+ yaa_f3_b0_5=-0.000621514783383
+ yaa_f3_b1_5=-0.000434409960406
+ yaa_f3_b0_6=0.000544920385664
+ yaa_f3_b1_6=-7.77363827036e-05
+ yaa_f3_b0_7=0.0185508420201
+ yaa_f3_b1_7=0.00817511690384
+ yba_f3_d=0.00666506371869
+ yba_f3_e=-0.0013366151495
+ yba_f3_b0_1=0.00156517207136
+ yba_f3_b1_1=0.0299991799242
+ yba_f3_b0_2=-0.003801211416
+ yba_f3_b1_2=-0.0317650055344
+ yba_f3_b0_3=0.0511164192423
+ yba_f3_b1_3=-0.0533163924978
+ yba_f3_b0_4=-0.000835998931559
+ yba_f3_b1_4=-0.000707972932901
+ yba_f3_b0_5=0.000870409629506
+ yba_f3_b1_5=-0.0010427751697
+ yba_f3_b0_6=0.000733660569458
+ yba_f3_b1_6=0.000820905071123
+ yba_f3_b0_7=0.053471899317
+ yba_f3_b1_7=0.035109027832
+ yab_f3_d=0.000443945099919
+ yab_f3_e=-0.00010821024466
+ yab_f3_b0_1=5.47098766175e-05
+ yab_f3_b1_1=6.36532335587e-05
+ yab_f3_b0_2=-6.44120357408e-05
+ yab_f3_b1_2=8.85827241776e-05
+ yab_f3_b0_3=-0.00266192280911
+ yab_f3_b1_3=-0.00357295078343
+ yab_f3_b0_4=-0.000141807823204
+ yab_f3_b1_4=4.3112395659e-05
+ yab_f3_b0_5=-5.44530514041e-05
+ yab_f3_b1_5=-0.000169270925566
+ yab_f3_b0_6=0.000153242816676
+ yab_f3_b1_6=3.4170070486e-05
+ yab_f3_b0_7=0.00661190853872
+ yab_f3_b1_7=0.00247965388135
+ ybb_f3_d=0.00206599824222
+ ybb_f3_e=0.00144301408857
+ ybb_f3_b0_1=-0.000199807319324
+ ybb_f3_b1_1=0.00714031716148
+ ybb_f3_b0_2=-1.11085135084e-05
+ ybb_f3_b1_2=-0.00117387158965
+ ybb_f3_b0_3=-0.000675265774078
+ ybb_f3_b1_3=0.0163580075173
+ ybb_f3_b0_4=-0.000355423892239
+ ybb_f3_b1_4=0.000319195202303
+ ybb_f3_b0_5=-0.000205297765175
+ ybb_f3_b1_5=-0.000625264903001
+ ybb_f3_b0_6=0.000557299624708
+ ybb_f3_b1_6=0.000194962747339
+ ybb_f3_b0_7=0.0231710285206
+ ybb_f3_b1_7=0.0102676013237
+ yaa_r3_d=0.00202251192258
+ yaa_r3_e=0.00145474156694
+ yaa_r3_b0_1=-0.00020010485315
+ yaa_r3_b1_1=0.00713990362216
+ yaa_r3_b0_2=-1.01942465793e-05
+ yaa_r3_b1_2=-0.0011801156928
+ yaa_r3_b0_3=-0.000482870474506
+ yaa_r3_b1_3=0.0167444687504
+ yaa_r3_b0_4=-0.000650750475319
+ yaa_r3_b1_4=0.000130687075641
+ yaa_r3_b0_5=1.06193189176e-05
+ yaa_r3_b1_5=-0.000737593245865
+ yaa_r3_b0_6=0.000566178787307
+ yaa_r3_b1_6=0.000287971299252
+ yaa_r3_b0_7=0.0229898362792
+ yaa_r3_b1_7=0.0101957445093
+ yba_r3_d=0.000449045791664
+ yba_r3_e=-0.000109349471454
+ yba_r3_b0_1=5.45723715623e-05
+ yba_r3_b1_1=6.38107737845e-05
+ yba_r3_b0_2=-6.42919333579e-05
+ yba_r3_b1_2=8.83687738094e-05
+ yba_r3_b0_3=-0.00271384711464
+ yba_r3_b1_3=-0.00360320622101
+ yba_r3_b0_4=-4.83017443413e-05
+ yba_r3_b1_4=4.73546702171e-05
+ yba_r3_b0_5=-7.58337272529e-05
+ yba_r3_b1_5=-0.000119676285009
+ yba_r3_b0_6=0.000133160129941
+ yba_r3_b1_6=1.60144761277e-05
+ yba_r3_b0_7=0.00658746336046
+ yba_r3_b1_7=0.00245815238078
+ yab_r3_d=0.00676775987666
+ yab_r3_e=-0.00135818274335
+ yab_r3_b0_1=0.00156645199397
+ yab_r3_b1_1=0.0300078419494
+ yab_r3_b0_2=-0.00380629980667
+ yab_r3_b1_2=-0.0317895957576
+ yab_r3_b0_3=0.0514716599518
+ yab_r3_b1_3=-0.0542521783271
+ yab_r3_b0_4=-0.000322371733128
+ yab_r3_b1_4=0.000509119311202
+ yab_r3_b0_5=-0.000228265322259
+ yab_r3_b1_5=-0.00103704660383
+ yab_r3_b0_6=0.000943197025838
+ yab_r3_b1_6=0.000477730639955
+ yab_r3_b0_7=0.0535286501317
+ yab_r3_b1_7=0.0348441535342
+ ybb_r3_d=0.00239690102328
+ ybb_r3_e=0.00135591440925
+ ybb_r3_b0_1=6.2070971122e-05
+ ybb_r3_b1_1=0.000319564822714
+ ybb_r3_b0_2=-0.000313049489125
+ ybb_r3_b1_2=0.00544455679141
+ ybb_r3_b0_3=-0.000961646138348
+ ybb_r3_b1_3=0.0178225831713
+ ybb_r3_b0_4=-0.000429413238267
+ ybb_r3_b1_4=0.000297571148062
+ ybb_r3_b0_5=-0.000388075134105
+ ybb_r3_b1_5=-0.000564543055967
+ ybb_r3_b0_6=0.000563384066384
+ ybb_r3_b1_6=2.62629122484e-05
+ ybb_r3_b0_7=0.018890396941
+ ybb_r3_b1_7=0.00836354579131
+ scale_f_0=0.999999563298
+ scale_f_1=0.998171330507
+ scale_f_2=0.997632211286
+ scale_f_3=0.997969564908
+ scale_f_4=0.998847553887
+ scale_f_5=1.00000007907
+ scale_f_6=1.00025913471
+ scale_f_7=1.00052210584
+ scale_f_8=1.00063905479
+ scale_f_9=1.000492517
+ scale_f_10=0.999999329851
+ scale_f_11=1.00118997898
+ scale_f_12=1.00178981969
+ scale_f_13=1.00179002466
+ scale_f_14=1.00118914399
+ scale_f_15=1.00000019789
+ scale_r_0=1.00000068332
+ scale_r_1=0.99817741774
+ scale_r_2=0.997637028444
+ scale_r_3=0.997972299456
+ scale_r_4=0.998850135192
+ scale_r_5=0.999999798886
+ scale_r_6=1.00025970291
+ scale_r_7=1.00052341199
+ scale_r_8=1.00063928281
+ scale_r_9=1.00049285355
+ scale_r_10=0.999999304341
+ scale_r_11=1.00119008188
+ scale_r_12=1.00179104224
+ scale_r_13=1.00179001159
+ scale_r_14=1.0011904947
+ scale_r_15=1.00000046224
+ idd_f_0=0.00328897
+ idd_f_1=0.000161589333333
+ idd_r_0=0.00328897
+ idd_r_1=0.000161589333333
+ idd_idle=0.000230397
+ r_iptat=26025.2123967
+ below_t=10
+ above_t=15
+ code_t=13
+ isat_f0=0.0327860551436
+ isat_f1=0.0296815884497
+ isat_f2=0.0255432174068
+ isat_f3=0.012048494492
+ isat_ratio_f=0.717787001103
+ isat_r0=0.0328844810984
+ isat_r1=0.0297740938882
+ isat_r2=0.025626100395
+ isat_r3=0.0120909698255
+ isat_ratio_r=0.717827529627
