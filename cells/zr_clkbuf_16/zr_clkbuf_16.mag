magic
tech sky130A
magscale 1 2
timestamp 1797726955
<< nwell >>
rect -38 544 1878 1126
<< pwell >>
rect 11 11 1829 496
<< nmos >>
rect 80 346 110 476
rect 166 346 196 476
rect 264 346 294 476
rect 350 346 380 476
rect 540 327 570 476
rect 626 327 656 476
rect 724 327 754 476
rect 810 327 840 476
rect 908 327 938 476
rect 994 327 1024 476
rect 1092 327 1122 476
rect 1178 327 1208 476
rect 1276 327 1306 476
rect 1362 327 1392 476
rect 1460 327 1490 476
rect 1546 327 1576 476
rect 1644 327 1674 476
rect 1730 327 1760 476
<< pmos >>
rect 80 580 110 930
rect 166 580 196 930
rect 264 580 294 930
rect 350 580 380 930
rect 540 580 570 971
rect 626 580 656 971
rect 724 580 754 971
rect 810 580 840 971
rect 908 580 938 971
rect 994 580 1024 971
rect 1092 580 1122 971
rect 1178 580 1208 971
rect 1276 580 1306 971
rect 1362 580 1392 971
rect 1460 580 1490 971
rect 1546 580 1576 971
rect 1644 580 1674 971
rect 1730 580 1760 971
<< ndiff >>
rect 27 464 80 476
rect 27 358 35 464
rect 69 358 80 464
rect 27 346 80 358
rect 110 464 166 476
rect 110 358 121 464
rect 155 358 166 464
rect 110 346 166 358
rect 196 464 264 476
rect 196 358 213 464
rect 247 358 264 464
rect 196 346 264 358
rect 294 464 350 476
rect 294 358 305 464
rect 339 358 350 464
rect 294 346 350 358
rect 380 464 540 476
rect 380 358 397 464
rect 431 358 489 464
rect 380 346 489 358
rect 460 339 489 346
rect 523 339 540 464
rect 460 327 540 339
rect 570 464 626 476
rect 570 339 581 464
rect 615 339 626 464
rect 570 327 626 339
rect 656 464 724 476
rect 656 339 673 464
rect 707 339 724 464
rect 656 327 724 339
rect 754 464 810 476
rect 754 339 765 464
rect 799 339 810 464
rect 754 327 810 339
rect 840 464 908 476
rect 840 339 857 464
rect 891 339 908 464
rect 840 327 908 339
rect 938 464 994 476
rect 938 339 949 464
rect 983 339 994 464
rect 938 327 994 339
rect 1024 464 1092 476
rect 1024 339 1041 464
rect 1075 339 1092 464
rect 1024 327 1092 339
rect 1122 464 1178 476
rect 1122 339 1133 464
rect 1167 339 1178 464
rect 1122 327 1178 339
rect 1208 464 1276 476
rect 1208 339 1225 464
rect 1259 339 1276 464
rect 1208 327 1276 339
rect 1306 464 1362 476
rect 1306 339 1317 464
rect 1351 339 1362 464
rect 1306 327 1362 339
rect 1392 464 1460 476
rect 1392 339 1409 464
rect 1443 339 1460 464
rect 1392 327 1460 339
rect 1490 464 1546 476
rect 1490 339 1501 464
rect 1535 339 1546 464
rect 1490 327 1546 339
rect 1576 464 1644 476
rect 1576 339 1593 464
rect 1627 339 1644 464
rect 1576 327 1644 339
rect 1674 464 1730 476
rect 1674 339 1685 464
rect 1719 339 1730 464
rect 1674 327 1730 339
rect 1760 464 1813 476
rect 1760 339 1771 464
rect 1805 339 1813 464
rect 1760 327 1813 339
<< pdiff >>
rect 460 959 540 971
rect 460 930 489 959
rect 27 918 80 930
rect 27 592 35 918
rect 69 592 80 918
rect 27 580 80 592
rect 110 918 166 930
rect 110 592 121 918
rect 155 592 166 918
rect 110 580 166 592
rect 196 918 264 930
rect 196 592 213 918
rect 247 592 264 918
rect 196 580 264 592
rect 294 918 350 930
rect 294 592 305 918
rect 339 592 350 918
rect 294 580 350 592
rect 380 918 489 930
rect 380 592 397 918
rect 431 592 489 918
rect 523 592 540 959
rect 380 580 540 592
rect 570 959 626 971
rect 570 592 581 959
rect 615 592 626 959
rect 570 580 626 592
rect 656 959 724 971
rect 656 592 673 959
rect 707 592 724 959
rect 656 580 724 592
rect 754 959 810 971
rect 754 592 765 959
rect 799 592 810 959
rect 754 580 810 592
rect 840 959 908 971
rect 840 592 857 959
rect 891 592 908 959
rect 840 580 908 592
rect 938 959 994 971
rect 938 592 949 959
rect 983 592 994 959
rect 938 580 994 592
rect 1024 959 1092 971
rect 1024 592 1041 959
rect 1075 592 1092 959
rect 1024 580 1092 592
rect 1122 959 1178 971
rect 1122 592 1133 959
rect 1167 592 1178 959
rect 1122 580 1178 592
rect 1208 959 1276 971
rect 1208 592 1225 959
rect 1259 592 1276 959
rect 1208 580 1276 592
rect 1306 959 1362 971
rect 1306 592 1317 959
rect 1351 592 1362 959
rect 1306 580 1362 592
rect 1392 959 1460 971
rect 1392 592 1409 959
rect 1443 592 1460 959
rect 1392 580 1460 592
rect 1490 959 1546 971
rect 1490 592 1501 959
rect 1535 592 1546 959
rect 1490 580 1546 592
rect 1576 959 1644 971
rect 1576 592 1593 959
rect 1627 592 1644 959
rect 1576 580 1644 592
rect 1674 959 1730 971
rect 1674 592 1685 959
rect 1719 592 1730 959
rect 1674 580 1730 592
rect 1760 959 1813 971
rect 1760 592 1771 959
rect 1805 592 1813 959
rect 1760 580 1813 592
<< ndiffc >>
rect 35 358 69 464
rect 121 358 155 464
rect 213 358 247 464
rect 305 358 339 464
rect 397 358 431 464
rect 489 339 523 464
rect 581 339 615 464
rect 673 339 707 464
rect 765 339 799 464
rect 857 339 891 464
rect 949 339 983 464
rect 1041 339 1075 464
rect 1133 339 1167 464
rect 1225 339 1259 464
rect 1317 339 1351 464
rect 1409 339 1443 464
rect 1501 339 1535 464
rect 1593 339 1627 464
rect 1685 339 1719 464
rect 1771 339 1805 464
<< pdiffc >>
rect 35 592 69 918
rect 121 592 155 918
rect 213 592 247 918
rect 305 592 339 918
rect 397 592 431 918
rect 489 592 523 959
rect 581 592 615 959
rect 673 592 707 959
rect 765 592 799 959
rect 857 592 891 959
rect 949 592 983 959
rect 1041 592 1075 959
rect 1133 592 1167 959
rect 1225 592 1259 959
rect 1317 592 1351 959
rect 1409 592 1443 959
rect 1501 592 1535 959
rect 1593 592 1627 959
rect 1685 592 1719 959
rect 1771 592 1805 959
<< poly >>
rect 540 971 570 997
rect 626 971 656 997
rect 724 971 754 997
rect 810 971 840 997
rect 908 971 938 997
rect 994 971 1024 997
rect 1092 971 1122 997
rect 1178 971 1208 997
rect 1276 971 1306 997
rect 1362 971 1392 997
rect 1460 971 1490 997
rect 1546 971 1576 997
rect 1644 971 1674 997
rect 1730 971 1760 997
rect 80 930 110 956
rect 166 930 196 956
rect 264 930 294 956
rect 350 930 380 956
rect 80 476 110 580
rect 166 476 196 580
rect 264 476 294 580
rect 350 476 380 580
rect 540 476 570 580
rect 626 476 656 580
rect 724 476 754 580
rect 810 476 840 580
rect 908 476 938 580
rect 994 476 1024 580
rect 1092 476 1122 580
rect 1178 476 1208 580
rect 1276 476 1306 580
rect 1362 476 1392 580
rect 1460 476 1490 580
rect 1546 476 1576 580
rect 1644 476 1674 580
rect 1730 476 1760 580
rect 80 271 110 346
rect 166 271 196 346
rect 264 271 294 346
rect 350 271 380 346
rect 80 255 380 271
rect 80 221 121 255
rect 155 221 380 255
rect 80 205 380 221
rect 540 271 570 327
rect 626 271 656 327
rect 724 271 754 327
rect 810 271 840 327
rect 908 271 938 327
rect 994 271 1024 327
rect 1092 271 1122 327
rect 1178 271 1208 327
rect 1276 271 1306 327
rect 1362 271 1392 327
rect 1460 271 1490 327
rect 1546 271 1576 327
rect 1644 271 1674 327
rect 1730 271 1760 327
rect 540 255 1760 271
rect 540 221 581 255
rect 615 221 1760 255
rect 540 205 1760 221
<< polycont >>
rect 121 221 155 255
rect 581 221 615 255
<< locali >>
rect 35 1069 69 1071
rect 35 918 69 1035
rect 213 1069 247 1071
rect 35 576 69 592
rect 121 918 155 934
rect 121 527 155 592
rect 213 918 247 1035
rect 397 1069 431 1071
rect 213 576 247 592
rect 305 918 339 934
rect 35 464 69 480
rect 35 53 69 358
rect 121 464 155 493
rect 305 527 339 592
rect 397 918 431 1035
rect 397 576 431 592
rect 489 1069 523 1071
rect 489 959 523 1035
rect 673 1069 707 1071
rect 489 576 523 592
rect 581 959 615 975
rect 121 342 155 358
rect 213 464 247 480
rect 121 255 155 307
rect 121 169 155 221
rect 35 17 69 19
rect 213 53 247 358
rect 305 464 339 493
rect 305 342 339 358
rect 397 464 431 480
rect 213 17 247 19
rect 397 53 431 358
rect 397 17 431 19
rect 489 464 523 480
rect 489 53 523 339
rect 581 464 615 592
rect 673 959 707 1035
rect 857 1069 891 1071
rect 673 576 707 592
rect 765 959 799 975
rect 581 323 615 339
rect 673 464 707 480
rect 581 255 615 289
rect 581 169 615 221
rect 489 17 523 19
rect 673 53 707 339
rect 765 464 799 592
rect 857 959 891 1035
rect 1041 1069 1075 1071
rect 857 576 891 592
rect 949 959 983 975
rect 765 323 799 339
rect 857 464 891 480
rect 673 17 707 19
rect 857 53 891 339
rect 949 464 983 592
rect 1041 959 1075 1035
rect 1225 1069 1259 1071
rect 1041 576 1075 592
rect 1133 959 1167 975
rect 949 323 983 339
rect 1041 464 1075 480
rect 857 17 891 19
rect 1041 53 1075 339
rect 1133 464 1167 592
rect 1225 959 1259 1035
rect 1409 1069 1443 1071
rect 1225 576 1259 592
rect 1317 959 1351 975
rect 1133 323 1167 339
rect 1225 464 1259 480
rect 1041 17 1075 19
rect 1225 53 1259 339
rect 1317 464 1351 592
rect 1409 959 1443 1035
rect 1593 1069 1627 1071
rect 1409 576 1443 592
rect 1501 959 1535 975
rect 1317 323 1351 339
rect 1409 464 1443 480
rect 1225 17 1259 19
rect 1409 53 1443 339
rect 1501 464 1535 592
rect 1593 959 1627 1035
rect 1771 1069 1805 1071
rect 1593 576 1627 592
rect 1685 959 1719 975
rect 1501 323 1535 339
rect 1593 464 1627 480
rect 1409 17 1443 19
rect 1593 53 1627 339
rect 1685 464 1719 592
rect 1771 959 1805 1035
rect 1771 576 1805 592
rect 1685 323 1719 339
rect 1771 464 1805 480
rect 1593 17 1627 19
rect 1771 53 1805 339
rect 1771 17 1805 19
<< viali >>
rect 35 1035 69 1069
rect 213 1035 247 1069
rect 397 1035 431 1069
rect 121 493 155 527
rect 489 1035 523 1069
rect 673 1035 707 1069
rect 581 697 615 731
rect 305 493 339 527
rect 35 19 69 53
rect 213 19 247 53
rect 397 19 431 53
rect 857 1035 891 1069
rect 765 697 799 731
rect 581 221 615 255
rect 489 19 523 53
rect 1041 1035 1075 1069
rect 949 697 983 731
rect 673 19 707 53
rect 1225 1035 1259 1069
rect 1133 697 1167 731
rect 857 19 891 53
rect 1409 1035 1443 1069
rect 1317 697 1351 731
rect 1041 19 1075 53
rect 1593 1035 1627 1069
rect 1501 697 1535 731
rect 1225 19 1259 53
rect 1771 1035 1805 1069
rect 1685 697 1719 731
rect 1409 19 1443 53
rect 1593 19 1627 53
rect 1771 19 1805 53
<< metal1 >>
rect 0 1069 1840 1184
rect 0 1035 35 1069
rect 69 1035 213 1069
rect 247 1035 397 1069
rect 431 1035 489 1069
rect 523 1035 673 1069
rect 707 1035 857 1069
rect 891 1035 1041 1069
rect 1075 1035 1225 1069
rect 1259 1035 1409 1069
rect 1443 1035 1593 1069
rect 1627 1035 1771 1069
rect 1805 1035 1840 1069
rect 0 992 1840 1035
rect 575 731 1725 743
rect 575 697 581 731
rect 615 697 765 731
rect 799 697 949 731
rect 983 697 1133 731
rect 1167 697 1317 731
rect 1351 697 1501 731
rect 1535 697 1685 731
rect 1719 697 1725 731
rect 575 685 1725 697
rect 115 527 627 539
rect 115 493 121 527
rect 155 493 305 527
rect 339 493 627 527
rect 115 481 627 493
rect 569 255 627 481
rect 569 221 581 255
rect 615 221 627 255
rect 569 209 627 221
rect 0 53 1840 96
rect 0 19 35 53
rect 69 19 213 53
rect 247 19 397 53
rect 431 19 489 53
rect 523 19 673 53
rect 707 19 857 53
rect 891 19 1041 53
rect 1075 19 1225 53
rect 1259 19 1409 53
rect 1443 19 1593 53
rect 1627 19 1771 53
rect 1805 19 1840 53
rect 0 -96 1840 19
<< labels >>
flabel metal1 0 -96 1840 96 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 992 1840 1184 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 121 169 155 307 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 1685 323 1719 339 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1840 1088
string generator magic/draw/zr_clkbuf_16.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
