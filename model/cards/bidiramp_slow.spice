* bidiramp model, corner slow at 1.425 V and -40 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0359478495001
+ a1_1=0.075281155142
+ a0_2=0.0388685882053
+ a1_2=0.047873526844
+ a0_3=1.42786686454
+ a1_3=0.0711676182153
+ a0_4=1.4829278429
+ a1_4=0.0849066370134
+ a0_5=1.55063027562
+ a1_5=0.105382570159
+ a0_6=1.6329574419
+ a1_6=0.136139226672
+ a0_7=4.26589331187
+ a1_7=2.11869545586
+ yaa_f0_d=-0.000854473303445
+ yaa_f0_e=0.00202933900412
+ yaa_f0_b0_1=0.000141418579737
+ yaa_f0_b1_1=-0.000207782315792
+ yaa_f0_b0_2=-0.000372371024719
+ yaa_f0_b1_2=0.00600847383634
+ yaa_f0_b0_3=0.00013292304849
+ yaa_f0_b1_3=-3.76178946395e-05
+ yaa_f0_b0_4=-1.38728898145e-05
+ yaa_f0_b1_4=0.000395998600693
+ yaa_f0_b0_5=-0.000875648492485
+ yaa_f0_b1_5=-0.000319511652572
+ yaa_f0_b0_6=0.000924102715958
+ yaa_f0_b1_6=0.0173528664943
+ yaa_f0_b0_7=0.0276470365496
+ yaa_f0_b1_7=0.0183905425472
+ yba_f0_d=-0.00353004738803
+ yba_f0_e=0.000581818123279
+ yba_f0_b0_1=0.000987365657021
+ yba_f0_b1_1=0.0167721932759
+ yba_f0_b0_2=-0.00216695495215
+ yba_f0_b1_2=-0.0174589074741
+ yba_f0_b0_3=6.73166649046e-05
+ yba_f0_b1_3=-5.39364933953e-06
+ yba_f0_b0_4=5.06121429296e-05
+ yba_f0_b1_4=0.000128517637102
+ yba_f0_b0_5=-0.000133525831014
+ yba_f0_b1_5=0.000406609874847
+ yba_f0_b0_6=0.0354709127698
+ yba_f0_b1_6=-0.0392188635619
+ yba_f0_b0_7=0.0440012451936
+ yba_f0_b1_7=0.0525664192617
+ yab_f0_d=-0.000620064880463
+ yab_f0_e=0.00012634836725
+ yab_f0_b0_1=5.80662508517e-05
+ yab_f0_b1_1=2.88709903532e-05
+ yab_f0_b0_2=-6.65356379885e-05
+ yab_f0_b1_2=0.000119713565644
+ yab_f0_b0_3=-1.18036627635e-05
+ yab_f0_b1_3=-1.29274942892e-05
+ yab_f0_b0_4=5.69490365569e-05
+ yab_f0_b1_4=-2.22957819547e-05
+ yab_f0_b0_5=7.17598320015e-05
+ yab_f0_b1_5=8.85365308689e-05
+ yab_f0_b0_6=-0.00443097722109
+ yab_f0_b1_6=-0.00492929377571
+ yab_f0_b0_7=0.0144451778335
+ yab_f0_b1_7=0.00660155550163
+ ybb_f0_d=-0.00164086283646
+ ybb_f0_e=0.00221693112849
+ ybb_f0_b0_1=-0.000193013685875
+ ybb_f0_b1_1=0.00666483416904
+ ybb_f0_b0_2=2.99128315332e-05
+ ybb_f0_b1_2=-0.00061985857031
+ ybb_f0_b0_3=5.71639628219e-05
+ ybb_f0_b1_3=3.65111777508e-05
+ ybb_f0_b0_4=-0.000184537245868
+ ybb_f0_b1_4=0.000125351568991
+ ybb_f0_b0_5=-0.000308870989611
+ ybb_f0_b1_5=-0.000357831453255
+ ybb_f0_b0_6=0.000406566074871
+ ybb_f0_b1_6=0.0161705609407
+ ybb_f0_b0_7=0.0331359505723
+ ybb_f0_b1_7=0.021711994192
+ yaa_r0_d=-0.00161625742805
+ yaa_r0_e=0.00221337427547
+ yaa_r0_b0_1=-0.000193377251808
+ yaa_r0_b1_1=0.00666648726311
+ yaa_r0_b0_2=3.0816423081e-05
+ yaa_r0_b1_2=-0.000628169047793
+ yaa_r0_b0_3=6.28432171886e-05
+ yaa_r0_b1_3=3.34351552038e-05
+ yaa_r0_b0_4=-0.000176701517496
+ yaa_r0_b1_4=0.000151096158833
+ yaa_r0_b0_5=-0.000410575041094
+ yaa_r0_b1_5=-0.000366198679844
+ yaa_r0_b0_6=0.000677611710933
+ yaa_r0_b1_6=0.0164106310507
+ yaa_r0_b0_7=0.0325308067769
+ yaa_r0_b1_7=0.0213722277528
+ yba_r0_d=-0.000614316053663
+ yba_r0_e=0.000125320294006
+ yba_r0_b0_1=5.79176412657e-05
+ yba_r0_b1_1=2.82110633927e-05
+ yba_r0_b0_2=-6.63949098857e-05
+ yba_r0_b1_2=0.000120058673937
+ yba_r0_b0_3=-1.33699581724e-05
+ yba_r0_b1_3=-1.05325326204e-05
+ yba_r0_b0_4=4.73817581438e-05
+ yba_r0_b1_4=-3.08351090126e-05
+ yba_r0_b0_5=0.000106082862576
+ yba_r0_b1_5=7.47255665264e-05
+ yba_r0_b0_6=-0.00445630145623
+ yba_r0_b1_6=-0.0049039825739
+ yba_r0_b0_7=0.0144289014868
+ yba_r0_b1_7=0.0065767028871
+ yab_r0_d=-0.00353029123429
+ yab_r0_e=0.000584384201099
+ yab_r0_b0_1=0.000988535426904
+ yab_r0_b1_1=0.0167778676028
+ yab_r0_b0_2=-0.00217000358872
+ yab_r0_b1_2=-0.0174718843443
+ yab_r0_b0_3=3.65149426508e-05
+ yab_r0_b1_3=-7.59511937808e-06
+ yab_r0_b0_4=0.000100109638481
+ yab_r0_b1_4=3.39547267295e-05
+ yab_r0_b0_5=0.000132539274241
+ yab_r0_b1_5=0.000593491005539
+ yab_r0_b0_6=0.0352015049779
+ yab_r0_b1_6=-0.0393671801919
+ yab_r0_b0_7=0.0442047070524
+ yab_r0_b1_7=0.0526042914935
+ ybb_r0_d=-0.000886286190481
+ ybb_r0_e=0.00203643387953
+ ybb_r0_b0_1=0.000142383876737
+ ybb_r0_b1_1=-0.000203014503221
+ ybb_r0_b0_2=-0.000373755282208
+ ybb_r0_b1_2=0.00601010767074
+ ybb_r0_b0_3=0.000138873205876
+ ybb_r0_b1_3=-4.22004887191e-05
+ ybb_r0_b0_4=-8.64197989107e-07
+ ybb_r0_b1_4=0.000423751196421
+ ybb_r0_b0_5=-0.000980701488793
+ ybb_r0_b1_5=-0.000321790656876
+ ybb_r0_b0_6=0.000843482188411
+ ybb_r0_b1_6=0.0170785257502
+ ybb_r0_b0_7=0.0282677974357
+ ybb_r0_b1_7=0.0187335584332
+ yaa_f1_d=0.000505365234493
+ yaa_f1_e=0.00174332391065
+ yaa_f1_b0_1=0.000111185492393
+ yaa_f1_b1_1=-4.78120686937e-05
+ yaa_f1_b0_2=-0.000349107388541
+ yaa_f1_b1_2=0.00582407094074
+ yaa_f1_b0_3=6.47818606702e-05
+ yaa_f1_b1_3=-5.37891171166e-06
+ yaa_f1_b0_4=-2.61683645774e-06
+ yaa_f1_b1_4=0.00011481557305
+ yaa_f1_b0_5=-0.000935733389628
+ yaa_f1_b1_5=0.0174898478872
+ yaa_f1_b0_6=0.000508115458142
+ yaa_f1_b1_6=-6.77449470734e-05
+ yaa_f1_b0_7=0.0237437629481
+ yaa_f1_b1_7=0.0142215873835
+ yba_f1_d=-0.000252069809555
+ yba_f1_e=-3.60524507582e-05
+ yba_f1_b0_1=0.0012040876935
+ yba_f1_b1_1=0.0213095110289
+ yba_f1_b0_2=-0.00274238553334
+ yba_f1_b1_2=-0.0223756257425
+ yba_f1_b0_3=9.12803635784e-05
+ yba_f1_b1_3=0.000224405372376
+ yba_f1_b0_4=-0.00111726678122
+ yba_f1_b1_4=2.46170534446e-06
+ yba_f1_b0_5=0.0431668227168
+ yba_f1_b1_5=-0.0445400510837
+ yba_f1_b0_6=-7.188107521e-05
+ yba_f1_b1_6=0.000221442911708
+ yba_f1_b0_7=0.0460894891497
+ yba_f1_b1_7=0.0475497603218
+ yab_f1_d=-0.000102838394048
+ yab_f1_e=8.00577757657e-06
+ yab_f1_b0_1=5.6574966748e-05
+ yab_f1_b1_1=4.29806509868e-05
+ yab_f1_b0_2=-6.566350913e-05
+ yab_f1_b1_2=0.000107180464244
+ yab_f1_b0_3=2.57130755343e-05
+ yab_f1_b1_3=1.7590773204e-06
+ yab_f1_b0_4=-3.46335839803e-05
+ yab_f1_b1_4=7.81516885442e-05
+ yab_f1_b0_5=-0.00359287236044
+ yab_f1_b1_5=-0.00442020159927
+ yab_f1_b0_6=2.90592924457e-05
+ yab_f1_b1_6=1.77614479889e-05
+ yab_f1_b0_7=0.0107455176195
+ yab_f1_b1_7=0.00467535811085
+ ybb_f1_d=-0.000112229383888
+ ybb_f1_e=0.00189373825634
+ ybb_f1_b0_1=-0.000198507283701
+ ybb_f1_b1_1=0.00682738343796
+ ybb_f1_b0_2=1.92139572855e-05
+ ybb_f1_b1_2=-0.000818362265256
+ ybb_f1_b0_3=8.28904020728e-06
+ ybb_f1_b1_3=7.53216091108e-05
+ ybb_f1_b0_4=-0.000221794716266
+ ybb_f1_b1_4=-0.000111059715702
+ ybb_f1_b0_5=-0.000482000360463
+ ybb_f1_b1_5=0.0159152621548
+ ybb_f1_b0_6=0.00041132951422
+ ybb_f1_b1_6=0.000221631226678
+ ybb_f1_b0_7=0.0287642285938
+ ybb_f1_b1_7=0.0170707129635
+ yaa_r1_d=-0.000103493033608
+ yaa_r1_e=0.00189330614032
+ yaa_r1_b0_1=-0.000198984817216
+ yaa_r1_b1_1=0.00682796846764
+ yaa_r1_b0_2=2.0233636812e-05
+ yaa_r1_b1_2=-0.000825925637454
+ yaa_r1_b0_3=8.19832296007e-06
+ yaa_r1_b1_3=8.42996170182e-05
+ yaa_r1_b0_4=-0.000279984441899
+ yaa_r1_b1_4=-0.000127160092183
+ yaa_r1_b0_5=-0.000237122374711
+ yaa_r1_b1_5=0.0161901457422
+ yaa_r1_b0_6=0.000369710533841
+ yaa_r1_b1_6=0.000181968912342
+ yaa_r1_b0_7=0.0283042614021
+ yaa_r1_b1_7=0.0168022346058
+ yba_r1_d=-0.000100594840699
+ yba_r1_e=7.8833686934e-06
+ yba_r1_b0_1=5.64305564869e-05
+ yba_r1_b1_1=4.24137467572e-05
+ yba_r1_b0_2=-6.55231424155e-05
+ yba_r1_b1_2=0.000107425430061
+ yba_r1_b0_3=2.27865868411e-05
+ yba_r1_b1_3=-2.05574302915e-07
+ yba_r1_b0_4=-1.71344853049e-05
+ yba_r1_b1_4=7.05961338646e-05
+ yba_r1_b0_5=-0.00362427398564
+ yba_r1_b1_5=-0.00441391815829
+ yba_r1_b0_6=4.55475151067e-05
+ yba_r1_b1_6=2.36836926917e-05
+ yba_r1_b0_7=0.0107423697055
+ yba_r1_b1_7=0.00466259572435
+ yab_r1_d=-0.000271570272538
+ yab_r1_e=-2.89688169304e-05
+ yab_r1_b0_1=0.00120618618685
+ yab_r1_b1_1=0.0213220645673
+ yab_r1_b0_2=-0.00274691858066
+ yab_r1_b1_2=-0.0223952544206
+ yab_r1_b0_3=0.000103616179093
+ yab_r1_b1_3=0.000195970609864
+ yab_r1_b0_4=-0.00096320409739
+ yab_r1_b1_4=0.000122412905405
+ yab_r1_b0_5=0.0430644337619
+ yab_r1_b1_5=-0.0448697069069
+ yab_r1_b0_6=-8.11171825272e-05
+ yab_r1_b1_6=0.000388803099148
+ yab_r1_b0_7=0.0463279584115
+ yab_r1_b1_7=0.0476549540311
+ ybb_r1_d=0.000508481303069
+ ybb_r1_e=0.0017425132786
+ ybb_r1_b0_1=0.000111992944051
+ ybb_r1_b1_1=-4.35040218217e-05
+ ybb_r1_b0_2=-0.000350375471392
+ ybb_r1_b1_2=0.00582582271139
+ ybb_r1_b0_3=6.71973855857e-05
+ ybb_r1_b1_3=4.38806995826e-06
+ ybb_r1_b0_4=-6.82496756132e-05
+ ybb_r1_b1_4=0.000105102012729
+ ybb_r1_b0_5=-0.000975204466375
+ ybb_r1_b1_5=0.0173109241601
+ ybb_r1_b0_6=0.000467160003232
+ ybb_r1_b1_6=-0.000108729392031
+ ybb_r1_b0_7=0.024170697942
+ ybb_r1_b1_7=0.0144329267407
+ yaa_f2_d=0.00156232071138
+ yaa_f2_e=0.00152496687697
+ yaa_f2_b0_1=8.45265420441e-05
+ yaa_f2_b1_1=0.000136110978918
+ yaa_f2_b0_2=-0.000329073794426
+ yaa_f2_b1_2=0.00562831300673
+ yaa_f2_b0_3=0.000102270265336
+ yaa_f2_b1_3=6.86216619347e-07
+ yaa_f2_b0_4=-0.00101807009083
+ yaa_f2_b1_4=0.0180976144697
+ yaa_f2_b0_5=-0.000305595436233
+ yaa_f2_b1_5=-0.000452496665795
+ yaa_f2_b0_6=0.000447933438197
+ yaa_f2_b1_6=1.61836608678e-05
+ yaa_f2_b0_7=0.020772231729
+ yaa_f2_b1_7=0.0108796013193
+ yba_f2_d=0.00323632024312
+ yba_f2_e=-0.000686454626333
+ yba_f2_b0_1=0.00140149400853
+ yba_f2_b1_1=0.0257970426658
+ yba_f2_b0_2=-0.00330033441272
+ yba_f2_b1_2=-0.0272372796683
+ yba_f2_b0_3=2.20748054595e-05
+ yba_f2_b1_3=0.000287609771763
+ yba_f2_b0_4=0.0466300464738
+ yba_f2_b1_4=-0.0495212156979
+ yba_f2_b0_5=0.000320569597982
+ yba_f2_b1_5=-0.000781929350569
+ yba_f2_b0_6=0.00053925649381
+ yba_f2_b1_6=0.000613831307216
+ yba_f2_b0_7=0.0496827840256
+ yba_f2_b1_7=0.0414985608132
+ yab_f2_d=0.000235925380889
+ yab_f2_e=-6.56647409243e-05
+ yab_f2_b0_1=5.54030625387e-05
+ yab_f2_b1_1=5.37025825299e-05
+ yab_f2_b0_2=-6.48745752853e-05
+ yab_f2_b1_2=9.73577358821e-05
+ yab_f2_b0_3=3.40071671338e-05
+ yab_f2_b1_3=1.46577540571e-05
+ yab_f2_b0_4=-0.00314824159212
+ yab_f2_b1_4=-0.00386360609202
+ yab_f2_b0_5=-6.19977552402e-05
+ yab_f2_b1_5=-9.91750053434e-05
+ yab_f2_b0_6=0.000112667149435
+ yab_f2_b1_6=1.40462959242e-05
+ yab_f2_b0_7=0.008255444559
+ yab_f2_b1_7=0.00334966249107
+ ybb_f2_d=0.00109639181334
+ ybb_f2_e=0.00164279310945
+ ybb_f2_b0_1=-0.000200327112622
+ ybb_f2_b1_1=0.00699621619537
+ ybb_f2_b0_2=4.83975840143e-06
+ ybb_f2_b1_2=-0.00101128279679
+ ybb_f2_b0_3=5.83343207212e-05
+ ybb_f2_b1_3=8.39331354625e-05
+ ybb_f2_b0_4=-0.00110752445729
+ ybb_f2_b1_4=0.0164096935393
+ ybb_f2_b0_5=0.000151096172817
+ ybb_f2_b1_5=-0.000604169800658
+ ybb_f2_b0_6=0.000415022221463
+ ybb_f2_b1_6=0.000297941728331
+ ybb_f2_b0_7=0.0255322706339
+ ybb_f2_b1_7=0.0133216451424
+ yaa_r2_d=0.00108899023236
+ yaa_r2_e=0.00164605469432
+ yaa_r2_b0_1=-0.000200888318863
+ yaa_r2_b1_1=0.00699483044866
+ yaa_r2_b0_2=5.95830719074e-06
+ yaa_r2_b1_2=-0.00101744612949
+ yaa_r2_b0_3=1.71153278117e-05
+ yaa_r2_b1_3=8.28818016429e-05
+ yaa_r2_b0_4=-0.000868836511096
+ yaa_r2_b1_4=0.0166976259818
+ yaa_r2_b0_5=3.3877437642e-05
+ yaa_r2_b1_5=-0.000672597365477
+ yaa_r2_b0_6=0.000452965260087
+ yaa_r2_b1_6=0.000282657143973
+ yaa_r2_b0_7=0.0252098763878
+ yaa_r2_b1_7=0.013122286488
+ yba_r2_d=0.000235942526532
+ yba_r2_e=-6.53571885117e-05
+ yba_r2_b0_1=5.52918155959e-05
+ yba_r2_b1_1=5.36103343702e-05
+ yba_r2_b0_2=-6.47647132724e-05
+ yba_r2_b1_2=9.7337745964e-05
+ yba_r2_b0_3=4.24142341329e-05
+ yba_r2_b1_3=9.70627306939e-06
+ yba_r2_b0_4=-0.00319001293302
+ yba_r2_b1_4=-0.003868308256
+ yba_r2_b0_5=-1.85425342073e-05
+ yba_r2_b1_5=-9.70697394881e-05
+ yba_r2_b0_6=0.000104943149557
+ yba_r2_b1_6=2.39848212016e-05
+ yba_r2_b0_7=0.00825233583916
+ yba_r2_b1_7=0.00334418438287
+ yab_r2_d=0.00324235869705
+ yab_r2_e=-0.000686581317754
+ yab_r2_b0_1=0.00140402319637
+ yab_r2_b1_1=0.0258166612258
+ yab_r2_b0_2=-0.00330597061919
+ yab_r2_b1_2=-0.0272643204534
+ yab_r2_b0_3=0.000143800254136
+ yab_r2_b1_3=0.000361477160151
+ yab_r2_b0_4=0.0465873290368
+ yab_r2_b1_4=-0.0500761670573
+ yab_r2_b0_5=0.000507529130064
+ yab_r2_b1_5=-0.000323016920469
+ yab_r2_b0_6=0.000339093834797
+ yab_r2_b1_6=0.000576390968143
+ yab_r2_b0_7=0.0498082177735
+ yab_r2_b1_7=0.0415275589744
+ ybb_r2_d=0.00158124435484
+ ybb_r2_e=0.00152135062678
+ ybb_r2_b0_1=8.52085172583e-05
+ ybb_r2_b1_1=0.000139271902801
+ ybb_r2_b0_2=-0.000330224020319
+ ybb_r2_b1_2=0.00563056827639
+ ybb_r2_b0_3=6.10093820208e-05
+ ybb_r2_b1_3=4.5392840363e-07
+ ybb_r2_b0_4=-0.00102708530514
+ ybb_r2_b1_4=0.0179914703538
+ ybb_r2_b0_5=-0.00043322423104
+ ybb_r2_b1_5=-0.000535164572959
+ ybb_r2_b0_6=0.000497841071226
+ ybb_r2_b1_6=2.32270968703e-06
+ ybb_r2_b0_7=0.0211138146212
+ ybb_r2_b1_7=0.0110236401165
+ yaa_f3_d=0.00239682678141
+ yaa_f3_e=0.00135423647514
+ yaa_f3_b0_1=6.11084246402e-05
+ yaa_f3_b1_1=0.000314233388961
+ yaa_f3_b0_2=-0.000311673015986
+ yaa_f3_b1_2=0.00544344266156
+ yaa_f3_b0_3=-0.000941139835978
+ yaa_f3_b1_3=0.0177889141499
+ yaa_f3_b0_4=-0.000105579953881
+ yaa_f3_b1_4=0.000503595289583
+ yaa_f3_b0_5=-0.000621514199363
+ yaa_f3_b1_5=-0.00043440983442
+ yaa_f3_b0_6=0.000544920212026
+ yaa_f3_b1_6=-7.77362337236e-05
+ yaa_f3_b0_7=0.0185508420755
+ yaa_f3_b1_7=0.00817511704639
+ yba_f3_d=0.00666506379594
+ yba_f3_e=-0.00133661516219
+ yba_f3_b0_1=0.0015651720562
+ yba_f3_b1_1=0.0299991798607
+ yba_f3_b0_2=-0.00380121139925
+ yba_f3_b1_2=-0.0317650054865
+ yba_f3_b0_3=0.0511164210931
+ yba_f3_b1_3=-0.0533163932614
+ yba_f3_b0_4=-0.000836000266602
+ yba_f3_b1_4=-0.000707970743059
+ yba_f3_b0_5=0.000870408022981
+ yba_f3_b1_5=-0.00104277641922
+ yba_f3_b0_6=0.000733661486915
+ yba_f3_b1_6=0.000820904859993
+ yba_f3_b0_7=0.0534718995825
+ yba_f3_b1_7=0.0351090276053
+ yab_f3_d=0.000443945111199
+ yab_f3_e=-0.000108210247564
+ yab_f3_b0_1=5.47098764443e-05
+ yab_f3_b1_1=6.36532335699e-05
+ yab_f3_b0_2=-6.44120355833e-05
+ yab_f3_b1_2=8.85827238061e-05
+ yab_f3_b0_3=-0.00266192282667
+ yab_f3_b1_3=-0.00357295088783
+ yab_f3_b0_4=-0.000141807689958
+ yab_f3_b1_4=4.31125046369e-05
+ yab_f3_b0_5=-5.4453176832e-05
+ yab_f3_b1_5=-0.000169270873977
+ yab_f3_b0_6=0.000153242816513
+ yab_f3_b1_6=3.41700191998e-05
+ yab_f3_b0_7=0.00661190851071
+ yab_f3_b1_7=0.00247965384579
+ ybb_f3_d=0.00206599819906
+ ybb_f3_e=0.00144301409821
+ ybb_f3_b0_1=-0.00019980731996
+ ybb_f3_b1_1=0.00714031716388
+ ybb_f3_b0_2=-1.11085126972e-05
+ ybb_f3_b1_2=-0.00117387158875
+ ybb_f3_b0_3=-0.000675265987131
+ ybb_f3_b1_3=0.0163580078943
+ ybb_f3_b0_4=-0.000355423991382
+ ybb_f3_b1_4=0.000319194575431
+ ybb_f3_b0_5=-0.000205297254942
+ ybb_f3_b1_5=-0.00062526478753
+ ybb_f3_b0_6=0.000557299472186
+ ybb_f3_b1_6=0.000194962876887
+ ybb_f3_b0_7=0.0231710285798
+ ybb_f3_b1_7=0.0102676014566
+ yaa_r3_d=0.00202251190081
+ yaa_r3_e=0.00145474157521
+ yaa_r3_b0_1=-0.000200104854077
+ yaa_r3_b1_1=0.00713990362513
+ yaa_r3_b0_2=-1.01942456214e-05
+ yaa_r3_b1_2=-0.00118011569268
+ yaa_r3_b0_3=-0.000482870760967
+ yaa_r3_b1_3=0.0167444691692
+ yaa_r3_b0_4=-0.0006507503995
+ yaa_r3_b1_4=0.000130686236187
+ yaa_r3_b0_5=1.06198482343e-05
+ yaa_r3_b1_5=-0.00073759282704
+ yaa_r3_b0_6=0.000566178490262
+ yaa_r3_b1_6=0.000287971307596
+ yaa_r3_b0_7=0.0229898362863
+ yaa_r3_b1_7=0.0101957445673
+ yba_r3_d=0.000449045798879
+ yba_r3_e=-0.000109349474761
+ yba_r3_b0_1=5.457237135e-05
+ yba_r3_b1_1=6.38107723624e-05
+ yba_r3_b0_2=-6.42919331316e-05
+ yba_r3_b1_2=8.836877433e-05
+ yba_r3_b0_3=-0.0027138471195
+ yba_r3_b1_3=-0.00360320634449
+ yba_r3_b0_4=-4.83016159322e-05
+ yba_r3_b1_4=4.73548585013e-05
+ yba_r3_b0_5=-7.58339197401e-05
+ yba_r3_b1_5=-0.000119676313487
+ yba_r3_b0_6=0.000133160192446
+ yba_r3_b1_6=1.60144394729e-05
+ yba_r3_b0_7=0.00658746335181
+ yba_r3_b1_7=0.00245815235874
+ yab_r3_d=0.00676775979854
+ yab_r3_e=-0.00135818270924
+ yab_r3_b0_1=0.00156645198305
+ yab_r3_b1_1=0.0300078419182
+ yab_r3_b0_2=-0.0038062997934
+ yab_r3_b1_2=-0.031789595725
+ yab_r3_b0_3=0.0514716622138
+ yab_r3_b1_3=-0.0542521789103
+ yab_r3_b0_4=-0.000322374828202
+ yab_r3_b1_4=0.000509121539273
+ yab_r3_b0_5=-0.000228265350728
+ yab_r3_b1_5=-0.0010370489949
+ yab_r3_b0_6=0.000943197890978
+ yab_r3_b1_6=0.000477731350527
+ yab_r3_b0_7=0.0535286506372
+ yab_r3_b1_7=0.03484415385
+ ybb_r3_d=0.00239690102597
+ ybb_r3_e=0.00135591440958
+ ybb_r3_b0_1=6.2070971173e-05
+ ybb_r3_b1_1=0.000319564835494
+ ybb_r3_b0_2=-0.000313049489487
+ ybb_r3_b1_2=0.00544455677965
+ ybb_r3_b0_3=-0.000961646508745
+ ybb_r3_b1_3=0.0178225835725
+ ybb_r3_b0_4=-0.000429412918419
+ ybb_r3_b1_4=0.000297570239206
+ ybb_r3_b0_5=-0.000388074743026
+ ybb_r3_b1_5=-0.000564542423721
+ ybb_r3_b0_6=0.000563383725771
+ ybb_r3_b1_6=2.62627973576e-05
+ ybb_r3_b0_7=0.0188903968832
+ ybb_r3_b1_7=0.00836354576406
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
+ scale_r_1=0.998177417735
+ scale_r_2=0.997637028437
+ scale_r_3=0.99797229945
+ scale_r_4=0.998850135188
+ scale_r_5=0.999999798886
+ scale_r_6=1.00025970292
+ scale_r_7=1.00052341199
+ scale_r_8=1.00063928281
+ scale_r_9=1.00049285356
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
+ isat_f0=0.0327860551436
+ isat_f1=0.0296815884497
+ isat_f2=0.0255432174143
+ isat_f3=0.0120484944952
+ isat_r0=0.0328844810984
+ isat_r1=0.0297740938849
+ isat_r2=0.0256261003894
+ isat_r3=0.0120909698247
