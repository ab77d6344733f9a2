dline stepped through every code both ways and then made to jump, with a skewed code bus and an asynchronous load

.include ../cells/dff.spice
.include ../cells/deser.spice
.include ../cells/slicer.spice
.include ../cells/clksplit.spice
.include ../cells/dline.spice

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* supplies, the line on its own
vline vdd_line 0 {vdd}
vdut vdd 0 {vdd}
vgnd vss 0 0

* 800 MHz strobe
vstrobe strobe_src 0 pulse(0 {vdd} 1n 30p 30p 595p 1250p)
rstrobe strobe_src strobe_in 50
xst1 strobe_in strobe_mid vdd vss bench_inv wn=1 wp=2
xst2 strobe_mid in vdd vss bench_inv wn=2 wp=4

* word clock reset, released early
vrst rb_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rb_src rb_in 50
xrst rb_in rb vdd vss bench_inv

* code bus, 258 settings every 5781 ps: 0 to 127 and back one code at a time, then 0 to 127 and
* 127 to 0 in one update each. The load edge moves five eighths of a strobe period from one setting
* to the next and visits eight phases. Each source carries the complement, since one bench inverter
* stands behind it.
vc0 c0_src 0 pwl(
+ 0p {vdd} 11781p {vdd} 11831p 0 17562p 0 17612p {vdd} 23344p {vdd} 23394p 0 29125p 0 29175p {vdd}
+ 34906p {vdd} 34956p 0 40688p 0 40738p {vdd} 46469p {vdd} 46519p 0 52250p 0 52300p {vdd}
+ 58031p {vdd} 58081p 0 63812p 0 63862p {vdd} 69594p {vdd} 69644p 0 75375p 0 75425p {vdd}
+ 81156p {vdd} 81206p 0 86938p 0 86988p {vdd} 92719p {vdd} 92769p 0 98500p 0 98550p {vdd}
+ 104281p {vdd} 104331p 0 110062p 0 110112p {vdd} 115844p {vdd} 115894p 0 121625p 0 121675p {vdd}
+ 127406p {vdd} 127456p 0 133188p 0 133238p {vdd} 138969p {vdd} 139019p 0 144750p 0 144800p {vdd}
+ 150531p {vdd} 150581p 0 156312p 0 156362p {vdd} 162094p {vdd} 162144p 0 167875p 0 167925p {vdd}
+ 173656p {vdd} 173706p 0 179438p 0 179488p {vdd} 185219p {vdd} 185269p 0 191000p 0 191050p {vdd}
+ 196781p {vdd} 196831p 0 202562p 0 202612p {vdd} 208344p {vdd} 208394p 0 214125p 0 214175p {vdd}
+ 219906p {vdd} 219956p 0 225688p 0 225738p {vdd} 231469p {vdd} 231519p 0 237250p 0 237300p {vdd}
+ 243031p {vdd} 243081p 0 248812p 0 248862p {vdd} 254594p {vdd} 254644p 0 260375p 0 260425p {vdd}
+ 266156p {vdd} 266206p 0 271938p 0 271988p {vdd} 277719p {vdd} 277769p 0 283500p 0 283550p {vdd}
+ 289281p {vdd} 289331p 0 295062p 0 295112p {vdd} 300844p {vdd} 300894p 0 306625p 0 306675p {vdd}
+ 312406p {vdd} 312456p 0 318188p 0 318238p {vdd} 323969p {vdd} 324019p 0 329750p 0 329800p {vdd}
+ 335531p {vdd} 335581p 0 341312p 0 341362p {vdd} 347094p {vdd} 347144p 0 352875p 0 352925p {vdd}
+ 358656p {vdd} 358706p 0 364438p 0 364488p {vdd} 370219p {vdd} 370269p 0 376000p 0 376050p {vdd}
+ 381781p {vdd} 381831p 0 387562p 0 387612p {vdd} 393344p {vdd} 393394p 0 399125p 0 399175p {vdd}
+ 404906p {vdd} 404956p 0 410688p 0 410738p {vdd} 416469p {vdd} 416519p 0 422250p 0 422300p {vdd}
+ 428031p {vdd} 428081p 0 433812p 0 433862p {vdd} 439594p {vdd} 439644p 0 445375p 0 445425p {vdd}
+ 451156p {vdd} 451206p 0 456938p 0 456988p {vdd} 462719p {vdd} 462769p 0 468500p 0 468550p {vdd}
+ 474281p {vdd} 474331p 0 480062p 0 480112p {vdd} 485844p {vdd} 485894p 0 491625p 0 491675p {vdd}
+ 497406p {vdd} 497456p 0 503188p 0 503238p {vdd} 508969p {vdd} 509019p 0 514750p 0 514800p {vdd}
+ 520531p {vdd} 520581p 0 526312p 0 526362p {vdd} 532094p {vdd} 532144p 0 537875p 0 537925p {vdd}
+ 543656p {vdd} 543706p 0 549438p 0 549488p {vdd} 555219p {vdd} 555269p 0 561000p 0 561050p {vdd}
+ 566781p {vdd} 566831p 0 572562p 0 572612p {vdd} 578344p {vdd} 578394p 0 584125p 0 584175p {vdd}
+ 589906p {vdd} 589956p 0 595688p 0 595738p {vdd} 601469p {vdd} 601519p 0 607250p 0 607300p {vdd}
+ 613031p {vdd} 613081p 0 618812p 0 618862p {vdd} 624594p {vdd} 624644p 0 630375p 0 630425p {vdd}
+ 636156p {vdd} 636206p 0 641938p 0 641988p {vdd} 647719p {vdd} 647769p 0 653500p 0 653550p {vdd}
+ 659281p {vdd} 659331p 0 665062p 0 665112p {vdd} 670844p {vdd} 670894p 0 676625p 0 676675p {vdd}
+ 682406p {vdd} 682456p 0 688188p 0 688238p {vdd} 693969p {vdd} 694019p 0 699750p 0 699800p {vdd}
+ 705531p {vdd} 705581p 0 711312p 0 711362p {vdd} 717094p {vdd} 717144p 0 722875p 0 722925p {vdd}
+ 728656p {vdd} 728706p 0 734438p 0 734488p {vdd} 740219p {vdd} 740269p 0 746000p 0 746050p {vdd}
+ 751781p {vdd} 751831p 0 757562p 0 757612p {vdd} 763344p {vdd} 763394p 0 769125p 0 769175p {vdd}
+ 774906p {vdd} 774956p 0 780688p 0 780738p {vdd} 786469p {vdd} 786519p 0 792250p 0 792300p {vdd}
+ 798031p {vdd} 798081p 0 803812p 0 803862p {vdd} 809594p {vdd} 809644p 0 815375p 0 815425p {vdd}
+ 821156p {vdd} 821206p 0 826938p 0 826988p {vdd} 832719p {vdd} 832769p 0 838500p 0 838550p {vdd}
+ 844281p {vdd} 844331p 0 850062p 0 850112p {vdd} 855844p {vdd} 855894p 0 861625p 0 861675p {vdd}
+ 867406p {vdd} 867456p 0 873188p 0 873238p {vdd} 878969p {vdd} 879019p 0 884750p 0 884800p {vdd}
+ 890531p {vdd} 890581p 0 896312p 0 896362p {vdd} 902094p {vdd} 902144p 0 907875p 0 907925p {vdd}
+ 913656p {vdd} 913706p 0 919438p 0 919488p {vdd} 925219p {vdd} 925269p 0 931000p 0 931050p {vdd}
+ 936781p {vdd} 936831p 0 942562p 0 942612p {vdd} 948344p {vdd} 948394p 0 954125p 0 954175p {vdd}
+ 959906p {vdd} 959956p 0 965688p 0 965738p {vdd} 971469p {vdd} 971519p 0 977250p 0 977300p {vdd}
+ 983031p {vdd} 983081p 0 988812p 0 988862p {vdd} 994594p {vdd} 994644p 0 1000375p 0 1000425p {vdd}
+ 1006156p {vdd} 1006206p 0 1011938p 0 1011988p {vdd} 1017719p {vdd} 1017769p 0 1023500p 0
+ 1023550p {vdd} 1029281p {vdd} 1029331p 0 1035062p 0 1035112p {vdd} 1040844p {vdd} 1040894p 0
+ 1046625p 0 1046675p {vdd} 1052406p {vdd} 1052456p 0 1058188p 0 1058238p {vdd} 1063969p {vdd}
+ 1064019p 0 1069750p 0 1069800p {vdd} 1075531p {vdd} 1075581p 0 1081312p 0 1081362p {vdd}
+ 1087094p {vdd} 1087144p 0 1092875p 0 1092925p {vdd} 1098656p {vdd} 1098706p 0 1104438p 0
+ 1104488p {vdd} 1110219p {vdd} 1110269p 0 1116000p 0 1116050p {vdd} 1121781p {vdd} 1121831p 0
+ 1127562p 0 1127612p {vdd} 1133344p {vdd} 1133394p 0 1139125p 0 1139175p {vdd} 1144906p {vdd}
+ 1144956p 0 1150688p 0 1150738p {vdd} 1156469p {vdd} 1156519p 0 1162250p 0 1162300p {vdd}
+ 1168031p {vdd} 1168081p 0 1173812p 0 1173862p {vdd} 1179594p {vdd} 1179644p 0 1185375p 0
+ 1185425p {vdd} 1191156p {vdd} 1191206p 0 1196938p 0 1196988p {vdd} 1202719p {vdd} 1202769p 0
+ 1208500p 0 1208550p {vdd} 1214281p {vdd} 1214331p 0 1220062p 0 1220112p {vdd} 1225844p {vdd}
+ 1225894p 0 1231625p 0 1231675p {vdd} 1237406p {vdd} 1237456p 0 1243188p 0 1243238p {vdd}
+ 1248969p {vdd} 1249019p 0 1254750p 0 1254800p {vdd} 1260531p {vdd} 1260581p 0 1266312p 0
+ 1266362p {vdd} 1272094p {vdd} 1272144p 0 1277875p 0 1277925p {vdd} 1283656p {vdd} 1283706p 0
+ 1289438p 0 1289488p {vdd} 1295219p {vdd} 1295269p 0 1301000p 0 1301050p {vdd} 1306781p {vdd}
+ 1306831p 0 1312562p 0 1312612p {vdd} 1318344p {vdd} 1318394p 0 1324125p 0 1324175p {vdd}
+ 1329906p {vdd} 1329956p 0 1335688p 0 1335738p {vdd} 1341469p {vdd} 1341519p 0 1347250p 0
+ 1347300p {vdd} 1353031p {vdd} 1353081p 0 1358812p 0 1358862p {vdd} 1364594p {vdd} 1364644p 0
+ 1370375p 0 1370425p {vdd} 1376156p {vdd} 1376206p 0 1381938p 0 1381988p {vdd} 1387719p {vdd}
+ 1387769p 0 1393500p 0 1393550p {vdd} 1399281p {vdd} 1399331p 0 1405062p 0 1405112p {vdd}
+ 1410844p {vdd} 1410894p 0 1416625p 0 1416675p {vdd} 1422406p {vdd} 1422456p 0 1428188p 0
+ 1428238p {vdd} 1433969p {vdd} 1434019p 0 1439750p 0 1439800p {vdd} 1445531p {vdd} 1445581p 0
+ 1451312p 0 1451362p {vdd} 1457094p {vdd} 1457144p 0 1462875p 0 1462925p {vdd} 1468656p {vdd}
+ 1468706p 0 1474438p 0 1474488p {vdd} 1480219p {vdd} 1480269p 0 1491781p 0 1491831p {vdd}
+ )
rc0 c0_src c0_in 50
xc0 c0_in c0 vdd vss bench_inv

