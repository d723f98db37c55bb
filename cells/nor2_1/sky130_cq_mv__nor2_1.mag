magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 480 880
<< pwell >>
rect 0 0 480 380
<< mvndiff >>
rect 47 47 433 197
<< mvpdiff >>
rect 47 487 433 767
<< poly >>
rect 109 21 209 793
rect 271 21 371 793
<< mvndc >>
rect 61 67 95 101
rect 61 147 95 181
rect 223 67 257 101
rect 223 147 257 181
rect 385 67 419 101
rect 385 147 419 181
<< mvpdc >>
rect 61 501 95 535
rect 61 573 95 607
rect 61 645 95 679
rect 61 713 95 747
rect 385 501 419 535
rect 385 573 419 607
rect 385 645 419 679
rect 385 713 419 747
<< polycont >>
rect 142 340 176 374
rect 304 340 338 374
<< locali >>
rect 0 -17 480 17
rect 0 797 480 831
rect 61 -17 95 197
rect 385 -17 419 197
rect 61 485 95 831
rect 223 51 257 265
rect 223 231 419 265
rect 385 231 419 763
rect 142 299 176 451
rect 304 299 338 451
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
<< metal1 >>
rect 0 -48 480 48
rect 0 766 480 862
<< labels >>
rlabel locali s 142 299 176 451 0 A
port 1 nsew signal input
rlabel locali s 304 299 338 451 0 B
port 2 nsew signal input
rlabel locali s 385 231 419 763 0 Y
port 3 nsew signal output
rlabel metal1 s 0 -48 480 48 0 VGND
port 4 nsew ground bidirectional
rlabel metal1 s 0 766 480 862 0 VPWR
port 5 nsew power bidirectional
rlabel pwell s 0 0 480 380 0 VNB
port 6 nsew ground bidirectional
rlabel nwell s 0 380 480 880 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 480 380
string MASKHINTS_PSDM 0 380 480 814
string MASKHINTS_HVI 0 0 480 814
string MASKHINTS_HVNTM 0 0 480 234
<< end >>
