magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 1632 880
<< pwell >>
rect 0 0 1632 380
<< mvndiff >>
rect 32 47 1066 197
rect 1126 47 1512 197
<< mvpdiff >>
rect 32 487 256 767
rect 1288 487 1512 767
rect 518 683 1104 767
<< poly >>
rect 256 21 356 279
rect 418 21 518 279
rect 580 21 680 279
rect 742 21 842 279
rect 904 21 1004 279
rect 1188 21 1288 279
rect 94 21 194 793
rect 1350 21 1450 793
rect 580 574 780 793
rect 842 462 1042 793
rect 700 462 842 530
<< mvndc >>
rect 46 67 80 101
rect 46 147 80 181
rect 208 67 242 101
rect 208 147 242 181
rect 370 67 404 101
rect 370 147 404 181
rect 532 67 566 101
rect 532 147 566 181
rect 694 67 728 101
rect 694 147 728 181
rect 856 67 890 101
rect 856 147 890 181
rect 1018 67 1052 101
rect 1018 147 1052 181
rect 1140 67 1174 101
rect 1140 147 1174 181
rect 1302 67 1336 101
rect 1302 147 1336 181
rect 1464 67 1498 101
rect 1464 147 1498 181
<< mvpdc >>
rect 46 501 80 535
rect 46 573 80 607
rect 46 645 80 679
rect 46 713 80 747
rect 208 501 242 535
rect 208 573 242 607
rect 208 645 242 679
rect 208 713 242 747
rect 1302 501 1336 535
rect 1302 573 1336 607
rect 1302 645 1336 679
rect 1302 713 1336 747
rect 1464 501 1498 535
rect 1464 573 1498 607
rect 1464 645 1498 679
rect 1464 713 1498 747
rect 532 713 566 747
rect 794 713 828 747
rect 1056 713 1090 747
<< polycont >>
rect 289 235 323 269
rect 451 235 485 269
rect 613 235 647 269
rect 775 235 809 269
rect 937 235 971 269
rect 1221 235 1255 269
rect 127 400 161 434
rect 1383 400 1417 434
rect 710 480 744 514
rect 700 590 734 624
<< locali >>
rect 0 -17 1632 17
rect 0 797 1632 831
rect 289 219 323 285
rect 451 219 485 285
rect 613 219 647 285
rect 775 219 809 285
rect 937 219 971 285
rect 1221 219 1255 285
rect 127 384 161 450
rect 1383 384 1417 450
rect 46 51 80 763
rect 1464 51 1498 763
rect 208 -17 242 197
rect 208 485 242 831
rect 1302 -17 1336 197
rect 1302 485 1336 831
rect 794 697 828 831
rect 370 51 404 197
rect 694 51 728 197
rect 1018 51 1052 197
rect 1140 51 1174 197
rect 289 219 323 360
rect 451 219 485 360
rect 613 219 647 360
rect 775 219 809 360
rect 937 219 971 360
rect 1221 219 1255 360
rect 532 51 566 763
rect 127 400 566 434
rect 532 480 760 514
rect 856 51 890 624
rect 684 590 1090 624
rect 1056 400 1090 763
rect 1056 400 1417 434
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
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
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
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 370 84 404 118
rect 1018 84 1052 118
rect 694 158 728 192
rect 1140 158 1174 192
rect 451 232 485 266
rect 775 232 809 266
rect 613 306 647 340
rect 937 306 971 340
<< metal1 >>
rect 0 -48 1632 48
rect 0 766 1632 862
rect 358 78 1064 124
rect 682 152 1186 198
rect 439 226 821 272
rect 601 300 983 346
<< labels >>
rlabel locali s 937 219 971 360 0 A
port 1 nsew signal input
rlabel locali s 451 219 485 360 0 A_N
port 2 nsew signal input
rlabel locali s 289 219 323 360 0 B
port 3 nsew signal input
rlabel locali s 1221 219 1255 360 0 B_N
port 4 nsew signal input
rlabel locali s 46 51 80 763 0 X
port 5 nsew signal output
rlabel locali s 1464 51 1498 763 0 X_N
port 6 nsew signal output
rlabel metal1 s 0 -48 1632 48 0 VGND
port 7 nsew ground bidirectional
rlabel metal1 s 0 766 1632 862 0 VPWR
port 8 nsew power bidirectional
rlabel pwell s 0 0 1632 380 0 VNB
port 9 nsew ground bidirectional
rlabel nwell s 0 380 1632 880 0 VPB
port 10 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1632 380
string MASKHINTS_PSDM 0 380 1632 814
string MASKHINTS_HVI 0 0 1632 814
string MASKHINTS_HVNTM 0 0 1632 234
<< end >>
