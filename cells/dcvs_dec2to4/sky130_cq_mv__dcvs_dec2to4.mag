magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 380 4992 880
<< pwell >>
rect 0 0 4992 380
<< mvndiff >>
rect 32 47 256 197
rect 364 47 1216 197
rect 1280 47 1504 197
rect 1612 47 2464 197
rect 2528 47 2752 197
rect 2860 47 3712 197
rect 3776 47 4000 197
rect 4108 47 4960 197
<< mvpdiff >>
rect 32 487 256 767
rect 992 487 1216 767
rect 316 683 902 767
rect 1280 487 1504 767
rect 2240 487 2464 767
rect 1564 683 2150 767
rect 2528 487 2752 767
rect 3488 487 3712 767
rect 2812 683 3398 767
rect 3776 487 4000 767
rect 4736 487 4960 767
rect 4060 683 4646 767
<< poly >>
rect 94 21 194 793
rect 1054 21 1154 793
rect 426 21 526 279
rect 568 21 668 279
rect 730 21 830 279
rect 892 21 992 279
rect 378 570 578 793
rect 640 458 840 793
rect 1342 21 1442 793
rect 2302 21 2402 793
rect 1674 21 1774 279
rect 1816 21 1916 279
rect 1978 21 2078 279
rect 2140 21 2240 279
rect 1626 570 1826 793
rect 1888 458 2088 793
rect 2590 21 2690 793
rect 3550 21 3650 793
rect 2922 21 3022 279
rect 3064 21 3164 279
rect 3226 21 3326 279
rect 3388 21 3488 279
rect 2874 570 3074 793
rect 3136 458 3336 793
rect 3838 21 3938 793
rect 4798 21 4898 793
rect 4170 21 4270 279
rect 4312 21 4412 279
rect 4474 21 4574 279
rect 4636 21 4736 279
rect 4122 570 4322 793
rect 4384 458 4584 793
<< mvndc >>
rect 46 67 80 101
rect 46 147 80 181
rect 208 67 242 101
rect 208 147 242 181
rect 378 67 412 101
rect 378 147 412 181
rect 682 67 716 101
rect 682 147 716 181
rect 844 67 878 101
rect 844 147 878 181
rect 1006 67 1040 101
rect 1006 147 1040 181
rect 1168 67 1202 101
rect 1168 147 1202 181
rect 1294 67 1328 101
rect 1294 147 1328 181
rect 1456 67 1490 101
rect 1456 147 1490 181
rect 1626 67 1660 101
rect 1626 147 1660 181
rect 1930 67 1964 101
rect 1930 147 1964 181
rect 2092 67 2126 101
rect 2092 147 2126 181
rect 2254 67 2288 101
rect 2254 147 2288 181
rect 2416 67 2450 101
rect 2416 147 2450 181
rect 2542 67 2576 101
rect 2542 147 2576 181
rect 2704 67 2738 101
rect 2704 147 2738 181
rect 2874 67 2908 101
rect 2874 147 2908 181
rect 3178 67 3212 101
rect 3178 147 3212 181
rect 3340 67 3374 101
rect 3340 147 3374 181
rect 3502 67 3536 101
rect 3502 147 3536 181
rect 3664 67 3698 101
rect 3664 147 3698 181
rect 3790 67 3824 101
rect 3790 147 3824 181
rect 3952 67 3986 101
rect 3952 147 3986 181
rect 4122 67 4156 101
rect 4122 147 4156 181
rect 4426 67 4460 101
rect 4426 147 4460 181
rect 4588 67 4622 101
rect 4588 147 4622 181
rect 4750 67 4784 101
rect 4750 147 4784 181
rect 4912 67 4946 101
rect 4912 147 4946 181
<< mvpdc >>
rect 46 501 80 535
rect 46 573 80 607
rect 46 645 80 679
rect 46 713 80 747
rect 1168 501 1202 535
rect 1168 573 1202 607
rect 1168 645 1202 679
rect 1168 713 1202 747
rect 208 573 242 607
rect 208 645 242 679
rect 208 713 242 747
rect 1006 573 1040 607
rect 1006 645 1040 679
rect 1006 713 1040 747
rect 330 713 364 747
rect 592 713 626 747
rect 854 713 888 747
rect 1294 501 1328 535
rect 1294 573 1328 607
rect 1294 645 1328 679
rect 1294 713 1328 747
rect 2416 501 2450 535
rect 2416 573 2450 607
rect 2416 645 2450 679
rect 2416 713 2450 747
rect 1456 573 1490 607
rect 1456 645 1490 679
rect 1456 713 1490 747
rect 2254 573 2288 607
rect 2254 645 2288 679
rect 2254 713 2288 747
rect 1578 713 1612 747
rect 1840 713 1874 747
rect 2102 713 2136 747
rect 2542 501 2576 535
rect 2542 573 2576 607
rect 2542 645 2576 679
rect 2542 713 2576 747
rect 3664 501 3698 535
rect 3664 573 3698 607
rect 3664 645 3698 679
rect 3664 713 3698 747
rect 2704 573 2738 607
rect 2704 645 2738 679
rect 2704 713 2738 747
rect 3502 573 3536 607
rect 3502 645 3536 679
rect 3502 713 3536 747
rect 2826 713 2860 747
rect 3088 713 3122 747
rect 3350 713 3384 747
rect 3790 501 3824 535
rect 3790 573 3824 607
rect 3790 645 3824 679
rect 3790 713 3824 747
rect 4912 501 4946 535
rect 4912 573 4946 607
rect 4912 645 4946 679
rect 4912 713 4946 747
rect 3952 573 3986 607
rect 3952 645 3986 679
rect 3952 713 3986 747
rect 4750 573 4784 607
rect 4750 645 4784 679
rect 4750 713 4784 747
rect 4074 713 4108 747
rect 4336 713 4370 747
rect 4598 713 4632 747
<< polycont >>
rect 459 235 493 269
rect 601 235 635 269
rect 763 235 797 269
rect 925 235 959 269
rect 127 400 161 434
rect 1087 400 1121 434
rect 700 474 734 508
rect 460 590 494 624
rect 1707 235 1741 269
rect 1849 235 1883 269
rect 2011 235 2045 269
rect 2173 235 2207 269
rect 1375 400 1409 434
rect 2335 400 2369 434
rect 1948 474 1982 508
rect 1708 590 1742 624
rect 2955 235 2989 269
rect 3097 235 3131 269
rect 3259 235 3293 269
rect 3421 235 3455 269
rect 2623 400 2657 434
rect 3583 400 3617 434
rect 3196 474 3230 508
rect 2956 590 2990 624
rect 4203 235 4237 269
rect 4345 235 4379 269
rect 4507 235 4541 269
rect 4669 235 4703 269
rect 3871 400 3905 434
rect 4831 400 4865 434
rect 4444 474 4478 508
rect 4204 590 4238 624
<< locali >>
rect 0 -17 4992 17
rect 0 797 4992 831
rect 459 219 493 285
rect 601 219 635 285
rect 763 219 797 285
rect 925 219 959 285
rect 127 384 161 450
rect 1087 384 1121 450
rect 460 574 494 640
rect 46 51 80 763
rect 1168 51 1202 763
rect 208 -17 242 197
rect 682 -17 716 197
rect 1006 -17 1040 197
rect 208 557 242 831
rect 1006 557 1040 831
rect 592 697 626 831
rect 378 51 412 508
rect 330 474 364 763
rect 127 384 161 508
rect 127 474 750 508
rect 844 51 888 763
rect 1087 384 1121 508
rect 844 474 1121 508
rect 460 590 888 624
rect 459 219 493 360
rect 601 152 635 360
rect 763 78 797 360
rect 925 219 959 360
rect 1707 219 1741 285
rect 1849 219 1883 285
rect 2011 219 2045 285
rect 2173 219 2207 285
rect 1375 384 1409 450
rect 2335 384 2369 450
rect 1708 574 1742 640
rect 1294 51 1328 763
rect 2416 51 2450 763
rect 1456 -17 1490 197
rect 1930 -17 1964 197
rect 2254 -17 2288 197
rect 1456 557 1490 831
rect 2254 557 2288 831
rect 1840 697 1874 831
rect 1626 51 1660 508
rect 1578 474 1612 763
rect 1375 384 1409 508
rect 1375 474 1998 508
rect 2092 51 2136 763
rect 2335 384 2369 508
rect 2092 474 2369 508
rect 1708 590 2136 624
rect 1707 219 1741 440
rect 1849 152 1883 440
rect 2011 78 2045 360
rect 2173 219 2207 360
rect 2955 219 2989 285
rect 3097 219 3131 285
rect 3259 219 3293 285
rect 3421 219 3455 285
rect 2623 384 2657 450
rect 3583 384 3617 450
rect 2956 574 2990 640
rect 2542 51 2576 763
rect 3664 51 3698 763
rect 2704 -17 2738 197
rect 3178 -17 3212 197
rect 3502 -17 3536 197
rect 2704 557 2738 831
rect 3502 557 3536 831
rect 3088 697 3122 831
rect 2874 51 2908 508
rect 2826 474 2860 763
rect 2623 384 2657 508
rect 2623 474 3246 508
rect 3340 51 3384 763
rect 3583 384 3617 508
rect 3340 474 3617 508
rect 2956 590 3384 624
rect 2955 219 2989 440
rect 3097 78 3131 440
rect 3259 152 3293 360
rect 3421 219 3455 360
rect 4203 219 4237 285
rect 4345 219 4379 285
rect 4507 219 4541 285
rect 4669 219 4703 285
rect 3871 384 3905 450
rect 4831 384 4865 450
rect 4204 574 4238 640
rect 3790 51 3824 763
rect 4912 51 4946 763
rect 3952 -17 3986 197
rect 4426 -17 4460 197
rect 4750 -17 4784 197
rect 3952 557 3986 831
rect 4750 557 4784 831
rect 4336 697 4370 831
rect 4122 51 4156 508
rect 4074 474 4108 763
rect 3871 384 3905 508
rect 3871 474 4494 508
rect 4588 51 4632 763
rect 4831 384 4865 508
rect 4588 474 4865 508
rect 4204 590 4632 624
rect 4203 219 4237 360
rect 4345 78 4379 360
rect 4507 152 4541 360
rect 4669 219 4703 360
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
rect 2623 -17 2657 17
rect 2719 -17 2753 17
rect 2815 -17 2849 17
rect 2911 -17 2945 17
rect 3007 -17 3041 17
rect 3103 -17 3137 17
rect 3199 -17 3233 17
rect 3295 -17 3329 17
rect 3391 -17 3425 17
rect 3487 -17 3521 17
rect 3583 -17 3617 17
rect 3679 -17 3713 17
rect 3775 -17 3809 17
rect 3871 -17 3905 17
rect 3967 -17 4001 17
rect 4063 -17 4097 17
rect 4159 -17 4193 17
rect 4255 -17 4289 17
rect 4351 -17 4385 17
rect 4447 -17 4481 17
rect 4543 -17 4577 17
rect 4639 -17 4673 17
rect 4735 -17 4769 17
rect 4831 -17 4865 17
rect 4927 -17 4961 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 1663 797 1697 831
rect 1759 797 1793 831
rect 1855 797 1889 831
rect 1951 797 1985 831
rect 2047 797 2081 831
rect 2143 797 2177 831
rect 2239 797 2273 831
rect 2335 797 2369 831
rect 2431 797 2465 831
rect 2527 797 2561 831
rect 2623 797 2657 831
rect 2719 797 2753 831
rect 2815 797 2849 831
rect 2911 797 2945 831
rect 3007 797 3041 831
rect 3103 797 3137 831
rect 3199 797 3233 831
rect 3295 797 3329 831
rect 3391 797 3425 831
rect 3487 797 3521 831
rect 3583 797 3617 831
rect 3679 797 3713 831
rect 3775 797 3809 831
rect 3871 797 3905 831
rect 3967 797 4001 831
rect 4063 797 4097 831
rect 4159 797 4193 831
rect 4255 797 4289 831
rect 4351 797 4385 831
rect 4447 797 4481 831
rect 4543 797 4577 831
rect 4639 797 4673 831
rect 4735 797 4769 831
rect 4831 797 4865 831
rect 4927 797 4961 831
rect 459 306 493 340
rect 601 158 635 192
rect 763 84 797 118
rect 925 232 959 266
rect 1707 232 1741 266
rect 1849 158 1883 192
rect 2011 84 2045 118
rect 2173 306 2207 340
rect 2955 306 2989 340
rect 3097 84 3131 118
rect 3259 158 3293 192
rect 3421 232 3455 266
rect 4203 232 4237 266
rect 4345 84 4379 118
rect 4507 158 4541 192
rect 4669 306 4703 340
<< metal1 >>
rect 0 -48 4992 48
rect 0 766 4992 862
rect 751 78 4391 124
rect 589 152 4553 198
rect 913 226 4249 272
rect 447 300 4715 346
<< labels >>
rlabel locali s 3097 219 3131 440 0 A1
port 1 nsew signal input
rlabel locali s 1849 219 1883 440 0 A1_N
port 2 nsew signal input
rlabel locali s 1707 219 1741 440 0 A0
port 3 nsew signal input
rlabel locali s 2955 219 2989 440 0 A0_N
port 4 nsew signal input
rlabel locali s 46 51 80 763 0 Y0
port 5 nsew signal output
rlabel locali s 1294 51 1328 763 0 Y1
port 6 nsew signal output
rlabel locali s 2542 51 2576 763 0 Y2
port 7 nsew signal output
rlabel locali s 3790 51 3824 763 0 Y3
port 8 nsew signal output
rlabel locali s 1168 51 1202 763 0 Y0_N
port 9 nsew signal output
rlabel locali s 2416 51 2450 763 0 Y1_N
port 10 nsew signal output
rlabel locali s 3664 51 3698 763 0 Y2_N
port 11 nsew signal output
rlabel locali s 4912 51 4946 763 0 Y3_N
port 12 nsew signal output
rlabel metal1 s 0 -48 4992 48 0 VGND
port 13 nsew ground bidirectional
rlabel metal1 s 0 766 4992 862 0 VPWR
port 14 nsew power bidirectional
rlabel pwell s 0 0 4992 380 0 VNB
port 15 nsew ground bidirectional
rlabel nwell s 0 380 4992 880 0 VPB
port 16 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 4992 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 4992 380
string MASKHINTS_PSDM 0 380 4992 814
string MASKHINTS_HVI 0 0 4992 814
string MASKHINTS_HVNTM 0 0 4992 234
<< end >>
