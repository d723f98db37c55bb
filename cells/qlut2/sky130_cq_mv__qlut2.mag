magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 5488 97 5522 131
rect 415 97 449 131
rect 703 97 737 131
rect 991 97 1025 131
rect 1279 97 1313 131
rect 1567 177 1601 211
rect 1855 177 1889 211
rect 2143 177 2177 211
rect 2431 177 2465 211
rect 415 407 449 441
rect 703 407 737 441
rect 991 407 1025 441
rect 1279 407 1313 441
rect 5776 177 5810 211
rect 17680 97 17714 131
rect 14335 97 14369 131
rect 14623 177 14657 211
rect 22192 97 22226 131
rect 24511 97 24545 131
rect 10768 97 10802 131
rect 12031 97 12065 131
rect 12319 97 12353 131
rect 12607 97 12641 131
rect 12895 97 12929 131
rect 22960 177 22994 211
rect 24223 177 24257 211
rect 14335 407 14369 441
rect 17968 177 18002 211
rect 13183 177 13217 211
rect 13471 177 13505 211
rect 13759 177 13793 211
rect 14047 177 14081 211
rect 10000 94 10034 128
rect 1567 487 1601 521
rect 1855 487 1889 521
rect 2143 487 2177 521
rect 2431 487 2465 521
rect 6544 94 6578 128
rect 14623 487 14657 521
rect 18736 94 18770 128
rect 24223 407 24257 441
rect 12031 407 12065 441
rect 12319 407 12353 441
rect 12607 407 12641 441
rect 12895 407 12929 441
rect 13183 567 13217 601
rect 13471 567 13505 601
rect 13759 567 13793 601
rect 14047 567 14081 601
rect 24511 567 24545 601
rect 1072 172 1106 206
rect 2224 252 2258 286
rect 12688 252 12722 286
rect 13840 92 13874 126
rect 24142 252 24176 286
rect 1360 197 1394 231
rect 2512 252 2546 286
rect 12976 252 13010 286
rect 14128 197 14162 231
rect 24430 197 24464 231
rect 496 327 530 361
rect 1648 327 1682 361
rect 12112 327 12146 361
rect 13264 327 13298 361
rect 14254 327 14288 361
rect 784 482 818 516
rect 1936 562 1970 596
rect 12400 482 12434 516
rect 13552 457 13586 491
rect 14542 482 14576 516
rect 14416 327 14450 361
rect 14704 327 14738 361
rect 24304 327 24338 361
rect 24592 327 24626 361
<< metal1 >>
rect 5482 85 5528 143
rect 409 85 455 143
rect 697 85 743 143
rect 985 85 1031 143
rect 1273 85 1319 143
rect 406 100 5531 128
rect 1561 165 1607 223
rect 1849 165 1895 223
rect 2137 165 2183 223
rect 2425 165 2471 223
rect 1558 180 2654 208
rect 2605 194 2651 274
rect 2602 242 2654 306
rect 6454 278 6506 342
rect 409 395 455 453
rect 697 395 743 453
rect 985 395 1031 453
rect 1273 395 1319 453
rect 406 410 2742 438
rect 2693 194 2739 424
rect 2690 162 2742 226
rect 5770 165 5816 223
rect 5770 194 5816 194
rect 5767 162 5819 226
rect 17674 85 17720 143
rect 14329 85 14375 143
rect 14326 100 17723 128
rect 14617 165 14663 223
rect 14614 180 14846 208
rect 14797 194 14843 274
rect 14794 242 14846 306
rect 18646 278 18698 342
rect 22186 85 22232 143
rect 24505 85 24551 143
rect 22183 100 24554 128
rect 10762 85 10808 143
rect 12025 85 12071 143
rect 12313 85 12359 143
rect 12601 85 12647 143
rect 12889 85 12935 143
rect 10759 100 12938 128
rect 22954 165 23000 223
rect 24217 165 24263 223
rect 22951 180 24266 208
rect 14329 395 14375 453
rect 14326 410 14928 438
rect 14879 194 14925 424
rect 14876 162 14928 226
rect 17962 165 18008 223
rect 17962 194 18008 194
rect 17959 162 18011 226
rect 13177 165 13223 223
rect 13465 165 13511 223
rect 13753 165 13799 223
rect 14041 165 14087 223
rect 11844 180 14090 208
rect 11847 194 11893 274
rect 11844 242 11896 306
rect 9994 82 10040 140
rect 9991 79 10043 143
rect 1561 475 1607 533
rect 1849 475 1895 533
rect 2137 475 2183 533
rect 2425 475 2471 533
rect 1558 490 2824 518
rect 2775 384 2821 504
rect 2772 352 2824 416
rect 6538 82 6584 140
rect 6535 79 6587 143
rect 14617 475 14663 533
rect 14614 490 15016 518
rect 14967 384 15013 504
rect 14964 352 15016 416
rect 18730 82 18776 140
rect 18727 79 18779 143
rect 24217 395 24263 453
rect 24034 410 24266 438
rect 24037 424 24083 504
rect 24034 472 24086 536
rect 22870 470 22922 534
rect 12025 395 12071 453
rect 12313 395 12359 453
rect 12601 395 12647 453
rect 12889 395 12935 453
rect 11842 410 12938 438
rect 11845 424 11891 504
rect 11842 472 11894 536
rect 10678 470 10730 534
rect 13177 555 13223 613
rect 13465 555 13511 613
rect 13753 555 13799 613
rect 14041 555 14087 613
rect 11754 570 14090 598
rect 11757 354 11803 584
rect 11754 322 11806 386
rect 9910 322 9962 386
rect 24505 555 24551 613
rect 23952 570 24554 598
rect 23955 274 24001 584
rect 23952 242 24004 306
rect 22102 278 22154 342
rect 1066 160 1112 218
rect 1063 157 1115 221
rect 2218 240 2264 298
rect 2215 237 2267 301
rect 12682 240 12728 298
rect 12679 237 12731 301
rect 13834 80 13880 138
rect 13831 77 13883 141
rect 24136 240 24182 298
rect 24133 237 24185 301
rect 1354 185 1400 243
rect 1354 214 1400 214
rect 1351 182 1403 246
rect 2506 240 2552 298
rect 2503 237 2555 301
rect 12970 240 13016 298
rect 12967 237 13019 301
rect 14122 185 14168 243
rect 14122 214 14168 214
rect 14119 182 14171 246
rect 24424 185 24470 243
rect 24424 214 24470 214
rect 24421 182 24473 246
rect 490 315 536 373
rect 490 344 536 344
rect 487 312 539 376
rect 1642 315 1688 373
rect 1642 344 1688 344
rect 1639 312 1691 376
rect 12106 315 12152 373
rect 12106 344 12152 344
rect 12103 312 12155 376
rect 13258 315 13304 373
rect 13258 344 13304 344
rect 13255 312 13307 376
rect 14248 315 14294 373
rect 14248 344 14294 344
rect 14245 312 14297 376
rect 778 470 824 528
rect 775 467 827 531
rect 1930 550 1976 608
rect 1927 547 1979 611
rect 12394 470 12440 528
rect 12391 467 12443 531
rect 13546 445 13592 503
rect 13546 474 13592 474
rect 13543 442 13595 506
rect 14536 470 14582 528
rect 14533 467 14585 531
rect 14410 315 14456 373
rect 14410 344 14456 344
rect 14407 312 14459 376
rect 14698 315 14744 373
rect 14698 344 14744 344
rect 14695 312 14747 376
rect 24298 315 24344 373
rect 24298 344 24344 344
rect 24295 312 24347 376
rect 24586 315 24632 373
rect 24586 344 24632 344
rect 24583 312 24635 376
<< via1 >>
rect 2602 248 2654 300
rect 6454 284 6506 336
rect 2690 168 2742 220
rect 5767 168 5819 220
rect 14794 248 14846 300
rect 18646 284 18698 336
rect 14876 168 14928 220
rect 17959 168 18011 220
rect 11844 248 11896 300
rect 9991 85 10043 137
rect 2772 358 2824 410
rect 6535 85 6587 137
rect 14964 358 15016 410
rect 18727 85 18779 137
rect 24034 478 24086 530
rect 22870 476 22922 528
rect 11842 478 11894 530
rect 10678 476 10730 528
rect 11754 328 11806 380
rect 9910 328 9962 380
rect 23952 248 24004 300
rect 22102 284 22154 336
rect 1063 163 1115 215
rect 2215 243 2267 295
rect 12679 243 12731 295
rect 13831 83 13883 135
rect 24133 243 24185 295
rect 1351 188 1403 240
rect 2503 243 2555 295
rect 12967 243 13019 295
rect 14119 188 14171 240
rect 24421 188 24473 240
rect 487 318 539 370
rect 1639 318 1691 370
rect 12103 318 12155 370
rect 13255 318 13307 370
rect 14245 318 14297 370
rect 775 473 827 525
rect 1927 553 1979 605
rect 12391 473 12443 525
rect 13543 448 13595 500
rect 14533 473 14585 525
rect 14407 318 14459 370
rect 14695 318 14747 370
rect 24295 318 24347 370
rect 24583 318 24635 370
<< metal2 >>
rect 2602 242 2654 306
rect 6454 278 6506 342
rect 6454 242 6506 342
rect 2602 260 6506 288
rect 2690 162 2742 226
rect 5767 162 5819 226
rect 2690 180 5819 208
rect 14794 242 14846 306
rect 18646 278 18698 342
rect 18646 242 18698 342
rect 14794 260 18698 288
rect 14876 162 14928 226
rect 17959 162 18011 226
rect 14876 180 18011 208
rect 11844 242 11896 306
rect 9991 79 10043 143
rect 9991 79 10043 306
rect 9991 260 11896 288
rect 2772 352 2824 416
rect 6535 79 6587 143
rect 6535 79 6587 416
rect 2772 370 6587 398
rect 14964 352 15016 416
rect 18727 79 18779 143
rect 18727 79 18779 416
rect 14964 370 18779 398
rect 24034 472 24086 536
rect 22870 470 22922 534
rect 22870 470 22922 536
rect 22870 490 24086 518
rect 11842 472 11894 536
rect 10678 470 10730 534
rect 10678 470 10730 536
rect 10678 490 11894 518
rect 11754 322 11806 386
rect 9910 322 9962 386
rect 9910 322 9962 386
rect 9910 340 11806 368
rect 23952 242 24004 306
rect 22102 278 22154 342
rect 22102 242 22154 342
rect 22102 260 24004 288
rect 1063 157 1115 221
rect 1063 52 1115 221
rect 1061 47 1117 121
rect 2215 237 2267 301
rect 2215 52 2267 301
rect 2213 47 2269 121
rect 12679 237 12731 301
rect 12679 52 12731 301
rect 12677 47 12733 121
rect 13831 77 13883 141
rect 13831 52 13883 141
rect 13829 47 13885 121
rect 24133 237 24185 301
rect 24133 52 24185 301
rect 24131 47 24187 121
rect 1351 182 1403 246
rect 1349 177 1405 251
rect 2503 237 2555 301
rect 2503 182 2555 301
rect 2501 177 2557 251
rect 12967 237 13019 301
rect 12967 182 13019 301
rect 12965 177 13021 251
rect 14119 182 14171 246
rect 14117 177 14173 251
rect 24421 182 24473 246
rect 24419 177 24475 251
rect 487 312 539 376
rect 485 307 541 381
rect 1639 312 1691 376
rect 1637 307 1693 381
rect 12103 312 12155 376
rect 12101 307 12157 381
rect 13255 312 13307 376
rect 13253 307 13309 381
rect 14245 312 14297 376
rect 14243 307 14299 381
rect 775 467 827 531
rect 775 442 827 531
rect 773 437 829 511
rect 1927 547 1979 611
rect 1927 442 1979 611
rect 1925 437 1981 511
rect 12391 467 12443 531
rect 12391 442 12443 531
rect 12389 437 12445 511
rect 13543 442 13595 506
rect 13541 437 13597 511
rect 14533 467 14585 531
rect 14533 442 14585 531
rect 14531 437 14587 511
rect 14407 312 14459 376
rect 14405 307 14461 381
rect 14695 312 14747 376
rect 14693 307 14749 381
rect 24295 312 24347 376
rect 24293 307 24349 381
rect 24583 312 24635 376
rect 24581 307 24637 381
<< via2 >>
rect 1061 56 1117 112
rect 2213 56 2269 112
rect 12677 56 12733 112
rect 13829 56 13885 112
rect 24131 56 24187 112
rect 1349 186 1405 242
rect 2501 186 2557 242
rect 12965 186 13021 242
rect 14117 186 14173 242
rect 24419 186 24475 242
rect 485 316 541 372
rect 1637 316 1693 372
rect 12101 316 12157 372
rect 13253 316 13309 372
rect 14243 316 14299 372
rect 773 446 829 502
rect 1925 446 1981 502
rect 12389 446 12445 502
rect 13541 446 13597 502
rect 14531 446 14587 502
rect 14405 316 14461 372
rect 14693 316 14749 372
rect 24293 316 24349 372
rect 24581 316 24637 372
<< metal3 >>
rect 1056 51 1122 117
rect 2208 51 2274 117
rect 12672 51 12738 117
rect 13824 51 13890 117
rect 24126 51 24192 117
rect 1063 54 24185 114
rect 1344 181 1410 247
rect 2496 181 2562 247
rect 12960 181 13026 247
rect 14112 181 14178 247
rect 24414 181 24480 247
rect 1351 184 24473 244
rect 480 311 546 377
rect 1632 311 1698 377
rect 12096 311 12162 377
rect 13248 311 13314 377
rect 14238 311 14304 377
rect 487 314 14297 374
rect 768 441 834 507
rect 1920 441 1986 507
rect 12384 441 12450 507
rect 13536 441 13602 507
rect 14526 441 14592 507
rect 775 444 14585 504
rect 14400 311 14466 377
rect 14688 311 14754 377
rect 24288 311 24354 377
rect 24576 311 24642 377
rect 14407 314 24635 374
use sky130_cq_mv__tap TAP0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S00
timestamp 0
transform 1 0 288 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S10
timestamp 0
transform 1 0 576 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S20
timestamp 0
transform 1 0 864 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S30
timestamp 0
transform 1 0 1152 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S01
timestamp 0
transform 1 0 1440 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S11
timestamp 0
transform 1 0 1728 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S21
timestamp 0
transform 1 0 2016 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S31
timestamp 0
transform 1 0 2304 0 1 0
box 0 0 288 814
use sky130_cq_mv__fill_4 F0
timestamp 0
transform 1 0 2592 0 1 0
box 0 0 384 814
use sky130_cq_mv__fill_4 F1
timestamp 0
transform 1 0 2976 0 1 0
box 0 0 384 814
use sky130_cq_mv__qdec DB
timestamp 0
transform 1 0 3360 0 1 0
box 0 0 7776 814
use sky130_cq_mv__fill_4 F2
timestamp 0
transform 1 0 11136 0 1 0
box 0 0 384 814
use sky130_cq_mv__fill_4 F3
timestamp 0
transform 1 0 11520 0 1 0
box 0 0 384 814
use sky130_cq_mv__tgsw S02
timestamp 0
transform 1 0 11904 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S12
timestamp 0
transform 1 0 12192 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S22
timestamp 0
transform 1 0 12480 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S32
timestamp 0
transform 1 0 12768 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S03
timestamp 0
transform 1 0 13056 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S13
timestamp 0
transform 1 0 13344 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S23
timestamp 0
transform 1 0 13632 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw S33
timestamp 0
transform 1 0 13920 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw T0
timestamp 0
transform 1 0 14208 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw T1
timestamp 0
transform 1 0 14496 0 1 0
box 0 0 288 814
use sky130_cq_mv__fill_4 F4
timestamp 0
transform 1 0 14784 0 1 0
box 0 0 384 814
use sky130_cq_mv__fill_4 F5
timestamp 0
transform 1 0 15168 0 1 0
box 0 0 384 814
use sky130_cq_mv__qdec DA
timestamp 0
transform 1 0 15552 0 1 0
box 0 0 7776 814
use sky130_cq_mv__fill_4 F6
timestamp 0
transform 1 0 23328 0 1 0
box 0 0 384 814
use sky130_cq_mv__fill_4 F7
timestamp 0
transform 1 0 23712 0 1 0
box 0 0 384 814
use sky130_cq_mv__tgsw T2
timestamp 0
transform 1 0 24096 0 1 0
box 0 0 288 814
use sky130_cq_mv__tgsw T3
timestamp 0
transform 1 0 24384 0 1 0
box 0 0 288 814
use sky130_cq_mv__tap TAP1
timestamp 0
transform 1 0 24672 0 1 0
box 0 0 288 814
<< labels >>
rlabel locali s 16159 225 16193 350 0 QA
port 1 nsew signal input
rlabel locali s 3967 225 4001 350 0 QB
port 2 nsew signal input
rlabel locali s 334 51 368 763 0 C00
port 3 nsew signal input
rlabel locali s 1486 51 1520 763 0 C01
port 4 nsew signal input
rlabel locali s 11950 51 11984 763 0 C02
port 5 nsew signal input
rlabel locali s 13102 51 13136 763 0 C03
port 6 nsew signal input
rlabel locali s 622 51 656 763 0 C10
port 7 nsew signal input
rlabel locali s 1774 51 1808 763 0 C11
port 8 nsew signal input
rlabel locali s 12238 51 12272 763 0 C12
port 9 nsew signal input
rlabel locali s 13390 51 13424 763 0 C13
port 10 nsew signal input
rlabel locali s 910 51 944 763 0 C20
port 11 nsew signal input
rlabel locali s 2062 51 2096 763 0 C21
port 12 nsew signal input
rlabel locali s 12526 51 12560 763 0 C22
port 13 nsew signal input
rlabel locali s 13678 51 13712 763 0 C23
port 14 nsew signal input
rlabel locali s 1198 51 1232 763 0 C30
port 15 nsew signal input
rlabel locali s 2350 51 2384 763 0 C31
port 16 nsew signal input
rlabel locali s 12814 51 12848 763 0 C32
port 17 nsew signal input
rlabel locali s 13966 51 14000 763 0 C33
port 18 nsew signal input
rlabel locali s 14416 51 14450 763 0 W
port 19 nsew signal output
rlabel metal1 s 0 -48 24960 48 0 VGND
port 20 nsew ground bidirectional
rlabel metal1 s 0 766 24960 862 0 VPWR
port 21 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 24960 814
string LEFclass CORE
string LEFsite cq_mv_site
string LEFsymmetry X Y
<< end >>
