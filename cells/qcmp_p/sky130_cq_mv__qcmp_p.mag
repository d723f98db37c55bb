magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 2016 880
<< pwell >>
rect 0 0 2016 380
<< mvndiff >>
rect 32 47 956 131
rect 1016 47 1340 191
<< mvpdiff >>
rect 32 487 256 767
rect 638 683 922 767
rect 982 683 1968 767
<< poly >>
rect 94 21 894 223
rect 94 200 194 793
rect 700 265 1178 315
rect 700 265 860 793
rect 1078 21 1278 315
rect 1044 399 1744 793
rect 1806 399 1906 793
rect 1044 399 1906 459
<< mvndc >>
rect 46 67 80 101
rect 908 67 942 101
rect 1030 67 1064 101
rect 1292 67 1326 101
<< mvpdc >>
rect 46 501 80 535
rect 46 573 80 607
rect 46 645 80 679
rect 46 713 80 747
rect 208 501 242 535
rect 208 573 242 607
rect 208 645 242 679
rect 208 713 242 747
rect 652 713 686 747
rect 874 713 908 747
rect 996 713 1030 747
rect 1758 713 1792 747
rect 1920 713 1954 747
<< polycont >>
rect 127 279 161 313
rect 1111 235 1145 269
rect 1856 412 1890 446
<< locali >>
rect 0 -17 2016 17
rect 0 797 2016 831
rect 46 51 80 763
rect 208 485 242 831
rect 652 697 686 831
rect 908 -17 942 117
rect 127 263 161 329
rect 127 279 1064 313
rect 1030 51 1064 313
rect 874 279 908 763
rect 1111 219 1145 300
rect 1292 51 1326 381
rect 1292 347 1792 381
rect 1758 347 1792 763
rect 996 697 1030 831
rect 1850 396 1954 462
rect 1920 -17 1954 763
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
rect 1663 -17 1697 17
rect 1663 797 1697 831
rect 1759 -17 1793 17
rect 1759 797 1793 831
rect 1855 -17 1889 17
rect 1855 797 1889 831
rect 1951 -17 1985 17
rect 1951 797 1985 831
<< metal1 >>
rect 0 -48 2016 48
rect 0 766 2016 862
<< labels >>
rlabel poly s 95 22 95 22 0 s
rlabel mvpdiff s 1759 684 1759 684 0 y2
rlabel locali s 1111 219 1145 300 0 A
port 1 nsew signal input
rlabel locali s 46 51 80 763 0 Y
port 2 nsew signal output
rlabel metal1 s 0 -48 2016 48 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 s 0 766 2016 862 0 VPWR
port 4 nsew power bidirectional
rlabel pwell s 0 0 2016 380 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 380 2016 880 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2016 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2016 380
string MASKHINTS_PSDM 0 380 2016 814
string MASKHINTS_HVI 0 0 2016 814
string MASKHINTS_HVNTM 0 0 2016 234
string cq_size_XMN2 n 32 956 47 131
string cq_size_XMN1 n 1016 1340 47 191
string cq_size_XMP2 p 32 256 767 487
string cq_size_XMP1 p 638 922 767 683
string cq_size_XMB+XMD1 p 982 1968 767 683
<< end >>