vc1 c1_src 0 pwl(
+ 0p {vdd} 17762p {vdd} 17812p 0 29325p 0 29375p {vdd} 40888p {vdd} 40938p 0 52450p 0 52500p {vdd}
+ 64012p {vdd} 64062p 0 75575p 0 75625p {vdd} 87138p {vdd} 87188p 0 98700p 0 98750p {vdd}
+ 110262p {vdd} 110312p 0 121825p 0 121875p {vdd} 133388p {vdd} 133438p 0 144950p 0 145000p {vdd}
+ 156512p {vdd} 156562p 0 168075p 0 168125p {vdd} 179638p {vdd} 179688p 0 191200p 0 191250p {vdd}
+ 202762p {vdd} 202812p 0 214325p 0 214375p {vdd} 225888p {vdd} 225938p 0 237450p 0 237500p {vdd}
+ 249012p {vdd} 249062p 0 260575p 0 260625p {vdd} 272138p {vdd} 272188p 0 283700p 0 283750p {vdd}
+ 295262p {vdd} 295312p 0 306825p 0 306875p {vdd} 318388p {vdd} 318438p 0 329950p 0 330000p {vdd}
+ 341512p {vdd} 341562p 0 353075p 0 353125p {vdd} 364638p {vdd} 364688p 0 376200p 0 376250p {vdd}
+ 387762p {vdd} 387812p 0 399325p 0 399375p {vdd} 410888p {vdd} 410938p 0 422450p 0 422500p {vdd}
+ 434012p {vdd} 434062p 0 445575p 0 445625p {vdd} 457138p {vdd} 457188p 0 468700p 0 468750p {vdd}
+ 480262p {vdd} 480312p 0 491825p 0 491875p {vdd} 503388p {vdd} 503438p 0 514950p 0 515000p {vdd}
+ 526512p {vdd} 526562p 0 538075p 0 538125p {vdd} 549638p {vdd} 549688p 0 561200p 0 561250p {vdd}
+ 572762p {vdd} 572812p 0 584325p 0 584375p {vdd} 595888p {vdd} 595938p 0 607450p 0 607500p {vdd}
+ 619012p {vdd} 619062p 0 630575p 0 630625p {vdd} 642138p {vdd} 642188p 0 653700p 0 653750p {vdd}
+ 665262p {vdd} 665312p 0 676825p 0 676875p {vdd} 688388p {vdd} 688438p 0 699950p 0 700000p {vdd}
+ 711512p {vdd} 711562p 0 723075p 0 723125p {vdd} 734638p {vdd} 734688p 0 751981p 0 752031p {vdd}
+ 763544p {vdd} 763594p 0 775106p 0 775156p {vdd} 786669p {vdd} 786719p 0 798231p 0 798281p {vdd}
+ 809794p {vdd} 809844p 0 821356p 0 821406p {vdd} 832919p {vdd} 832969p 0 844481p 0 844531p {vdd}
+ 856044p {vdd} 856094p 0 867606p 0 867656p {vdd} 879169p {vdd} 879219p 0 890731p 0 890781p {vdd}
+ 902294p {vdd} 902344p 0 913856p 0 913906p {vdd} 925419p {vdd} 925469p 0 936981p 0 937031p {vdd}
+ 948544p {vdd} 948594p 0 960106p 0 960156p {vdd} 971669p {vdd} 971719p 0 983231p 0 983281p {vdd}
+ 994794p {vdd} 994844p 0 1006356p 0 1006406p {vdd} 1017919p {vdd} 1017969p 0 1029481p 0
+ 1029531p {vdd} 1041044p {vdd} 1041094p 0 1052606p 0 1052656p {vdd} 1064169p {vdd} 1064219p 0
+ 1075731p 0 1075781p {vdd} 1087294p {vdd} 1087344p 0 1098856p 0 1098906p {vdd} 1110419p {vdd}
+ 1110469p 0 1121981p 0 1122031p {vdd} 1133544p {vdd} 1133594p 0 1145106p 0 1145156p {vdd}
+ 1156669p {vdd} 1156719p 0 1168231p 0 1168281p {vdd} 1179794p {vdd} 1179844p 0 1191356p 0
+ 1191406p {vdd} 1202919p {vdd} 1202969p 0 1214481p 0 1214531p {vdd} 1226044p {vdd} 1226094p 0
+ 1237606p 0 1237656p {vdd} 1249169p {vdd} 1249219p 0 1260731p 0 1260781p {vdd} 1272294p {vdd}
+ 1272344p 0 1283856p 0 1283906p {vdd} 1295419p {vdd} 1295469p 0 1306981p 0 1307031p {vdd}
+ 1318544p {vdd} 1318594p 0 1330106p 0 1330156p {vdd} 1341669p {vdd} 1341719p 0 1353231p 0
+ 1353281p {vdd} 1364794p {vdd} 1364844p 0 1376356p 0 1376406p {vdd} 1387919p {vdd} 1387969p 0
+ 1399481p 0 1399531p {vdd} 1411044p {vdd} 1411094p 0 1422606p 0 1422656p {vdd} 1434169p {vdd}
+ 1434219p 0 1445731p 0 1445781p {vdd} 1457294p {vdd} 1457344p 0 1468856p 0 1468906p {vdd}
+ 1480419p {vdd} 1480469p 0 1491981p 0 1492031p {vdd}
+ )
rc1 c1_src c1_in 50
xc1 c1_in c1 vdd vss bench_inv

