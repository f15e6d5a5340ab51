* bidiramp model, corner tt at 1.5 V and 27 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0385414624623
+ a1_1=0.0848648324753
+ a0_2=0.0425357684616
+ a1_2=0.0542620859687
+ a0_3=1.47102014562
+ a1_3=0.0977519800147
+ a0_4=1.53636154134
+ a1_4=0.110891705535
+ a0_5=1.6142599821
+ a1_5=0.131760385172
+ a0_6=1.70650171429
+ a1_6=0.163050743634
+ a0_7=4.36935720731
+ a1_7=2.31421038508
+ yaa_f0_d=-0.00113188813856
+ yaa_f0_e=0.00206292227957
+ yaa_f0_b0_1=0.000147722364095
+ yaa_f0_b1_1=-0.000218615030236
+ yaa_f0_b0_2=-0.000420218837445
+ yaa_f0_b1_2=0.00595163043888
+ yaa_f0_b0_3=0.000316095992793
+ yaa_f0_b1_3=-7.9100169622e-05
+ yaa_f0_b0_4=-0.00018212840055
+ yaa_f0_b1_4=0.000954431615118
+ yaa_f0_b0_5=-0.00188135715522
+ yaa_f0_b1_5=-0.00128521209302
+ yaa_f0_b0_6=0.00242019782103
+ yaa_f0_b1_6=0.0179297910832
+ yaa_f0_b0_7=0.0302489052802
+ yaa_f0_b1_7=0.019696542056
+ yba_f0_d=-0.00420875932241
+ yba_f0_e=0.000637030420026
+ yba_f0_b0_1=0.00108399539413
+ yba_f0_b1_1=0.0168589788975
+ yba_f0_b0_2=-0.00247411335758
+ yba_f0_b1_2=-0.0177874393805
+ yba_f0_b0_3=0.000147691806503
+ yba_f0_b1_3=-0.000100615096939
+ yba_f0_b0_4=0.00053540291268
+ yba_f0_b1_4=0.000377097538207
+ yba_f0_b0_5=-0.000996792012175
+ yba_f0_b1_5=0.00175507551611
+ yba_f0_b0_6=0.0376304890762
+ yba_f0_b1_6=-0.0434364464614
+ yba_f0_b0_7=0.0538210079891
+ yba_f0_b1_7=0.0593759761852
+ yab_f0_d=-0.000703520055823
+ yab_f0_e=0.000131329303184
+ yab_f0_b0_1=5.46820332382e-05
+ yab_f0_b1_1=2.98782899616e-05
+ yab_f0_b0_2=-6.484356147e-05
+ yab_f0_b1_2=0.000120610699153
+ yab_f0_b0_3=-3.10827469785e-05
+ yab_f0_b1_3=-2.3368972897e-05
+ yab_f0_b0_4=0.000117787643097
+ yab_f0_b1_4=-6.99211621882e-05
+ yab_f0_b0_5=0.000228109171076
+ yab_f0_b1_5=0.000238635952079
+ yab_f0_b0_6=-0.00467484618897
+ yab_f0_b1_6=-0.00473993194599
+ yab_f0_b0_7=0.0147740117923
+ yab_f0_b1_7=0.00677374964909
+ ybb_f0_d=-0.0020769340015
+ ybb_f0_e=0.00226519111899
+ ybb_f0_b0_1=-0.000249478283828
+ ybb_f0_b1_1=0.00663032661767
+ ybb_f0_b0_2=4.40197867226e-05
+ ybb_f0_b1_2=-0.000623969032019
+ ybb_f0_b0_3=0.000175870634783
+ ybb_f0_b1_3=7.80291735414e-05
+ ybb_f0_b0_4=-0.00053460793263
+ ybb_f0_b1_4=0.000391110815355
+ ybb_f0_b0_5=-0.000693035607812
+ ybb_f0_b1_5=-0.00120437172023
+ ybb_f0_b0_6=0.0014382334751
+ ybb_f0_b1_6=0.0166409108262
+ ybb_f0_b0_7=0.0367891244052
+ ybb_f0_b1_7=0.0238708369692
+ yaa_r0_d=-0.00204696380612
+ yaa_r0_e=0.00226111418852
+ yaa_r0_b0_1=-0.000249925886837
+ yaa_r0_b1_1=0.00663177856638
+ yaa_r0_b0_2=4.5121742811e-05
+ yaa_r0_b1_2=-0.00063268784056
+ yaa_r0_b0_3=0.000179932619455
+ yaa_r0_b1_3=7.375269941e-05
+ yaa_r0_b0_4=-0.000518923335372
+ yaa_r0_b1_4=0.000418507921987
+ yaa_r0_b0_5=-0.000818536030967
+ yaa_r0_b1_5=-0.00121656445211
+ yaa_r0_b0_6=0.00174296403825
+ yaa_r0_b1_6=0.0168908167452
+ yaa_r0_b0_7=0.0361238228096
+ yaa_r0_b1_7=0.0234955101354
+ yba_r0_d=-0.000698727281584
+ yba_r0_e=0.000130637366748
+ yba_r0_b0_1=5.45225129975e-05
+ yba_r0_b1_1=2.92312269879e-05
+ yba_r0_b0_2=-6.4688306213e-05
+ yba_r0_b1_2=0.000120940640799
+ yba_r0_b0_3=-3.24515847473e-05
+ yba_r0_b1_3=-2.02948154606e-05
+ yba_r0_b0_4=0.000104823904879
+ yba_r0_b1_4=-7.96135160257e-05
+ yba_r0_b0_5=0.000269814457436
+ yba_r0_b1_5=0.00022390010423
+ yba_r0_b0_6=-0.00470414059013
+ yba_r0_b1_6=-0.00471303410503
+ yba_r0_b0_7=0.0147603013035
+ yba_r0_b1_7=0.00674971993811
+ yab_r0_d=-0.00421725825435
+ yab_r0_e=0.000640954903816
+ yab_r0_b0_1=0.00108558190991
+ yab_r0_b1_1=0.0168664220961
+ yab_r0_b0_2=-0.00247814542577
+ yab_r0_b1_2=-0.0178032255594
+ yab_r0_b0_3=0.000105029047046
+ yab_r0_b1_3=-9.71068176196e-05
+ yab_r0_b0_4=0.000585662301536
+ yab_r0_b1_4=0.000238899139716
+ yab_r0_b0_5=-0.000642674303688
+ yab_r0_b1_5=0.00201244947658
+ yab_r0_b0_6=0.0372868350793
+ yab_r0_b1_6=-0.0436270611775
+ yab_r0_b0_7=0.0540807164135
+ yab_r0_b1_7=0.0594483775834
+ ybb_r0_d=-0.00116912332803
+ ybb_r0_e=0.00207045644163
+ ybb_r0_b0_1=0.000148625638808
+ ybb_r0_b1_1=-0.000214058601463
+ ybb_r0_b0_2=-0.000421644891197
+ ybb_r0_b1_2=0.0059536868189
+ ybb_r0_b0_3=0.000319663872882
+ ybb_r0_b1_3=-8.68427317958e-05
+ ybb_r0_b0_4=-0.000153219453908
+ ybb_r0_b1_4=0.000983120930006
+ ybb_r0_b0_5=-0.00200327668731
+ ybb_r0_b1_5=-0.00127634419843
+ ybb_r0_b0_6=0.00232588461954
+ ybb_r0_b1_6=0.0176415098561
+ ybb_r0_b0_7=0.0309406543035
+ ybb_r0_b1_7=0.0200708965987
+ yaa_f1_d=0.000270851739447
+ yaa_f1_e=0.00178863180636
+ yaa_f1_b0_1=0.000116384932269
+ yaa_f1_b1_1=-6.22556350042e-05
+ yaa_f1_b0_2=-0.000396454106814
+ yaa_f1_b1_2=0.00576505565474
+ yaa_f1_b0_3=0.000126044518148
+ yaa_f1_b1_3=-2.21200671874e-06
+ yaa_f1_b0_4=-0.000120322764341
+ yaa_f1_b1_4=0.000138435966266
+ yaa_f1_b0_5=-0.000900597418236
+ yaa_f1_b1_5=0.0177095683089
+ yaa_f1_b0_6=0.000985870487229
+ yaa_f1_b1_6=-0.000154031003108
+ yaa_f1_b0_7=0.0260896951127
+ yaa_f1_b1_7=0.0150847512818
+ yba_f1_d=-0.000772500787896
+ yba_f1_e=1.98294524636e-05
+ yba_f1_b0_1=0.0013293819195
+ yba_f1_b1_1=0.02154225046
+ yba_f1_b0_2=-0.00315644958957
+ yba_f1_b1_2=-0.0229485987335
+ yba_f1_b0_3=0.000485105832099
+ yba_f1_b1_3=0.00037921890244
+ yba_f1_b0_4=-0.0024192873375
+ yba_f1_b1_4=0.000942723094009
+ yba_f1_b0_5=0.0468083367501
+ yba_f1_b1_5=-0.0493319478988
+ yba_f1_b0_6=-0.000352328543164
+ yba_f1_b1_6=0.000539589859228
+ yba_f1_b0_7=0.0575654204005
+ yba_f1_b1_7=0.0540098628329
+ yab_f1_d=-0.000193586938703
+ yab_f1_e=2.33972480188e-05
+ yab_f1_b0_1=5.34238620585e-05
+ yab_f1_b1_1=4.43102155139e-05
+ yab_f1_b0_2=-6.41776507019e-05
+ yab_f1_b1_2=0.000107976825224
+ yab_f1_b0_3=4.89008024285e-05
+ yab_f1_b1_3=-1.44926780106e-05
+ yab_f1_b0_4=1.14705197417e-05
+ yab_f1_b1_4=0.000176263824775
+ yab_f1_b0_5=-0.00367048659775
+ yab_f1_b1_5=-0.00429072651586
+ yab_f1_b0_6=6.24665516454e-05
+ yab_f1_b1_6=5.29428950667e-05
+ yab_f1_b0_7=0.0109627457782
+ yab_f1_b1_7=0.00479217949548
+ ybb_f1_d=-0.000486010003482
+ ybb_f1_e=0.00195149750104
+ ybb_f1_b0_1=-0.000251632518402
+ ybb_f1_b1_1=0.00680264954923
+ ybb_f1_b0_2=2.7121605534e-05
+ ybb_f1_b1_2=-0.00083871500566
+ ybb_f1_b0_3=3.26691044639e-05
+ ybb_f1_b1_3=0.000163330423274
+ ybb_f1_b0_4=-0.000567787568639
+ ybb_f1_b1_4=-0.000303229590247
+ ybb_f1_b0_5=-7.72548333522e-05
+ ybb_f1_b1_5=0.0158236285175
+ ybb_f1_b0_6=0.000664763186764
+ ybb_f1_b1_6=0.000309652425272
+ ybb_f1_b0_7=0.0323384545305
+ ybb_f1_b1_7=0.0187639972578
+ yaa_r1_d=-0.000476979580083
+ yaa_r1_e=0.00195152938456
+ yaa_r1_b0_1=-0.000252189587725
+ yaa_r1_b1_1=0.0068030430637
+ yaa_r1_b0_2=2.83417285053e-05
+ yaa_r1_b1_2=-0.000846612164377
+ yaa_r1_b0_3=3.04213012923e-05
+ yaa_r1_b1_3=0.000173581177504
+ yaa_r1_b0_4=-0.000630200825256
+ yaa_r1_b1_4=-0.000331257899465
+ yaa_r1_b0_5=0.000180252300187
+ yaa_r1_b1_5=0.0161144586842
+ yaa_r1_b0_6=0.000628298379839
+ yaa_r1_b1_6=0.000269484118259
+ yaa_r1_b0_7=0.0318481127374
+ yaa_r1_b1_7=0.018480157675
+ yba_r1_d=-0.000191458986208
+ yba_r1_e=2.32945416994e-05
+ yba_r1_b0_1=5.32551572132e-05
+ yba_r1_b1_1=4.37167515048e-05
+ yba_r1_b0_2=-6.40117375989e-05
+ yba_r1_b1_2=0.000108217570064
+ yba_r1_b0_3=4.54420898813e-05
+ yba_r1_b1_3=-1.61552970514e-05
+ yba_r1_b0_4=2.9468731909e-05
+ yba_r1_b1_4=0.00016804963271
+ yba_r1_b0_5=-0.00369730726713
+ yba_r1_b1_5=-0.00428452351947
+ yba_r1_b0_6=7.40670854202e-05
+ yba_r1_b1_6=5.98542536367e-05
+ yba_r1_b0_7=0.0109600946164
+ yba_r1_b1_7=0.00477815110673
+ yab_r1_d=-0.000795763523834
+ yab_r1_e=2.69493860979e-05
+ yab_r1_b0_1=0.00133193630337
+ yab_r1_b1_1=0.0215553048723
+ yab_r1_b0_2=-0.00316219039683
+ yab_r1_b1_2=-0.0229708706848
+ yab_r1_b0_3=0.000492054035966
+ yab_r1_b1_3=0.000347741603201
+ yab_r1_b0_4=-0.00224379728335
+ yab_r1_b1_4=0.00107105397512
+ yab_r1_b0_5=0.0467384125135
+ yab_r1_b1_5=-0.0496659702345
+ yab_r1_b0_6=-0.000410131286534
+ yab_r1_b1_6=0.000692503410811
+ yab_r1_b0_7=0.0578762187807
+ yab_r1_b1_7=0.0541426866539
+ ybb_r1_d=0.000266458206142
+ ybb_r1_e=0.00178944371341
+ ybb_r1_b0_1=0.000117171617128
+ ybb_r1_b1_1=-5.7731543807e-05
+ ybb_r1_b0_2=-0.00039780119768
+ ybb_r1_b1_2=0.00576694222363
+ ybb_r1_b0_3=0.000129701113304
+ ybb_r1_b1_3=7.11679116103e-06
+ ybb_r1_b0_4=-0.000187530941182
+ ybb_r1_b1_4=0.000129528456972
+ ybb_r1_b0_5=-0.000958096931284
+ ybb_r1_b1_5=0.0175233021526
+ ybb_r1_b0_6=0.000954521145213
+ ybb_r1_b1_6=-0.000192894378262
+ ybb_r1_b0_7=0.0265760865954
+ ybb_r1_b1_7=0.015325824129
+ yaa_f2_d=0.00137877402246
+ yaa_f2_e=0.00157607289411
+ yaa_f2_b0_1=8.83927419064e-05
+ yaa_f2_b1_1=0.00013011443351
+ yaa_f2_b0_2=-0.000375954599005
+ yaa_f2_b1_2=0.00555648890853
+ yaa_f2_b0_3=0.000237637653938
+ yaa_f2_b1_3=-3.80430892078e-05
+ yaa_f2_b0_4=-0.000818761778976
+ yaa_f2_b1_4=0.0186505614265
+ yaa_f2_b0_5=-0.000526082172879
+ yaa_f2_b1_5=-0.000836813889026
+ yaa_f2_b0_6=0.000764500107445
+ yaa_f2_b1_6=7.45899189902e-05
+ yaa_f2_b0_7=0.0228463906622
+ yaa_f2_b1_7=0.0113431656775
+ yba_f2_d=0.00320705955622
+ yba_f2_e=-0.00068827658445
+ yba_f2_b0_1=0.00155839082426
+ yba_f2_b1_1=0.0263308659282
+ yba_f2_b0_2=-0.00384604979886
+ yba_f2_b1_2=-0.0282519692792
+ yba_f2_b0_3=0.00019057862016
+ yba_f2_b1_3=0.000513934382354
+ yba_f2_b0_4=0.0490758947457
+ yba_f2_b1_4=-0.0531964108252
+ yba_f2_b0_5=-0.000125997772856
+ yba_f2_b1_5=-0.00206812644041
+ yba_f2_b0_6=0.00131710124986
+ yba_f2_b1_6=0.000965800218548
+ yba_f2_b0_7=0.0635659067214
+ yba_f2_b1_7=0.0467308937056
+ yab_f2_d=0.000159410470125
+ yab_f2_e=-4.76201090268e-05
+ yab_f2_b0_1=5.21939962152e-05
+ yab_f2_b1_1=5.51468930306e-05
+ yab_f2_b0_2=-6.33641979125e-05
+ yab_f2_b1_2=9.77805590631e-05
+ yab_f2_b0_3=6.36917805841e-05
+ yab_f2_b1_3=1.94253791772e-05
+ yab_f2_b0_4=-0.00307891372737
+ yab_f2_b1_4=-0.00356944261585
+ yab_f2_b0_5=-0.000152949454009
+ yab_f2_b1_5=-0.00016575525075
+ yab_f2_b0_6=0.000179643079496
+ yab_f2_b1_6=1.88896707437e-05
+ yab_f2_b0_7=0.00830655024338
+ yab_f2_b1_7=0.00335767125292
+ ybb_f2_d=0.00081473595171
+ ybb_f2_e=0.00169949450191
+ ybb_f2_b0_1=-0.000249540721749
+ ybb_f2_b1_1=0.00699481267156
+ ybb_f2_b0_2=5.27949945807e-06
+ ybb_f2_b1_2=-0.00106091924586
+ ybb_f2_b0_3=0.000170009615623
+ ybb_f2_b1_3=0.000134942224739
+ ybb_f2_b0_4=-0.00136526802419
+ ybb_f2_b1_4=0.0164284649568
+ ybb_f2_b0_5=0.000413436812816
+ ybb_f2_b1_5=-0.00104767301726
+ ybb_f2_b0_6=0.00057994629188
+ ybb_f2_b1_6=0.000525989457066
+ ybb_f2_b0_7=0.0289647137929
+ ybb_f2_b1_7=0.0145221354359
+ yaa_r2_d=0.000804283264073
+ yaa_r2_e=0.0017034706308
+ yaa_r2_b0_1=-0.000250164383773
+ yaa_r2_b1_1=0.0069936818777
+ yaa_r2_b0_2=6.57651972271e-06
+ yaa_r2_b1_2=-0.00106760892573
+ yaa_r2_b0_3=0.00012983496808
+ yaa_r2_b1_3=0.000131790095709
+ yaa_r2_b0_4=-0.00115324359145
+ yaa_r2_b1_4=0.0167161863312
+ yaa_r2_b0_5=0.000343274036041
+ yaa_r2_b1_5=-0.00112578174202
+ yaa_r2_b0_6=0.000605676068245
+ yaa_r2_b1_6=0.000526802667349
+ yaa_r2_b0_7=0.0286265866825
+ yaa_r2_b1_7=0.0143228127087
+ yba_r2_d=0.000160038379075
+ yba_r2_e=-4.7473996612e-05
+ yba_r2_b0_1=5.20449642166e-05
+ yba_r2_b1_1=5.48069936941e-05
+ yba_r2_b0_2=-6.32147483643e-05
+ yba_r2_b1_2=9.78863258012e-05
+ yba_r2_b0_3=7.09287547748e-05
+ yba_r2_b1_3=1.58435563111e-05
+ yba_r2_b0_4=-0.0031124468038
+ yba_r2_b1_4=-0.00357931572507
+ yba_r2_b0_5=-0.000115327862997
+ yba_r2_b1_5=-0.000154563668324
+ yba_r2_b0_6=0.000169463364582
+ yba_r2_b1_6=2.40107137135e-05
+ yba_r2_b0_7=0.00830453459838
+ yba_r2_b1_7=0.00334912970783
+ yab_r2_d=0.00320484406224
+ yab_r2_e=-0.000686054433624
+ yab_r2_b0_1=0.00156146784575
+ yab_r2_b1_1=0.026349714187
+ yab_r2_b0_2=-0.00385317622821
+ yab_r2_b1_2=-0.0282816290971
+ yab_r2_b0_3=0.000300226462742
+ yab_r2_b1_3=0.000592347319376
+ yab_r2_b0_4=0.0491536290679
+ yab_r2_b1_4=-0.0537578090904
+ yab_r2_b0_5=-8.85542947879e-05
+ yab_r2_b1_5=-0.00158816907565
+ yab_r2_b0_6=0.00115613491471
+ yab_r2_b1_6=0.00088708033183
+ yab_r2_b0_7=0.0638177450617
+ yab_r2_b1_7=0.0468011095264
+ ybb_r2_d=0.00139070544483
+ ybb_r2_e=0.00157404800373
+ ybb_r2_b0_1=8.90764477873e-05
+ ybb_r2_b1_1=0.000134263143896
+ ybb_r2_b0_2=-0.000377215849862
+ ybb_r2_b1_2=0.0055583494554
+ ybb_r2_b0_3=0.000200033822533
+ ybb_r2_b1_3=-3.97722071542e-05
+ ybb_r2_b0_4=-0.000865424591201
+ ybb_r2_b1_4=0.0185449117405
+ ybb_r2_b0_5=-0.000617341379587
+ ybb_r2_b1_5=-0.000937438900092
+ ybb_r2_b0_6=0.000809822169742
+ ybb_r2_b1_6=7.71346818208e-05
+ ybb_r2_b0_7=0.0232255886899
+ ybb_r2_b1_7=0.0115100694394
+ yaa_f3_d=0.00229883618191
+ yaa_f3_e=0.00140140606871
+ yaa_f3_b0_1=6.27777639367e-05
+ yaa_f3_b1_1=0.000324448141433
+ yaa_f3_b0_2=-0.000357521251376
+ yaa_f3_b1_2=0.00535047173376
+ yaa_f3_b0_3=-0.000350526743453
+ yaa_f3_b1_3=0.0179410336379
+ yaa_f3_b0_4=-0.000132280415679
+ yaa_f3_b1_4=0.00102348803386
+ yaa_f3_b0_5=-0.001255195188
+ yaa_f3_b1_5=-0.000873118879413
+ yaa_f3_b0_6=0.000996637082833
+ yaa_f3_b1_6=-8.7755921246e-05
+ yaa_f3_b0_7=0.0203352802249
+ yaa_f3_b1_7=0.00816365761274
+ yba_f3_d=0.00741852692161
+ yba_f3_e=-0.00145274127893
+ yba_f3_b0_1=0.00175511827907
+ yba_f3_b1_1=0.0309744792106
+ yba_f3_b0_2=-0.00449437895883
+ yba_f3_b1_2=-0.0333796952509
+ yba_f3_b0_3=0.0546446637218
+ yba_f3_b1_3=-0.0581323126687
+ yba_f3_b0_4=-0.00172519432217
+ yba_f3_b1_4=-0.00054893839146
+ yba_f3_b0_5=0.000578711181189
+ yba_f3_b1_5=-0.00231720473433
+ yba_f3_b0_6=0.00176851654431
+ yba_f3_b1_6=0.00113572555707
+ yba_f3_b0_7=0.0699640276892
+ yba_f3_b1_7=0.0383738677889
+ yab_f3_d=0.000379389302557
+ yab_f3_e=-8.92423630209e-05
+ yab_f3_b0_1=5.13641068076e-05
+ yab_f3_b1_1=6.53692827789e-05
+ yab_f3_b0_2=-6.28083787155e-05
+ yab_f3_b1_2=8.8433949609e-05
+ yab_f3_b0_3=-0.00249107669551
+ yab_f3_b1_3=-0.00330902605606
+ yab_f3_b0_4=-0.000221796440914
+ yab_f3_b1_4=9.82586485803e-05
+ yab_f3_b0_5=-0.000105076444007
+ yab_f3_b1_5=-0.000276892330553
+ yab_f3_b0_6=0.000228660094337
+ yab_f3_b1_6=5.76771953446e-05
+ yab_f3_b0_7=0.00652380659787
+ yab_f3_b1_7=0.00240443879557
+ ybb_f3_d=0.00192119270279
+ ybb_f3_e=0.00148686844262
+ ybb_f3_b0_1=-0.000245425093404
+ ybb_f3_b1_1=0.00717274089076
+ ybb_f3_b0_2=-1.8301235242e-05
+ ybb_f3_b1_2=-0.00126419701738
+ ybb_f3_b0_3=-0.000317352591728
+ ybb_f3_b1_3=0.0162229232923
+ ybb_f3_b0_4=-0.000666380090862
+ ybb_f3_b1_4=0.00067670459044
+ ybb_f3_b0_5=-0.000405694363387
+ ybb_f3_b1_5=-0.00118435006374
+ ybb_f3_b0_6=0.00091666300953
+ ybb_f3_b1_6=0.000358270103477
+ ybb_f3_b0_7=0.0264198622195
+ ybb_f3_b1_7=0.0108663383126
+ yaa_r3_d=0.00188506148073
+ yaa_r3_e=0.00149586283588
+ yaa_r3_b0_1=-0.000245892507866
+ yaa_r3_b1_1=0.0071718526548
+ yaa_r3_b0_2=-1.71338282925e-05
+ yaa_r3_b1_2=-0.00127054388802
+ yaa_r3_b0_3=-0.000177120121894
+ yaa_r3_b1_3=0.0165956854937
+ yaa_r3_b0_4=-0.00088328099324
+ yaa_r3_b1_4=0.000450816543798
+ yaa_r3_b0_5=-0.000162537319291
+ yaa_r3_b1_5=-0.00121329299258
+ yaa_r3_b0_6=0.000873038550095
+ yaa_r3_b1_6=0.000426329705676
+ yaa_r3_b0_7=0.0262004503223
+ yaa_r3_b1_7=0.0107692032892
+ yba_r3_d=0.000382701853004
+ yba_r3_e=-8.97523506676e-05
+ yba_r3_b0_1=5.11982876043e-05
+ yba_r3_b1_1=6.50664195441e-05
+ yba_r3_b0_2=-6.26480755963e-05
+ yba_r3_b1_2=8.84983642942e-05
+ yba_r3_b0_3=-0.00252841884128
+ yba_r3_b1_3=-0.00334047385154
+ yba_r3_b0_4=-0.000142547152374
+ yba_r3_b1_4=0.000117523167319
+ yba_r3_b0_5=-0.000140945295977
+ yba_r3_b1_5=-0.000243420795726
+ yba_r3_b0_6=0.000221748650469
+ yba_r3_b1_6=4.07327823082e-05
+ yba_r3_b0_7=0.00651223192431
+ yba_r3_b1_7=0.00238696420466
+ yab_r3_d=0.00746858059521
+ yab_r3_e=-0.00145986385392
+ yab_r3_b0_1=0.00175752050835
+ yab_r3_b1_1=0.0309890505791
+ yab_r3_b0_2=-0.00450171193543
+ yab_r3_b1_2=-0.033411609771
+ yab_r3_b0_3=0.055172191632
+ yab_r3_b1_3=-0.058997351291
+ yab_r3_b0_4=-0.00154597002374
+ yab_r3_b1_4=0.000706159786031
+ yab_r3_b0_5=-0.000442162711509
+ yab_r3_b1_5=-0.00260816272115
+ yab_r3_b0_6=0.00208896457149
+ yab_r3_b1_6=0.00094510601091
+ yab_r3_b0_7=0.0702492310052
+ yab_r3_b1_7=0.038278505817
+ ybb_r3_d=0.00230542872221
+ ybb_r3_e=0.00140086257959
+ ybb_r3_b0_1=6.36253128181e-05
+ ybb_r3_b1_1=0.000330254020841
+ ybb_r3_b0_2=-0.000358928160331
+ ybb_r3_b1_2=0.00535133606878
+ ybb_r3_b0_3=-0.000422835163993
+ ybb_r3_b1_3=0.0179623985208
+ ybb_r3_b0_4=-0.000387173470196
+ ybb_r3_b1_4=0.000780797966193
+ ybb_r3_b0_5=-0.000995339856135
+ ybb_r3_b1_5=-0.000926872901348
+ ybb_r3_b0_6=0.000967500074966
+ ybb_r3_b1_6=-7.7837790025e-06
+ ybb_r3_b0_7=0.0206623636467
+ ybb_r3_b1_7=0.00833268091679
+ scale_f_0=1.00000010537
+ scale_f_1=0.997220607587
+ scale_f_2=0.996263705329
+ scale_f_3=0.996654544415
+ scale_f_4=0.998006280985
+ scale_f_5=1.00000011377
+ scale_f_6=0.999438261676
+ scale_f_7=0.999356301336
+ scale_f_8=0.999535708145
+ scale_f_9=0.99979742183
+ scale_f_10=1.00000024378
+ scale_f_11=1.00067099876
+ scale_f_12=1.001057621
+ scale_f_13=1.00109958456
+ scale_f_14=1.00075645881
+ scale_f_15=0.999998546743
+ scale_r_0=1.00000064451
+ scale_r_1=0.997224589254
+ scale_r_2=0.99626648903
+ scale_r_3=0.996656863174
+ scale_r_4=0.998008722276
+ scale_r_5=1.00000019399
+ scale_r_6=0.999438626326
+ scale_r_7=0.99935697815
+ scale_r_8=0.999536601781
+ scale_r_9=0.999798318273
+ scale_r_10=0.999999262383
+ scale_r_11=1.00067076167
+ scale_r_12=1.00105756288
+ scale_r_13=1.00110068007
+ scale_r_14=1.00075804337
+ scale_r_15=1.00000813212
+ idd_f_0=0.00428589
+ idd_f_1=0.000209472666667
+ idd_r_0=0.00428589
+ idd_r_1=0.000209472666667
+ idd_idle=0.000297718
+ r_iptat=19168.3388942
+ isat_f0=0.0385111321867
+ isat_f1=0.0347802863604
+ isat_f2=0.0297543546389
+ isat_f3=0.0183151268256
+ isat_r0=0.0386117947555
+ isat_r1=0.0348747753112
+ isat_r2=0.0298391111181
+ isat_r3=0.0183708798572
