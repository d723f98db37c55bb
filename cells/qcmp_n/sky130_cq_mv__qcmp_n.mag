magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 1632 880
<< pwell >>
rect 0 0 1632 380
<< mvndiff >>
rect 32 47 518 191
rect 1190 47 1514 131
<< mvpdiff >>
rect 32 683 556 767
rect 616 673 1152 767
<< poly >>
rect 94 21 194 470
rect 94 461 494 793
rect 256 21 456 419
rect 456 330 778 390
rect 678 330 878 793
rect 940 530 1090 793
rect 1252 21 1452 295
<< mvndc >>
rect 46 67 80 101
rect 208 67 242 101
rect 470 67 504 101
rect 1204 67 1238 101
rect 1466 67 1500 101
<< mvpdc >>
rect 46 713 80 747
rect 508 713 542 747
rect 630 713 664 747
rect 892 713 926 747
rect 1104 713 1138 747
<< polycont >>
rect 127 400 161 434
rect 319 250 353 284
rect 1040 560 1074 594
rect 1268 235 1302 269
<< locali >>
rect 0 -17 1632 17
rect 0 797 1632 831
rect 46 51 80 763
rect 208 -17 242 117
rect 508 697 542 831
rect 319 225 353 350
rect 127 384 161 450
rect 127 400 664 434
rect 470 51 504 434
rect 630 400 664 763
rect 892 300 926 763
rect 1104 -17 1138 763
rect 1024 544 1138 610
rect 1204 51 1238 831
rect 1204 219 1318 285
rect 1466 51 1500 366
<< viali >>
rect 31 -17 65 17
rect 31 797 65 831
rect 127 -17 161 17
rect 127 797 161 831
rect 223 -17 257 17
rect 223 797 257 831
rect 319 -17 353 17
rect 319 797 353 831
rect 415 -17 449 17
rect 415 797 449 831
rect 511 -17 545 17
rect 511 797 545 831
rect 607 -17 641 17
rect 607 797 641 831
rect 703 -17 737 17
rect 703 797 737 831
rect 799 -17 833 17
rect 799 797 833 831
rect 895 -17 929 17
rect 895 797 929 831
rect 991 -17 1025 17
rect 991 797 1025 831
rect 1087 -17 1121 17
rect 1087 797 1121 831
rect 1183 -17 1217 17
rect 1183 797 1217 831
rect 1279 -17 1313 17
rect 1279 797 1313 831
rect 1375 -17 1409 17
rect 1375 797 1409 831
rect 1471 -17 1505 17
rect 1471 797 1505 831
rect 1567 -17 1601 17
rect 1567 797 1601 831
rect 892 316 926 350
rect 1466 316 1500 350
<< metal1 >>
rect 0 -48 1632 48
rect 0 766 1632 862
rect 880 310 1512 356
<< labels >>
rlabel poly s 95 22 95 22 0 s
rlabel mvndiff s 1467 48 1467 48 0 x2
rlabel locali s 319 225 353 350 0 A
port 1 nsew signal input
rlabel locali s 46 51 80 763 0 Y
port 2 nsew signal output
rlabel metal1 s 0 -48 1632 48 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 s 0 766 1632 862 0 VPWR
port 4 nsew power bidirectional
rlabel pwell s 0 0 1632 380 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 380 1632 880 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1632 380
string MASKHINTS_PSDM 0 380 1632 814
string MASKHINTS_HVI 0 0 1632 814
string MASKHINTS_HVNTM 0 0 1632 234
string cq_size_XMN2+XMN1 n 32 518 47 191
string cq_size_XMD1 n 1190 1514 47 131
string cq_size_XMP2 p 32 556 767 683
string cq_size_XMP1+XMB p 616 1152 767 673
<< end >>