vc2 c2_src 0 pwl(
+ 0p {vdd} 29185p {vdd} 29235p 0 52310p 0 52360p {vdd} 75435p {vdd} 75485p 0 98560p 0 98610p {vdd}
+ 121685p {vdd} 121735p 0 144810p 0 144860p {vdd} 167935p {vdd} 167985p 0 191060p 0 191110p {vdd}
+ 214185p {vdd} 214235p 0 237310p 0 237360p {vdd} 260435p {vdd} 260485p 0 283560p 0 283610p {vdd}
+ 306685p {vdd} 306735p 0 329810p 0 329860p {vdd} 352935p {vdd} 352985p 0 376060p 0 376110p {vdd}
+ 399185p {vdd} 399235p 0 422310p 0 422360p {vdd} 445435p {vdd} 445485p 0 468560p 0 468610p {vdd}
+ 491685p {vdd} 491735p 0 514810p 0 514860p {vdd} 537935p {vdd} 537985p 0 561060p 0 561110p {vdd}
+ 584185p {vdd} 584235p 0 607310p 0 607360p {vdd} 630435p {vdd} 630485p 0 653560p 0 653610p {vdd}
+ 676685p {vdd} 676735p 0 699810p 0 699860p {vdd} 722935p {vdd} 722985p 0 763404p 0 763454p {vdd}
+ 786529p {vdd} 786579p 0 809654p 0 809704p {vdd} 832779p {vdd} 832829p 0 855904p 0 855954p {vdd}
+ 879029p {vdd} 879079p 0 902154p 0 902204p {vdd} 925279p {vdd} 925329p 0 948404p 0 948454p {vdd}
+ 971529p {vdd} 971579p 0 994654p 0 994704p {vdd} 1017779p {vdd} 1017829p 0 1040904p 0
+ 1040954p {vdd} 1064029p {vdd} 1064079p 0 1087154p 0 1087204p {vdd} 1110279p {vdd} 1110329p 0
+ 1133404p 0 1133454p {vdd} 1156529p {vdd} 1156579p 0 1179654p 0 1179704p {vdd} 1202779p {vdd}
+ 1202829p 0 1225904p 0 1225954p {vdd} 1249029p {vdd} 1249079p 0 1272154p 0 1272204p {vdd}
+ 1295279p {vdd} 1295329p 0 1318404p 0 1318454p {vdd} 1341529p {vdd} 1341579p 0 1364654p 0
+ 1364704p {vdd} 1387779p {vdd} 1387829p 0 1410904p 0 1410954p {vdd} 1434029p {vdd} 1434079p 0
+ 1457154p 0 1457204p {vdd} 1480279p {vdd} 1480329p 0 1491841p 0 1491891p {vdd}
+ )
rc2 c2_src c2_in 50
xc2 c2_in c2 vdd vss bench_inv

