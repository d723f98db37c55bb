magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 607 316 641 350
rect 3487 316 3521 350
rect 5239 242 5273 276
rect 3734 168 3768 202
rect 2800 316 2834 350
rect 7024 242 7058 276
rect 4174 94 4208 128
rect 6271 316 6305 350
rect 334 242 368 276
rect 2047 316 2081 350
rect 2128 612 2162 646
rect 2335 316 2369 350
rect 2638 390 2672 424
rect 6352 612 6386 646
rect 6559 316 6593 350
rect 6862 316 6896 350
rect 6943 686 6977 720
rect 7327 316 7361 350
rect 2881 612 2915 646
rect 3103 316 3137 350
<< metal1 >>
rect 595 689 5285 717
rect 595 310 653 726
rect 3475 310 3533 726
rect 5227 236 5285 726
rect 2788 171 7070 199
rect 3722 162 3780 208
rect 2788 162 2846 356
rect 7012 162 7070 282
rect 4162 97 6317 125
rect 4162 88 4220 134
rect 6256 307 6320 359
rect 6256 85 6320 137
rect 322 245 2093 273
rect 322 236 380 282
rect 2035 236 2093 356
rect 2116 615 2684 643
rect 2116 606 2174 652
rect 2323 310 2381 652
rect 2626 384 2684 652
rect 6340 615 6908 643
rect 6340 606 6398 652
rect 6547 310 6605 652
rect 6850 310 6908 652
rect 6931 689 7373 717
rect 6931 680 6989 726
rect 7315 310 7373 726
rect 2869 615 3149 643
rect 2869 606 2927 652
rect 3091 310 3149 652
<< via1 >>
rect 6262 307 6314 359
rect 6262 85 6314 137
<< metal2 >>
rect 6262 79 6314 365
use sky130_cq_mv__tap tap1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_n CN
timestamp 0
transform 1 0 288 0 1 0
box 0 0 1632 814
use sky130_cq_mv__inv_1 I0
timestamp 0
transform 1 0 1920 0 1 0
box 0 0 288 814
use sky130_cq_mv__inv_1 I1
timestamp 0
transform 1 0 2208 0 1 0
box 0 0 288 814
use sky130_cq_mv__nor2_1 N1
timestamp 0
transform 1 0 2496 0 1 0
box 0 0 480 814
use sky130_cq_mv__inv_1 I3
timestamp 0
transform 1 0 2976 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_i CI
timestamp 0
transform 1 0 3264 0 1 0
box 0 0 576 814
use sky130_cq_mv__tap tap2
timestamp 0
transform 1 0 3840 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_p CP
timestamp 0
transform 1 0 4128 0 1 0
box 0 0 2016 814
use sky130_cq_mv__inv_1 I5
timestamp 0
transform 1 0 6144 0 1 0
box 0 0 288 814
use sky130_cq_mv__inv_1 I6
timestamp 0
transform 1 0 6432 0 1 0
box 0 0 288 814
use sky130_cq_mv__nand2_1 N2
timestamp 0
transform 1 0 6720 0 1 0
box 0 0 480 814
use sky130_cq_mv__inv_1 I4
timestamp 0
transform 1 0 7200 0 1 0
box 0 0 288 814
use sky130_cq_mv__tap tap3
timestamp 0
transform 1 0 7488 0 1 0
box 0 0 288 814
<< labels >>
rlabel locali s 607 225 641 350 0 Q
port 1 nsew signal input
rlabel locali s 2128 51 2162 763 0 Q0
port 2 nsew signal output
rlabel locali s 2881 231 2915 763 0 Q1
port 3 nsew signal output
rlabel locali s 7408 51 7442 763 0 Q2
port 4 nsew signal output
rlabel locali s 6640 51 6674 763 0 Q3
port 5 nsew signal output
rlabel locali s 2416 51 2450 763 0 Q0_N
port 6 nsew signal output
rlabel locali s 3184 51 3218 763 0 Q1_N
port 7 nsew signal output
rlabel locali s 6943 416 6977 763 0 Q2_N
port 8 nsew signal output
rlabel locali s 6352 51 6386 763 0 Q3_N
port 9 nsew signal output
rlabel metal1 s 0 -48 7776 48 0 VGND
port 10 nsew ground bidirectional
rlabel metal1 s 0 766 7776 862 0 VPWR
port 11 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 7776 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
<< end >>
