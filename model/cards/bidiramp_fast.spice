* bidiramp model, corner fast at 1.575 V and 85 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0419513548468
+ a1_1=0.0955373196927
+ a0_2=0.0469378968428
+ a1_2=0.0626580464524
+ a0_3=1.52967918248
+ a1_3=0.125228832378
+ a0_4=1.60525922805
+ a1_4=0.138092902691
+ a0_5=1.69377639645
+ a1_5=0.162263467819
+ a0_6=1.79398875789
+ a1_6=0.193249773949
+ a0_7=4.43744422252
+ a1_7=2.5564853775
+ yaa_f0_d=-0.00151990691189
+ yaa_f0_e=0.00210567458609
+ yaa_f0_b0_1=0.000173187022244
+ yaa_f0_b1_1=-0.000248695835979
+ yaa_f0_b0_2=-0.000499412369706
+ yaa_f0_b1_2=0.00589851701754
+ yaa_f0_b0_3=0.000626686431975
+ yaa_f0_b1_3=-0.000197296104072
+ yaa_f0_b0_4=-0.00039493626974
+ yaa_f0_b1_4=0.00199960634882
+ yaa_f0_b0_5=-0.00361048157348
+ yaa_f0_b1_5=-0.00325964361983
+ yaa_f0_b0_6=0.00461109263477
+ yaa_f0_b1_6=0.0191047492082
+ yaa_f0_b0_7=0.0334833389225
+ yaa_f0_b1_7=0.0216817303318
+ yba_f0_d=-0.00507004104984
+ yba_f0_e=0.000689261026078
+ yba_f0_b0_1=0.00121069169273
+ yba_f0_b1_1=0.0181114425508
+ yba_f0_b0_2=-0.00286020958351
+ yba_f0_b1_2=-0.0194134781716
+ yba_f0_b0_3=0.000219870710298
+ yba_f0_b1_3=-0.000423363837625
+ yba_f0_b0_4=0.00217792280621
+ yba_f0_b1_4=0.000941655691417
+ yba_f0_b0_5=-0.0041653887658
+ yba_f0_b1_5=0.00497719052693
+ yba_f0_b0_6=0.0408694061179
+ yba_f0_b1_6=-0.050184066387
+ yba_f0_b0_7=0.0666862161738
+ yba_f0_b1_7=0.0685325157388
+ yab_f0_d=-0.000812187149722
+ yab_f0_e=0.000137920304351
+ yab_f0_b0_1=5.51596165988e-05
+ yab_f0_b1_1=3.59914377833e-05
+ yab_f0_b0_2=-6.72010903537e-05
+ yab_f0_b1_2=0.000116375401786
+ yab_f0_b0_3=-8.28770910424e-05
+ yab_f0_b1_3=-3.66689090624e-05
+ yab_f0_b0_4=0.000250229825789
+ yab_f0_b1_4=-0.000191548142432
+ yab_f0_b0_5=0.000510323522101
+ yab_f0_b1_5=0.000603149400209
+ yab_f0_b0_6=-0.00511774481532
+ yab_f0_b1_6=-0.0046732589781
+ yab_f0_b0_7=0.0151056832757
+ yab_f0_b1_7=0.0071231345278
+ ybb_f0_d=-0.00257666519367
+ ybb_f0_e=0.00230648200936
+ ybb_f0_b0_1=-0.000333853975321
+ ybb_f0_b1_1=0.00667750163715
+ ybb_f0_b0_2=7.38601235157e-05
+ ybb_f0_b1_2=-0.000749219162272
+ ybb_f0_b0_3=0.000411662222146
+ ybb_f0_b1_3=7.82104966337e-05
+ ybb_f0_b0_4=-0.000971293824991
+ ybb_f0_b1_4=0.00103173056312
+ ybb_f0_b0_5=-0.00162240346424
+ ybb_f0_b1_5=-0.00284822269269
+ ybb_f0_b0_6=0.00314128853948
+ ybb_f0_b1_6=0.0175725099837
+ ybb_f0_b0_7=0.0408530620336
+ ybb_f0_b1_7=0.026753650241
+ yaa_r0_d=-0.00254062231694
+ yaa_r0_e=0.0023019933257
+ yaa_r0_b0_1=-0.000334488394324
+ yaa_r0_b1_1=0.00667898801072
+ yaa_r0_b0_2=7.53166163905e-05
+ yaa_r0_b1_2=-0.00075841222222
+ yaa_r0_b0_3=0.000412768546986
+ yaa_r0_b1_3=7.44459581892e-05
+ yaa_r0_b0_4=-0.000949048920593
+ yaa_r0_b1_4=0.0010557861285
+ yaa_r0_b0_5=-0.00177275784139
+ yaa_r0_b1_5=-0.00286715801071
+ yaa_r0_b0_6=0.00349016297375
+ yaa_r0_b1_6=0.017837772052
+ yaa_r0_b0_7=0.040112583322
+ yaa_r0_b1_7=0.0263349943037
+ yba_r0_d=-0.000808248397907
+ yba_r0_e=0.00013745021372
+ yba_r0_b0_1=5.49745623656e-05
+ yba_r0_b1_1=3.52545438881e-05
+ yba_r0_b0_2=-6.7015664239e-05
+ yba_r0_b1_2=0.000116767620076
+ yba_r0_b0_3=-8.36671429956e-05
+ yba_r0_b1_3=-3.29890872279e-05
+ yba_r0_b0_4=0.000233468010055
+ yba_r0_b1_4=-0.000201219925563
+ yba_r0_b0_5=0.00055829334381
+ yba_r0_b1_5=0.000586514439468
+ yba_r0_b0_6=-0.00514956609818
+ yba_r0_b1_6=-0.0046450940544
+ yba_r0_b0_7=0.0150940233595
+ yba_r0_b1_7=0.00710027148768
+ yab_r0_d=-0.00508963246224
+ yab_r0_e=0.000694847381962
+ yab_r0_b0_1=0.00121296155147
+ yab_r0_b1_1=0.018123138396
+ yab_r0_b0_2=-0.00286565931404
+ yab_r0_b1_2=-0.0194350600639
+ yab_r0_b0_3=0.000165656759498
+ yab_r0_b1_3=-0.000407537166902
+ yab_r0_b0_4=0.00220530184955
+ yab_r0_b1_4=0.000748383387726
+ yab_r0_b0_5=-0.00368440767558
+ yab_r0_b1_5=0.00530824066247
+ yab_r0_b0_6=0.0404423149302
+ yab_r0_b1_6=-0.0504178235258
+ yab_r0_b0_7=0.0670137858993
+ yab_r0_b1_7=0.0686600414217
+ ybb_r0_d=-0.00156606874564
+ ybb_r0_e=0.00211410068428
+ ybb_r0_b0_1=0.000174117883226
+ ybb_r0_b1_1=-0.000243978232944
+ ybb_r0_b0_2=-0.000501016290975
+ ybb_r0_b1_2=0.0059007699649
+ ybb_r0_b0_3=0.000623345148849
+ ybb_r0_b1_3=-0.000208341654103
+ ybb_r0_b0_4=-0.00033936751968
+ ybb_r0_b1_4=0.00201917930628
+ ybb_r0_b0_5=-0.00374280919586
+ ybb_r0_b1_5=-0.00321716690366
+ ybb_r0_b0_6=0.00448387383178
+ ybb_r0_b1_6=0.0187905473501
+ ybb_r0_b0_7=0.0342650717149
+ ybb_r0_b1_7=0.0221061517935
+ yaa_f1_d=-5.65368585826e-05
+ yaa_f1_e=0.00184018242753
+ yaa_f1_b0_1=0.000140211417652
+ yaa_f1_b1_1=-8.83088212615e-05
+ yaa_f1_b0_2=-0.00047477431884
+ yaa_f1_b1_2=0.00570030152338
+ yaa_f1_b0_3=0.000229506567285
+ yaa_f1_b1_3=1.91411375449e-05
+ yaa_f1_b0_4=-0.000580648586779
+ yaa_f1_b1_4=4.22578715046e-05
+ yaa_f1_b0_5=-0.000914535791239
+ yaa_f1_b1_5=0.0182508046921
+ yaa_f1_b0_6=0.00185758931575
+ yaa_f1_b1_6=-0.000452167370472
+ yaa_f1_b0_7=0.0290710771651
+ yaa_f1_b1_7=0.016463365693
+ yba_f1_d=-0.00156284994206
+ yba_f1_e=9.71178507511e-05
+ yba_f1_b0_1=0.00147966348834
+ yba_f1_b1_1=0.0232232735002
+ yba_f1_b0_2=-0.00365765266456
+ yba_f1_b1_2=-0.0251464564778
+ yba_f1_b0_3=0.00155692246208
+ yba_f1_b1_3=0.00028903874576
+ yba_f1_b0_4=-0.0040000263458
+ yba_f1_b1_4=0.00441794403069
+ yba_f1_b0_5=0.0507113117126
+ yba_f1_b1_5=-0.0574962651149
+ yba_f1_b0_6=-0.00135281619199
+ yba_f1_b1_6=0.00133227831221
+ yba_f1_b0_7=0.072945798352
+ yba_f1_b1_7=0.062995521919
+ yab_f1_d=-0.000307194842569
+ yab_f1_e=4.00270337128e-05
+ yab_f1_b0_1=5.40592950367e-05
+ yab_f1_b1_1=5.05580624311e-05
+ yab_f1_b0_2=-6.66060587597e-05
+ yab_f1_b1_2=0.00010356176829
+ yab_f1_b0_3=6.54676532224e-05
+ yab_f1_b1_3=-6.47057360041e-05
+ yab_f1_b0_4=0.000237360894938
+ yab_f1_b1_4=0.000335295142068
+ yab_f1_b0_5=-0.0039951498834
+ yab_f1_b1_5=-0.00423845320032
+ yab_f1_b0_6=0.000125226576294
+ yab_f1_b1_6=0.00014156456768
+ yab_f1_b0_7=0.0112390236401
+ yab_f1_b1_7=0.00505773270833
+ ybb_f1_d=-0.000921923418733
+ ybb_f1_e=0.00200479780823
+ ybb_f1_b0_1=-0.000332873799413
+ ybb_f1_b1_1=0.00686552489976
+ ybb_f1_b0_2=4.98193659127e-05
+ ybb_f1_b1_2=-0.000987606413216
+ ybb_f1_b0_3=0.000115073794342
+ ybb_f1_b1_3=0.000295236295838
+ ybb_f1_b0_4=-0.00130384827753
+ ybb_f1_b1_4=-0.000633645641273
+ ybb_f1_b0_5=0.000528368491733
+ ybb_f1_b1_5=0.0160623020068
+ ybb_f1_b0_6=0.00120850076105
+ ybb_f1_b1_6=0.000167416581886
+ ybb_f1_b0_7=0.0363930714056
+ ybb_f1_b1_7=0.021050144124
+ yaa_r1_d=-0.000910649718615
+ yaa_r1_e=0.00200474544687
+ yaa_r1_b0_1=-0.000333644041533
+ yaa_r1_b1_1=0.00686566165692
+ yaa_r1_b0_2=5.14260917087e-05
+ yaa_r1_b1_2=-0.000995682510658
+ yaa_r1_b0_3=0.000110177469507
+ yaa_r1_b1_3=0.000310264258481
+ yaa_r1_b0_4=-0.00138391132581
+ yaa_r1_b1_4=-0.000681445966815
+ yaa_r1_b0_5=0.000832480025582
+ yaa_r1_b1_5=0.0163773192611
+ yaa_r1_b0_6=0.00116305885129
+ yaa_r1_b1_6=0.00012328865904
+ yaa_r1_b0_7=0.0358526907661
+ yaa_r1_b1_7=0.0207420159065
+ yba_r1_d=-0.000305450664346
+ yba_r1_e=4.00134601905e-05
+ yba_r1_b0_1=5.38556116994e-05
+ yba_r1_b1_1=4.98459201325e-05
+ yba_r1_b0_2=-6.64011157777e-05
+ yba_r1_b1_2=0.000103876221295
+ yba_r1_b0_3=6.11686541537e-05
+ yba_r1_b1_3=-6.58118823587e-05
+ yba_r1_b0_4=0.00025550798819
+ yba_r1_b1_4=0.000325134789548
+ yba_r1_b0_5=-0.00401840114582
+ yba_r1_b1_5=-0.00423007187317
+ yba_r1_b0_6=0.000133881652923
+ yba_r1_b1_6=0.000147975612746
+ yba_r1_b0_7=0.0112378840071
+ yba_r1_b1_7=0.00504383254452
+ yab_r1_d=-0.00159733914837
+ yab_r1_e=0.000105936576274
+ yab_r1_b0_1=0.00148304691512
+ yab_r1_b1_1=0.0232410855705
+ yab_r1_b0_2=-0.00366520802797
+ yab_r1_b1_2=-0.025176042574
+ yab_r1_b0_3=0.00155395770137
+ yab_r1_b1_3=0.000255573070876
+ yab_r1_b0_4=-0.00379344378584
+ yab_r1_b1_4=0.00454561440821
+ yab_r1_b0_5=0.0506604719278
+ yab_r1_b1_5=-0.0578449748181
+ yab_r1_b0_6=-0.00144396562427
+ yab_r1_b1_6=0.00148495101005
+ yab_r1_b0_7=0.0733546749155
+ yab_r1_b1_7=0.0631915170501
+ ybb_r1_d=-6.98726692273e-05
+ ybb_r1_e=0.00184237920926
+ ybb_r1_b0_1=0.000141045391458
+ ybb_r1_b1_1=-8.34231408241e-05
+ ybb_r1_b0_2=-0.000476314624378
+ ybb_r1_b1_2=0.00570223912546
+ ybb_r1_b0_3=0.000234788925322
+ ybb_r1_b1_3=2.66154353418e-05
+ ybb_r1_b0_4=-0.000641742788783
+ ybb_r1_b1_4=3.9432818187e-05
+ ybb_r1_b0_5=-0.000994938699778
+ ybb_r1_b1_5=0.0180503113917
+ ybb_r1_b0_6=0.00182713493171
+ ybb_r1_b1_6=-0.000485915642457
+ ybb_r1_b0_7=0.0296290077181
+ ybb_r1_b1_7=0.0167455890049
+ yaa_f2_d=0.00109787366387
+ yaa_f2_e=0.00163529026189
+ yaa_f2_b0_1=0.00011060246117
+ yaa_f2_b1_1=0.000121500422676
+ yaa_f2_b0_2=-0.000453800379295
+ yaa_f2_b1_2=0.00546809992071
+ yaa_f2_b0_3=0.000530440124931
+ yaa_f2_b1_3=-0.000193424569799
+ yaa_f2_b0_4=-0.000909559246932
+ yaa_f2_b1_4=0.0193950652558
+ yaa_f2_b0_5=-0.000704426625025
+ yaa_f2_b1_5=-0.00136511105084
+ yaa_f2_b0_6=0.0011728520266
+ yaa_f2_b1_6=0.000202598458384
+ yaa_f2_b0_7=0.0256043549452
+ yaa_f2_b1_7=0.0122552240821
+ yba_f2_d=0.00291475524365
+ yba_f2_e=-0.000649396397796
+ yba_f2_b0_1=0.00172857842539
+ yba_f2_b1_1=0.0286112785036
+ yba_f2_b0_2=-0.00448782753586
+ yba_f2_b1_2=-0.0312561559594
+ yba_f2_b0_3=0.000506525184702
+ yba_f2_b1_3=0.000649193771274
+ yba_f2_b0_4=0.0520322934476
+ yba_f2_b1_4=-0.0552661585112
+ yba_f2_b0_5=-0.00261543958384
+ yba_f2_b1_5=-0.00583693731076
+ yba_f2_b0_6=0.00346472215023
+ yba_f2_b1_6=0.00162027389444
+ yba_f2_b0_7=0.0826083323449
+ yba_f2_b1_7=0.0541913223799
+ yab_f2_d=6.75824102419e-05
+ yab_f2_e=-2.96193152935e-05
+ yab_f2_b0_1=5.27321405728e-05
+ yab_f2_b1_1=6.18434945066e-05
+ yab_f2_b0_2=-6.56966490376e-05
+ yab_f2_b1_2=9.25407957928e-05
+ yab_f2_b0_3=0.000103513753641
+ yab_f2_b1_3=2.09718090885e-05
+ yab_f2_b0_4=-0.00294840600545
+ yab_f2_b1_4=-0.0032337660195
+ yab_f2_b0_5=-0.000399255966719
+ yab_f2_b1_5=-0.000257265827616
+ yab_f2_b0_6=0.000287368134484
+ yab_f2_b1_6=9.09325965928e-06
+ yab_f2_b0_7=0.00841966091785
+ yab_f2_b1_7=0.00346469864155
+ ybb_f2_d=0.000456333083384
+ ybb_f2_e=0.00175840518949
+ ybb_f2_b0_1=-0.000326679775216
+ ybb_f2_b1_1=0.00708802730405
+ ybb_f2_b0_2=1.88297921335e-05
+ ybb_f2_b1_2=-0.00124782872637
+ ybb_f2_b0_3=0.000459108624785
+ ybb_f2_b1_3=0.000106690289915
+ ybb_f2_b0_4=-0.00184269419077
+ ybb_f2_b1_4=0.0166228673702
+ ybb_f2_b0_5=0.000795860473615
+ ybb_f2_b1_5=-0.00162945087996
+ ybb_f2_b0_6=0.000790692374689
+ ybb_f2_b1_6=0.000791037234786
+ ybb_f2_b0_7=0.0330029529018
+ ybb_f2_b1_7=0.0162523517577
+ yaa_r2_d=0.000444749220093
+ yaa_r2_e=0.00176254344287
+ yaa_r2_b0_1=-0.000327511081525
+ yaa_r2_b1_1=0.00708658506571
+ yaa_r2_b0_2=2.05101003266e-05
+ yaa_r2_b1_2=-0.00125451284286
+ yaa_r2_b0_3=0.00041906084437
+ yaa_r2_b1_3=0.000105052534268
+ yaa_r2_b0_4=-0.00164976295904
+ yaa_r2_b1_4=0.0168930883187
+ yaa_r2_b0_5=0.000779064902608
+ yaa_r2_b1_5=-0.00169701309418
+ yaa_r2_b0_6=0.000794967866357
+ yaa_r2_b1_6=0.000801857273841
+ yaa_r2_b0_7=0.0326346319209
+ yaa_r2_b1_7=0.0160470072672
+ yba_r2_d=6.81081665414e-05
+ yba_r2_e=-2.94422402283e-05
+ yba_r2_b0_1=5.25394622909e-05
+ yba_r2_b1_1=6.12756592006e-05
+ yba_r2_b0_2=-6.54992525714e-05
+ yba_r2_b1_2=9.27787593641e-05
+ yba_r2_b0_3=0.000109055550846
+ yba_r2_b1_3=1.84065898196e-05
+ yba_r2_b0_4=-0.00297494727481
+ yba_r2_b1_4=-0.00324553014309
+ yba_r2_b0_5=-0.000366813330953
+ yba_r2_b1_5=-0.000241786488147
+ yba_r2_b0_6=0.000276405514244
+ yba_r2_b1_6=1.09600603168e-05
+ yba_r2_b0_7=0.00842011793361
+ yba_r2_b1_7=0.00345573434298
+ yab_r2_d=0.00289797217838
+ yab_r2_e=-0.0006443362904
+ yab_r2_b0_1=0.00173259913086
+ yab_r2_b1_1=0.0286355136926
+ yab_r2_b0_2=-0.00449718250807
+ yab_r2_b1_2=-0.0312950732886
+ yab_r2_b0_3=0.000601898221747
+ yab_r2_b1_3=0.000727571179242
+ yab_r2_b0_4=0.0521831931972
+ yab_r2_b1_4=-0.0558327437271
+ yab_r2_b0_5=-0.00265609311291
+ yab_r2_b1_5=-0.00536009250983
+ yab_r2_b0_6=0.0033322965462
+ yab_r2_b1_6=0.00152442943217
+ yab_r2_b0_7=0.0829989107364
+ yab_r2_b1_7=0.0543349472887
+ ybb_r2_d=0.00110289792758
+ ybb_r2_e=0.00163442268624
+ ybb_r2_b0_1=0.000111346250383
+ ybb_r2_b1_1=0.000126404061175
+ ybb_r2_b0_2=-0.000455271002255
+ ybb_r2_b1_2=0.00546973478123
+ ybb_r2_b0_3=0.000497690505142
+ ybb_r2_b1_3=-0.000193962104585
+ ybb_r2_b0_4=-0.00098351186376
+ ybb_r2_b1_4=0.0192809852187
+ ybb_r2_b0_5=-0.00077545596041
+ ybb_r2_b1_5=-0.001470014655
+ ybb_r2_b0_6=0.00121273177957
+ ybb_r2_b1_6=0.000213805819666
+ ybb_r2_b0_7=0.0260315163085
+ ybb_r2_b1_7=0.0124505273837
+ yaa_f3_d=0.00213299072939
+ yaa_f3_e=0.00145129979297
+ yaa_f3_b0_1=8.20035311169e-05
+ yaa_f3_b1_1=0.000340208987591
+ yaa_f3_b0_2=-0.000434014317976
+ yaa_f3_b1_2=0.0052298447228
+ yaa_f3_b0_3=7.75042546662e-05
+ yaa_f3_b1_3=0.017838502468
+ yaa_f3_b0_4=0.000428859126998
+ yaa_f3_b1_4=0.00198559499659
+ yaa_f3_b0_5=-0.00257235922709
+ yaa_f3_b1_5=-0.00144415374457
+ yaa_f3_b0_6=0.00167812764154
+ yaa_f3_b1_6=-0.000140338160921
+ yaa_f3_b0_7=0.0227233605433
+ yaa_f3_b1_7=0.00839880298879
+ yba_f3_d=0.00793388394575
+ yba_f3_e=-0.00149937382632
+ yba_f3_b0_1=0.00194398531329
+ yba_f3_b1_1=0.0340321702844
+ yba_f3_b0_2=-0.00529953706795
+ yba_f3_b1_2=-0.0374007356178
+ yba_f3_b0_3=0.0596677725423
+ yba_f3_b1_3=-0.0627192606549
+ yba_f3_b0_4=-0.0048073112325
+ yba_f3_b1_4=0.000325820105102
+ yba_f3_b0_5=-0.000473261409228
+ yba_f3_b1_5=-0.0059407039938
+ yba_f3_b0_6=0.0041918535016
+ yba_f3_b1_6=0.00199099662891
+ yba_f3_b0_7=0.093386057518
+ yba_f3_b1_7=0.0434803236334
+ yab_f3_d=0.000302967727085
+ yab_f3_e=-7.04771480297e-05
+ yab_f3_b0_1=5.17676219774e-05
+ yab_f3_b1_1=7.28298535991e-05
+ yab_f3_b0_2=-6.50306292353e-05
+ yab_f3_b1_2=8.19924608744e-05
+ yab_f3_b0_3=-0.00226876103019
+ yab_f3_b1_3=-0.00307323020942
+ yab_f3_b0_4=-0.000373457006863
+ yab_f3_b1_4=0.000254600543811
+ yab_f3_b0_5=-0.000226459528039
+ yab_f3_b1_5=-0.000480147553537
+ yab_f3_b0_6=0.000349934949897
+ yab_f3_b1_6=9.67634668192e-05
+ yab_f3_b0_7=0.00651040356235
+ yab_f3_b1_7=0.00240211755601
+ ybb_f3_d=0.00172217791578
+ ybb_f3_e=0.0015320393982
+ ybb_f3_b0_1=-0.000318962753752
+ ybb_f3_b1_1=0.00730704216748
+ ybb_f3_b0_2=-1.43159254084e-05
+ ybb_f3_b1_2=-0.00150228521848
+ ybb_f3_b0_3=0.000101710425193
+ ybb_f3_b1_3=0.0158726603222
+ ybb_f3_b0_4=-0.000577700005043
+ ybb_f3_b1_4=0.00148751026031
+ ybb_f3_b0_5=-0.00118714005143
+ ybb_f3_b1_5=-0.00193843267185
+ ybb_f3_b0_6=0.00148890821257
+ ybb_f3_b1_6=0.000476040438898
+ ybb_f3_b0_7=0.0302924379435
+ ybb_f3_b1_7=0.0117869904872
+ yaa_r3_d=0.0016889356541
+ yaa_r3_e=0.00154002212226
+ yaa_r3_b0_1=-0.000319688552258
+ yaa_r3_b1_1=0.00730522050418
+ yaa_r3_b0_2=-1.2726182592e-05
+ yaa_r3_b1_2=-0.00150817711656
+ yaa_r3_b0_3=0.000210197651756
+ yaa_r3_b1_3=0.0162282236627
+ yaa_r3_b0_4=-0.000728093779703
+ yaa_r3_b1_4=0.0012447873298
+ yaa_r3_b0_5=-0.000940962655192
+ yaa_r3_b1_5=-0.00190204316521
+ yaa_r3_b0_6=0.00141244730052
+ yaa_r3_b1_6=0.000518470947552
+ yaa_r3_b0_7=0.0300454592859
+ yaa_r3_b1_7=0.0116776509445
+ yba_r3_d=0.000304812760007
+ yba_r3_e=-7.0624133946e-05
+ yba_r3_b0_1=5.15592093493e-05
+ yba_r3_b1_1=7.22149902365e-05
+ yba_r3_b0_2=-6.48197784858e-05
+ yba_r3_b1_2=8.22473001051e-05
+ yba_r3_b0_3=-0.00229654183759
+ yba_r3_b1_3=-0.00310200650404
+ yba_r3_b0_4=-0.000308741979368
+ yba_r3_b1_4=0.000279306347691
+ yba_r3_b0_5=-0.000264458781572
+ yba_r3_b1_5=-0.00045930966877
+ yba_r3_b0_6=0.000349951592401
+ yba_r3_b1_6=8.36079917004e-05
+ yba_r3_b0_7=0.00650692819055
+ yba_r3_b1_7=0.00238848645397
+ yab_r3_d=0.00794827701855
+ yab_r3_e=-0.00149970888469
+ yab_r3_b0_1=0.00194770620489
+ yab_r3_b1_1=0.0340567769082
+ yab_r3_b0_2=-0.00530978978778
+ yab_r3_b1_2=-0.0374461775877
+ yab_r3_b0_3=0.0602970272406
+ yab_r3_b1_3=-0.0635246592169
+ yab_r3_b0_4=-0.0048930510242
+ yab_r3_b1_4=0.00153002160043
+ yab_r3_b0_5=-0.00131335458693
+ yab_r3_b1_5=-0.00640262974471
+ yab_r3_b0_6=0.0045255575329
+ yab_r3_b1_6=0.00192920693494
+ yab_r3_b0_7=0.0938521619746
+ yab_r3_b1_7=0.0435250836825
+ ybb_r3_d=0.0021404834281
+ ybb_r3_e=0.00145040610772
+ ybb_r3_b0_1=8.28567748665e-05
+ ybb_r3_b1_1=0.000346556241263
+ ybb_r3_b0_2=-0.000435590431962
+ ybb_r3_b1_2=0.00523048128705
+ ybb_r3_b0_3=-2.3396216154e-05
+ ybb_r3_b1_3=0.0178417933786
+ ybb_r3_b0_4=0.000224304989607
+ ybb_r3_b1_4=0.00173885273552
+ ybb_r3_b0_5=-0.0023224105365
+ ybb_r3_b1_5=-0.00145142208601
+ ybb_r3_b0_6=0.00162924817793
+ ybb_r3_b1_6=-8.41184699186e-05
+ ybb_r3_b0_7=0.0230695142238
+ ybb_r3_b1_7=0.00856836988129
+ scale_f_0=0.999999892899
+ scale_f_1=0.996448824567
+ scale_f_2=0.995137593419
+ scale_f_3=0.9955600688
+ scale_f_4=0.997297114744
+ scale_f_5=1.00000049954
+ scale_f_6=0.99865953976
+ scale_f_7=0.99824521931
+ scale_f_8=0.998477741921
+ scale_f_9=0.999126620742
+ scale_f_10=0.999999676881
+ scale_f_11=1.00010591333
+ scale_f_12=1.00025831888
+ scale_f_13=1.00034539579
+ scale_f_14=1.00028161802
+ scale_f_15=1.00000119286
+ scale_r_0=0.999999563451
+ scale_r_1=0.996450294194
+ scale_r_2=0.995140357715
+ scale_r_3=0.995562114983
+ scale_r_4=0.997299038918
+ scale_r_5=0.99999995308
+ scale_r_6=0.998661157606
+ scale_r_7=0.998247704235
+ scale_r_8=0.998479654477
+ scale_r_9=0.99912637017
+ scale_r_10=1.00000002413
+ scale_r_11=1.00010726463
+ scale_r_12=1.00025863807
+ scale_r_13=1.00034563445
+ scale_r_14=1.0002889967
+ scale_r_15=0.999994567572
+ idd_f_0=0.00520687
+ idd_f_1=0.000256432666667
+ idd_r_0=0.00520687
+ idd_r_1=0.000256432666667
+ idd_idle=0.000356553
+ r_iptat=15093.7153447
+ isat_f0=0.0447723555615
+ isat_f1=0.0410930116846
+ isat_f2=0.0368131043308
+ isat_f3=0.0301580419302
+ isat_r0=0.0448726278804
+ isat_r1=0.0411885235136
+ isat_r2=0.0369023137658
+ isat_r3=0.030235350609