vc3 c3_src 0 pwl(
+ 0p {vdd} 52390p {vdd} 52440p 0 98640p 0 98690p {vdd} 144890p {vdd} 144940p 0 191140p 0
+ 191190p {vdd} 237390p {vdd} 237440p 0 283640p 0 283690p {vdd} 329890p {vdd} 329940p 0 376140p 0
+ 376190p {vdd} 422390p {vdd} 422440p 0 468640p 0 468690p {vdd} 514890p {vdd} 514940p 0 561140p 0
+ 561190p {vdd} 607390p {vdd} 607440p 0 653640p 0 653690p {vdd} 699890p {vdd} 699940p 0 786609p 0
+ 786659p {vdd} 832859p {vdd} 832909p 0 879109p 0 879159p {vdd} 925359p {vdd} 925409p 0 971609p 0
+ 971659p {vdd} 1017859p {vdd} 1017909p 0 1064109p 0 1064159p {vdd} 1110359p {vdd} 1110409p 0
+ 1156609p 0 1156659p {vdd} 1202859p {vdd} 1202909p 0 1249109p 0 1249159p {vdd} 1295359p {vdd}
+ 1295409p 0 1341609p 0 1341659p {vdd} 1387859p {vdd} 1387909p 0 1434109p 0 1434159p {vdd}
+ 1480359p {vdd} 1480409p 0 1491921p 0 1491971p {vdd}
+ )
rc3 c3_src c3_in 50
xc3 c3_in c3 vdd vss bench_inv

vc4 c4_src 0 pwl(
+ 0p {vdd} 98600p {vdd} 98650p 0 191100p 0 191150p {vdd} 283600p {vdd} 283650p 0 376100p 0
+ 376150p {vdd} 468600p {vdd} 468650p 0 561100p 0 561150p {vdd} 653600p {vdd} 653650p 0 832819p 0
+ 832869p {vdd} 925319p {vdd} 925369p 0 1017819p 0 1017869p {vdd} 1110319p {vdd} 1110369p 0
+ 1202819p 0 1202869p {vdd} 1295319p {vdd} 1295369p 0 1387819p 0 1387869p {vdd} 1480319p {vdd}
+ 1480369p 0 1491881p 0 1491931p {vdd}
+ )
rc4 c4_src c4_in 50
xc4 c4_in c4 vdd vss bench_inv

vc5 c5_src 0 pwl(
+ 0p {vdd} 191020p {vdd} 191070p 0 376020p 0 376070p {vdd} 561020p {vdd} 561070p 0 925239p 0
+ 925289p {vdd} 1110239p {vdd} 1110289p 0 1295239p 0 1295289p {vdd} 1480239p {vdd} 1480289p 0
+ 1491801p 0 1491851p {vdd}
+ )
rc5 c5_src c5_in 50
xc5 c5_in c5 vdd vss bench_inv

vc6 c6_src 0 pwl(
+ 0p {vdd} 376180p {vdd} 376230p 0 1110399p 0 1110449p {vdd} 1480399p {vdd} 1480449p 0 1491961p 0
+ 1492011p {vdd}
+ )
rc6 c6_src c6_in 50
xc6 c6_in c6 vdd vss bench_inv

