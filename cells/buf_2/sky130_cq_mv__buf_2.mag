magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 672 880
<< pwell >>
rect 0 0 672 380
<< mvndiff >>
rect 68 47 604 197
<< mvpdiff >>
rect 68 487 604 767
<< poly >>
rect 124 21 224 793
rect 286 21 386 793
rect 448 21 548 793
rect 286 324 548 390
<< mvndc >>
rect 76 67 110 101
rect 76 147 110 181
rect 238 67 272 101
rect 238 147 272 181
rect 400 67 434 101
rect 400 147 434 181
rect 562 67 596 101
rect 562 147 596 181
<< mvpdc >>
rect 76 501 110 535
rect 76 573 110 607
rect 76 645 110 679
rect 76 713 110 747
rect 238 501 272 535
rect 238 573 272 607
rect 238 645 272 679
rect 238 713 272 747
rect 400 501 434 535
rect 400 573 434 607
rect 400 645 434 679
rect 400 713 434 747
rect 562 501 596 535
rect 562 573 596 607
rect 562 645 596 679
rect 562 713 596 747
<< polycont >>
rect 157 256 191 290
rect 316 340 350 374
<< locali >>
rect 0 -17 672 17
rect 0 797 672 831
rect 157 190 191 306
rect 76 51 110 763
rect 76 340 366 374
rect 400 51 434 763
rect 238 -17 272 197
rect 562 -17 596 197
rect 238 485 272 831
rect 562 485 596 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
<< metal1 >>
rect 0 -48 672 48
rect 0 766 672 862
<< labels >>
rlabel locali s 157 190 191 306 0 A
port 1 nsew signal input
rlabel locali s 400 51 434 763 0 X
port 2 nsew signal output
rlabel metal1 s 0 -48 672 48 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 s 0 766 672 862 0 VPWR
port 4 nsew power bidirectional
rlabel pwell s 0 0 672 380 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 380 672 880 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 672 380
string MASKHINTS_PSDM 0 380 672 814
string MASKHINTS_HVI 0 0 672 814
string MASKHINTS_HVNTM 0 0 672 234
<< end >>
