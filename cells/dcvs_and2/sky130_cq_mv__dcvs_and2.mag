magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 1248 880
<< pwell >>
rect 0 0 1248 380
<< mvndiff >>
rect 32 47 256 197
rect 364 47 1216 197
<< mvpdiff >>
rect 32 487 256 767
rect 992 487 1216 767
rect 316 683 902 767
<< poly >>
rect 94 21 194 793
rect 1054 21 1154 793
rect 426 21 526 279
rect 568 21 668 279
rect 730 21 830 279
rect 892 21 992 279
rect 378 570 578 793
rect 640 380 840 793
<< mvndc >>
rect 46 67 80 101
rect 46 147 80 181
rect 208 67 242 101
rect 208 147 242 181
rect 378 67 412 101
rect 378 147 412 181
rect 682 67 716 101
rect 682 147 716 181
rect 844 67 878 101
rect 844 147 878 181
rect 1006 67 1040 101
rect 1006 147 1040 181
rect 1168 67 1202 101
rect 1168 147 1202 181
<< mvpdc >>
rect 46 501 80 535
rect 46 573 80 607
rect 46 645 80 679
rect 46 713 80 747
rect 208 501 242 535
rect 208 573 242 607
rect 208 645 242 679
rect 208 713 242 747
rect 1006 501 1040 535
rect 1006 573 1040 607
rect 1006 645 1040 679
rect 1006 713 1040 747
rect 1168 501 1202 535
rect 1168 573 1202 607
rect 1168 645 1202 679
rect 1168 713 1202 747
rect 330 713 364 747
rect 592 713 626 747
rect 854 713 888 747
<< polycont >>
rect 459 235 493 269
rect 601 235 635 269
rect 763 235 797 269
rect 925 235 959 269
rect 127 400 161 434
rect 1087 400 1121 434
rect 700 400 734 434
rect 460 590 494 624
<< locali >>
rect 0 -17 1248 17
rect 0 797 1248 831
rect 459 219 493 285
rect 601 219 635 285
rect 763 219 797 285
rect 925 219 959 285
rect 127 384 161 450
rect 1087 384 1121 450
rect 700 384 734 450
rect 460 574 494 640
rect 46 51 80 763
rect 1168 51 1202 763
rect 208 -17 242 197
rect 682 -17 716 197
rect 1006 -17 1040 197
rect 208 485 242 831
rect 1006 485 1040 831
rect 592 697 626 831
rect 378 51 412 434
rect 330 400 364 763
rect 127 400 734 434
rect 844 51 888 763
rect 844 400 1121 434
rect 460 590 888 624
rect 459 219 493 360
rect 601 219 635 360
rect 763 219 797 360
rect 925 219 959 360
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
<< metal1 >>
rect 0 -48 1248 48
rect 0 766 1248 862
<< labels >>
rlabel locali s 459 219 493 360 0 A
port 1 nsew signal input
rlabel locali s 925 219 959 360 0 A_N
port 2 nsew signal input
rlabel locali s 601 219 635 360 0 B
port 3 nsew signal input
rlabel locali s 763 219 797 360 0 B_N
port 4 nsew signal input
rlabel locali s 46 51 80 763 0 X
port 5 nsew signal output
rlabel locali s 1168 51 1202 763 0 X_N
port 6 nsew signal output
rlabel metal1 s 0 -48 1248 48 0 VGND
port 7 nsew ground bidirectional
rlabel metal1 s 0 766 1248 862 0 VPWR
port 8 nsew power bidirectional
rlabel pwell s 0 0 1248 380 0 VNB
port 9 nsew ground bidirectional
rlabel nwell s 0 380 1248 880 0 VPB
port 10 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1248 380
string MASKHINTS_PSDM 0 380 1248 814
string MASKHINTS_HVI 0 0 1248 814
string MASKHINTS_HVNTM 0 0 1248 234
<< end >>
