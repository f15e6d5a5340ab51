* bidiramp model, corner tt at 1.5 V and 27 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0385634403907
+ a1_1=0.0848845331154
+ a0_2=0.0425465569916
+ a1_2=0.05428116651
+ a0_3=1.47797482603
+ a1_3=0.0973334107823
+ a0_4=1.54402967743
+ a1_4=0.110487807255
+ a0_5=1.62297402636
+ a1_5=0.131513715289
+ a0_6=1.71629736036
+ a1_6=0.16298432662
+ a0_7=4.42379883365
+ a1_7=2.35465318247
+ yaa_f0_d=-0.00115582467292
+ yaa_f0_e=0.00206274580167
+ yaa_f0_b0_1=0.000148641345309
+ yaa_f0_b1_1=-0.000218266408668
+ yaa_f0_b0_2=-0.000421506325453
+ yaa_f0_b1_2=0.00595730200428
+ yaa_f0_b0_3=0.000308994643657
+ yaa_f0_b1_3=-7.35015035494e-05
+ yaa_f0_b0_4=-0.000185480913601
+ yaa_f0_b1_4=0.000925145318555
+ yaa_f0_b0_5=-0.00181875347761
+ yaa_f0_b1_5=-0.00125629632291
+ yaa_f0_b0_6=0.00237197955434
+ yaa_f0_b1_6=0.0179290573938
+ yaa_f0_b0_7=0.0307448572563
+ yaa_f0_b1_7=0.0198661045068
+ yba_f0_d=-0.00424806985361
+ yba_f0_e=0.000630581199588
+ yba_f0_b0_1=0.00108585387902
+ yba_f0_b1_1=0.0169311293732
+ yba_f0_b0_2=-0.00247833360692
+ yba_f0_b1_2=-0.0178595746845
+ yba_f0_b0_3=0.000167826004282
+ yba_f0_b1_3=-9.42133767708e-05
+ yba_f0_b0_4=0.000475166551187
+ yba_f0_b1_4=0.000429127873308
+ yba_f0_b0_5=-0.00108496941083
+ yba_f0_b1_5=0.00157970087496
+ yba_f0_b0_6=0.0378298404122
+ yba_f0_b1_6=-0.043297519937
+ yba_f0_b0_7=0.055249763072
+ yba_f0_b1_7=0.0597740993117
+ yab_f0_d=-0.000724483650288
+ yab_f0_e=0.000132991643215
+ yab_f0_b0_1=5.49501016653e-05
+ yab_f0_b1_1=3.1116106811e-05
+ yab_f0_b0_2=-6.51158028258e-05
+ yab_f0_b1_2=0.000119958443015
+ yab_f0_b0_3=-2.71706927613e-05
+ yab_f0_b1_3=-2.38373797624e-05
+ yab_f0_b0_4=0.000115518576072
+ yab_f0_b1_4=-5.84388440464e-05
+ yab_f0_b0_5=0.000202174723947
+ yab_f0_b1_5=0.000227071091731
+ yab_f0_b0_6=-0.00466627016163
+ yab_f0_b1_6=-0.00474906947894
+ yab_f0_b0_7=0.0150223375871
+ yab_f0_b1_7=0.00689646361001
+ ybb_f0_d=-0.00212652556337
+ ybb_f0_e=0.00226812375214
+ ybb_f0_b0_1=-0.000250582220206
+ ybb_f0_b1_1=0.00664005091838
+ ybb_f0_b0_2=4.48616304136e-05
+ ybb_f0_b1_2=-0.000626589050321
+ ybb_f0_b0_3=0.000173935140232
+ ybb_f0_b1_3=7.90828107858e-05
+ ybb_f0_b0_4=-0.000536178666304
+ ybb_f0_b1_4=0.00038327070207
+ ybb_f0_b0_5=-0.00066000974873
+ ybb_f0_b1_5=-0.00119375702277
+ ybb_f0_b0_6=0.00140159333655
+ ybb_f0_b1_6=0.0166366137881
+ ybb_f0_b0_7=0.0374999064439
+ ybb_f0_b1_7=0.0241516615539
+ yaa_r0_d=-0.00209624904666
+ yaa_r0_e=0.00226413491295
+ yaa_r0_b0_1=-0.000251035549124
+ yaa_r0_b1_1=0.00664149623388
+ yaa_r0_b0_2=4.59719185341e-05
+ yaa_r0_b1_2=-0.000635325747229
+ yaa_r0_b0_3=0.000178100552829
+ yaa_r0_b1_3=7.48930321571e-05
+ yaa_r0_b0_4=-0.000520894177288
+ yaa_r0_b1_4=0.000410694299679
+ yaa_r0_b0_5=-0.000785892271479
+ yaa_r0_b1_5=-0.00120662569312
+ yaa_r0_b0_6=0.00170830745803
+ yaa_r0_b1_6=0.016887789158
+ yaa_r0_b0_7=0.0368248063857
+ yaa_r0_b1_7=0.0237719643239
+ yba_r0_d=-0.000719635477242
+ yba_r0_e=0.000132304962389
+ yba_r0_b0_1=5.47893321047e-05
+ yba_r0_b1_1=3.04588963016e-05
+ yba_r0_b0_2=-6.49594128059e-05
+ yba_r0_b1_2=0.000120294056087
+ yba_r0_b0_3=-2.86021516346e-05
+ yba_r0_b1_3=-2.07872128374e-05
+ yba_r0_b0_4=0.000102618425574
+ yba_r0_b1_4=-6.8241948107e-05
+ yba_r0_b0_5=0.000244464518093
+ yba_r0_b1_5=0.000212465779295
+ yba_r0_b0_6=-0.00469624347072
+ yba_r0_b1_6=-0.00472210475394
+ yba_r0_b0_7=0.0150084186366
+ yba_r0_b1_7=0.00687182862586
+ yab_r0_d=-0.00425749375532
+ yab_r0_e=0.000634662347486
+ yab_r0_b0_1=0.00108744552894
+ yab_r0_b1_1=0.016938660612
+ yab_r0_b0_2=-0.00248238065188
+ yab_r0_b1_2=-0.0178754834299
+ yab_r0_b0_3=0.000125302891998
+ yab_r0_b1_3=-9.12055869355e-05
+ yab_r0_b0_4=0.00052664983793
+ yab_r0_b1_4=0.000291866450713
+ yab_r0_b0_5=-0.000730517060836
+ yab_r0_b1_5=0.00183915668186
+ yab_r0_b0_6=0.0374839342105
+ yab_r0_b1_6=-0.0434909788195
+ yab_r0_b0_7=0.0555193768705
+ yab_r0_b1_7=0.0598490661315
+ ybb_r0_d=-0.00119448567845
+ ybb_r0_e=0.00207046555218
+ ybb_r0_b0_1=0.000149564529153
+ ybb_r0_b1_1=-0.000213602676687
+ ybb_r0_b0_2=-0.000422953182368
+ ybb_r0_b1_2=0.0059593117306
+ ybb_r0_b0_3=0.000313016764313
+ ybb_r0_b1_3=-8.11590990801e-05
+ ybb_r0_b0_4=-0.000157257482678
+ ybb_r0_b1_4=0.000954854768697
+ ybb_r0_b0_5=-0.00194353876417
+ ybb_r0_b1_5=-0.00124927839821
+ ybb_r0_b0_6=0.00227985831987
+ ybb_r0_b1_6=0.0176406952868
+ ybb_r0_b0_7=0.0314511030151
+ ybb_r0_b1_7=0.0202476965948
+ yaa_f1_d=0.000264819613603
+ yaa_f1_e=0.00178835099164
+ yaa_f1_b0_1=0.000117169024182
+ yaa_f1_b1_1=-6.21069011173e-05
+ yaa_f1_b0_2=-0.000397588929842
+ yaa_f1_b1_2=0.00577074116434
+ yaa_f1_b0_3=0.000125528836921
+ yaa_f1_b1_3=-3.55238933419e-06
+ yaa_f1_b0_4=-0.000114017904929
+ yaa_f1_b1_4=0.000147805311215
+ yaa_f1_b0_5=-0.000883485493861
+ yaa_f1_b1_5=0.0177113737914
+ yaa_f1_b0_6=0.000962156082801
+ yaa_f1_b1_6=-0.000156855506462
+ yaa_f1_b0_7=0.0264637646138
+ yaa_f1_b1_7=0.015141480872
+ yba_f1_d=-0.000784071791904
+ yba_f1_e=1.61914485855e-05
+ yba_f1_b0_1=0.00133184318729
+ yba_f1_b1_1=0.0216332872105
+ yba_f1_b0_2=-0.00316193897439
+ yba_f1_b1_2=-0.0230398576956
+ yba_f1_b0_3=0.000475487649595
+ yba_f1_b1_3=0.000365527205461
+ yba_f1_b0_4=-0.00233896788382
+ yba_f1_b1_4=0.000929819681888
+ yba_f1_b0_5=0.0467258177973
+ yba_f1_b1_5=-0.0492669169809
+ yba_f1_b0_6=-0.000275112930575
+ yba_f1_b1_6=0.000521911156973
+ yba_f1_b0_7=0.0590787355793
+ yba_f1_b1_7=0.0541859919403
+ yab_f1_d=-0.000201188070254
+ yab_f1_e=2.38659189832e-05
+ yab_f1_b0_1=5.36353913264e-05
+ yab_f1_b1_1=4.49430878484e-05
+ yab_f1_b0_2=-6.43906053895e-05
+ yab_f1_b1_2=0.000107651422428
+ yab_f1_b0_3=4.81658003732e-05
+ yab_f1_b1_3=-1.40395909867e-05
+ yab_f1_b0_4=1.07969080146e-05
+ yab_f1_b1_4=0.0001720501436
+ yab_f1_b0_5=-0.00368496370048
+ yab_f1_b1_5=-0.00428895232907
+ yab_f1_b0_6=6.47129975826e-05
+ yab_f1_b1_6=4.84799325035e-05
+ yab_f1_b0_7=0.0111160895434
+ yab_f1_b1_7=0.00485164527394
+ ybb_f1_d=-0.000512889668007
+ ybb_f1_e=0.00195378149112
+ ybb_f1_b0_1=-0.000252771658304
+ ybb_f1_b1_1=0.00681244342988
+ ybb_f1_b0_2=2.8014095191e-05
+ ybb_f1_b1_2=-0.000841619628361
+ ybb_f1_b0_3=3.51322385243e-05
+ ybb_f1_b1_3=0.000157397213276
+ ybb_f1_b0_4=-0.000555957409278
+ ybb_f1_b1_4=-0.000278485432459
+ ybb_f1_b0_5=-9.61656266876e-05
+ ybb_f1_b1_5=0.015815564115
+ ybb_f1_b0_6=0.000657313346883
+ ybb_f1_b1_6=0.000302083817619
+ ybb_f1_b0_7=0.0329089271686
+ ybb_f1_b1_7=0.0189103717617
+ yaa_r1_d=-0.000503807328265
+ yaa_r1_e=0.00195386597083
+ yaa_r1_b0_1=-0.00025333698411
+ yaa_r1_b1_1=0.00681282863541
+ yaa_r1_b0_2=2.92438851768e-05
+ yaa_r1_b1_2=-0.000849536877567
+ yaa_r1_b0_3=3.28750745858e-05
+ yaa_r1_b1_3=0.000167601370266
+ yaa_r1_b0_4=-0.0006185818222
+ yaa_r1_b1_4=-0.000306285147402
+ yaa_r1_b0_5=0.000162437901342
+ yaa_r1_b1_5=0.0161070481342
+ yaa_r1_b0_6=0.000620935252338
+ yaa_r1_b1_6=0.000261674660752
+ yaa_r1_b0_7=0.032412043768
+ yaa_r1_b1_7=0.0186239858889
+ yba_r1_d=-0.000199128811577
+ yba_r1_e=2.37874833251e-05
+ yba_r1_b0_1=5.34664032002e-05
+ yba_r1_b1_1=4.43447823696e-05
+ yba_r1_b0_2=-6.42242756107e-05
+ yba_r1_b1_2=0.000107895764845
+ yba_r1_b0_3=4.47385869681e-05
+ yba_r1_b1_3=-1.5735390108e-05
+ yba_r1_b0_4=2.89183844187e-05
+ yba_r1_b1_4=0.000163920265362
+ yba_r1_b0_5=-0.00371212179733
+ yba_r1_b1_5=-0.00428290166292
+ yba_r1_b0_6=7.64628042182e-05
+ yba_r1_b1_6=5.5514047784e-05
+ yba_r1_b0_7=0.0111138240924
+ yba_r1_b1_7=0.00483752997431
+ yab_r1_d=-0.000809043309843
+ yab_r1_e=2.36358150679e-05
+ yab_r1_b0_1=0.00133441871235
+ yab_r1_b1_1=0.0216465859265
+ yab_r1_b0_2=-0.00316771265194
+ yab_r1_b1_2=-0.0230623552009
+ yab_r1_b0_3=0.000483182240994
+ yab_r1_b1_3=0.000334236038471
+ yab_r1_b0_4=-0.00216405228385
+ yab_r1_b1_4=0.00105938041479
+ yab_r1_b0_5=0.0466561634729
+ yab_r1_b1_5=-0.0496038556647
+ yab_r1_b0_6=-0.000333327768639
+ yab_r1_b1_6=0.000675943030387
+ yab_r1_b0_7=0.0594024683856
+ yab_r1_b1_7=0.0543245357358
+ ybb_r1_d=0.000260003293961
+ ybb_r1_e=0.00178921801124
+ ybb_r1_b0_1=0.000117968746188
+ ybb_r1_b1_1=-5.75283108874e-05
+ ybb_r1_b0_2=-0.000398950686246
+ ybb_r1_b1_2=0.00577260644042
+ ybb_r1_b0_3=0.000129089569704
+ ybb_r1_b1_3=5.7843930277e-06
+ ybb_r1_b0_4=-0.000181502086654
+ ybb_r1_b1_4=0.000138657351488
+ ybb_r1_b0_5=-0.000941887851073
+ ybb_r1_b1_5=0.0175254375015
+ ybb_r1_b0_6=0.000931134721287
+ ybb_r1_b1_6=-0.000196398072954
+ ybb_r1_b0_7=0.0269584238779
+ ybb_r1_b1_7=0.0153852100174
+ yaa_f2_d=0.00138627709085
+ yaa_f2_e=0.00157590995627
+ yaa_f2_b0_1=8.90546001553e-05
+ yaa_f2_b1_1=0.000130505399417
+ yaa_f2_b0_2=-0.00037695813003
+ yaa_f2_b1_2=0.00556188559631
+ yaa_f2_b0_3=0.000237306717973
+ yaa_f2_b1_3=-3.67837651941e-05
+ yaa_f2_b0_4=-0.000805242628391
+ yaa_f2_b1_4=0.0186227789182
+ yaa_f2_b0_5=-0.000518840320373
+ yaa_f2_b1_5=-0.000783713247207
+ yaa_f2_b0_6=0.000737894633297
+ yaa_f2_b1_6=5.73343484347e-05
+ yaa_f2_b0_7=0.0231291269945
+ yaa_f2_b1_7=0.0113116107391
+ yba_f2_d=0.00322966874029
+ yba_f2_e=-0.000690670811588
+ yba_f2_b0_1=0.00156159649026
+ yba_f2_b1_1=0.026442328328
+ yba_f2_b0_2=-0.00385298031887
+ yba_f2_b1_2=-0.0283631672441
+ yba_f2_b0_3=0.000180910217026
+ yba_f2_b1_3=0.000474003743977
+ yba_f2_b0_4=0.0491817500713
+ yba_f2_b1_4=-0.0530539047105
+ yba_f2_b0_5=-0.000191776545859
+ yba_f2_b1_5=-0.00210652691016
+ yba_f2_b0_6=0.001351926015
+ yba_f2_b1_6=0.000924081815779
+ yba_f2_b0_7=0.0651224897712
+ yba_f2_b1_7=0.0466480238404
+ yab_f2_d=0.000159197800791
+ yab_f2_e=-4.76289400964e-05
+ yab_f2_b0_1=5.23770653165e-05
+ yab_f2_b1_1=5.54661355185e-05
+ yab_f2_b0_2=-6.3545549149e-05
+ yab_f2_b1_2=9.76296178942e-05
+ yab_f2_b0_3=6.01376663176e-05
+ yab_f2_b1_3=1.87326253854e-05
+ yab_f2_b0_4=-0.00307803292455
+ yab_f2_b1_4=-0.00357406254699
+ yab_f2_b0_5=-0.00015873691536
+ yab_f2_b1_5=-0.000160766223884
+ yab_f2_b0_6=0.000176588832184
+ yab_f2_b1_6=1.44309869244e-05
+ yab_f2_b0_7=0.00839996640176
+ yab_f2_b1_7=0.00337839694331
+ ybb_f2_d=0.000805679948187
+ ybb_f2_e=0.00170143126756
+ ybb_f2_b0_1=-0.000250687328956
+ ybb_f2_b1_1=0.00700514724036
+ ybb_f2_b0_2=6.18642155782e-06
+ ybb_f2_b1_2=-0.00106440596524
+ ybb_f2_b0_3=0.000171111353867
+ ybb_f2_b1_3=0.000131065801336
+ ybb_f2_b0_4=-0.00135382425829
+ ybb_f2_b1_4=0.0164160586415
+ ybb_f2_b0_5=0.000397693572119
+ ybb_f2_b1_5=-0.00100186709423
+ ybb_f2_b0_6=0.000565612996427
+ ybb_f2_b1_6=0.000502847408445
+ ybb_f2_b0_7=0.0294279525125
+ ybb_f2_b1_7=0.0145602376729
+ yaa_r2_d=0.000794871350252
+ yaa_r2_e=0.00170547328049
+ yaa_r2_b0_1=-0.000251320164559
+ yaa_r2_b1_1=0.00700399337028
+ yaa_r2_b0_2=7.49388450853e-06
+ yaa_r2_b1_2=-0.0010711068005
+ yaa_r2_b0_3=0.000130998946288
+ yaa_r2_b1_3=0.000127556765903
+ yaa_r2_b0_4=-0.00114166887664
+ yaa_r2_b1_4=0.0167059902507
+ yaa_r2_b0_5=0.000327163495266
+ yaa_r2_b1_5=-0.00108177408997
+ yaa_r2_b0_6=0.000592293905072
+ yaa_r2_b1_6=0.000504023207971
+ yaa_r2_b0_7=0.0290870713891
+ yaa_r2_b1_7=0.0143605439132
+ yba_r2_d=0.000159723310135
+ yba_r2_e=-4.74548166032e-05
+ yba_r2_b0_1=5.22287108064e-05
+ yba_r2_b1_1=5.51321777174e-05
+ yba_r2_b0_2=-6.33966150341e-05
+ yba_r2_b1_2=9.77331678623e-05
+ yba_r2_b0_3=6.74999076146e-05
+ yba_r2_b1_3=1.52142661036e-05
+ yba_r2_b0_4=-0.00311196962386
+ yba_r2_b1_4=-0.00358427373332
+ yba_r2_b0_5=-0.000120678901788
+ yba_r2_b1_5=-0.000149317543562
+ yba_r2_b0_6=0.000166264211674
+ yba_r2_b1_6=1.95958039159e-05
+ yba_r2_b0_7=0.00839834874414
+ yba_r2_b1_7=0.00336997379278
+ yab_r2_d=0.00322680804533
+ yab_r2_e=-0.00068828118238
+ yab_r2_b0_1=0.0015646928992
+ yab_r2_b1_1=0.0264614933371
+ yab_r2_b0_2=-0.00386014371014
+ yab_r2_b1_2=-0.0283931247876
+ yab_r2_b0_3=0.000290123618465
+ yab_r2_b1_3=0.000553548811688
+ yab_r2_b0_4=0.0492650347049
+ yab_r2_b1_4=-0.0536190094693
+ yab_r2_b0_5=-0.000158645729486
+ yab_r2_b1_5=-0.00162250118906
+ yab_r2_b0_6=0.00118990619654
+ yab_r2_b1_6=0.00084385614593
+ yab_r2_b0_7=0.0653822337393
+ yab_r2_b1_7=0.0467200661845
+ ybb_r2_d=0.00139802344091
+ ybb_r2_e=0.00157392475948
+ ybb_r2_b0_1=8.97484588515e-05
+ ybb_r2_b1_1=0.00013467137659
+ ybb_r2_b0_2=-0.000378230806323
+ ybb_r2_b1_2=0.00556374566165
+ ybb_r2_b0_3=0.000199447763052
+ ybb_r2_b1_3=-3.89668487381e-05
+ ybb_r2_b0_4=-0.000852241311805
+ ybb_r2_b1_4=0.0185186672222
+ ybb_r2_b0_5=-0.000611189441822
+ ybb_r2_b1_5=-0.000885949232131
+ ybb_r2_b0_6=0.000784060755102
+ ybb_r2_b1_6=5.98314000973e-05
+ ybb_r2_b0_7=0.0235145963841
+ ybb_r2_b1_7=0.0114795774639
+ yaa_f3_d=0.00231684906385
+ yaa_f3_e=0.00140134443592
+ yaa_f3_b0_1=6.33226931415e-05
+ yaa_f3_b1_1=0.000325193107458
+ yaa_f3_b0_2=-0.000358403951454
+ yaa_f3_b1_2=0.00535549648061
+ yaa_f3_b0_3=-0.000369254915322
+ yaa_f3_b1_3=0.0179555625129
+ yaa_f3_b0_4=-0.000105120040601
+ yaa_f3_b1_4=0.000987176319783
+ yaa_f3_b0_5=-0.00123986791442
+ yaa_f3_b1_5=-0.000822855743122
+ yaa_f3_b0_6=0.000963822017939
+ yaa_f3_b1_6=-0.000105497668959
+ yaa_f3_b0_7=0.020544860709
+ yaa_f3_b1_7=0.00806165081442
+ yba_f3_d=0.00748904113701
+ yba_f3_e=-0.00145663384383
+ yba_f3_b0_1=0.00175901187895
+ yba_f3_b1_1=0.0311056972489
+ yba_f3_b0_2=-0.00450268885237
+ yba_f3_b1_2=-0.0335099343313
+ yba_f3_b0_3=0.0547933121667
+ yba_f3_b1_3=-0.0581420096443
+ yba_f3_b0_4=-0.00169364568693
+ yba_f3_b1_4=-0.000464694308781
+ yba_f3_b0_5=0.000442051286434
+ yba_f3_b1_5=-0.00227750559629
+ yba_f3_b0_6=0.00178210740034
+ yba_f3_b1_6=0.00104981303586
+ yba_f3_b0_7=0.0714951385398
+ yba_f3_b1_7=0.0379871050403
+ yab_f3_d=0.000382943811536
+ yab_f3_e=-8.93872013339e-05
+ yab_f3_b0_1=5.15383216586e-05
+ yab_f3_b1_1=6.55895735076e-05
+ yab_f3_b0_2=-6.29779266783e-05
+ yab_f3_b1_2=8.83415506489e-05
+ yab_f3_b0_3=-0.00250167732932
+ yab_f3_b1_3=-0.00331761483299
+ yab_f3_b0_4=-0.000212001149193
+ yab_f3_b1_4=9.72881820432e-05
+ yab_f3_b0_5=-0.000107509427717
+ yab_f3_b1_5=-0.000265225909662
+ yab_f3_b0_6=0.000222022703425
+ yab_f3_b1_6=5.18130733765e-05
+ yab_f3_b0_7=0.00658098091206
+ yab_f3_b1_7=0.00240283786309
+ ybb_f3_d=0.00192662375557
+ ybb_f3_e=0.0014884788739
+ ybb_f3_b0_1=-0.0002465672661
+ ybb_f3_b1_1=0.00718372044771
+ ybb_f3_b0_2=-1.73967092983e-05
+ ybb_f3_b1_2=-0.00126831843723
+ ybb_f3_b0_3=-0.000344687411236
+ ybb_f3_b1_3=0.0162306917633
+ ybb_f3_b0_4=-0.000629468097709
+ ybb_f3_b1_4=0.000653977460462
+ ybb_f3_b0_5=-0.00041188691305
+ ybb_f3_b1_5=-0.00113547390352
+ ybb_f3_b0_6=0.000892575757339
+ ybb_f3_b1_6=0.000332966482029
+ ybb_f3_b0_7=0.0267955417504
+ ybb_f3_b1_7=0.0108153408363
+ yaa_r3_d=0.00188921684796
+ yaa_r3_e=0.00149765382796
+ yaa_r3_b0_1=-0.000247034356717
+ yaa_r3_b1_1=0.00718286769541
+ yaa_r3_b0_2=-1.62267566262e-05
+ yaa_r3_b1_2=-0.00127470145857
+ yaa_r3_b0_3=-0.000204212705712
+ yaa_r3_b1_3=0.016606463926
+ yaa_r3_b0_4=-0.000850065385032
+ yaa_r3_b1_4=0.000425278003675
+ yaa_r3_b0_5=-0.000164062868373
+ yaa_r3_b1_5=-0.0011661261339
+ yaa_r3_b0_6=0.000848948911337
+ yaa_r3_b1_6=0.00040274471733
+ yaa_r3_b0_7=0.0265776960491
+ yaa_r3_b1_7=0.0107219508411
+ yba_r3_d=0.000386347984632
+ yba_r3_e=-8.99021173861e-05
+ yba_r3_b0_1=5.13718987425e-05
+ yba_r3_b1_1=6.52910596714e-05
+ yba_r3_b0_2=-6.28173318487e-05
+ yba_r3_b1_2=8.84028933984e-05
+ yba_r3_b0_3=-0.00253942963489
+ yba_r3_b1_3=-0.00334961126461
+ yba_r3_b0_4=-0.000131466336621
+ yba_r3_b1_4=0.000116908001838
+ yba_r3_b0_5=-0.000144175028962
+ yba_r3_b1_5=-0.000231120633534
+ yba_r3_b0_6=0.000214953321914
+ yba_r3_b1_6=3.45156335179e-05
+ yba_r3_b0_7=0.00656895533433
+ yba_r3_b1_7=0.00238480031509
+ yab_r3_d=0.00754079674935
+ yab_r3_e=-0.00146397824327
+ yab_r3_b0_1=0.00176138523507
+ yab_r3_b1_1=0.0311202305244
+ yab_r3_b0_2=-0.00451002013207
+ yab_r3_b1_2=-0.0335419974785
+ yab_r3_b0_3=0.0553311635502
+ yab_r3_b1_3=-0.0590142577856
+ yab_r3_b0_4=-0.00151308060185
+ yab_r3_b1_4=0.000805952697584
+ yab_r3_b0_5=-0.000599868729396
+ yab_r3_b1_5=-0.00257257655095
+ yab_r3_b0_6=0.00210937740775
+ yab_r3_b1_6=0.00085489945841
+ yab_r3_b0_7=0.0717848900541
+ yab_r3_b1_7=0.0378836304225
+ ybb_r3_d=0.00232257611467
+ ybb_r3_e=0.0014009646098
+ ybb_r3_b0_1=6.41905308571e-05
+ ybb_r3_b1_1=0.000331079242856
+ ybb_r3_b0_2=-0.000359830226486
+ ybb_r3_b1_2=0.00535633295533
+ ybb_r3_b0_3=-0.000442600664492
+ ybb_r3_b1_3=0.0179788238175
+ ybb_r3_b0_4=-0.000363302259703
+ ybb_r3_b1_4=0.000741614278043
+ ybb_r3_b0_5=-0.000975376298755
+ ybb_r3_b1_5=-0.000877618146146
+ ybb_r3_b0_6=0.000934247229072
+ ybb_r3_b1_6=-2.4218595865e-05
+ ybb_r3_b0_7=0.0208792772948
+ ybb_r3_b1_7=0.00823401059944
+ scale_f_0=0.99999942519
+ scale_f_1=0.997220865677
+ scale_f_2=0.996264806277
+ scale_f_3=0.99665532199
+ scale_f_4=0.998007246794
+ scale_f_5=1.00000054435
+ scale_f_6=0.999440058245
+ scale_f_7=0.999360382658
+ scale_f_8=0.99953852835
+ scale_f_9=0.999799910997
+ scale_f_10=1.00000020302
+ scale_f_11=1.00067312761
+ scale_f_12=1.00106246475
+ scale_f_13=1.0011043236
+ scale_f_14=1.0007596293
+ scale_f_15=1.00000010016
+ scale_r_0=1.00000042661
+ scale_r_1=0.997225293245
+ scale_r_2=0.996268031988
+ scale_r_3=0.996658086235
+ scale_r_4=0.998008699926
+ scale_r_5=0.999999636661
+ scale_r_6=0.999440967026
+ scale_r_7=0.99936018071
+ scale_r_8=0.999540128333
+ scale_r_9=0.999800070055
+ scale_r_10=1.00000012251
+ scale_r_11=1.00067391077
+ scale_r_12=1.00106355282
+ scale_r_13=1.00110669334
+ scale_r_14=1.00076098969
+ scale_r_15=1.00000134738
+ idd_f_0=0.00428589
+ idd_f_1=0.000209472666667
+ idd_r_0=0.00428589
+ idd_r_1=0.000209472666667
+ idd_idle=0.000297718
+ r_iptat=19168.3388942
+ below_t=9
+ above_t=11
+ code_t=10
+ isat_f0=0.038435579656
+ isat_f1=0.0346569020188
+ isat_f2=0.0296306218725
+ isat_f3=0.0180652684128
+ isat_ratio_f=1
+ isat_r0=0.0385348786364
+ isat_r1=0.0347499586744
+ isat_r2=0.0297137795607
+ isat_r3=0.0181197713339
+ isat_ratio_r=1
