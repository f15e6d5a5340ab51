* bidiramp model, corner fast at 1.575 V and 85 C, two-ports fitted at codes 0, 5, 10, 15 by bidiramp.model
.model bidiramp_fit bidiramp_va
+ w0=125663706144
+ fit_0=0
+ fit_1=5
+ fit_2=10
+ fit_3=15
+ a0_1=0.0419513548358
+ a1_1=0.0955373196902
+ a0_2=0.0469378968452
+ a1_2=0.0626580464015
+ a0_3=1.52967919114
+ a1_3=0.12522882989
+ a0_4=1.60525921633
+ a1_4=0.138092901731
+ a0_5=1.69377640324
+ a1_5=0.162263477618
+ a0_6=1.79398875516
+ a1_6=0.19324977741
+ a0_7=4.43744422876
+ a1_7=2.55648537513
+ yaa_f0_d=-0.00151990698052
+ yaa_f0_e=0.00210567459981
+ yaa_f0_b0_1=0.000173187022261
+ yaa_f0_b1_1=-0.000248695822582
+ yaa_f0_b0_2=-0.000499412369687
+ yaa_f0_b1_2=0.00589851700677
+ yaa_f0_b0_3=0.000626686569219
+ yaa_f0_b1_3=-0.000197296434607
+ yaa_f0_b0_4=-0.000394936073006
+ yaa_f0_b1_4=0.00199960697216
+ yaa_f0_b0_5=-0.0036104837185
+ yaa_f0_b1_5=-0.00325964522608
+ yaa_f0_b0_6=0.00461109455215
+ yaa_f0_b1_6=0.0191047504954
+ yaa_f0_b0_7=0.0334833391237
+ yaa_f0_b1_7=0.0216817305405
+ yba_f0_d=-0.005070041049
+ yba_f0_e=0.000689261039219
+ yba_f0_b0_1=0.00121069168649
+ yba_f0_b1_1=0.0181114424756
+ yba_f0_b0_2=-0.00286020957269
+ yba_f0_b1_2=-0.0194134780781
+ yba_f0_b0_3=0.000219870113907
+ yba_f0_b1_3=-0.000423363607111
+ yba_f0_b0_4=0.00217792329464
+ yba_f0_b1_4=0.000941652847199
+ yba_f0_b0_5=-0.00416538679502
+ yba_f0_b1_5=0.0049771984158
+ yba_f0_b0_6=0.0408694038892
+ yba_f0_b1_6=-0.0501840715338
+ yba_f0_b0_7=0.0666862161481
+ yba_f0_b1_7=0.0685325155515
+ yab_f0_d=-0.000812187134589
+ yab_f0_e=0.000137920300681
+ yab_f0_b0_1=5.51596164478e-05
+ yab_f0_b1_1=3.59914379994e-05
+ yab_f0_b0_2=-6.72010902077e-05
+ yab_f0_b1_2=0.000116375401653
+ yab_f0_b0_3=-8.28771973836e-05
+ yab_f0_b1_3=-3.66688720881e-05
+ yab_f0_b0_4=0.000250229813542
+ yab_f0_b1_4=-0.000191548382953
+ yab_f0_b0_5=0.000510324317502
+ yab_f0_b1_5=0.000603149827419
+ yab_f0_b0_6=-0.0051177455232
+ yab_f0_b1_6=-0.00467325919841
+ yab_f0_b0_7=0.0151056832607
+ yab_f0_b1_7=0.00712313447233
+ ybb_f0_d=-0.00257666526246
+ ybb_f0_e=0.00230648202479
+ ybb_f0_b0_1=-0.000333853973363
+ ybb_f0_b1_1=0.00667750164254
+ ybb_f0_b0_2=7.38601220216e-05
+ ybb_f0_b1_2=-0.000749219163352
+ ybb_f0_b0_3=0.000411662435179
+ ybb_f0_b1_3=7.82104024347e-05
+ ybb_f0_b0_4=-0.000971293884497
+ ybb_f0_b1_4=0.00103173103019
+ ybb_f0_b0_5=-0.00162240504409
+ ybb_f0_b1_5=-0.00284822437809
+ ybb_f0_b0_6=0.00314129006894
+ ybb_f0_b1_6=0.0175725112808
+ ybb_f0_b0_7=0.0408530622341
+ ybb_f0_b1_7=0.0267536504467
+ yaa_r0_d=-0.00254062232795
+ yaa_r0_e=0.00230199332848
+ yaa_r0_b0_1=-0.000334488392954
+ yaa_r0_b1_1=0.00667898800903
+ yaa_r0_b0_2=7.53166149281e-05
+ yaa_r0_b1_2=-0.000758412219152
+ yaa_r0_b0_3=0.000412768813136
+ yaa_r0_b1_3=7.44458296549e-05
+ yaa_r0_b0_4=-0.000949048949437
+ yaa_r0_b1_4=0.00105578655754
+ yaa_r0_b0_5=-0.00177275964692
+ yaa_r0_b1_5=-0.00286715930468
+ yaa_r0_b0_6=0.00349016464425
+ yaa_r0_b1_6=0.017837773044
+ yaa_r0_b0_7=0.0401125833045
+ yaa_r0_b1_7=0.0263349943238
+ yba_r0_d=-0.000808248377032
+ yba_r0_e=0.000137450210018
+ yba_r0_b0_1=5.49745619708e-05
+ yba_r0_b1_1=3.52545425744e-05
+ yba_r0_b0_2=-6.70156638889e-05
+ yba_r0_b1_2=0.000116767620564
+ yba_r0_b0_3=-8.36672072187e-05
+ yba_r0_b1_3=-3.29890413364e-05
+ yba_r0_b0_4=0.000233467908625
+ yba_r0_b1_4=-0.00020122007313
+ yba_r0_b0_5=0.000558294117808
+ yba_r0_b1_5=0.000586514615353
+ yba_r0_b0_6=-0.00514956673053
+ yba_r0_b1_6=-0.00464509412187
+ yba_r0_b0_7=0.0150940233234
+ yba_r0_b1_7=0.00710027140294
+ yab_r0_d=-0.0050896324617
+ yab_r0_e=0.000694847390574
+ yab_r0_b0_1=0.00121296154392
+ yab_r0_b1_1=0.0181231383246
+ yab_r0_b0_2=-0.00286565930659
+ yab_r0_b1_2=-0.0194350600051
+ yab_r0_b0_3=0.000165656061986
+ yab_r0_b1_3=-0.000407537444241
+ yab_r0_b0_4=0.00220530327552
+ yab_r0_b1_4=0.000748382082084
+ yab_r0_b0_5=-0.00368440666283
+ yab_r0_b1_5=0.00530824692795
+ yab_r0_b0_6=0.0404423128798
+ yab_r0_b1_6=-0.0504178282572
+ yab_r0_b0_7=0.0670137864451
+ yab_r0_b1_7=0.0686600413455
+ ybb_r0_d=-0.00156606876316
+ ybb_r0_e=0.00211410068837
+ ybb_r0_b0_1=0.000174117882948
+ ybb_r0_b1_1=-0.000243978217784
+ ybb_r0_b0_2=-0.000501016290776
+ ybb_r0_b1_2=0.00590076995184
+ ybb_r0_b0_3=0.000623345361647
+ ybb_r0_b1_3=-0.000208341914954
+ ybb_r0_b0_4=-0.000339367535384
+ ybb_r0_b1_4=0.00201917972387
+ ybb_r0_b0_5=-0.00374281121851
+ ybb_r0_b1_5=-0.00321716808346
+ ybb_r0_b0_6=0.00448387576358
+ ybb_r0_b1_6=0.0187905483687
+ ybb_r0_b0_7=0.0342650717206
+ ybb_r0_b1_7=0.0221061518395
+ yaa_f1_d=-5.6536863609e-05
+ yaa_f1_e=0.00184018242844
+ yaa_f1_b0_1=0.000140211417628
+ yaa_f1_b1_1=-8.83088163927e-05
+ yaa_f1_b0_2=-0.000474774318331
+ yaa_f1_b1_2=0.00570030151884
+ yaa_f1_b0_3=0.000229507032664
+ yaa_f1_b1_3=1.91414462953e-05
+ yaa_f1_b0_4=-0.000580651422519
+ yaa_f1_b1_4=4.22577621035e-05
+ yaa_f1_b0_5=-0.00091453370827
+ yaa_f1_b1_5=0.0182508056025
+ yaa_f1_b0_6=0.00185758974222
+ yaa_f1_b1_6=-0.000452168477534
+ yaa_f1_b0_7=0.0290710772052
+ yaa_f1_b1_7=0.0164633656956
+ yba_f1_d=-0.00156284975361
+ yba_f1_e=9.71178080748e-05
+ yba_f1_b0_1=0.00147966347649
+ yba_f1_b1_1=0.0232232733262
+ yba_f1_b0_2=-0.00365765264497
+ yba_f1_b1_2=-0.0251464563094
+ yba_f1_b0_3=0.00155692200322
+ yba_f1_b1_3=0.000289036611668
+ yba_f1_b0_4=-0.00400001595827
+ yba_f1_b1_4=0.00441794812389
+ yba_f1_b0_5=0.0507113054986
+ yba_f1_b1_5=-0.0574962688314
+ yba_f1_b0_6=-0.00135282058475
+ yba_f1_b1_6=0.00133228018685
+ yba_f1_b0_7=0.0729457978299
+ yba_f1_b1_7=0.0629955211265
+ yab_f1_d=-0.000307194835852
+ yab_f1_e=4.00270333653e-05
+ yab_f1_b0_1=5.40592947937e-05
+ yab_f1_b1_1=5.05580613061e-05
+ yab_f1_b0_2=-6.66060584989e-05
+ yab_f1_b1_2=0.000103561768952
+ yab_f1_b0_3=6.54674896605e-05
+ yab_f1_b1_3=-6.4705815795e-05
+ yab_f1_b0_4=0.00023736153905
+ yab_f1_b1_4=0.000335294836107
+ yab_f1_b0_5=-0.00399515059585
+ yab_f1_b1_5=-0.00423845306319
+ yab_f1_b0_6=0.000125226774185
+ yab_f1_b1_6=0.000141564814999
+ yab_f1_b0_7=0.0112390236597
+ yab_f1_b1_7=0.00505773268215
+ ybb_f1_d=-0.000921923472688
+ ybb_f1_e=0.00200479781633
+ ybb_f1_b0_1=-0.000332873796551
+ ybb_f1_b1_1=0.00686552489585
+ ybb_f1_b0_2=4.9819363961e-05
+ ybb_f1_b1_2=-0.000987606404367
+ ybb_f1_b0_3=0.000115074383302
+ ybb_f1_b1_3=0.000295236691533
+ ybb_f1_b0_4=-0.00130385110886
+ ybb_f1_b1_4=-0.000633645612532
+ ybb_f1_b0_5=0.000528370537651
+ ybb_f1_b1_5=0.0160623022623
+ ybb_f1_b0_6=0.001208501131
+ ybb_f1_b1_6=0.00016741589035
+ ybb_f1_b0_7=0.0363930714944
+ ybb_f1_b1_7=0.0210501442984
+ yaa_r1_d=-0.000910649653332
+ yaa_r1_e=0.0020047454331
+ yaa_r1_b0_1=-0.000333644040832
+ yaa_r1_b1_1=0.00686566165266
+ yaa_r1_b0_2=5.14260907388e-05
+ yaa_r1_b1_2=-0.000995682506674
+ yaa_r1_b0_3=0.000110177716587
+ yaa_r1_b1_3=0.000310264609831
+ yaa_r1_b0_4=-0.00138391338853
+ yaa_r1_b1_4=-0.000681446363092
+ yaa_r1_b0_5=0.000832482067369
+ yaa_r1_b1_5=0.0163773206623
+ yaa_r1_b0_6=0.00116305872623
+ yaa_r1_b1_6=0.000123287342475
+ yaa_r1_b0_7=0.0358526905068
+ yaa_r1_b1_7=0.0207420156442
+ yba_r1_d=-0.000305450667331
+ yba_r1_e=4.00134617704e-05
+ yba_r1_b0_1=5.38556113846e-05
+ yba_r1_b1_1=4.98459182356e-05
+ yba_r1_b0_2=-6.64011154506e-05
+ yba_r1_b1_2=0.000103876222326
+ yba_r1_b0_3=6.1168555432e-05
+ yba_r1_b1_3=-6.58119737499e-05
+ yba_r1_b0_4=0.000255508545051
+ yba_r1_b1_4=0.000325134600346
+ yba_r1_b0_5=-0.00401840198354
+ yba_r1_b1_5=-0.00423007191544
+ yba_r1_b0_6=0.000133882005315
+ yba_r1_b1_6=0.000147975925907
+ yba_r1_b0_7=0.0112378840737
+ yba_r1_b1_7=0.00504383255173
+ yab_r1_d=-0.00159733940108
+ yab_r1_e=0.000105936633321
+ yab_r1_b0_1=0.00148304691051
+ yab_r1_b1_1=0.0232410855139
+ yab_r1_b0_2=-0.00366520802295
+ yab_r1_b1_2=-0.025176042515
+ yab_r1_b0_3=0.00155395870495
+ yab_r1_b1_3=0.000255571620698
+ yab_r1_b0_4=-0.00379343781619
+ yab_r1_b1_4=0.00454561952483
+ yab_r1_b0_5=0.0506604682018
+ yab_r1_b1_5=-0.0578449834569
+ yab_r1_b0_6=-0.00144396913779
+ yab_r1_b1_6=0.00148495584652
+ yab_r1_b0_7=0.0733546757634
+ yab_r1_b1_7=0.0631915179404
+ ybb_r1_d=-6.98726021589e-05
+ ybb_r1_e=0.00184237919502
+ ybb_r1_b0_1=0.000141045390544
+ ybb_r1_b1_1=-8.34231283876e-05
+ ybb_r1_b0_2=-0.000476314623738
+ ybb_r1_b1_2=0.00570223911327
+ ybb_r1_b0_3=0.000234789094021
+ ybb_r1_b1_3=2.66157087103e-05
+ ybb_r1_b0_4=-0.000641745041415
+ ybb_r1_b1_4=3.94323275816e-05
+ ybb_r1_b0_5=-0.000994936484692
+ ybb_r1_b1_5=0.0180503131632
+ ybb_r1_b0_6=0.00182713490712
+ ybb_r1_b1_6=-0.000485917155136
+ ybb_r1_b0_7=0.029629007455
+ ybb_r1_b1_7=0.0167455887369
+ yaa_f2_d=0.00109787362076
+ yaa_f2_e=0.00163529027399
+ yaa_f2_b0_1=0.00011060246206
+ yaa_f2_b1_1=0.000121500434572
+ yaa_f2_b0_2=-0.000453800379704
+ yaa_f2_b1_2=0.00546809991317
+ yaa_f2_b0_3=0.000530440846914
+ yaa_f2_b1_3=-0.00019342523303
+ yaa_f2_b0_4=-0.000909562636768
+ yaa_f2_b1_4=0.0193950629187
+ yaa_f2_b0_5=-0.000704422536442
+ yaa_f2_b1_5=-0.00136510792618
+ yaa_f2_b0_6=0.00117285069571
+ yaa_f2_b1_6=0.000202598338827
+ yaa_f2_b0_7=0.0256043549925
+ yaa_f2_b1_7=0.0122552242303
+ yba_f2_d=0.00291475506498
+ yba_f2_e=-0.000649396391957
+ yba_f2_b0_1=0.00172857841984
+ yba_f2_b1_1=0.0286112783368
+ yba_f2_b0_2=-0.00448782751311
+ yba_f2_b1_2=-0.0312561557462
+ yba_f2_b0_3=0.000506520760856
+ yba_f2_b1_3=0.000649194981354
+ yba_f2_b0_4=0.0520322982509
+ yba_f2_b1_4=-0.0552661483428
+ yba_f2_b0_5=-0.0026154424841
+ yba_f2_b1_5=-0.00583695212588
+ yba_f2_b0_6=0.00346472461208
+ yba_f2_b1_6=0.00162027750241
+ yba_f2_b0_7=0.0826083316492
+ yba_f2_b1_7=0.0541913228736
+ yab_f2_d=6.75824425728e-05
+ yab_f2_e=-2.96193229774e-05
+ yab_f2_b0_1=5.27321397856e-05
+ yab_f2_b1_1=6.18434901893e-05
+ yab_f2_b0_2=-6.56966483546e-05
+ yab_f2_b1_2=9.25407977431e-05
+ yab_f2_b0_3=0.00010351368762
+ yab_f2_b1_3=2.09718424208e-05
+ yab_f2_b0_4=-0.00294840468783
+ yab_f2_b1_4=-0.00323376580735
+ yab_f2_b0_5=-0.000399257670683
+ yab_f2_b1_5=-0.000257265851739
+ yab_f2_b0_6=0.000287368530405
+ yab_f2_b1_6=9.09303844038e-06
+ yab_f2_b0_7=0.00841966090893
+ yab_f2_b1_7=0.00346469852614
+ ybb_f2_d=0.00045633302519
+ ybb_f2_e=0.00175840520468
+ ybb_f2_b0_1=-0.000326679773054
+ ybb_f2_b1_1=0.00708802730615
+ ybb_f2_b0_2=1.88297906539e-05
+ ybb_f2_b1_2=-0.00124782872164
+ ybb_f2_b0_3=0.000459109364204
+ ybb_f2_b1_3=0.000106689919828
+ ybb_f2_b0_4=-0.00184269737794
+ ybb_f2_b1_4=0.0166228650247
+ ybb_f2_b0_5=0.00079586444046
+ ybb_f2_b1_5=-0.00162944816215
+ ybb_f2_b0_6=0.000790690950835
+ ybb_f2_b1_6=0.000791037242274
+ ybb_f2_b0_7=0.0330029529235
+ ybb_f2_b1_7=0.0162523519501
+ yaa_r2_d=0.000444749162894
+ yaa_r2_e=0.00176254345456
+ yaa_r2_b0_1=-0.000327511079685
+ yaa_r2_b1_1=0.0070865850663
+ yaa_r2_b0_2=2.0510098491e-05
+ yaa_r2_b1_2=-0.0012545128401
+ yaa_r2_b0_3=0.000419061759693
+ yaa_r2_b1_3=0.000105052009849
+ yaa_r2_b0_4=-0.00164976618778
+ yaa_r2_b1_4=0.0168930872067
+ yaa_r2_b0_5=0.000779068220265
+ yaa_r2_b1_5=-0.00169701193138
+ yaa_r2_b0_6=0.00079496697006
+ yaa_r2_b1_6=0.000801857726023
+ yaa_r2_b0_7=0.0326346320013
+ yaa_r2_b1_7=0.0160470074672
+ yba_r2_d=6.81081874772e-05
+ yba_r2_e=-2.94422444295e-05
+ yba_r2_b0_1=5.25394619293e-05
+ yba_r2_b1_1=6.12756582877e-05
+ yba_r2_b0_2=-6.54992522629e-05
+ yba_r2_b1_2=9.27787596338e-05
+ yba_r2_b0_3=0.000109055511916
+ yba_r2_b1_3=1.84067431175e-05
+ yba_r2_b0_4=-0.00297494640279
+ yba_r2_b1_4=-0.00324553026683
+ yba_r2_b0_5=-0.000366814359513
+ yba_r2_b1_5=-0.000241786346258
+ yba_r2_b0_6=0.000276405688628
+ yba_r2_b1_6=1.09598964769e-05
+ yba_r2_b0_7=0.0084201178851
+ yba_r2_b1_7=0.00345573426282
+ yab_r2_d=0.00289797230751
+ yab_r2_e=-0.000644336303307
+ yab_r2_b0_1=0.00173259911536
+ yab_r2_b1_1=0.0286355135611
+ yab_r2_b0_2=-0.00449718249247
+ yab_r2_b1_2=-0.0312950731852
+ yab_r2_b0_3=0.000601894231893
+ yab_r2_b1_3=0.00072757117952
+ yab_r2_b0_4=0.0521832021078
+ yab_r2_b1_4=-0.0558327330966
+ yab_r2_b0_5=-0.0026561036027
+ yab_r2_b1_5=-0.00536010432134
+ yab_r2_b0_6=0.00333230165961
+ yab_r2_b1_6=0.00152443054478
+ yab_r2_b0_7=0.0829989113887
+ yab_r2_b1_7=0.0543349467789
+ ybb_r2_d=0.00110289786613
+ ybb_r2_e=0.00163442269924
+ ybb_r2_b0_1=0.00011134625099
+ ybb_r2_b1_1=0.000126404080151
+ ybb_r2_b0_2=-0.000455271002828
+ ybb_r2_b1_2=0.00546973476706
+ ybb_r2_b0_3=0.000497691393034
+ ybb_r2_b1_3=-0.00019396277315
+ ybb_r2_b0_4=-0.000983515403609
+ ybb_r2_b1_4=0.019280983899
+ ybb_r2_b0_5=-0.000775452244401
+ ybb_r2_b1_5=-0.00147001307251
+ ybb_r2_b0_6=0.00121273082937
+ ybb_r2_b1_6=0.000213806207171
+ ybb_r2_b0_7=0.0260315163884
+ ybb_r2_b1_7=0.0124505275994
+ yaa_f3_d=0.0021329907367
+ yaa_f3_e=0.00145129978227
+ yaa_f3_b0_1=8.20035320039e-05
+ yaa_f3_b1_1=0.000340208927245
+ yaa_f3_b0_2=-0.000434014318422
+ yaa_f3_b1_2=0.00522984477879
+ yaa_f3_b0_3=7.75055424883e-05
+ yaa_f3_b1_3=0.0178384988715
+ yaa_f3_b0_4=0.000428860039031
+ yaa_f3_b1_4=0.001985600026
+ yaa_f3_b0_5=-0.00257236278003
+ yaa_f3_b1_5=-0.00144415473424
+ yaa_f3_b0_6=0.00167812884007
+ yaa_f3_b1_6=-0.000140338595696
+ yaa_f3_b0_7=0.0227233606095
+ yaa_f3_b1_7=0.00839880297453
+ yba_f3_d=0.00793388239785
+ yba_f3_e=-0.00149937353835
+ yba_f3_b0_1=0.00194398529829
+ yba_f3_b1_1=0.0340321693073
+ yba_f3_b0_2=-0.00529953694399
+ yba_f3_b1_2=-0.0374007344703
+ yba_f3_b0_3=0.0596677570291
+ yba_f3_b1_3=-0.0627192509776
+ yba_f3_b0_4=-0.00480729650191
+ yba_f3_b1_4=0.000325802001401
+ yba_f3_b0_5=-0.000473256491863
+ yba_f3_b1_5=-0.00594069434317
+ yba_f3_b0_6=0.00419184940117
+ yba_f3_b1_6=0.00199099672837
+ yba_f3_b0_7=0.0933860561601
+ yba_f3_b1_7=0.0434803277648
+ yab_f3_d=0.000302967670041
+ yab_f3_e=-7.04771364773e-05
+ yab_f3_b0_1=5.17676221545e-05
+ yab_f3_b1_1=7.28298506391e-05
+ yab_f3_b0_2=-6.5030629272e-05
+ yab_f3_b1_2=8.19924636836e-05
+ yab_f3_b0_3=-0.00226876077359
+ yab_f3_b1_3=-0.00307322963285
+ yab_f3_b0_4=-0.000373457821333
+ yab_f3_b1_4=0.000254599789976
+ yab_f3_b0_5=-0.000226458973598
+ yab_f3_b1_5=-0.000480147603807
+ yab_f3_b0_6=0.000349934906626
+ yab_f3_b1_6=9.67636379367e-05
+ yab_f3_b0_7=0.00651040396607
+ yab_f3_b1_7=0.00240211780314
+ ybb_f3_d=0.00172217780546
+ ybb_f3_e=0.00153203941226
+ ybb_f3_b0_1=-0.00031896275494
+ ybb_f3_b1_1=0.00730704212676
+ ybb_f3_b0_2=-1.43159199541e-05
+ ybb_f3_b1_2=-0.00150228517375
+ ybb_f3_b0_3=0.000101711630946
+ ybb_f3_b1_3=0.0158726574194
+ ybb_f3_b0_4=-0.000577699594168
+ ybb_f3_b1_4=0.00148751426848
+ ybb_f3_b0_5=-0.0011871424742
+ ybb_f3_b1_5=-0.00193843361058
+ ybb_f3_b0_6=0.00148890893139
+ ybb_f3_b1_6=0.000476040305345
+ ybb_f3_b0_7=0.0302924380746
+ ybb_f3_b1_7=0.0117869908504
+ yaa_r3_d=0.00168893551129
+ yaa_r3_e=0.00154002215509
+ yaa_r3_b0_1=-0.000319688551414
+ yaa_r3_b1_1=0.00730522048537
+ yaa_r3_b0_2=-1.27261830411e-05
+ yaa_r3_b1_2=-0.00150817710161
+ yaa_r3_b0_3=0.00021020219133
+ yaa_r3_b1_3=0.0162282259581
+ yaa_r3_b0_4=-0.000728101828263
+ yaa_r3_b1_4=0.00124478661177
+ yaa_r3_b0_5=-0.000940959831947
+ yaa_r3_b1_5=-0.00190204646444
+ yaa_r3_b0_6=0.00141244796309
+ yaa_r3_b1_6=0.000518472547427
+ yaa_r3_b0_7=0.0300454600666
+ yaa_r3_b1_7=0.0116776514685
+ yba_r3_d=0.000304812770076
+ yba_r3_e=-7.06241369521e-05
+ yba_r3_b0_1=5.1559209645e-05
+ yba_r3_b1_1=7.22149950468e-05
+ yba_r3_b0_2=-6.4819778813e-05
+ yba_r3_b1_2=8.22472974369e-05
+ yba_r3_b0_3=-0.00229654295405
+ yba_r3_b1_3=-0.00310200654938
+ yba_r3_b0_4=-0.000308740436611
+ yba_r3_b1_4=0.000279305687602
+ yba_r3_b0_5=-0.000264458902348
+ yba_r3_b1_5=-0.000459308741947
+ yba_r3_b0_6=0.000349951315104
+ yba_r3_b1_6=8.36077872378e-05
+ yba_r3_b0_7=0.0065069280636
+ yba_r3_b1_7=0.00238848641477
+ yab_r3_d=0.00794827805276
+ yab_r3_e=-0.001499709101
+ yab_r3_b0_1=0.00194770618413
+ yab_r3_b1_1=0.0340567767849
+ yab_r3_b0_2=-0.00530978977039
+ yab_r3_b1_2=-0.0374461774875
+ yab_r3_b0_3=0.0602970175014
+ yab_r3_b1_3=-0.063524679608
+ yab_r3_b0_4=-0.00489301741059
+ yab_r3_b1_4=0.00153004260981
+ yab_r3_b0_5=-0.00131338273725
+ yab_r3_b1_5=-0.00640262279964
+ yab_r3_b0_6=0.00452556123524
+ yab_r3_b1_6=0.00192919989368
+ yab_r3_b0_7=0.0938521587233
+ yab_r3_b1_7=0.0435250797964
+ ybb_r3_d=0.00214048326352
+ ybb_r3_e=0.00145040614652
+ ybb_r3_b0_1=8.28567744825e-05
+ ybb_r3_b1_1=0.000346556240194
+ ybb_r3_b0_2=-0.00043559043122
+ ybb_r3_b1_2=0.00523048128519
+ ybb_r3_b0_3=-2.33913074452e-05
+ ybb_r3_b1_3=0.0178417959133
+ ybb_r3_b0_4=0.000224296016324
+ ybb_r3_b1_4=0.0017388518508
+ ybb_r3_b0_5=-0.00232240729661
+ ybb_r3_b1_5=-0.00145142557355
+ ybb_r3_b0_6=0.00162924897741
+ ybb_r3_b1_6=-8.41167689225e-05
+ ybb_r3_b0_7=0.0230695151157
+ ybb_r3_b1_7=0.0085683704898
+ scale_f_0=0.999999896706
+ scale_f_1=0.996448828112
+ scale_f_2=0.995137596751
+ scale_f_3=0.995560071959
+ scale_f_4=0.997297117762
+ scale_f_5=1.00000050244
+ scale_f_6=0.998659542933
+ scale_f_7=0.998245222718
+ scale_f_8=0.998477745535
+ scale_f_9=0.999126624534
+ scale_f_10=0.999999680826
+ scale_f_11=1.00010592354
+ scale_f_12=1.00025833476
+ scale_f_13=1.00034541683
+ scale_f_14=1.00028164374
+ scale_f_15=1.00000122284
+ scale_r_0=0.999999563451
+ scale_r_1=0.996450294194
+ scale_r_2=0.995140357715
+ scale_r_3=0.995562114983
+ scale_r_4=0.997299038918
+ scale_r_5=0.99999995308
+ scale_r_6=0.99866115761
+ scale_r_7=0.998247704241
+ scale_r_8=0.998479654483
+ scale_r_9=0.999126370174
+ scale_r_10=1.00000002413
+ scale_r_11=1.00010726463
+ scale_r_12=1.00025863806
+ scale_r_13=1.00034563444
+ scale_r_14=1.00028899669
+ scale_r_15=0.999994567572
+ idd_f_0=0.00520687
+ idd_f_1=0.000256432666667
+ idd_r_0=0.00520687
+ idd_r_1=0.000256432666667
+ idd_idle=0.000356553
+ r_iptat=15093.7153447
+ below_t=5
+ above_t=10
+ code_t=9
+ isat_f0=0.0447723555677
+ isat_f1=0.0410930116889
+ isat_f2=0.0368131043263
+ isat_f3=0.0301580418869
+ isat_ratio_f=0.994944459072
+ isat_r0=0.044872627884
+ isat_r1=0.0411885235106
+ isat_r2=0.036902313774
+ isat_r3=0.0302353506124
+ isat_ratio_r=0.994948694859
