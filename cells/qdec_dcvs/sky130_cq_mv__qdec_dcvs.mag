magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 5998 316 6032 350
rect 5584 464 5618 498
rect 8421 316 8455 350
rect 2678 390 2712 424
rect 2911 316 2945 350
rect 6715 242 6749 276
rect 12217 390 12251 424
rect 2992 686 3026 720
rect 6553 242 6587 276
rect 10969 390 11003 424
rect 334 612 368 646
rect 2047 316 2081 350
rect 6411 242 6445 276
rect 2128 168 2162 202
rect 6877 242 6911 276
rect 3406 390 3440 424
rect 5503 316 5537 350
rect 7489 242 7523 276
rect 607 242 641 276
rect 2431 242 2465 276
rect 4471 242 4505 276
rect 7246 612 7280 646
rect 10827 390 10861 424
rect 8664 464 8698 498
rect 12075 390 12109 424
rect 7120 168 7154 202
<< metal1 >>
rect 5986 319 8183 347
rect 5986 310 6044 356
rect 8125 300 8183 356
rect 5572 467 8467 495
rect 5572 458 5630 504
rect 8409 310 8467 504
rect 2666 541 12263 569
rect 2666 384 2724 578
rect 2899 310 2957 578
rect 6700 233 6764 285
rect 6700 529 6764 581
rect 12205 384 12263 578
rect 2980 689 11015 717
rect 2980 680 3038 726
rect 6538 233 6602 285
rect 6538 677 6602 729
rect 10954 381 11018 433
rect 10954 677 11018 729
rect 322 615 6457 643
rect 322 606 380 652
rect 2035 310 2093 652
rect 6396 233 6460 285
rect 6396 603 6460 655
rect 2116 171 6923 199
rect 2116 162 2174 208
rect 6865 162 6923 282
rect 3394 393 7535 421
rect 3394 384 3452 430
rect 5491 310 5549 430
rect 7474 233 7538 285
rect 7474 381 7538 433
rect 595 245 4517 273
rect 595 236 653 282
rect 2419 236 2477 282
rect 4459 236 4517 282
rect 7234 615 10873 643
rect 7234 606 7292 652
rect 10812 381 10876 433
rect 10812 603 10876 655
rect 8652 467 12121 495
rect 8652 458 8710 504
rect 12063 384 12121 504
rect 7108 171 7697 199
rect 7108 162 7166 208
rect 7639 162 7697 272
<< via1 >>
rect 6706 233 6758 285
rect 6706 529 6758 581
rect 6544 233 6596 285
rect 6544 677 6596 729
rect 10960 381 11012 433
rect 10960 677 11012 729
rect 6402 233 6454 285
rect 6402 603 6454 655
rect 7480 233 7532 285
rect 7480 381 7532 433
rect 10818 381 10870 433
rect 10818 603 10870 655
<< metal2 >>
rect 6706 227 6758 587
rect 6544 227 6596 735
rect 10960 375 11012 735
rect 6402 227 6454 661
rect 7480 227 7532 439
rect 10818 375 10870 661
use sky130_cq_mv__tap tap1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_n CN
timestamp 0
transform 1 0 288 0 1 0
box 0 0 1632 814
use sky130_cq_mv__inv_1 I1
timestamp 0
transform 1 0 1920 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_i CI
timestamp 0
transform 1 0 2208 0 1 0
box 0 0 576 814
use sky130_cq_mv__inv_1 I2
timestamp 0
transform 1 0 2784 0 1 0
box 0 0 288 814
use sky130_cq_mv__tap tap2
timestamp 0
transform 1 0 3072 0 1 0
box 0 0 288 814
use sky130_cq_mv__qcmp_p CP
timestamp 0
transform 1 0 3360 0 1 0
box 0 0 2016 814
use sky130_cq_mv__inv_1 I3
timestamp 0
transform 1 0 5376 0 1 0
box 0 0 288 814
use sky130_cq_mv__tap tap3
timestamp 0
transform 1 0 5664 0 1 0
box 0 0 288 814
use sky130_cq_mv__dcvs_and2 AND
timestamp 0
transform 1 0 5952 0 1 0
box 0 0 1248 814
use sky130_cq_mv__dcvs_xor2 XOR
timestamp 0
transform 1 0 7200 0 1 0
box 0 0 1632 814
use sky130_cq_mv__tap tap4
timestamp 0
transform 1 0 8832 0 1 0
box 0 0 288 814
use sky130_cq_mv__dcvs_dec2to4 DEC
timestamp 0
transform 1 0 9120 0 1 0
box 0 0 4992 814
use sky130_cq_mv__tap tap5
timestamp 0
transform 1 0 14112 0 1 0
box 0 0 288 814
<< labels >>
rlabel locali s 607 225 641 350 0 Q
port 1 nsew signal input
rlabel locali s 9166 51 9200 763 0 Q0
port 2 nsew signal output
rlabel locali s 10414 51 10448 763 0 Q1
port 3 nsew signal output
rlabel locali s 11662 51 11696 763 0 Q2
port 4 nsew signal output
rlabel locali s 12910 51 12944 763 0 Q3
port 5 nsew signal output
rlabel locali s 10288 51 10322 763 0 Q0_N
port 6 nsew signal output
rlabel locali s 11536 51 11570 763 0 Q1_N
port 7 nsew signal output
rlabel locali s 12784 51 12818 763 0 Q2_N
port 8 nsew signal output
rlabel locali s 14032 51 14066 763 0 Q3_N
port 9 nsew signal output
rlabel metal1 s 0 -48 14400 48 0 VGND
port 10 nsew ground bidirectional
rlabel metal1 s 0 766 14400 862 0 VPWR
port 11 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 14400 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
<< end >>
