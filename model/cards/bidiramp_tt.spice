* bidiramp model, corner tt at 1.5 V and 27 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0385414624632
+ a1_1=0.0848648324905
+ a0_2=0.0425357684625
+ a1_2=0.054262085964
+ a0_3=1.47102014401
+ a1_3=0.0977519808676
+ a0_4=1.53636154663
+ a1_4=0.11089170627
+ a0_5=1.61425998185
+ a1_5=0.1317603849
+ a0_6=1.7065017142
+ a1_6=0.163050743699
+ a0_7=4.36935720487
+ a1_7=2.31421038479
+ yaa_f0_d=-0.0011318881373
+ yaa_f0_e=0.00206292227916
+ yaa_f0_b0_1=0.000147722363921
+ yaa_f0_b1_1=-0.000218615028638
+ yaa_f0_b0_2=-0.000420218837272
+ yaa_f0_b1_2=0.00595163043739
+ yaa_f0_b0_3=0.000316095977379
+ yaa_f0_b1_3=-7.91001413621e-05
+ yaa_f0_b0_4=-0.000182128350609
+ yaa_f0_b1_4=0.000954431667511
+ yaa_f0_b0_5=-0.00188135724587
+ yaa_f0_b1_5=-0.0012852121996
+ yaa_f0_b0_6=0.00242019787745
+ yaa_f0_b1_6=0.017929791108
+ yaa_f0_b0_7=0.0302489052578
+ yaa_f0_b1_7=0.0196965420573
+ yba_f0_d=-0.00420875931624
+ yba_f0_e=0.000637030418474
+ yba_f0_b0_1=0.00108399539318
+ yba_f0_b1_1=0.0168589788916
+ yba_f0_b0_2=-0.00247411335649
+ yba_f0_b1_2=-0.0177874393742
+ yba_f0_b0_3=0.000147691807534
+ yba_f0_b1_3=-0.000100615081337
+ yba_f0_b0_4=0.000535403003253
+ yba_f0_b1_4=0.000377097512745
+ yba_f0_b0_5=-0.000996792117443
+ yba_f0_b1_5=0.00175507561801
+ yba_f0_b0_6=0.037630489084
+ yba_f0_b1_6=-0.0434364465584
+ yba_f0_b0_7=0.0538210079291
+ yba_f0_b1_7=0.0593759761787
+ yab_f0_d=-0.000703520055631
+ yab_f0_e=0.000131329303049
+ yab_f0_b0_1=5.46820332238e-05
+ yab_f0_b1_1=2.9878290078e-05
+ yab_f0_b0_2=-6.4843561453e-05
+ yab_f0_b1_2=0.000120610699064
+ yab_f0_b0_3=-3.10827423875e-05
+ yab_f0_b1_3=-2.33689732863e-05
+ yab_f0_b0_4=0.000117787641025
+ yab_f0_b1_4=-6.99211734579e-05
+ yab_f0_b0_5=0.000228109180654
+ yab_f0_b1_5=0.000238635968992
+ yab_f0_b0_6=-0.00467484620203
+ yab_f0_b1_6=-0.00473993195148
+ yab_f0_b0_7=0.0147740117842
+ yab_f0_b1_7=0.00677374965059
+ ybb_f0_d=-0.00207693400096
+ ybb_f0_e=0.00226519111863
+ ybb_f0_b0_1=-0.000249478284029
+ ybb_f0_b1_1=0.00663032661692
+ ybb_f0_b0_2=4.40197869418e-05
+ ybb_f0_b1_2=-0.000623969030903
+ ybb_f0_b0_3=0.000175870615169
+ ybb_f0_b1_3=7.80291796873e-05
+ ybb_f0_b0_4=-0.000534607928693
+ ybb_f0_b1_4=0.000391110865773
+ ybb_f0_b0_5=-0.000693035630435
+ ybb_f0_b1_5=-0.0012043718081
+ ybb_f0_b0_6=0.0014382335153
+ ybb_f0_b1_6=0.0166409108564
+ ybb_f0_b0_7=0.0367891243765
+ ybb_f0_b1_7=0.0238708369737
+ yaa_r0_d=-0.00204696380468
+ yaa_r0_e=0.00226111418773
+ yaa_r0_b0_1=-0.000249925887037
+ yaa_r0_b1_1=0.00663177856568
+ yaa_r0_b0_2=4.51217430278e-05
+ yaa_r0_b1_2=-0.000632687839473
+ yaa_r0_b0_3=0.00017993259945
+ yaa_r0_b1_3=7.37527064419e-05
+ yaa_r0_b0_4=-0.000518923328329
+ yaa_r0_b1_4=0.00041850797206
+ yaa_r0_b0_5=-0.000818536056229
+ yaa_r0_b1_5=-0.00121656454005
+ yaa_r0_b0_6=0.00174296407837
+ yaa_r0_b1_6=0.0168908167753
+ yaa_r0_b0_7=0.036123822777
+ yaa_r0_b1_7=0.0234955101378
+ yba_r0_d=-0.000698727281738
+ yba_r0_e=0.000130637366701
+ yba_r0_b0_1=5.45225129869e-05
+ yba_r0_b1_1=2.92312271289e-05
+ yba_r0_b0_2=-6.46883061992e-05
+ yba_r0_b1_2=0.0001209406407
+ yba_r0_b0_3=-3.24515801646e-05
+ yba_r0_b1_3=-2.02948163097e-05
+ yba_r0_b0_4=0.000104823901463
+ yba_r0_b1_4=-7.96135264853e-05
+ yba_r0_b0_5=0.000269814467811
+ yba_r0_b1_5=0.000223900120388
+ yba_r0_b0_6=-0.00470414060258
+ yba_r0_b1_6=-0.00471303411029
+ yba_r0_b0_7=0.0147603012967
+ yba_r0_b1_7=0.00674971994089
+ yab_r0_d=-0.00421725824863
+ yab_r0_e=0.000640954902409
+ yab_r0_b0_1=0.00108558190899
+ yab_r0_b1_1=0.0168664220904
+ yab_r0_b0_2=-0.0024781454247
+ yab_r0_b1_2=-0.0178032255533
+ yab_r0_b0_3=0.000105029052207
+ yab_r0_b1_3=-9.71068054076e-05
+ yab_r0_b0_4=0.000585662382906
+ yab_r0_b1_4=0.000238899107458
+ yab_r0_b0_5=-0.000642674400562
+ yab_r0_b1_5=0.00201244958883
+ yab_r0_b0_6=0.037286835084
+ yab_r0_b1_6=-0.0436270612748
+ yab_r0_b0_7=0.0540807163544
+ yab_r0_b1_7=0.0594483775788
+ ybb_r0_d=-0.00116912332607
+ ybb_r0_e=0.00207045644099
+ ybb_r0_b0_1=0.000148625638628
+ ybb_r0_b1_1=-0.000214058599904
+ ybb_r0_b0_2=-0.000421644891018
+ ybb_r0_b1_2=0.00595368681743
+ ybb_r0_b0_3=0.000319663857451
+ ybb_r0_b1_3=-8.6842702428e-05
+ ybb_r0_b0_4=-0.000153219400349
+ ybb_r0_b1_4=0.000983120981158
+ ybb_r0_b0_5=-0.00200327678056
+ ybb_r0_b1_5=-0.00127634430369
+ ybb_r0_b0_6=0.00232588467479
+ ybb_r0_b1_6=0.01764150988
+ ybb_r0_b0_7=0.0309406542779
+ ybb_r0_b1_7=0.0200708965978
+ yaa_f1_d=0.000270851737802
+ yaa_f1_e=0.0017886318066
+ yaa_f1_b0_1=0.000116384932103
+ yaa_f1_b1_1=-6.22556337205e-05
+ yaa_f1_b0_2=-0.000396454106638
+ yaa_f1_b1_2=0.0057650556535
+ yaa_f1_b0_3=0.000126044512965
+ yaa_f1_b1_3=-2.21201181036e-06
+ yaa_f1_b0_4=-0.000120322689192
+ yaa_f1_b1_4=0.000138435994415
+ yaa_f1_b0_5=-0.000900597520746
+ yaa_f1_b1_5=0.0177095682345
+ yaa_f1_b0_6=0.000985870516812
+ yaa_f1_b1_6=-0.000154030954529
+ yaa_f1_b0_7=0.026089695107
+ yaa_f1_b1_7=0.0150847512925
+ yba_f1_d=-0.00077250077174
+ yba_f1_e=1.98294481192e-05
+ yba_f1_b0_1=0.00132938191819
+ yba_f1_b1_1=0.0215422504521
+ yba_f1_b0_2=-0.00315644958811
+ yba_f1_b1_2=-0.0229485987254
+ yba_f1_b0_3=0.000485105717934
+ yba_f1_b1_3=0.000379218927811
+ yba_f1_b0_4=-0.0024192874805
+ yba_f1_b1_4=0.000942723083681
+ yba_f1_b0_5=0.0468083369083
+ yba_f1_b1_5=-0.0493319477877
+ yba_f1_b0_6=-0.000352328441293
+ yba_f1_b1_6=0.000539589734729
+ yba_f1_b0_7=0.0575654203036
+ yba_f1_b1_7=0.0540098627905
+ yab_f1_d=-0.000193586938747
+ yab_f1_e=2.33972479448e-05
+ yab_f1_b0_1=5.34238620511e-05
+ yab_f1_b1_1=4.43102157316e-05
+ yab_f1_b0_2=-6.4177650693e-05
+ yab_f1_b1_2=0.00010797682508
+ yab_f1_b0_3=4.89008017766e-05
+ yab_f1_b1_3=-1.44926702971e-05
+ yab_f1_b0_4=1.14705143833e-05
+ yab_f1_b1_4=0.000176263834764
+ yab_f1_b0_5=-0.00367048658251
+ yab_f1_b1_5=-0.0042907265244
+ yab_f1_b0_6=6.24665429415e-05
+ yab_f1_b1_6=5.29428860302e-05
+ yab_f1_b0_7=0.0109627457705
+ yab_f1_b1_7=0.00479217949709
+ ybb_f1_d=-0.000486010007222
+ ybb_f1_e=0.00195149750173
+ ybb_f1_b0_1=-0.000251632518591
+ ybb_f1_b1_1=0.00680264954832
+ ybb_f1_b0_2=2.71216057534e-05
+ ybb_f1_b1_2=-0.000838715004372
+ ybb_f1_b0_3=3.26690908946e-05
+ ybb_f1_b1_3=0.000163330402166
+ ybb_f1_b0_4=-0.000567787547495
+ ybb_f1_b1_4=-0.000303229558457
+ ybb_f1_b0_5=-7.7254858436e-05
+ ybb_f1_b1_5=0.0158236284474
+ ybb_f1_b0_6=0.000664763203891
+ ybb_f1_b1_6=0.000309652481586
+ ybb_f1_b0_7=0.0323384545227
+ ybb_f1_b1_7=0.018763997276
+ yaa_r1_d=-0.000476979574046
+ yaa_r1_e=0.00195152938336
+ yaa_r1_b0_1=-0.000252189588058
+ yaa_r1_b1_1=0.00680304306214
+ yaa_r1_b0_2=2.83417288342e-05
+ yaa_r1_b1_2=-0.000846612162885
+ yaa_r1_b0_3=3.0421269548e-05
+ yaa_r1_b1_3=0.000173581152087
+ yaa_r1_b0_4=-0.000630200758409
+ yaa_r1_b1_4=-0.000331257893519
+ yaa_r1_b0_5=0.00018025226424
+ yaa_r1_b1_5=0.0161144586738
+ yaa_r1_b0_6=0.000628298373539
+ yaa_r1_b1_6=0.000269484149602
+ yaa_r1_b0_7=0.0318481127047
+ yaa_r1_b1_7=0.0184801576608
+ yba_r1_d=-0.000191458988244
+ yba_r1_e=2.32945421644e-05
+ yba_r1_b0_1=5.32551572099e-05
+ yba_r1_b1_1=4.37167516888e-05
+ yba_r1_b0_2=-6.40117375914e-05
+ yba_r1_b1_2=0.000108217569949
+ yba_r1_b0_3=4.54420929782e-05
+ yba_r1_b1_3=-1.61552923651e-05
+ yba_r1_b0_4=2.94687259885e-05
+ yba_r1_b1_4=0.000168049655126
+ yba_r1_b0_5=-0.00369730726314
+ yba_r1_b1_5=-0.00428452354069
+ yba_r1_b0_6=7.40670847895e-05
+ yba_r1_b1_6=5.98542467213e-05
+ yba_r1_b0_7=0.0109600946178
+ yba_r1_b1_7=0.00477815111466
+ yab_r1_d=-0.000795763541567
+ yab_r1_e=2.69493849995e-05
+ yab_r1_b0_1=0.00133193630273
+ yab_r1_b1_1=0.021555304864
+ yab_r1_b0_2=-0.00316219039573
+ yab_r1_b1_2=-0.0229708706754
+ yab_r1_b0_3=0.000492053979666
+ yab_r1_b1_3=0.000347741664446
+ yab_r1_b0_4=-0.00224379764418
+ yab_r1_b1_4=0.0010710539797
+ yab_r1_b0_5=0.0467384128665
+ yab_r1_b1_5=-0.0496659702803
+ yab_r1_b0_6=-0.000410131190361
+ yab_r1_b1_6=0.000692503387752
+ yab_r1_b0_7=0.057876218695
+ yab_r1_b1_7=0.0541426867162
+ ybb_r1_d=0.000266458208647
+ ybb_r1_e=0.00178944371299
+ ybb_r1_b0_1=0.000117171616898
+ ybb_r1_b1_1=-5.77315431683e-05
+ ybb_r1_b0_2=-0.000397801197439
+ ybb_r1_b1_2=0.00576694222273
+ ybb_r1_b0_3=0.000129701086658
+ ybb_r1_b1_3=7.11679212694e-06
+ ybb_r1_b0_4=-0.000187530833462
+ ybb_r1_b1_4=0.000129528438026
+ ybb_r1_b0_5=-0.000958097026275
+ ybb_r1_b1_5=0.0175233021431
+ ybb_r1_b0_6=0.000954521154136
+ ybb_r1_b1_6=-0.000192894350614
+ ybb_r1_b0_7=0.0265760865792
+ ybb_r1_b1_7=0.0153258241266
+ yaa_f2_d=0.00137877407565
+ yaa_f2_e=0.00157607288409
+ yaa_f2_b0_1=8.83927408095e-05
+ yaa_f2_b1_1=0.00013011442744
+ yaa_f2_b0_2=-0.000375954598012
+ yaa_f2_b1_2=0.00555648891082
+ yaa_f2_b0_3=0.000237637154551
+ yaa_f2_b1_3=-3.80428661488e-05
+ yaa_f2_b0_4=-0.000818759738197
+ yaa_f2_b1_4=0.018650562225
+ yaa_f2_b0_5=-0.000526084346154
+ yaa_f2_b1_5=-0.000836814616861
+ yaa_f2_b0_6=0.000764500660555
+ yaa_f2_b1_6=7.45896341378e-05
+ yaa_f2_b0_7=0.0228463906122
+ yaa_f2_b1_7=0.0113431655001
+ yba_f2_d=0.0032070594731
+ yba_f2_e=-0.000688276576473
+ yba_f2_b0_1=0.00155839082625
+ yba_f2_b1_1=0.0263308659546
+ yba_f2_b0_2=-0.00384604980055
+ yba_f2_b1_2=-0.0282519692879
+ yba_f2_b0_3=0.000190580670244
+ yba_f2_b1_3=0.000513934606527
+ yba_f2_b0_4=0.0490758904569
+ yba_f2_b1_4=-0.0531964165214
+ yba_f2_b0_5=-0.00012599282047
+ yba_f2_b1_5=-0.00206812088072
+ yba_f2_b0_6=0.00131709878824
+ yba_f2_b1_6=0.000965800178044
+ yba_f2_b0_7=0.0635659062683
+ yba_f2_b1_7=0.0467308939993
+ yab_f2_d=0.000159410453978
+ yab_f2_e=-4.76201056025e-05
+ yab_f2_b0_1=5.21939963409e-05
+ yab_f2_b1_1=5.51468937365e-05
+ yab_f2_b0_2=-6.33641979997e-05
+ yab_f2_b1_2=9.77805587987e-05
+ yab_f2_b0_3=6.36918305546e-05
+ yab_f2_b1_3=1.94252870812e-05
+ yab_f2_b0_4=-0.00307891423779
+ yab_f2_b1_4=-0.00356944254414
+ yab_f2_b0_5=-0.000152948931204
+ yab_f2_b1_5=-0.000165755356131
+ yab_f2_b0_6=0.000179643031725
+ yab_f2_b1_6=1.88897890326e-05
+ yab_f2_b0_7=0.00830655028185
+ yab_f2_b1_7=0.00335767130908
+ ybb_f2_d=0.000814735998187
+ ybb_f2_e=0.00169949449301
+ ybb_f2_b0_1=-0.00024954072278
+ ybb_f2_b1_1=0.00699481266405
+ ybb_f2_b0_2=5.27950042113e-06
+ ybb_f2_b1_2=-0.0010609192414
+ ybb_f2_b0_3=0.000170009150583
+ ybb_f2_b1_3=0.000134942407033
+ ybb_f2_b0_4=-0.00136526622717
+ ybb_f2_b1_4=0.0164284656925
+ ybb_f2_b0_5=0.000413434922228
+ ybb_f2_b1_5=-0.00104767368282
+ ybb_f2_b0_6=0.000579946781839
+ ybb_f2_b1_6=0.000525989212634
+ ybb_f2_b0_7=0.0289647137413
+ ybb_f2_b1_7=0.014522135282
+ yaa_r2_d=0.000804283266309
+ yaa_r2_e=0.00170347062945
+ yaa_r2_b0_1=-0.000250164384625
+ yaa_r2_b1_1=0.00699368187484
+ yaa_r2_b0_2=6.57652040723e-06
+ yaa_r2_b1_2=-0.00106760892419
+ yaa_r2_b0_3=0.000129834537016
+ yaa_r2_b1_3=0.000131790462974
+ yaa_r2_b0_4=-0.00115324222079
+ yaa_r2_b1_4=0.0167161867179
+ yaa_r2_b0_5=0.000343272797415
+ yaa_r2_b1_5=-0.00112578242165
+ yaa_r2_b0_6=0.000605676346647
+ yaa_r2_b1_6=0.000526802591178
+ yaa_r2_b0_7=0.0286265866567
+ yaa_r2_b1_7=0.0143228126931
+ yba_r2_d=0.000160038386735
+ yba_r2_e=-4.74739996697e-05
+ yba_r2_b0_1=5.20449641812e-05
+ yba_r2_b1_1=5.48069929213e-05
+ yba_r2_b0_2=-6.32147482965e-05
+ yba_r2_b1_2=9.78863262903e-05
+ yba_r2_b0_3=7.09287518724e-05
+ yba_r2_b1_3=1.58434269929e-05
+ yba_r2_b0_4=-0.00311244712099
+ yba_r2_b1_4=-0.00357931564213
+ yba_r2_b0_5=-0.000115327497122
+ yba_r2_b1_5=-0.000154563657691
+ yba_r2_b0_6=0.000169463321325
+ yba_r2_b1_6=2.40107501588e-05
+ yba_r2_b0_7=0.00830453457195
+ yba_r2_b1_7=0.00334912969014
+ yab_r2_d=0.00320484397455
+ yab_r2_e=-0.000686054397915
+ yab_r2_b0_1=0.00156146784562
+ yab_r2_b1_1=0.026349714164
+ yab_r2_b0_2=-0.00385317622643
+ yab_r2_b1_2=-0.0282816290755
+ yab_r2_b0_3=0.000300228853805
+ yab_r2_b1_3=0.000592346720699
+ yab_r2_b0_4=0.0491536256781
+ yab_r2_b1_4=-0.0537578125342
+ yab_r2_b0_5=-8.85521731337e-05
+ yab_r2_b1_5=-0.00158816474322
+ yab_r2_b0_6=0.0011561338606
+ yab_r2_b1_6=0.000887080069128
+ yab_r2_b0_7=0.0638177452235
+ yab_r2_b1_7=0.0468011098248
+ ybb_r2_d=0.00139070541132
+ ybb_r2_e=0.0015740480114
+ ybb_r2_b0_1=8.90764470605e-05
+ ybb_r2_b1_1=0.000134263145016
+ ybb_r2_b0_2=-0.000377215849363
+ ybb_r2_b1_2=0.00555834945333
+ ybb_r2_b0_3=0.00020003346606
+ ybb_r2_b1_3=-3.97717211554e-05
+ ybb_r2_b0_4=-0.000865423422249
+ ybb_r2_b1_4=0.0185449121377
+ ybb_r2_b0_5=-0.000617342507384
+ ybb_r2_b1_5=-0.000937439846975
+ ybb_r2_b0_6=0.000809822477987
+ ybb_r2_b1_6=7.71347268311e-05
+ ybb_r2_b0_7=0.0232255887777
+ ybb_r2_b1_7=0.0115100695336
+ yaa_f3_d=0.00229883620943
+ yaa_f3_e=0.00140140605979
+ yaa_f3_b0_1=6.2777764295e-05
+ yaa_f3_b1_1=0.000324448151318
+ yaa_f3_b0_2=-0.000357521251841
+ yaa_f3_b1_2=0.00535047172761
+ yaa_f3_b0_3=-0.000350528081668
+ yaa_f3_b1_3=0.0179410333332
+ yaa_f3_b0_4=-0.000132278367711
+ yaa_f3_b1_4=0.00102348766354
+ yaa_f3_b0_5=-0.0012551954925
+ yaa_f3_b1_5=-0.000873117852062
+ yaa_f3_b0_6=0.000996636711723
+ yaa_f3_b1_6=-8.77562357658e-05
+ yaa_f3_b0_7=0.0203352799631
+ yaa_f3_b1_7=0.00816365752022
+ yba_f3_d=0.00741852664885
+ yba_f3_e=-0.0014527412126
+ yba_f3_b0_1=0.00175511827785
+ yba_f3_b1_1=0.0309744791859
+ yba_f3_b0_2=-0.00449437895663
+ yba_f3_b1_2=-0.0333796952292
+ yba_f3_b0_3=0.0546446673278
+ yba_f3_b1_3=-0.0581323089464
+ yba_f3_b0_4=-0.00172520272631
+ yba_f3_b1_4=-0.000548940800136
+ yba_f3_b0_5=0.00057871554659
+ yba_f3_b1_5=-0.00231720811108
+ yba_f3_b0_6=0.00176851703421
+ yba_f3_b1_6=0.00113572743615
+ yba_f3_b0_7=0.0699640288017
+ yba_f3_b1_7=0.0383738687275
+ yab_f3_d=0.000379389305657
+ yab_f3_e=-8.92423631042e-05
+ yab_f3_b0_1=5.13641065764e-05
+ yab_f3_b1_1=6.53692804568e-05
+ yab_f3_b0_2=-6.28083784795e-05
+ yab_f3_b1_2=8.843395083e-05
+ yab_f3_b0_3=-0.00249107642694
+ yab_f3_b1_3=-0.00330902612919
+ yab_f3_b0_4=-0.000221796711954
+ yab_f3_b1_4=9.82589322299e-05
+ yab_f3_b0_5=-0.000105076577194
+ yab_f3_b1_5=-0.0002768925657
+ yab_f3_b0_6=0.000228660214751
+ yab_f3_b1_6=5.7677215135e-05
+ yab_f3_b0_7=0.0065238066285
+ yab_f3_b1_7=0.00240443878649
+ ybb_f3_d=0.00192119272592
+ ybb_f3_e=0.00148686843486
+ ybb_f3_b0_1=-0.000245425093157
+ ybb_f3_b1_1=0.00717274089743
+ ybb_f3_b0_2=-1.83012355618e-05
+ ybb_f3_b1_2=-0.00126419702043
+ ybb_f3_b0_3=-0.000317353805002
+ ybb_f3_b1_3=0.0162229230062
+ ybb_f3_b0_4=-0.000666378287441
+ ybb_f3_b1_4=0.000676704276048
+ ybb_f3_b0_5=-0.00040569458545
+ ybb_f3_b1_5=-0.00118434915833
+ ybb_f3_b0_6=0.000916662673567
+ ybb_f3_b1_6=0.000358269832083
+ ybb_f3_b0_7=0.0264198619817
+ ybb_f3_b1_7=0.0108663382357
+ yaa_r3_d=0.00188506149876
+ yaa_r3_e=0.00149586283881
+ yaa_r3_b0_1=-0.000245892507956
+ yaa_r3_b1_1=0.00717185265281
+ yaa_r3_b0_2=-1.71338280595e-05
+ yaa_r3_b1_2=-0.00127054388558
+ yaa_r3_b0_3=-0.000177121258333
+ yaa_r3_b1_3=0.0165956849424
+ yaa_r3_b0_4=-0.000883278939346
+ yaa_r3_b1_4=0.000450816951865
+ yaa_r3_b0_5=-0.000162538372785
+ yaa_r3_b1_5=-0.00121329253735
+ yaa_r3_b0_6=0.000873038671589
+ yaa_r3_b1_6=0.000426329408902
+ yaa_r3_b0_7=0.0262004503315
+ yaa_r3_b1_7=0.010769203238
+ yba_r3_d=0.000382701845709
+ yba_r3_e=-8.97523493354e-05
+ yba_r3_b0_1=5.11982874987e-05
+ yba_r3_b1_1=6.50664195046e-05
+ yba_r3_b0_2=-6.26480755249e-05
+ yba_r3_b1_2=8.84983641625e-05
+ yba_r3_b0_3=-0.0025284185488
+ yba_r3_b1_3=-0.00334047387365
+ yba_r3_b0_4=-0.000142547560573
+ yba_r3_b1_4=0.00011752335522
+ yba_r3_b0_5=-0.000140945241058
+ yba_r3_b1_5=-0.000243421031215
+ yba_r3_b0_6=0.000221748707734
+ yba_r3_b1_6=4.0732845699e-05
+ yba_r3_b0_7=0.00651223194958
+ yba_r3_b1_7=0.00238696422758
+ yab_r3_d=0.00746858060984
+ yab_r3_e=-0.00145986390058
+ yab_r3_b0_1=0.00175752050329
+ yab_r3_b1_1=0.0309890505677
+ yab_r3_b0_2=-0.00450171192984
+ yab_r3_b1_2=-0.0334116097608
+ yab_r3_b0_3=0.0551721942937
+ yab_r3_b1_3=-0.0589973470224
+ yab_r3_b0_4=-0.00154597695562
+ yab_r3_b1_4=0.000706154996034
+ yab_r3_b0_5=-0.000442157386349
+ yab_r3_b1_5=-0.002608163231
+ yab_r3_b0_6=0.00208896357538
+ yab_r3_b1_6=0.000945107020304
+ yab_r3_b0_7=0.0702492304891
+ yab_r3_b1_7=0.0382785058042
+ ybb_r3_d=0.00230542873025
+ ybb_r3_e=0.0014008625825
+ ybb_r3_b0_1=6.3625313217e-05
+ ybb_r3_b1_1=0.000330254025572
+ ybb_r3_b0_2=-0.000358928160608
+ ybb_r3_b1_2=0.00535133606642
+ ybb_r3_b0_3=-0.000422836437998
+ ybb_r3_b1_3=0.0179623980386
+ ybb_r3_b0_4=-0.000387171318129
+ ybb_r3_b1_4=0.000780798085964
+ ybb_r3_b0_5=-0.000995340660654
+ ybb_r3_b1_5=-0.000926872218876
+ ybb_r3_b0_6=0.000967500011515
+ ybb_r3_b1_6=-7.78407770328e-06
+ ybb_r3_b0_7=0.0206623636031
+ ybb_r3_b1_7=0.00833268089288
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
+ scale_r_1=0.997224589259
+ scale_r_2=0.996266489036
+ scale_r_3=0.99665686318
+ scale_r_4=0.99800872228
+ scale_r_5=1.00000019399
+ scale_r_6=0.999438627285
+ scale_r_7=0.99935698002
+ scale_r_8=0.99953660452
+ scale_r_9=0.999798321846
+ scale_r_10=0.99999926676
+ scale_r_11=1.00067076511
+ scale_r_12=1.00105756541
+ scale_r_13=1.00110068173
+ scale_r_14=1.00075804419
+ scale_r_15=1.00000813212
+ idd_f_0=0.00428589
+ idd_f_1=0.000209472666667
+ idd_r_0=0.00428589
+ idd_r_1=0.000209472666667
+ idd_idle=0.000297718
+ r_iptat=19168.3388942
+ below_t=9
+ above_t=11
+ code_t=10
+ isat_f0=0.038511132187
+ isat_f1=0.0347802863608
+ isat_f2=0.0297543546309
+ isat_f3=0.0183151268274
+ isat_ratio_f=1
+ isat_r0=0.0386117947557
+ isat_r1=0.0348747753104
+ isat_r2=0.0298391111075
+ isat_r3=0.0183708798574
+ isat_ratio_r=1
