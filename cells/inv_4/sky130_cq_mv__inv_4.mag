magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 768 880
<< pwell >>
rect 0 0 768 380
<< mvndiff >>
rect 35 47 733 197
<< mvpdiff >>
rect 35 487 733 767
<< poly >>
rect 91 21 191 793
rect 253 21 353 793
rect 415 21 515 793
rect 577 21 677 793
rect 91 300 677 374
<< mvndc >>
rect 43 67 77 101
rect 43 147 77 181
rect 205 67 239 101
rect 205 147 239 181
rect 367 67 401 101
rect 367 147 401 181
rect 529 67 563 101
rect 529 147 563 181
rect 691 67 725 101
rect 691 147 725 181
<< mvpdc >>
rect 43 501 77 535
rect 43 573 77 607
rect 43 645 77 679
rect 43 713 77 747
rect 205 501 239 535
rect 205 573 239 607
rect 205 645 239 679
rect 205 713 239 747
rect 367 501 401 535
rect 367 573 401 607
rect 367 645 401 679
rect 367 713 401 747
rect 529 501 563 535
rect 529 573 563 607
rect 529 645 563 679
rect 529 713 563 747
rect 691 501 725 535
rect 691 573 725 607
rect 691 645 725 679
rect 691 713 725 747
<< polycont >>
rect 124 320 158 354
<< locali >>
rect 0 -17 768 17
rect 0 797 768 831
rect 124 240 158 420
rect 205 51 239 763
rect 529 51 563 763
rect 205 400 563 434
rect 43 -17 77 197
rect 367 -17 401 197
rect 691 -17 725 197
rect 43 485 77 831
rect 367 485 401 831
rect 691 485 725 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
<< metal1 >>
rect 0 -48 768 48
rect 0 766 768 862
<< labels >>
rlabel locali s 124 240 158 420 0 A
port 1 nsew signal input
rlabel locali s 205 51 239 763 0 Y
port 2 nsew signal output
rlabel metal1 s 0 -48 768 48 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 s 0 766 768 862 0 VPWR
port 4 nsew power bidirectional
rlabel pwell s 0 0 768 380 0 VNB
port 5 nsew ground bidirectional
rlabel nwell s 0 380 768 880 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 768 380
string MASKHINTS_PSDM 0 380 768 814
string MASKHINTS_HVI 0 0 768 814
string MASKHINTS_HVNTM 0 0 768 234
<< end >>
