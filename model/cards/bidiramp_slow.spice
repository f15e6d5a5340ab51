* bidiramp model, corner slow at 1.425 V and -40 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0359639816421
+ a1_1=0.0752870922619
+ a0_2=0.0388784778722
+ a1_2=0.0478887850732
+ a0_3=1.43457742433
+ a1_3=0.0706762348913
+ a0_4=1.49023877444
+ a1_4=0.0844724912055
+ a0_5=1.55877385305
+ a1_5=0.105126929601
+ a0_6=1.64200683575
+ a1_6=0.136099374747
+ a0_7=4.32127612947
+ a1_7=2.15177987277
+ yaa_f0_d=-0.000860391803262
+ yaa_f0_e=0.00202651205317
+ yaa_f0_b0_1=0.000141964524203
+ yaa_f0_b1_1=-0.000208320360145
+ yaa_f0_b0_2=-0.000373213430565
+ yaa_f0_b1_2=0.00601426303015
+ yaa_f0_b0_3=0.000128616120348
+ yaa_f0_b1_3=-3.3603456772e-05
+ yaa_f0_b0_4=-1.86152240442e-05
+ yaa_f0_b1_4=0.000378915451887
+ yaa_f0_b0_5=-0.000843690105114
+ yaa_f0_b1_5=-0.000313594274941
+ yaa_f0_b0_6=0.000905065047899
+ yaa_f0_b1_6=0.0173658412462
+ yaa_f0_b0_7=0.0280428250911
+ yaa_f0_b1_7=0.0184643939997
+ yba_f0_d=-0.00354092677764
+ yba_f0_e=0.000574347993754
+ yba_f0_b0_1=0.000989105933012
+ yba_f0_b1_1=0.0168315464524
+ yba_f0_b0_2=-0.00217071712981
+ yba_f0_b1_2=-0.017519331096
+ yba_f0_b0_3=7.204841377e-05
+ yba_f0_b1_3=-1.58367331077e-06
+ yba_f0_b0_4=3.00330440924e-05
+ yba_f0_b1_4=0.000140698413104
+ yba_f0_b0_5=-0.000170270281162
+ yba_f0_b1_5=0.000357959812091
+ yba_f0_b0_6=0.035591052146
+ yba_f0_b1_6=-0.0391610630931
+ yba_f0_b0_7=0.0451522816192
+ yba_f0_b1_7=0.0527503174693
+ yab_f0_d=-0.000632035476747
+ yab_f0_e=0.000126801326346
+ yab_f0_b0_1=5.82747750655e-05
+ yab_f0_b1_1=2.99053687901e-05
+ yab_f0_b0_2=-6.67555000568e-05
+ yab_f0_b1_2=0.000119153985792
+ yab_f0_b0_3=-9.95447478759e-06
+ yab_f0_b1_3=-1.22922921645e-05
+ yab_f0_b0_4=5.32549756037e-05
+ yab_f0_b1_4=-1.88495583777e-05
+ yab_f0_b0_5=6.56610957182e-05
+ yab_f0_b1_5=8.4475955611e-05
+ yab_f0_b0_6=-0.00443756888978
+ yab_f0_b1_6=-0.00493898493588
+ yab_f0_b0_7=0.0146547359939
+ yab_f0_b1_7=0.00667989405418
+ ybb_f0_d=-0.00166475525766
+ ybb_f0_e=0.00221684981894
+ ybb_f0_b0_1=-0.000193778883948
+ ybb_f0_b1_1=0.00667310191575
+ ybb_f0_b0_2=3.04516870203e-05
+ ybb_f0_b1_2=-0.000622161829779
+ ybb_f0_b0_3=5.62161514181e-05
+ ybb_f0_b1_3=3.86059592688e-05
+ ybb_f0_b0_4=-0.000191884287884
+ ybb_f0_b1_4=0.000119600518109
+ ybb_f0_b0_5=-0.000286802134027
+ ybb_f0_b1_5=-0.000364298679501
+ ybb_f0_b0_6=0.000387421621779
+ ybb_f0_b1_6=0.0161831858121
+ ybb_f0_b0_7=0.0336995083076
+ ybb_f0_b1_7=0.0218550376912
+ yaa_r0_d=-0.00164008485596
+ yaa_r0_e=0.00221335862672
+ yaa_r0_b0_1=-0.000194147228894
+ yaa_r0_b1_1=0.00667475988206
+ yaa_r0_b0_2=3.13616238973e-05
+ yaa_r0_b1_2=-0.000630495213903
+ yaa_r0_b0_3=6.19057097625e-05
+ yaa_r0_b1_3=3.56680418025e-05
+ yaa_r0_b0_4=-0.000184349733698
+ yaa_r0_b1_4=0.000145074936364
+ yaa_r0_b0_5=-0.000388824072923
+ yaa_r0_b1_5=-0.000372757706714
+ yaa_r0_b0_6=0.00066022043213
+ yaa_r0_b1_6=0.0164241748397
+ yaa_r0_b0_7=0.0330859475027
+ yaa_r0_b1_7=0.0215125821412
+ yba_r0_d=-0.000626188238127
+ yba_r0_e=0.000125778676125
+ yba_r0_b0_1=5.81255502043e-05
+ yba_r0_b1_1=2.92338706187e-05
+ yba_r0_b0_2=-6.66140043289e-05
+ yba_r0_b1_2=0.000119506512467
+ yba_r0_b0_3=-1.15585917742e-05
+ yba_r0_b1_3=-9.95985020841e-06
+ yba_r0_b0_4=4.3843791006e-05
+ yba_r0_b1_4=-2.73394801223e-05
+ yba_r0_b0_5=0.000100174491007
+ yba_r0_b1_5=7.0628000047e-05
+ yba_r0_b0_6=-0.00446330865162
+ yba_r0_b1_6=-0.00491356289114
+ yba_r0_b0_7=0.0146381425241
+ yba_r0_b1_7=0.00665440977862
+ yab_r0_d=-0.00354209882474
+ yab_r0_e=0.000577237069208
+ yab_r0_b0_1=0.000990280836207
+ yab_r0_b1_1=0.0168373027855
+ yab_r0_b0_2=-0.00217377798382
+ yab_r0_b1_2=-0.0175324096625
+ yab_r0_b0_3=4.18231962539e-05
+ yab_r0_b1_3=-4.12582934376e-06
+ yab_r0_b0_4=7.92176850458e-05
+ yab_r0_b1_4=4.77692145732e-05
+ yab_r0_b0_5=9.68005431751e-05
+ yab_r0_b1_5=0.000544212162891
+ yab_r0_b0_6=0.0353198474981
+ yab_r0_b1_6=-0.0393104565198
+ yab_r0_b0_7=0.0453647691717
+ yab_r0_b1_7=0.0527902503482
+ ybb_r0_d=-0.000893021026739
+ ybb_r0_e=0.00203366698884
+ ybb_r0_b0_1=0.000142944318515
+ ybb_r0_b1_1=-0.000203462733566
+ ybb_r0_b0_2=-0.000374613713782
+ ybb_r0_b1_2=0.00601585306082
+ ybb_r0_b0_3=0.000134700557505
+ ybb_r0_b1_3=-3.79752070963e-05
+ ybb_r0_b0_4=-6.19265904399e-06
+ ybb_r0_b1_4=0.000406597929057
+ ybb_r0_b0_5=-0.00094962599383
+ ybb_r0_b1_5=-0.000316207525705
+ ybb_r0_b0_6=0.000825095905583
+ ybb_r0_b1_6=0.0170909538359
+ ybb_r0_b0_7=0.0286742831387
+ ybb_r0_b1_7=0.0188117106161
+ yaa_f1_d=0.000513624206188
+ yaa_f1_e=0.00174124170781
+ yaa_f1_b0_1=0.000111665591957
+ yaa_f1_b1_1=-4.82138617648e-05
+ yaa_f1_b0_2=-0.000349859623934
+ yaa_f1_b1_2=0.00582971130839
+ yaa_f1_b0_3=6.34984333176e-05
+ yaa_f1_b1_3=-5.85285253087e-06
+ yaa_f1_b0_4=5.64594206773e-07
+ yaa_f1_b1_4=0.000116341872847
+ yaa_f1_b0_5=-0.000930673001359
+ yaa_f1_b1_5=0.0175002287394
+ yaa_f1_b0_6=0.000498727734403
+ yaa_f1_b1_6=-7.23928125397e-05
+ yaa_f1_b0_7=0.0240392650796
+ yaa_f1_b1_7=0.0142113296858
+ yba_f1_d=-0.000232585632934
+ yba_f1_e=-4.23320957841e-05
+ yba_f1_b0_1=0.00120657924834
+ yba_f1_b1_1=0.0213855031523
+ yba_f1_b0_2=-0.00274742173925
+ yba_f1_b1_2=-0.0224523833182
+ yba_f1_b0_3=8.77003419162e-05
+ yba_f1_b1_3=0.00021470354
+ yba_f1_b0_4=-0.00107069353862
+ yba_f1_b1_4=1.06556656117e-05
+ yba_f1_b0_5=0.0431611893279
+ yba_f1_b1_5=-0.04450843468
+ yba_f1_b0_6=-4.07816844544e-05
+ yba_f1_b1_6=0.000215784813101
+ yba_f1_b0_7=0.0472637325293
+ yba_f1_b1_7=0.0475379456442
+ yab_f1_d=-0.000103757708347
+ yab_f1_e=7.48875113731e-06
+ yab_f1_b0_1=5.67473170265e-05
+ yab_f1_b1_1=4.34142629533e-05
+ yab_f1_b0_2=-6.5840653319e-05
+ yab_f1_b1_2=0.000106974676702
+ yab_f1_b0_3=2.49348697352e-05
+ yab_f1_b1_3=1.7981827869e-06
+ yab_f1_b0_4=-3.31374706635e-05
+ yab_f1_b1_4=7.5608805801e-05
+ yab_f1_b0_5=-0.00360770086279
+ yab_f1_b1_5=-0.00442249087736
+ yab_f1_b0_6=3.0473448867e-05
+ yab_f1_b1_6=1.5641689761e-05
+ yab_f1_b0_7=0.0108707611987
+ yab_f1_b1_7=0.00470495149375
+ ybb_f1_d=-0.000117908454106
+ ybb_f1_e=0.001893867924
+ ybb_f1_b0_1=-0.00019925408101
+ ybb_f1_b1_1=0.00683595193963
+ ybb_f1_b0_2=1.97552197183e-05
+ ybb_f1_b1_2=-0.000820997983289
+ ybb_f1_b0_3=9.38262725623e-06
+ ybb_f1_b1_3=7.25543528935e-05
+ ybb_f1_b0_4=-0.000218263933394
+ ybb_f1_b1_4=-9.99237112559e-05
+ ybb_f1_b0_5=-0.000496113688501
+ ybb_f1_b1_5=0.0159158431739
+ ybb_f1_b0_6=0.000409453349281
+ ybb_f1_b1_6=0.000217134229648
+ ybb_f1_b0_7=0.0292091276091
+ ybb_f1_b1_7=0.0171132988493
+ yaa_r1_d=-0.00010907350168
+ yaa_r1_e=0.00189344320887
+ yaa_r1_b0_1=-0.00019973816268
+ yaa_r1_b1_1=0.0068365225279
+ yaa_r1_b0_2=2.07828388572e-05
+ yaa_r1_b1_2=-0.000828573098535
+ yaa_r1_b0_3=9.1031136897e-06
+ yaa_r1_b1_3=8.14509437452e-05
+ yaa_r1_b0_4=-0.000276174924854
+ yaa_r1_b1_4=-0.000116190647039
+ yaa_r1_b0_5=-0.000250494487423
+ yaa_r1_b1_5=0.0161924190632
+ yaa_r1_b0_6=0.00036776042556
+ yaa_r1_b1_6=0.00017668251321
+ yaa_r1_b0_7=0.0287429613323
+ yaa_r1_b1_7=0.0168427781418
+ yba_r1_d=-0.000101616696887
+ yba_r1_e=7.41253521843e-06
+ yba_r1_b0_1=5.66030673132e-05
+ yba_r1_b1_1=4.28465098818e-05
+ yba_r1_b0_2=-6.57003016092e-05
+ yba_r1_b1_2=0.000107220878051
+ yba_r1_b0_3=2.20937106177e-05
+ yba_r1_b1_3=-1.93276730742e-07
+ yba_r1_b0_4=-1.56481696878e-05
+ yba_r1_b1_4=6.82518192884e-05
+ yba_r1_b0_5=-0.0036394670876
+ yba_r1_b1_5=-0.00441663477764
+ yba_r1_b0_6=4.72220768207e-05
+ yba_r1_b1_6=2.18154125905e-05
+ yba_r1_b0_7=0.0108681187438
+ yba_r1_b1_7=0.0046922355595
+ yab_r1_d=-0.000253699038243
+ yab_r1_e=-3.4925766936e-05
+ yab_r1_b0_1=0.00120869068575
+ yab_r1_b1_1=0.0213983111599
+ yab_r1_b0_2=-0.00275197899703
+ yab_r1_b1_2=-0.0224722358478
+ yab_r1_b0_3=0.000100856702007
+ yab_r1_b1_3=0.000186953041091
+ yab_r1_b0_4=-0.000919316382046
+ yab_r1_b1_4=0.000130960765662
+ yab_r1_b0_5=0.0430628376213
+ yab_r1_b1_5=-0.0448417720343
+ yab_r1_b0_6=-5.18592428551e-05
+ yab_r1_b1_6=0.000385370657082
+ yab_r1_b0_7=0.0475119827781
+ yab_r1_b1_7=0.0476476555398
+ ybb_r1_d=0.000516923587754
+ ybb_r1_e=0.00174036509115
+ ybb_r1_b0_1=0.000112483642192
+ ybb_r1_b1_1=-4.3881842451e-05
+ ybb_r1_b0_2=-0.000351139240271
+ ybb_r1_b1_2=0.00583145847849
+ ybb_r1_b0_3=6.56319274991e-05
+ ybb_r1_b1_3=3.82612319208e-06
+ ybb_r1_b0_4=-6.45813771029e-05
+ ybb_r1_b1_4=0.000106209542611
+ ybb_r1_b0_5=-0.000971246813876
+ ybb_r1_b1_5=0.0173223506855
+ ybb_r1_b0_6=0.000457823459765
+ ybb_r1_b1_6=-0.000114402673619
+ ybb_r1_b0_7=0.0244713395724
+ ybb_r1_b1_7=0.0144229857319
+ yaa_f2_d=0.00158190431044
+ yaa_f2_e=0.0015229682078
+ yaa_f2_b0_1=8.49392516391e-05
+ yaa_f2_b1_1=0.000136112035703
+ yaa_f2_b0_2=-0.000329744124011
+ yaa_f2_b1_2=0.00563360454911
+ yaa_f2_b0_3=0.000101544404829
+ yaa_f2_b1_3=1.72504927023e-07
+ yaa_f2_b0_4=-0.00100744840548
+ yaa_f2_b1_4=0.018085563951
+ yaa_f2_b0_5=-0.000311336079732
+ yaa_f2_b1_5=-0.000419386805317
+ yaa_f2_b0_6=0.000436248126467
+ yaa_f2_b1_6=3.68144514606e-06
+ yaa_f2_b0_7=0.0209875886834
+ yaa_f2_b1_7=0.0108021285603
+ yba_f2_d=0.00328619657329
+ yba_f2_e=-0.000691770875908
+ yba_f2_b0_1=0.00140481438072
+ yba_f2_b1_1=0.0258906346389
+ yba_f2_b0_2=-0.00330673034156
+ yba_f2_b1_2=-0.0273306585589
+ yba_f2_b0_3=1.8390003404e-05
+ yba_f2_b1_3=0.000262114090779
+ yba_f2_b0_4=0.0467317379516
+ yba_f2_b1_4=-0.0494173634001
+ yba_f2_b0_5=0.000260328610768
+ yba_f2_b1_5=-0.000810163158922
+ yba_f2_b0_6=0.000572852673552
+ yba_f2_b1_6=0.000587233363007
+ yba_f2_b0_7=0.0508655508752
+ yba_f2_b1_7=0.0412879114897
+ yab_f2_d=0.000240577011113
+ yab_f2_e=-6.63949646742e-05
+ yab_f2_b0_1=5.55638418362e-05
+ yab_f2_b1_1=5.38617410044e-05
+ yab_f2_b0_2=-6.50339466823e-05
+ yab_f2_b1_2=9.73233905653e-05
+ yab_f2_b0_3=3.15980976023e-05
+ yab_f2_b1_3=1.37943925261e-05
+ yab_f2_b0_4=-0.00314968459589
+ yab_f2_b1_4=-0.00386832041471
+ yab_f2_b0_5=-6.84535015651e-05
+ yab_f2_b1_5=-9.54761064427e-05
+ yab_f2_b0_6=0.000111947732386
+ yab_f2_b1_6=1.04751878079e-05
+ yab_f2_b0_7=0.00833062766822
+ yab_f2_b1_7=0.00335126309177
+ ybb_f2_d=0.00110525675096
+ ybb_f2_e=0.00164260370081
+ ybb_f2_b0_1=-0.00020104861236
+ ybb_f2_b1_1=0.00700538034697
+ ybb_f2_b0_2=5.36700455933e-06
+ ybb_f2_b1_2=-0.00101444528595
+ ybb_f2_b0_3=5.92722056e-05
+ ybb_f2_b1_3=8.06910656429e-05
+ ybb_f2_b0_4=-0.00110296529531
+ ybb_f2_b1_4=0.0164077446929
+ ybb_f2_b0_5=0.000134352485
+ ybb_f2_b1_5=-0.000579213171654
+ ybb_f2_b0_6=0.000410050518538
+ ybb_f2_b1_6=0.000284569235901
+ ybb_f2_b0_7=0.0258833620399
+ ybb_f2_b1_7=0.0132836406157
+ yaa_r2_d=0.001097565624
+ yaa_r2_e=0.00164594274475
+ yaa_r2_b0_1=-0.00020161703537
+ yaa_r2_b1_1=0.00700394672229
+ yaa_r2_b0_2=6.49470572979e-06
+ yaa_r2_b1_2=-0.00102059841926
+ yaa_r2_b0_3=1.80048476121e-05
+ yaa_r2_b1_3=7.90698370113e-05
+ yaa_r2_b0_4=-0.000862797410854
+ yaa_r2_b1_4=0.0166984491597
+ yaa_r2_b0_5=1.45221490454e-05
+ yaa_r2_b1_5=-0.000649395774692
+ yaa_r2_b0_6=0.000449696996063
+ yaa_r2_b1_6=0.000269268478063
+ yaa_r2_b0_7=0.0255587299356
+ yaa_r2_b1_7=0.013083970547
+ yba_r2_d=0.000240431169459
+ yba_r2_e=-6.6041218613e-05
+ yba_r2_b0_1=5.54536842047e-05
+ yba_r2_b1_1=5.37874584483e-05
+ yba_r2_b0_2=-6.49252029812e-05
+ yba_r2_b1_2=9.72932870175e-05
+ yba_r2_b0_3=4.01860055337e-05
+ yba_r2_b1_3=8.96764613203e-06
+ yba_r2_b0_4=-0.0031923148361
+ yba_r2_b1_4=-0.00387338069627
+ yba_r2_b0_5=-2.39670583765e-05
+ yba_r2_b1_5=-9.33962098617e-05
+ yba_r2_b0_6=0.00010392763958
+ yba_r2_b1_6=2.06790994673e-05
+ yba_r2_b0_7=0.00832796298908
+ yba_r2_b1_7=0.00334609494175
+ yab_r2_d=0.00329255359516
+ yab_r2_e=-0.000692117759336
+ yab_r2_b0_1=0.00140734929059
+ yab_r2_b1_1=0.025910569176
+ yab_r2_b0_2=-0.00331238988175
+ yab_r2_b1_2=-0.0273579901413
+ yab_r2_b0_3=0.000139031496795
+ yab_r2_b1_3=0.000337837999385
+ yab_r2_b0_4=0.0466919684015
+ yab_r2_b1_4=-0.0499803148083
+ yab_r2_b0_5=0.000451249959119
+ yab_r2_b1_5=-0.000342591528115
+ yab_r2_b0_6=0.000367038126727
+ yab_r2_b1_6=0.00054756242344
+ yab_r2_b0_7=0.0509907226087
+ yab_r2_b1_7=0.0413153533207
+ ybb_r2_d=0.00160104809505
+ ybb_r2_e=0.00151936055257
+ ybb_r2_b0_1=8.56309422825e-05
+ ybb_r2_b1_1=0.000139246696181
+ ybb_r2_b0_2=-0.000330903740004
+ ybb_r2_b1_2=0.0056358878613
+ ybb_r2_b0_3=6.00388540632e-05
+ ybb_r2_b1_3=-7.45704854842e-07
+ ybb_r2_b0_4=-0.00101548297179
+ ybb_r2_b1_4=0.0179815042266
+ ybb_r2_b0_5=-0.000442382720867
+ ybb_r2_b1_5=-0.000503666610439
+ ybb_r2_b0_6=0.000487961811799
+ ybb_r2_b1_6=-1.05261994664e-05
+ ybb_r2_b0_7=0.0213339237228
+ ybb_r2_b1_7=0.0109457224684
+ yaa_f3_d=0.00242520271629
+ yaa_f3_e=0.00135218103453
+ yaa_f3_b0_1=6.14574226485e-05
+ yaa_f3_b1_1=0.000314675127798
+ yaa_f3_b0_2=-0.000312269770488
+ yaa_f3_b1_2=0.00544835471948
+ yaa_f3_b0_3=-0.000958552423427
+ yaa_f3_b1_3=0.0177946693732
+ yaa_f3_b0_4=-7.49944438232e-05
+ yaa_f3_b1_4=0.000488306791298
+ yaa_f3_b0_5=-0.000632571411753
+ yaa_f3_b1_5=-0.000398865912819
+ yaa_f3_b0_6=0.000532133385537
+ yaa_f3_b1_6=-9.48323260831e-05
+ yaa_f3_b0_7=0.0187041479276
+ yaa_f3_b1_7=0.00804524553591
+ yba_f3_d=0.00675178021999
+ yba_f3_e=-0.00134360641074
+ yba_f3_b0_1=0.00156924967374
+ yba_f3_b1_1=0.0301094021437
+ yba_f3_b0_2=-0.00380886610267
+ yba_f3_b1_2=-0.0318738205004
+ yba_f3_b0_3=0.0512412162807
+ yba_f3_b1_3=-0.0533002019439
+ yba_f3_b0_4=-0.000820028044633
+ yba_f3_b1_4=-0.000657178353034
+ yba_f3_b0_5=0.000771177289255
+ yba_f3_b1_5=-0.00103415413506
+ yba_f3_b0_6=0.000762561147273
+ yba_f3_b1_6=0.000770195718828
+ yba_f3_b0_7=0.0546159360679
+ yba_f3_b1_7=0.0346881622375
+ yab_f3_d=0.000451126242277
+ yab_f3_e=-0.000108886095107
+ yab_f3_b0_1=5.48700570615e-05
+ yab_f3_b1_1=6.37343336847e-05
+ yab_f3_b0_2=-6.45665530605e-05
+ yab_f3_b1_2=8.8602870123e-05
+ yab_f3_b0_3=-0.00267103081566
+ yab_f3_b1_3=-0.0035809884844
+ yab_f3_b0_4=-0.000134777116844
+ yab_f3_b1_4=4.40064717229e-05
+ yab_f3_b0_5=-5.99807401772e-05
+ yab_f3_b1_5=-0.000162485584715
+ yab_f3_b0_6=0.000151154689703
+ yab_f3_b1_6=2.99238661768e-05
+ yab_f3_b0_7=0.00665772593739
+ yab_f3_b1_7=0.00246589433323
+ ybb_f3_d=0.00208643751195
+ ybb_f3_e=0.00144239875155
+ ybb_f3_b0_1=-0.00020049939248
+ ybb_f3_b1_1=0.00715009549724
+ ybb_f3_b0_2=-1.06038739399e-05
+ ybb_f3_b1_2=-0.00117755723434
+ ybb_f3_b0_3=-0.0006982882109
+ ybb_f3_b1_3=0.0163607334175
+ ybb_f3_b0_4=-0.000322196424339
+ ybb_f3_b1_4=0.00031327789365
+ ybb_f3_b0_5=-0.000227858386117
+ ybb_f3_b1_5=-0.000595430222054
+ ybb_f3_b0_6=0.000550395524946
+ ybb_f3_b1_6=0.000176117638029
+ ybb_f3_b0_7=0.0234487298013
+ ybb_f3_b1_7=0.0101656753494
+ yaa_r3_d=0.00204080622941
+ yaa_r3_e=0.00145455401669
+ yaa_r3_b0_1=-0.000200792590152
+ yaa_r3_b1_1=0.00714973482895
+ yaa_r3_b0_2=-9.69058904744e-06
+ yaa_r3_b1_2=-0.00118384269413
+ yaa_r3_b0_3=-0.000504356484957
+ yaa_r3_b1_3=0.0167501138247
+ yaa_r3_b0_4=-0.000623484151137
+ yaa_r3_b1_4=0.000124361957057
+ yaa_r3_b0_5=-8.06867334507e-06
+ yaa_r3_b1_5=-0.000713751562684
+ yaa_r3_b0_6=0.00056109426647
+ yaa_r3_b1_6=0.000272520563561
+ yaa_r3_b0_7=0.0232728581992
+ yaa_r3_b1_7=0.0100999965856
+ yba_r3_d=0.000456491182706
+ yba_r3_e=-0.000110085629469
+ yba_r3_b0_1=5.4732129968e-05
+ yba_r3_b1_1=6.39108069822e-05
+ yba_r3_b0_2=-6.44466551527e-05
+ yba_r3_b1_2=8.8376133754e-05
+ yba_r3_b0_3=-0.00272368657879
+ yba_r3_b1_3=-0.00361165672812
+ yba_r3_b0_4=-3.98746429327e-05
+ yba_r3_b1_4=4.77982393565e-05
+ yba_r3_b0_5=-8.11420747295e-05
+ yba_r3_b1_5=-0.000111328599467
+ yba_r3_b0_6=0.000130146716556
+ yba_r3_b1_6=1.1235222108e-05
+ yba_r3_b0_7=0.00663171851777
+ yba_r3_b1_7=0.00244337851374
+ yab_r3_d=0.00686022616674
+ yab_r3_e=-0.00136626414454
+ yab_r3_b0_1=0.00157047732347
+ yab_r3_b1_1=0.0301177112411
+ yab_r3_b0_2=-0.00381392467371
+ yab_r3_b1_2=-0.0318983455279
+ yab_r3_b0_3=0.0516009614115
+ yab_r3_b1_3=-0.0542446978702
+ yab_r3_b0_4=-0.000289743528166
+ yab_r3_b1_4=0.000569496906119
+ yab_r3_b0_5=-0.000356112016185
+ yab_r3_b1_5=-0.0010152416772
+ yab_r3_b0_6=0.000975694352531
+ yab_r3_b1_6=0.000413897435115
+ yab_r3_b0_7=0.0546614703158
+ yab_r3_b1_7=0.0344030517454
+ ybb_r3_d=0.00242370212014
+ ybb_r3_e=0.00135425598136
+ ybb_r3_b0_1=6.24426660859e-05
+ ybb_r3_b1_1=0.000320091227848
+ ybb_r3_b0_2=-0.000313666651938
+ ybb_r3_b1_2=0.00544944015073
+ ybb_r3_b0_3=-0.000978530470212
+ ybb_r3_b1_3=0.0178302228704
+ ybb_r3_b0_4=-0.00040470142578
+ ybb_r3_b1_4=0.000282069233944
+ ybb_r3_b0_5=-0.000395496018314
+ ybb_r3_b1_5=-0.000534927311481
+ ybb_r3_b0_6=0.000552404670632
+ ybb_r3_b1_6=1.24159241145e-05
+ ybb_r3_b0_7=0.0190537910102
+ ybb_r3_b1_7=0.00823876211224
+ scale_f_0=0.999999692867
+ scale_f_1=0.99817343987
+ scale_f_2=0.997635030624
+ scale_f_3=0.997972121089
+ scale_f_4=0.9988505748
+ scale_f_5=0.999999956807
+ scale_f_6=1.00026278487
+ scale_f_7=1.00052724155
+ scale_f_8=1.00064331375
+ scale_f_9=1.00049658771
+ scale_f_10=1.00000062366
+ scale_f_11=1.00119368095
+ scale_f_12=1.00179434319
+ scale_f_13=1.00179523293
+ scale_f_14=1.00119304202
+ scale_f_15=1.000000556
+ scale_r_0=0.999999398821
+ scale_r_1=0.998178099686
+ scale_r_2=0.997639866533
+ scale_r_3=0.997974894656
+ scale_r_4=0.998851730698
+ scale_r_5=0.999999773089
+ scale_r_6=1.00026352981
+ scale_r_7=1.00052726048
+ scale_r_8=1.00064390001
+ scale_r_9=1.00049579211
+ scale_r_10=0.999999551161
+ scale_r_11=1.00119283224
+ scale_r_12=1.00179636337
+ scale_r_13=1.00179614046
+ scale_r_14=1.00119374856
+ scale_r_15=1.00000028251
+ idd_f_0=0.00328897
+ idd_f_1=0.000161589333333
+ idd_r_0=0.00328897
+ idd_r_1=0.000161589333333
+ idd_idle=0.000230397
+ r_iptat=26025.2123967
+ below_t=10
+ above_t=15
+ code_t=13
+ isat_f0=0.0326941517685
+ isat_f1=0.0295868767317
+ isat_f2=0.0253641705046
+ isat_f3=0.0119109462731
+ isat_ratio_f=0.713478437236
+ isat_r0=0.0327912120362
+ isat_r1=0.0296780624
+ isat_r2=0.0254456065196
+ isat_r3=0.0119525981535
+ isat_ratio_r=0.713519494363