* load, raised once the bus has settled and held for three and a half strobe periods
vload load_src 0 pwl(
+ 0p {vdd} 6450p {vdd} 6500p 0 10825p 0 10875p {vdd} 12231p {vdd} 12281p 0 16606p 0 16656p {vdd}
+ 18012p {vdd} 18062p 0 22388p 0 22438p {vdd} 23794p {vdd} 23844p 0 28169p 0 28219p {vdd}
+ 29575p {vdd} 29625p 0 33950p 0 34000p {vdd} 35356p {vdd} 35406p 0 39731p 0 39781p {vdd}
+ 41138p {vdd} 41188p 0 45512p 0 45562p {vdd} 46919p {vdd} 46969p 0 51294p 0 51344p {vdd}
+ 52700p {vdd} 52750p 0 57075p 0 57125p {vdd} 58481p {vdd} 58531p 0 62856p 0 62906p {vdd}
+ 64262p {vdd} 64312p 0 68638p 0 68688p {vdd} 70044p {vdd} 70094p 0 74419p 0 74469p {vdd}
+ 75825p {vdd} 75875p 0 80200p 0 80250p {vdd} 81606p {vdd} 81656p 0 85981p 0 86031p {vdd}
+ 87388p {vdd} 87438p 0 91762p 0 91812p {vdd} 93169p {vdd} 93219p 0 97544p 0 97594p {vdd}
+ 98950p {vdd} 99000p 0 103325p 0 103375p {vdd} 104731p {vdd} 104781p 0 109106p 0 109156p {vdd}
+ 110512p {vdd} 110562p 0 114888p 0 114938p {vdd} 116294p {vdd} 116344p 0 120669p 0 120719p {vdd}
+ 122075p {vdd} 122125p 0 126450p 0 126500p {vdd} 127856p {vdd} 127906p 0 132231p 0 132281p {vdd}
+ 133638p {vdd} 133688p 0 138012p 0 138062p {vdd} 139419p {vdd} 139469p 0 143794p 0 143844p {vdd}
+ 145200p {vdd} 145250p 0 149575p 0 149625p {vdd} 150981p {vdd} 151031p 0 155356p 0 155406p {vdd}
+ 156762p {vdd} 156812p 0 161138p 0 161188p {vdd} 162544p {vdd} 162594p 0 166919p 0 166969p {vdd}
+ 168325p {vdd} 168375p 0 172700p 0 172750p {vdd} 174106p {vdd} 174156p 0 178481p 0 178531p {vdd}
+ 179888p {vdd} 179938p 0 184262p 0 184312p {vdd} 185669p {vdd} 185719p 0 190044p 0 190094p {vdd}
+ 191450p {vdd} 191500p 0 195825p 0 195875p {vdd} 197231p {vdd} 197281p 0 201606p 0 201656p {vdd}
+ 203012p {vdd} 203062p 0 207388p 0 207438p {vdd} 208794p {vdd} 208844p 0 213169p 0 213219p {vdd}
+ 214575p {vdd} 214625p 0 218950p 0 219000p {vdd} 220356p {vdd} 220406p 0 224731p 0 224781p {vdd}
+ 226138p {vdd} 226188p 0 230512p 0 230562p {vdd} 231919p {vdd} 231969p 0 236294p 0 236344p {vdd}
+ 237700p {vdd} 237750p 0 242075p 0 242125p {vdd} 243481p {vdd} 243531p 0 247856p 0 247906p {vdd}
+ 249262p {vdd} 249312p 0 253638p 0 253688p {vdd} 255044p {vdd} 255094p 0 259419p 0 259469p {vdd}
+ 260825p {vdd} 260875p 0 265200p 0 265250p {vdd} 266606p {vdd} 266656p 0 270981p 0 271031p {vdd}
+ 272388p {vdd} 272438p 0 276762p 0 276812p {vdd} 278169p {vdd} 278219p 0 282544p 0 282594p {vdd}
+ 283950p {vdd} 284000p 0 288325p 0 288375p {vdd} 289731p {vdd} 289781p 0 294106p 0 294156p {vdd}
+ 295512p {vdd} 295562p 0 299888p 0 299938p {vdd} 301294p {vdd} 301344p 0 305669p 0 305719p {vdd}
+ 307075p {vdd} 307125p 0 311450p 0 311500p {vdd} 312856p {vdd} 312906p 0 317231p 0 317281p {vdd}
+ 318638p {vdd} 318688p 0 323012p 0 323062p {vdd} 324419p {vdd} 324469p 0 328794p 0 328844p {vdd}
+ 330200p {vdd} 330250p 0 334575p 0 334625p {vdd} 335981p {vdd} 336031p 0 340356p 0 340406p {vdd}
+ 341762p {vdd} 341812p 0 346138p 0 346188p {vdd} 347544p {vdd} 347594p 0 351919p 0 351969p {vdd}
+ 353325p {vdd} 353375p 0 357700p 0 357750p {vdd} 359106p {vdd} 359156p 0 363481p 0 363531p {vdd}
+ 364888p {vdd} 364938p 0 369262p 0 369312p {vdd} 370669p {vdd} 370719p 0 375044p 0 375094p {vdd}
+ 376450p {vdd} 376500p 0 380825p 0 380875p {vdd} 382231p {vdd} 382281p 0 386606p 0 386656p {vdd}
+ 388012p {vdd} 388062p 0 392388p 0 392438p {vdd} 393794p {vdd} 393844p 0 398169p 0 398219p {vdd}
+ 399575p {vdd} 399625p 0 403950p 0 404000p {vdd} 405356p {vdd} 405406p 0 409731p 0 409781p {vdd}
+ 411138p {vdd} 411188p 0 415512p 0 415562p {vdd} 416919p {vdd} 416969p 0 421294p 0 421344p {vdd}
+ 422700p {vdd} 422750p 0 427075p 0 427125p {vdd} 428481p {vdd} 428531p 0 432856p 0 432906p {vdd}
+ 434262p {vdd} 434312p 0 438638p 0 438688p {vdd} 440044p {vdd} 440094p 0 444419p 0 444469p {vdd}
+ 445825p {vdd} 445875p 0 450200p 0 450250p {vdd} 451606p {vdd} 451656p 0 455981p 0 456031p {vdd}
+ 457388p {vdd} 457438p 0 461762p 0 461812p {vdd} 463169p {vdd} 463219p 0 467544p 0 467594p {vdd}
+ 468950p {vdd} 469000p 0 473325p 0 473375p {vdd} 474731p {vdd} 474781p 0 479106p 0 479156p {vdd}
+ 480512p {vdd} 480562p 0 484888p 0 484938p {vdd} 486294p {vdd} 486344p 0 490669p 0 490719p {vdd}
+ 492075p {vdd} 492125p 0 496450p 0 496500p {vdd} 497856p {vdd} 497906p 0 502231p 0 502281p {vdd}
+ 503638p {vdd} 503688p 0 508012p 0 508062p {vdd} 509419p {vdd} 509469p 0 513794p 0 513844p {vdd}
+ 515200p {vdd} 515250p 0 519575p 0 519625p {vdd} 520981p {vdd} 521031p 0 525356p 0 525406p {vdd}
+ 526762p {vdd} 526812p 0 531138p 0 531188p {vdd} 532544p {vdd} 532594p 0 536919p 0 536969p {vdd}
+ 538325p {vdd} 538375p 0 542700p 0 542750p {vdd} 544106p {vdd} 544156p 0 548481p 0 548531p {vdd}
+ 549888p {vdd} 549938p 0 554262p 0 554312p {vdd} 555669p {vdd} 555719p 0 560044p 0 560094p {vdd}
+ 561450p {vdd} 561500p 0 565825p 0 565875p {vdd} 567231p {vdd} 567281p 0 571606p 0 571656p {vdd}
+ 573012p {vdd} 573062p 0 577388p 0 577438p {vdd} 578794p {vdd} 578844p 0 583169p 0 583219p {vdd}
+ 584575p {vdd} 584625p 0 588950p 0 589000p {vdd} 590356p {vdd} 590406p 0 594731p 0 594781p {vdd}
+ 596138p {vdd} 596188p 0 600512p 0 600562p {vdd} 601919p {vdd} 601969p 0 606294p 0 606344p {vdd}
+ 607700p {vdd} 607750p 0 612075p 0 612125p {vdd} 613481p {vdd} 613531p 0 617856p 0 617906p {vdd}
+ 619262p {vdd} 619312p 0 623638p 0 623688p {vdd} 625044p {vdd} 625094p 0 629419p 0 629469p {vdd}
+ 630825p {vdd} 630875p 0 635200p 0 635250p {vdd} 636606p {vdd} 636656p 0 640981p 0 641031p {vdd}
+ 642388p {vdd} 642438p 0 646762p 0 646812p {vdd} 648169p {vdd} 648219p 0 652544p 0 652594p {vdd}
+ 653950p {vdd} 654000p 0 658325p 0 658375p {vdd} 659731p {vdd} 659781p 0 664106p 0 664156p {vdd}
+ 665512p {vdd} 665562p 0 669888p 0 669938p {vdd} 671294p {vdd} 671344p 0 675669p 0 675719p {vdd}
+ 677075p {vdd} 677125p 0 681450p 0 681500p {vdd} 682856p {vdd} 682906p 0 687231p 0 687281p {vdd}
+ 688638p {vdd} 688688p 0 693012p 0 693062p {vdd} 694419p {vdd} 694469p 0 698794p 0 698844p {vdd}
+ 700200p {vdd} 700250p 0 704575p 0 704625p {vdd} 705981p {vdd} 706031p 0 710356p 0 710406p {vdd}
+ 711762p {vdd} 711812p 0 716138p 0 716188p {vdd} 717544p {vdd} 717594p 0 721919p 0 721969p {vdd}
+ 723325p {vdd} 723375p 0 727700p 0 727750p {vdd} 729106p {vdd} 729156p 0 733481p 0 733531p {vdd}
+ 734888p {vdd} 734938p 0 739262p 0 739312p {vdd} 740669p {vdd} 740719p 0 745044p 0 745094p {vdd}
+ 746450p {vdd} 746500p 0 750825p 0 750875p {vdd} 752231p {vdd} 752281p 0 756606p 0 756656p {vdd}
+ 758012p {vdd} 758062p 0 762388p 0 762438p {vdd} 763794p {vdd} 763844p 0 768169p 0 768219p {vdd}
+ 769575p {vdd} 769625p 0 773950p 0 774000p {vdd} 775356p {vdd} 775406p 0 779731p 0 779781p {vdd}
+ 781138p {vdd} 781188p 0 785512p 0 785562p {vdd} 786919p {vdd} 786969p 0 791294p 0 791344p {vdd}
+ 792700p {vdd} 792750p 0 797075p 0 797125p {vdd} 798481p {vdd} 798531p 0 802856p 0 802906p {vdd}
+ 804262p {vdd} 804312p 0 808638p 0 808688p {vdd} 810044p {vdd} 810094p 0 814419p 0 814469p {vdd}
+ 815825p {vdd} 815875p 0 820200p 0 820250p {vdd} 821606p {vdd} 821656p 0 825981p 0 826031p {vdd}
+ 827388p {vdd} 827438p 0 831762p 0 831812p {vdd} 833169p {vdd} 833219p 0 837544p 0 837594p {vdd}
+ 838950p {vdd} 839000p 0 843325p 0 843375p {vdd} 844731p {vdd} 844781p 0 849106p 0 849156p {vdd}
+ 850512p {vdd} 850562p 0 854888p 0 854938p {vdd} 856294p {vdd} 856344p 0 860669p 0 860719p {vdd}
+ 862075p {vdd} 862125p 0 866450p 0 866500p {vdd} 867856p {vdd} 867906p 0 872231p 0 872281p {vdd}
+ 873638p {vdd} 873688p 0 878012p 0 878062p {vdd} 879419p {vdd} 879469p 0 883794p 0 883844p {vdd}
+ 885200p {vdd} 885250p 0 889575p 0 889625p {vdd} 890981p {vdd} 891031p 0 895356p 0 895406p {vdd}
+ 896762p {vdd} 896812p 0 901138p 0 901188p {vdd} 902544p {vdd} 902594p 0 906919p 0 906969p {vdd}
+ 908325p {vdd} 908375p 0 912700p 0 912750p {vdd} 914106p {vdd} 914156p 0 918481p 0 918531p {vdd}
+ 919888p {vdd} 919938p 0 924262p 0 924312p {vdd} 925669p {vdd} 925719p 0 930044p 0 930094p {vdd}
+ 931450p {vdd} 931500p 0 935825p 0 935875p {vdd} 937231p {vdd} 937281p 0 941606p 0 941656p {vdd}
+ 943012p {vdd} 943062p 0 947388p 0 947438p {vdd} 948794p {vdd} 948844p 0 953169p 0 953219p {vdd}
+ 954575p {vdd} 954625p 0 958950p 0 959000p {vdd} 960356p {vdd} 960406p 0 964731p 0 964781p {vdd}
+ 966138p {vdd} 966188p 0 970512p 0 970562p {vdd} 971919p {vdd} 971969p 0 976294p 0 976344p {vdd}
+ 977700p {vdd} 977750p 0 982075p 0 982125p {vdd} 983481p {vdd} 983531p 0 987856p 0 987906p {vdd}
+ 989262p {vdd} 989312p 0 993638p 0 993688p {vdd} 995044p {vdd} 995094p 0 999419p 0 999469p {vdd}
+ 1000825p {vdd} 1000875p 0 1005200p 0 1005250p {vdd} 1006606p {vdd} 1006656p 0 1010981p 0
+ 1011031p {vdd} 1012388p {vdd} 1012438p 0 1016762p 0 1016812p {vdd} 1018169p {vdd} 1018219p 0
+ 1022544p 0 1022594p {vdd} 1023950p {vdd} 1024000p 0 1028325p 0 1028375p {vdd} 1029731p {vdd}
+ 1029781p 0 1034106p 0 1034156p {vdd} 1035512p {vdd} 1035562p 0 1039888p 0 1039938p {vdd}
+ 1041294p {vdd} 1041344p 0 1045669p 0 1045719p {vdd} 1047075p {vdd} 1047125p 0 1051450p 0
+ 1051500p {vdd} 1052856p {vdd} 1052906p 0 1057231p 0 1057281p {vdd} 1058638p {vdd} 1058688p 0
+ 1063012p 0 1063062p {vdd} 1064419p {vdd} 1064469p 0 1068794p 0 1068844p {vdd} 1070200p {vdd}
+ 1070250p 0 1074575p 0 1074625p {vdd} 1075981p {vdd} 1076031p 0 1080356p 0 1080406p {vdd}
+ 1081762p {vdd} 1081812p 0 1086138p 0 1086188p {vdd} 1087544p {vdd} 1087594p 0 1091919p 0
+ 1091969p {vdd} 1093325p {vdd} 1093375p 0 1097700p 0 1097750p {vdd} 1099106p {vdd} 1099156p 0
+ 1103481p 0 1103531p {vdd} 1104888p {vdd} 1104938p 0 1109262p 0 1109312p {vdd} 1110669p {vdd}
+ 1110719p 0 1115044p 0 1115094p {vdd} 1116450p {vdd} 1116500p 0 1120825p 0 1120875p {vdd}
+ 1122231p {vdd} 1122281p 0 1126606p 0 1126656p {vdd} 1128012p {vdd} 1128062p 0 1132388p 0
+ 1132438p {vdd} 1133794p {vdd} 1133844p 0 1138169p 0 1138219p {vdd} 1139575p {vdd} 1139625p 0
+ 1143950p 0 1144000p {vdd} 1145356p {vdd} 1145406p 0 1149731p 0 1149781p {vdd} 1151138p {vdd}
+ 1151188p 0 1155512p 0 1155562p {vdd} 1156919p {vdd} 1156969p 0 1161294p 0 1161344p {vdd}
+ 1162700p {vdd} 1162750p 0 1167075p 0 1167125p {vdd} 1168481p {vdd} 1168531p 0 1172856p 0
+ 1172906p {vdd} 1174262p {vdd} 1174312p 0 1178638p 0 1178688p {vdd} 1180044p {vdd} 1180094p 0
+ 1184419p 0 1184469p {vdd} 1185825p {vdd} 1185875p 0 1190200p 0 1190250p {vdd} 1191606p {vdd}
+ 1191656p 0 1195981p 0 1196031p {vdd} 1197388p {vdd} 1197438p 0 1201762p 0 1201812p {vdd}
+ 1203169p {vdd} 1203219p 0 1207544p 0 1207594p {vdd} 1208950p {vdd} 1209000p 0 1213325p 0
+ 1213375p {vdd} 1214731p {vdd} 1214781p 0 1219106p 0 1219156p {vdd} 1220512p {vdd} 1220562p 0
+ 1224888p 0 1224938p {vdd} 1226294p {vdd} 1226344p 0 1230669p 0 1230719p {vdd} 1232075p {vdd}
+ 1232125p 0 1236450p 0 1236500p {vdd} 1237856p {vdd} 1237906p 0 1242231p 0 1242281p {vdd}
+ 1243638p {vdd} 1243688p 0 1248012p 0 1248062p {vdd} 1249419p {vdd} 1249469p 0 1253794p 0
+ 1253844p {vdd} 1255200p {vdd} 1255250p 0 1259575p 0 1259625p {vdd} 1260981p {vdd} 1261031p 0
+ 1265356p 0 1265406p {vdd} 1266762p {vdd} 1266812p 0 1271138p 0 1271188p {vdd} 1272544p {vdd}
+ 1272594p 0 1276919p 0 1276969p {vdd} 1278325p {vdd} 1278375p 0 1282700p 0 1282750p {vdd}
+ 1284106p {vdd} 1284156p 0 1288481p 0 1288531p {vdd} 1289888p {vdd} 1289938p 0 1294262p 0
+ 1294312p {vdd} 1295669p {vdd} 1295719p 0 1300044p 0 1300094p {vdd} 1301450p {vdd} 1301500p 0
+ 1305825p 0 1305875p {vdd} 1307231p {vdd} 1307281p 0 1311606p 0 1311656p {vdd} 1313012p {vdd}
+ 1313062p 0 1317388p 0 1317438p {vdd} 1318794p {vdd} 1318844p 0 1323169p 0 1323219p {vdd}
+ 1324575p {vdd} 1324625p 0 1328950p 0 1329000p {vdd} 1330356p {vdd} 1330406p 0 1334731p 0
+ 1334781p {vdd} 1336138p {vdd} 1336188p 0 1340512p 0 1340562p {vdd} 1341919p {vdd} 1341969p 0
+ 1346294p 0 1346344p {vdd} 1347700p {vdd} 1347750p 0 1352075p 0 1352125p {vdd} 1353481p {vdd}
+ 1353531p 0 1357856p 0 1357906p {vdd} 1359262p {vdd} 1359312p 0 1363638p 0 1363688p {vdd}
+ 1365044p {vdd} 1365094p 0 1369419p 0 1369469p {vdd} 1370825p {vdd} 1370875p 0 1375200p 0
+ 1375250p {vdd} 1376606p {vdd} 1376656p 0 1380981p 0 1381031p {vdd} 1382388p {vdd} 1382438p 0
+ 1386762p 0 1386812p {vdd} 1388169p {vdd} 1388219p 0 1392544p 0 1392594p {vdd} 1393950p {vdd}
+ 1394000p 0 1398325p 0 1398375p {vdd} 1399731p {vdd} 1399781p 0 1404106p 0 1404156p {vdd}
+ 1405512p {vdd} 1405562p 0 1409888p 0 1409938p {vdd} 1411294p {vdd} 1411344p 0 1415669p 0
+ 1415719p {vdd} 1417075p {vdd} 1417125p 0 1421450p 0 1421500p {vdd} 1422856p {vdd} 1422906p 0
+ 1427231p 0 1427281p {vdd} 1428638p {vdd} 1428688p 0 1433012p 0 1433062p {vdd} 1434419p {vdd}
+ 1434469p 0 1438794p 0 1438844p {vdd} 1440200p {vdd} 1440250p 0 1444575p 0 1444625p {vdd}
+ 1445981p {vdd} 1446031p 0 1450356p 0 1450406p {vdd} 1451762p {vdd} 1451812p 0 1456138p 0
+ 1456188p {vdd} 1457544p {vdd} 1457594p 0 1461919p 0 1461969p {vdd} 1463325p {vdd} 1463375p 0
+ 1467700p 0 1467750p {vdd} 1469106p {vdd} 1469156p 0 1473481p 0 1473531p {vdd} 1474888p {vdd}
+ 1474938p 0 1479262p 0 1479312p {vdd} 1480669p {vdd} 1480719p 0 1485044p 0 1485094p {vdd}
+ 1486450p {vdd} 1486500p 0 1490825p 0 1490875p {vdd} 1492231p {vdd} 1492281p 0 1496606p 0
+ 1496656p {vdd}
+ )
rload load_src load_in 50
xload load_in load vdd vss bench_inv

