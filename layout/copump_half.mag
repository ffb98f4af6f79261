magic
tech sky130A
magscale 1 2
timestamp 1798062609
<< nmoslvt >>
rect 1041 330 1071 830
rect 1137 330 1167 830
rect 1233 330 1263 830
rect 1329 330 1359 830
<< ndiff >>
rect 979 818 1041 830
rect 979 342 991 818
rect 1025 342 1041 818
rect 979 330 1041 342
rect 1071 818 1137 830
rect 1071 342 1087 818
rect 1121 342 1137 818
rect 1071 330 1137 342
rect 1167 818 1233 830
rect 1167 342 1183 818
rect 1217 342 1233 818
rect 1167 330 1233 342
rect 1263 818 1329 830
rect 1263 342 1279 818
rect 1313 342 1329 818
rect 1263 330 1329 342
rect 1359 818 1421 830
rect 1359 342 1375 818
rect 1409 342 1421 818
rect 1359 330 1421 342
<< ndiffc >>
rect 991 342 1025 818
rect 1087 342 1121 818
rect 1183 342 1217 818
rect 1279 342 1313 818
rect 1375 342 1409 818
<< psubdiff >>
rect 580 1117 1700 1160
rect 580 43 623 1117
rect 657 1040 1623 1083
rect 657 120 700 1040
rect 1580 120 1623 1040
rect 657 77 1623 120
rect 1657 43 1700 1117
rect 580 0 1700 43
<< psubdiffcont >>
rect 623 1083 1657 1117
rect 623 77 657 1083
rect 1623 77 1657 1083
rect 623 43 1657 77
<< poly >>
rect 1119 902 1185 918
rect 1119 868 1135 902
rect 1169 868 1185 902
rect 1041 830 1071 856
rect 1119 852 1185 868
rect 1311 902 1377 918
rect 1311 868 1327 902
rect 1361 868 1377 902
rect 1137 830 1167 852
rect 1233 830 1263 856
rect 1311 852 1377 868
rect 1329 830 1359 852
rect 1041 308 1071 330
rect 1023 292 1089 308
rect 1137 304 1167 330
rect 1233 308 1263 330
rect 1023 258 1039 292
rect 1073 258 1089 292
rect 1023 242 1089 258
rect 1215 292 1281 308
rect 1329 304 1359 330
rect 1215 258 1231 292
rect 1265 258 1281 292
rect 1215 242 1281 258
<< polycont >>
rect 1135 868 1169 902
rect 1327 868 1361 902
rect 1039 258 1073 292
rect 1231 258 1265 292
<< locali >>
rect 580 1117 1700 1160
rect 580 43 623 1117
rect 657 1040 1623 1083
rect 657 120 700 1040
rect 1119 868 1135 902
rect 1169 868 1185 902
rect 1311 868 1327 902
rect 1361 868 1377 902
rect 991 818 1025 834
rect 991 326 1025 342
rect 1087 818 1121 834
rect 1087 326 1121 342
rect 1183 818 1217 834
rect 1183 326 1217 342
rect 1279 818 1313 834
rect 1279 326 1313 342
rect 1375 818 1409 834
rect 1375 326 1409 342
rect 1023 258 1039 292
rect 1073 258 1089 292
rect 1215 258 1231 292
rect 1265 258 1281 292
rect 1580 120 1623 1040
rect 657 77 1623 120
rect 1657 43 1700 1117
rect 580 0 1700 43
<< viali >>
rect 623 1083 1657 1117
rect 623 77 657 1083
rect 1135 868 1169 902
rect 1327 868 1361 902
rect 991 342 1025 818
rect 1087 342 1121 818
rect 1183 342 1217 818
rect 1279 342 1313 818
rect 1375 342 1409 818
rect 1039 258 1073 292
rect 1231 258 1265 292
rect 1623 77 1657 1083
rect 623 43 1657 77
<< metal1 >>
rect 580 1117 1700 1160
rect 580 120 623 1117
rect 0 43 623 120
rect 657 1040 1623 1083
rect 657 120 700 1040
rect 860 902 1373 908
rect 860 868 1135 902
rect 1169 868 1327 902
rect 1361 868 1373 902
rect 860 862 1373 868
rect 860 612 906 862
rect 985 818 1031 830
rect 985 612 991 818
rect 857 606 909 612
rect 857 548 909 554
rect 982 606 991 612
rect 1025 612 1031 818
rect 1081 818 1127 862
rect 1025 606 1034 612
rect 982 548 991 554
rect 860 298 906 548
rect 985 342 991 548
rect 1025 548 1034 554
rect 1025 342 1031 548
rect 985 330 1031 342
rect 1081 342 1087 818
rect 1121 342 1127 818
rect 1177 818 1223 830
rect 1177 612 1183 818
rect 1174 606 1183 612
rect 1217 612 1223 818
rect 1273 818 1319 862
rect 1217 606 1226 612
rect 1174 548 1183 554
rect 1081 298 1127 342
rect 1177 342 1183 548
rect 1217 548 1226 554
rect 1217 342 1223 548
rect 1177 330 1223 342
rect 1273 342 1279 818
rect 1313 342 1319 818
rect 1369 818 1415 830
rect 1369 612 1375 818
rect 1366 606 1375 612
rect 1409 612 1415 818
rect 1409 606 1418 612
rect 1366 548 1375 554
rect 1273 298 1319 342
rect 1369 342 1375 548
rect 1409 548 1418 554
rect 1409 342 1415 548
rect 1369 330 1415 342
rect 860 292 1319 298
rect 860 258 1039 292
rect 1073 258 1231 292
rect 1265 258 1319 292
rect 860 252 1319 258
rect 1580 120 1623 1040
rect 657 77 1623 120
rect 1657 120 1700 1117
rect 1657 43 5000 120
rect 0 0 5000 43
<< via1 >>
rect 857 554 909 606
rect 982 554 991 606
rect 991 554 1025 606
rect 1025 554 1034 606
rect 1174 554 1183 606
rect 1183 554 1217 606
rect 1217 554 1226 606
rect 1366 554 1375 606
rect 1375 554 1409 606
rect 1409 554 1418 606
<< metal2 >>
rect 3940 660 4140 680
rect 3940 610 3960 660
rect 0 606 920 610
rect 0 554 857 606
rect 909 554 920 606
rect 0 550 920 554
rect 960 606 3960 610
rect 960 554 982 606
rect 1034 554 1174 606
rect 1226 554 1366 606
rect 1418 554 3960 606
rect 960 550 3960 554
rect 3940 500 3960 550
rect 4120 610 4140 660
rect 4120 550 5000 610
rect 4120 500 4140 550
rect 3940 480 4140 500
<< via2 >>
rect 3960 500 4120 660
<< metal3 >>
rect 252 1892 4748 6388
rect 3920 680 4600 880
rect 3920 660 4320 680
rect 3920 500 3960 660
rect 4120 500 4320 660
rect 3920 480 4320 500
rect 4520 480 4600 680
rect 3920 280 4600 480
<< via3 >>
rect 4320 480 4520 680
<< mimcap >>
rect 280 6320 4720 6360
rect 280 1960 320 6320
rect 4680 1960 4720 6320
rect 280 1920 4720 1960
<< mimcapcontact >>
rect 320 1960 4680 6320
<< metal4 >>
rect 319 6320 4681 6321
rect 319 1960 320 6320
rect 4680 1960 4681 6320
rect 319 1959 4681 1960
rect 4260 680 4580 1959
rect 4260 480 4320 680
rect 4520 480 4580 680
rect 4260 380 4580 480
<< labels >>
flabel metal2 0 550 60 610 0 FreeSans 320 0 0 0 lower
port 1 nsew
flabel metal2 4940 550 5000 610 0 FreeSans 320 0 0 0 upper
port 2 nsew
flabel metal3 2200 4000 2800 4600 0 FreeSans 320 0 0 0 far
port 3 nsew
flabel metal1 2400 0 2600 120 0 FreeSans 320 0 0 0 VSS
port 4 nsew
<< properties >>
string written_by layout/draw_half.tcl
<< end >>
