magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 96 880
<< pwell >>
rect 0 0 96 380
<< locali >>
rect 0 -17 96 17
rect 0 797 96 831
<< viali >>
rect 31 -17 65 17
rect 31 797 65 831
<< metal1 >>
rect 0 -48 96 48
rect 0 766 96 862
<< labels >>
rlabel metal1 s 0 -48 96 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 s 0 766 96 862 0 VPWR
port 2 nsew power bidirectional
rlabel pwell s 0 0 96 380 0 VNB
port 3 nsew ground bidirectional
rlabel nwell s 0 380 96 880 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 814
string LEFclass CORE SPACER
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 96 380
string MASKHINTS_PSDM 0 380 96 814
string MASKHINTS_HVI 0 0 96 814
string MASKHINTS_HVNTM 0 0 96 234
<< end >>