xdut in out c0 c1 c2 c3 c4 c5 c6 load vdd_line vss dline
xsplit out clk_e clk_o vdd vss clksplit
xdiv clk_e rb wclk vdd vss clkdiv

* slicer clocks, and the capture rows on the word clock
vsum_p sum_p 0 {vdd-0.40}
vsum_n sum_n 0 {vdd-0.45}
xslce sum_p sum_n clk_e slce_p slce_n vdd vss slicer
xslco sum_p sum_n clk_o slco_p slco_n vdd vss slicer
cwclk wclk vss 10f

.save v(in) v(out) v(clk_e) v(wclk) v(load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(vdd_line) i(vline)

.control
set num_threads=1
* klu misses the operating point while the idle trim plates float, so every node gets a 10 Gohm shunt
option klu
option rshunt=1e10

* 1 na and 100 uv of tolerance take 6% of the newton iterations and move clk_e by 0.2 ps
option abstol=1e-9 vntol=1e-4

* where gmin and source stepping fail, the operating point is a 100 ns transient in 1 ns steps,
* because the default 10 us one in 100 ns steps took minutes at some corners
optran 1 1 1 1n 100n 0
tran 20p 1501.562n

* average power of the line
meas tran line_current avg i(vline) from=5n to=1496.606n
meas tran line_volts avg v(vdd_line) from=5n to=1496.606n
let line_power_uw = -line_current * line_volts * 1e6
if (line_power_uw > 0)
  echo "line_power_uw = $&line_power_uw"
end

set wr_singlescale
set wr_vecnames
wrdata dline_waves.txt v(in) v(out) v(clk_e) v(wclk) v(load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)

* the codes in the order they were set, for the check
* code 127 is loaded twice after the sweep, because the jump from 0 reaches clk_e about one edge
* before the next update
echo 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 > dline_codes.txt
echo 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 >> dline_codes.txt
echo 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 >> dline_codes.txt
echo 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 >> dline_codes.txt
echo 126 125 124 123 122 121 120 119 118 117 116 115 114 113 112 111 110 109 108 107 106 105 104 103 102 101 100 99 98 97 96 95 >> dline_codes.txt
echo 94 93 92 91 90 89 88 87 86 85 84 83 82 81 80 79 78 77 76 75 74 73 72 71 70 69 68 67 66 65 64 63 >> dline_codes.txt
echo 62 61 60 59 58 57 56 55 54 53 52 51 50 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 >> dline_codes.txt
echo 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 127 >> dline_codes.txt
echo 127 0 >> dline_codes.txt
rusage time
.endc

.end
