magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1478 704
<< pwell >>
rect 0 0 1440 460
<< nmos >>
rect 414 291 450 375
rect 510 291 546 375
rect 606 291 642 375
rect 702 291 738 375
rect 798 291 834 375
rect 894 291 930 375
rect 990 291 1026 375
rect 1086 291 1122 375
rect 126 69 162 153
rect 414 69 450 153
rect 510 69 546 153
rect 606 69 642 153
rect 702 69 738 153
rect 798 69 834 153
rect 894 69 930 153
rect 990 69 1026 153
rect 1086 69 1122 153
rect 1278 69 1314 153
<< pmos >>
rect 126 513 162 597
rect 1278 513 1314 597
<< ndiff >>
rect 355 350 414 375
rect 355 316 367 350
rect 401 316 414 350
rect 355 291 414 316
rect 450 350 510 375
rect 450 316 463 350
rect 497 316 510 350
rect 450 291 510 316
rect 546 350 606 375
rect 546 316 559 350
rect 593 316 606 350
rect 546 291 606 316
rect 642 291 702 375
rect 738 350 798 375
rect 738 316 751 350
rect 785 316 798 350
rect 738 291 798 316
rect 834 291 894 375
rect 930 350 990 375
rect 930 316 943 350
rect 977 316 990 350
rect 930 291 990 316
rect 1026 350 1086 375
rect 1026 316 1039 350
rect 1073 316 1086 350
rect 1026 291 1086 316
rect 1122 350 1181 375
rect 1122 316 1135 350
rect 1169 316 1181 350
rect 1122 291 1181 316
rect 67 128 126 153
rect 67 94 79 128
rect 113 94 126 128
rect 67 69 126 94
rect 162 128 221 153
rect 162 94 175 128
rect 209 94 221 128
rect 162 69 221 94
rect 355 128 414 153
rect 355 94 367 128
rect 401 94 414 128
rect 355 69 414 94
rect 450 128 510 153
rect 450 94 463 128
rect 497 94 510 128
rect 450 69 510 94
rect 546 128 606 153
rect 546 94 559 128
rect 593 94 606 128
rect 546 69 606 94
rect 642 69 702 153
rect 738 128 798 153
rect 738 94 751 128
rect 785 94 798 128
rect 738 69 798 94
rect 834 69 894 153
rect 930 128 990 153
rect 930 94 943 128
rect 977 94 990 128
rect 930 69 990 94
rect 1026 128 1086 153
rect 1026 94 1039 128
rect 1073 94 1086 128
rect 1026 69 1086 94
rect 1122 128 1278 153
rect 1122 94 1135 128
rect 1169 94 1231 128
rect 1265 94 1278 128
rect 1122 69 1278 94
rect 1314 128 1373 153
rect 1314 94 1327 128
rect 1361 94 1373 128
rect 1314 69 1373 94
<< pdiff >>
rect 67 572 126 597
rect 67 538 79 572
rect 113 538 126 572
rect 67 513 126 538
rect 162 572 221 597
rect 162 538 175 572
rect 209 538 221 572
rect 162 513 221 538
rect 1219 572 1278 597
rect 1219 538 1231 572
rect 1265 538 1278 572
rect 1219 513 1278 538
rect 1314 572 1373 597
rect 1314 538 1327 572
rect 1361 538 1373 572
rect 1314 513 1373 538
<< ndiffc >>
rect 367 316 401 350
rect 463 316 497 350
rect 559 316 593 350
rect 751 316 785 350
rect 943 316 977 350
rect 1039 316 1073 350
rect 1135 316 1169 350
rect 79 94 113 128
rect 175 94 209 128
rect 367 94 401 128
rect 463 94 497 128
rect 559 94 593 128
rect 751 94 785 128
rect 943 94 977 128
rect 1039 94 1073 128
rect 1135 94 1169 128
rect 1231 94 1265 128
rect 1327 94 1361 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 1231 538 1265 572
rect 1327 538 1361 572
<< poly >>
rect 126 597 162 623
rect 1278 597 1314 623
rect 126 366 162 513
rect 405 498 459 514
rect 405 464 415 498
rect 449 464 459 498
rect 405 448 459 464
rect 501 498 555 514
rect 501 464 511 498
rect 545 464 555 498
rect 501 448 555 464
rect 597 498 651 514
rect 597 464 607 498
rect 641 464 651 498
rect 597 448 651 464
rect 693 498 747 514
rect 693 464 703 498
rect 737 464 747 498
rect 693 448 747 464
rect 789 498 843 514
rect 789 464 799 498
rect 833 464 843 498
rect 789 448 843 464
rect 885 498 939 514
rect 885 464 895 498
rect 929 464 939 498
rect 885 448 939 464
rect 981 498 1035 514
rect 981 464 991 498
rect 1025 464 1035 498
rect 981 448 1035 464
rect 1077 498 1131 514
rect 1077 464 1087 498
rect 1121 464 1131 498
rect 1077 448 1131 464
rect 414 375 450 448
rect 510 375 546 448
rect 606 375 642 448
rect 702 375 738 448
rect 798 375 834 448
rect 894 375 930 448
rect 990 375 1026 448
rect 1086 375 1122 448
rect 117 350 171 366
rect 117 316 127 350
rect 161 316 171 350
rect 117 300 171 316
rect 126 153 162 300
rect 1278 366 1314 513
rect 1269 350 1323 366
rect 1269 316 1279 350
rect 1313 316 1323 350
rect 1269 300 1323 316
rect 414 153 450 291
rect 510 153 546 291
rect 606 153 642 291
rect 702 153 738 291
rect 798 153 834 291
rect 894 153 930 291
rect 990 153 1026 291
rect 1086 153 1122 291
rect 1278 153 1314 300
rect 126 43 162 69
rect 414 43 450 69
rect 510 43 546 69
rect 606 43 642 69
rect 702 43 738 69
rect 798 43 834 69
rect 894 43 930 69
rect 990 43 1026 69
rect 1086 43 1122 69
rect 1278 43 1314 69
<< polycont >>
rect 415 464 449 498
rect 511 464 545 498
rect 607 464 641 498
rect 703 464 737 498
rect 799 464 833 498
rect 895 464 929 498
rect 991 464 1025 498
rect 1087 464 1121 498
rect 127 316 161 350
rect 1279 316 1313 350
<< locali >>
rect -17 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1457 683
rect 79 572 113 609
rect 79 535 113 538
rect 31 501 113 535
rect 175 572 209 609
rect 175 535 209 538
rect 415 575 833 609
rect 175 501 257 535
rect 31 498 65 501
rect 31 313 65 464
rect 223 387 257 501
rect 415 498 449 575
rect 415 427 449 464
rect 511 498 545 535
rect 511 461 545 464
rect 607 498 641 535
rect 607 461 641 464
rect 511 427 641 461
rect 703 498 737 535
rect 703 427 737 464
rect 799 498 833 575
rect 799 427 833 464
rect 895 575 1121 609
rect 895 498 929 575
rect 895 427 929 464
rect 991 498 1025 535
rect 991 427 1025 464
rect 1087 498 1121 575
rect 1087 427 1121 464
rect 1231 572 1265 609
rect 1231 461 1265 538
rect 1327 572 1361 609
rect 1327 535 1361 538
rect 1231 427 1409 461
rect 127 350 161 387
rect 127 313 161 316
rect 367 350 401 387
rect 367 313 401 316
rect 127 279 305 313
rect 31 239 65 279
rect 271 239 305 279
rect 31 205 113 239
rect 79 202 113 205
rect 79 128 113 168
rect 463 350 497 387
rect 463 313 497 316
rect 559 353 607 387
rect 559 350 593 353
rect 559 279 593 316
rect 751 350 785 387
rect 929 353 977 387
rect 367 239 401 279
rect 751 239 785 316
rect 943 350 977 353
rect 943 279 977 316
rect 1039 350 1073 387
rect 1039 313 1073 316
rect 1135 350 1169 387
rect 1135 313 1169 316
rect 1279 350 1313 387
rect 1279 313 1313 316
rect 1135 279 1313 313
rect 1135 239 1169 279
rect 1375 239 1409 427
rect 367 205 689 239
rect 847 205 1169 239
rect 1231 205 1409 239
rect 271 165 305 205
rect 655 165 689 205
rect 847 165 881 205
rect 1231 165 1265 205
rect 79 57 113 94
rect 175 128 209 165
rect 271 131 401 165
rect 175 17 209 94
rect 367 128 401 131
rect 367 57 401 94
rect 463 128 497 131
rect 463 57 497 94
rect 559 128 593 165
rect 655 131 881 165
rect 559 17 593 94
rect 751 128 785 131
rect 751 57 785 94
rect 943 128 977 165
rect 943 17 977 94
rect 1039 128 1073 131
rect 1039 57 1073 94
rect 1169 131 1265 165
rect 1135 128 1169 131
rect 1135 57 1169 94
rect 1231 128 1265 131
rect 1231 57 1265 94
rect 1327 128 1361 165
rect 1327 17 1361 94
rect -17 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1457 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 79 538 113 572
rect 31 464 65 498
rect 415 464 449 498
rect 511 464 545 498
rect 703 464 737 498
rect 991 464 1025 498
rect 1087 464 1121 498
rect 1327 501 1361 535
rect 31 279 65 313
rect 223 353 257 387
rect 79 168 113 202
rect 271 205 305 239
rect 367 279 401 313
rect 463 279 497 313
rect 607 353 641 387
rect 895 353 929 387
rect 1039 279 1073 313
rect 751 205 785 239
rect 79 94 113 128
rect 463 131 497 165
rect 1039 131 1073 165
rect 1135 131 1169 165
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
<< metal1 >>
rect 0 689 1440 714
rect -23 683 1463 689
rect -23 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1463 683
rect -23 643 1463 649
rect 0 618 1440 643
rect 25 572 263 578
rect 25 538 79 572
rect 113 538 263 572
rect 697 541 1031 578
rect 25 532 263 538
rect 694 532 1031 541
rect 310 507 362 513
rect 19 498 167 504
rect 19 464 31 498
rect 65 464 167 498
rect 19 458 167 464
rect 502 507 554 513
rect 362 498 461 504
rect 362 464 415 498
rect 449 464 461 498
rect 362 458 461 464
rect 499 458 502 504
rect 694 507 746 532
rect 310 449 362 455
rect 554 458 557 504
rect 691 458 694 504
rect 985 504 1031 532
rect 1078 544 1130 550
rect 502 449 554 455
rect 746 458 749 504
rect 979 498 1037 504
rect 979 464 991 498
rect 1025 464 1037 498
rect 979 458 1037 464
rect 1075 492 1078 504
rect 1315 535 1373 541
rect 1130 492 1133 504
rect 1315 501 1327 535
rect 1361 501 1373 535
rect 1315 495 1373 501
rect 1075 464 1087 492
rect 1121 464 1133 492
rect 1321 467 1367 495
rect 1075 458 1133 464
rect 694 449 746 455
rect 1174 433 1367 467
rect 889 393 1174 430
rect 211 387 1174 393
rect 211 353 223 387
rect 257 353 607 387
rect 641 353 895 387
rect 929 384 1174 387
rect 929 353 941 384
rect 1226 421 1367 433
rect 1174 375 1226 381
rect 211 347 941 353
rect 118 322 170 328
rect 19 313 118 319
rect 19 279 31 313
rect 65 279 118 313
rect 19 273 118 279
rect 170 313 413 319
rect 170 279 367 313
rect 401 279 413 313
rect 170 273 413 279
rect 451 313 1085 319
rect 451 279 463 313
rect 497 279 1039 313
rect 1073 279 1085 313
rect 451 273 1085 279
rect 118 264 170 270
rect 214 239 1175 245
rect 214 211 271 239
rect 25 202 167 208
rect 25 168 79 202
rect 113 168 167 202
rect 25 162 167 168
rect 266 205 271 211
rect 305 205 751 239
rect 785 205 1175 239
rect 266 199 1175 205
rect 1129 171 1175 199
rect 214 153 266 159
rect 451 165 1085 171
rect 25 128 167 134
rect 25 94 79 128
rect 113 94 167 128
rect 451 131 463 165
rect 497 131 1039 165
rect 1073 131 1085 165
rect 451 125 1085 131
rect 1123 165 1181 171
rect 1123 131 1135 165
rect 1169 131 1181 165
rect 1123 125 1181 131
rect 25 88 167 94
rect 0 23 1440 48
rect -23 17 1463 23
rect -23 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1463 17
rect -23 -23 1463 -17
rect 0 -48 1440 -23
<< via1 >>
rect 310 455 362 507
rect 502 498 554 507
rect 502 464 511 498
rect 511 464 545 498
rect 545 464 554 498
rect 502 455 554 464
rect 694 498 746 507
rect 694 464 703 498
rect 703 464 737 498
rect 737 464 746 498
rect 694 455 746 464
rect 1078 498 1130 544
rect 1078 492 1087 498
rect 1087 492 1121 498
rect 1121 492 1130 498
rect 1174 381 1226 433
rect 118 270 170 322
rect 214 159 266 211
<< metal2 >>
rect 1078 544 1130 550
rect 310 507 362 538
rect 310 449 362 455
rect 502 507 554 538
rect 502 449 554 455
rect 694 507 746 538
rect 1078 486 1130 492
rect 694 449 746 455
rect 1174 433 1226 439
rect 118 322 170 390
rect 1174 350 1226 381
rect 118 264 170 270
rect 214 211 266 242
rect 214 153 266 159
<< labels >>
flabel metal2 1078 486 1130 550 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 502 449 554 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 694 449 746 538 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal2 310 449 362 538 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal2 1174 350 1226 439 0 FreeSans 160 0 0 0 PC
port 5 nsew clock input
flabel metal1 0 -48 1440 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell 0 40 1440 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 500 1440 540 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 0 618 1440 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 214 153 266 242 0 FreeSans 160 0 0 0 Y
port 10 nsew signal output
flabel metal2 118 264 170 390 0 FreeSans 160 0 0 0 Y_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1440 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
