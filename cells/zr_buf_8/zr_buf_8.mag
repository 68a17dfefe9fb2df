magic
tech sky130A
magscale 1 2
timestamp 1797726955
<< nwell >>
rect -38 544 1142 1126
<< pwell >>
rect 11 11 1093 496
<< nmos >>
rect 80 346 110 476
rect 166 346 196 476
rect 356 346 386 476
rect 442 346 472 476
rect 540 346 570 476
rect 626 346 656 476
rect 724 346 754 476
rect 810 346 840 476
rect 908 346 938 476
rect 994 346 1024 476
<< pmos >>
rect 80 580 110 927
rect 166 580 196 927
rect 356 580 386 909
rect 442 580 472 909
rect 540 580 570 909
rect 626 580 656 909
rect 724 580 754 909
rect 810 580 840 909
rect 908 580 938 909
rect 994 580 1024 909
<< ndiff >>
rect 27 464 80 476
rect 27 358 35 464
rect 69 358 80 464
rect 27 346 80 358
rect 110 464 166 476
rect 110 358 121 464
rect 155 358 166 464
rect 110 346 166 358
rect 196 464 356 476
rect 196 358 213 464
rect 247 358 305 464
rect 339 358 356 464
rect 196 346 356 358
rect 386 464 442 476
rect 386 358 397 464
rect 431 358 442 464
rect 386 346 442 358
rect 472 464 540 476
rect 472 358 489 464
rect 523 358 540 464
rect 472 346 540 358
rect 570 464 626 476
rect 570 358 581 464
rect 615 358 626 464
rect 570 346 626 358
rect 656 464 724 476
rect 656 358 673 464
rect 707 358 724 464
rect 656 346 724 358
rect 754 464 810 476
rect 754 358 765 464
rect 799 358 810 464
rect 754 346 810 358
rect 840 464 908 476
rect 840 358 857 464
rect 891 358 908 464
rect 840 346 908 358
rect 938 464 994 476
rect 938 358 949 464
rect 983 358 994 464
rect 938 346 994 358
rect 1024 464 1077 476
rect 1024 358 1035 464
rect 1069 358 1077 464
rect 1024 346 1077 358
<< pdiff >>
rect 27 915 80 927
rect 27 592 35 915
rect 69 592 80 915
rect 27 580 80 592
rect 110 915 166 927
rect 110 592 121 915
rect 155 592 166 915
rect 110 580 166 592
rect 196 915 276 927
rect 196 592 213 915
rect 247 909 276 915
rect 247 897 356 909
rect 247 592 305 897
rect 339 592 356 897
rect 196 580 356 592
rect 386 897 442 909
rect 386 592 397 897
rect 431 592 442 897
rect 386 580 442 592
rect 472 897 540 909
rect 472 592 489 897
rect 523 592 540 897
rect 472 580 540 592
rect 570 897 626 909
rect 570 592 581 897
rect 615 592 626 897
rect 570 580 626 592
rect 656 897 724 909
rect 656 592 673 897
rect 707 592 724 897
rect 656 580 724 592
rect 754 897 810 909
rect 754 592 765 897
rect 799 592 810 897
rect 754 580 810 592
rect 840 897 908 909
rect 840 592 857 897
rect 891 592 908 897
rect 840 580 908 592
rect 938 897 994 909
rect 938 592 949 897
rect 983 592 994 897
rect 938 580 994 592
rect 1024 897 1077 909
rect 1024 592 1035 897
rect 1069 592 1077 897
rect 1024 580 1077 592
<< ndiffc >>
rect 35 358 69 464
rect 121 358 155 464
rect 213 358 247 464
rect 305 358 339 464
rect 397 358 431 464
rect 489 358 523 464
rect 581 358 615 464
rect 673 358 707 464
rect 765 358 799 464
rect 857 358 891 464
rect 949 358 983 464
rect 1035 358 1069 464
<< pdiffc >>
rect 35 592 69 915
rect 121 592 155 915
rect 213 592 247 915
rect 305 592 339 897
rect 397 592 431 897
rect 489 592 523 897
rect 581 592 615 897
rect 673 592 707 897
rect 765 592 799 897
rect 857 592 891 897
rect 949 592 983 897
rect 1035 592 1069 897
<< poly >>
rect 80 927 110 953
rect 166 927 196 953
rect 356 909 386 935
rect 442 909 472 935
rect 540 909 570 935
rect 626 909 656 935
rect 724 909 754 935
rect 810 909 840 935
rect 908 909 938 935
rect 994 909 1024 935
rect 80 476 110 580
rect 166 476 196 580
rect 356 476 386 580
rect 442 476 472 580
rect 540 476 570 580
rect 626 476 656 580
rect 724 476 754 580
rect 810 476 840 580
rect 908 476 938 580
rect 994 476 1024 580
rect 80 271 110 346
rect 166 271 196 346
rect 80 255 196 271
rect 80 221 121 255
rect 155 221 196 255
rect 80 205 196 221
rect 356 271 386 346
rect 442 271 472 346
rect 540 271 570 346
rect 626 271 656 346
rect 724 271 754 346
rect 810 271 840 346
rect 908 271 938 346
rect 994 271 1024 346
rect 356 255 1024 271
rect 356 221 397 255
rect 431 221 1024 255
rect 356 205 1024 221
<< polycont >>
rect 121 221 155 255
rect 397 221 431 255
<< locali >>
rect 35 1069 69 1071
rect 35 915 69 1035
rect 213 1069 247 1071
rect 35 576 69 592
rect 121 915 155 931
rect 121 527 155 592
rect 213 915 247 1035
rect 213 576 247 592
rect 305 1069 339 1071
rect 305 897 339 1035
rect 489 1069 523 1071
rect 305 576 339 592
rect 397 897 431 913
rect 35 464 69 480
rect 35 53 69 358
rect 121 464 155 493
rect 121 342 155 358
rect 213 464 247 480
rect 121 255 155 307
rect 121 169 155 221
rect 35 17 69 19
rect 213 53 247 358
rect 213 17 247 19
rect 305 464 339 480
rect 305 53 339 358
rect 397 464 431 592
rect 489 897 523 1035
rect 673 1069 707 1071
rect 489 576 523 592
rect 581 897 615 913
rect 397 342 431 358
rect 489 464 523 480
rect 397 255 431 307
rect 397 169 431 221
rect 305 17 339 19
rect 489 53 523 358
rect 581 464 615 592
rect 673 897 707 1035
rect 857 1069 891 1071
rect 673 576 707 592
rect 765 897 799 913
rect 581 342 615 358
rect 673 464 707 480
rect 489 17 523 19
rect 673 53 707 358
rect 765 464 799 592
rect 857 897 891 1035
rect 1035 1069 1069 1071
rect 857 576 891 592
rect 949 897 983 913
rect 765 342 799 358
rect 857 464 891 480
rect 673 17 707 19
rect 857 53 891 358
rect 949 464 983 592
rect 1035 897 1069 1035
rect 1035 576 1069 592
rect 949 342 983 358
rect 1035 464 1069 480
rect 857 17 891 19
rect 1035 53 1069 358
rect 1035 17 1069 19
<< viali >>
rect 35 1035 69 1069
rect 213 1035 247 1069
rect 305 1035 339 1069
rect 489 1035 523 1069
rect 397 697 431 731
rect 121 493 155 527
rect 35 19 69 53
rect 213 19 247 53
rect 673 1035 707 1069
rect 581 697 615 731
rect 397 221 431 255
rect 305 19 339 53
rect 857 1035 891 1069
rect 765 697 799 731
rect 489 19 523 53
rect 1035 1035 1069 1069
rect 949 697 983 731
rect 673 19 707 53
rect 857 19 891 53
rect 1035 19 1069 53
<< metal1 >>
rect 0 1069 1104 1184
rect 0 1035 35 1069
rect 69 1035 213 1069
rect 247 1035 305 1069
rect 339 1035 489 1069
rect 523 1035 673 1069
rect 707 1035 857 1069
rect 891 1035 1035 1069
rect 1069 1035 1104 1069
rect 0 992 1104 1035
rect 391 731 989 743
rect 391 697 397 731
rect 431 697 581 731
rect 615 697 765 731
rect 799 697 949 731
rect 983 697 989 731
rect 391 685 989 697
rect 115 527 443 539
rect 115 493 121 527
rect 155 493 443 527
rect 115 481 443 493
rect 385 255 443 481
rect 385 221 397 255
rect 431 221 443 255
rect 385 209 443 221
rect 0 53 1104 96
rect 0 19 35 53
rect 69 19 213 53
rect 247 19 305 53
rect 339 19 489 53
rect 523 19 673 53
rect 707 19 857 53
rect 891 19 1035 53
rect 1069 19 1104 53
rect 0 -96 1104 19
<< labels >>
flabel metal1 0 -96 1104 96 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 992 1104 1184 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 121 169 155 307 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 949 342 983 358 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string generator magic/draw/zr_buf_8.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
