magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 384 880
<< pwell >>
rect 0 0 384 380
<< locali >>
rect 0 -17 384 17
rect 0 797 384 831
<< viali >>
rect 31 -17 65 17
rect 31 797 65 831
rect 127 -17 161 17
rect 127 797 161 831
rect 223 -17 257 17
rect 223 797 257 831
rect 319 -17 353 17
rect 319 797 353 831
<< metal1 >>
rect 0 -48 384 48
rect 0 766 384 862
<< labels >>
rlabel metal1 s 0 -48 384 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 s 0 766 384 862 0 VPWR
port 2 nsew power bidirectional
rlabel pwell s 0 0 384 380 0 VNB
port 3 nsew ground bidirectional
rlabel nwell s 0 380 384 880 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 814
string LEFclass CORE SPACER
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 384 380
string MASKHINTS_PSDM 0 380 384 814
string MASKHINTS_HVI 0 0 384 814
string MASKHINTS_HVNTM 0 0 384 234
<< end >>
