magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 288 880
<< pwell >>
rect 0 0 288 380
<< mvpsd >>
rect 42 271 246 329
<< mvnsd >>
rect 114 631 174 713
<< mvpsc >>
rect 127 283 161 317
<< mvnsc >>
rect 127 655 161 689
<< locali >>
rect 0 -17 288 17
rect 0 797 288 831
rect 127 -17 161 333
rect 127 639 161 831
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
<< metal1 >>
rect 0 -48 288 48
rect 0 766 288 862
<< labels >>
rlabel metal1 s 0 -48 288 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 s 0 766 288 862 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE WELLTAP
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 246 288 606 0 606 89 814 199 606 288 814 89 738 199 814
string MASKHINTS_NSDM 0 0 288 246 89 606 199 738
string MASKHINTS_HVI 0 0 288 814
string MASKHINTS_HVNTM 0 0 288 234
<< end >>
