magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1574 704
<< pwell >>
rect 0 0 1536 460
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
rect 222 69 258 153
rect 414 69 450 153
rect 510 69 546 153
rect 606 69 642 153
rect 702 69 738 153
rect 798 69 834 153
rect 894 69 930 153
rect 990 69 1026 153
rect 1086 69 1122 153
rect 1278 69 1314 153
rect 1374 69 1410 153
<< pmos >>
rect 126 513 162 597
rect 222 513 258 597
rect 1278 513 1314 597
rect 1374 513 1410 597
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
rect 642 350 702 375
rect 642 316 655 350
rect 689 316 702 350
rect 642 291 702 316
rect 738 350 798 375
rect 738 316 751 350
rect 785 316 798 350
rect 738 291 798 316
rect 834 291 894 375
rect 930 350 990 375
rect 930 316 943 350
rect 977 316 990 350
rect 930 291 990 316
rect 1026 291 1086 375
rect 1122 350 1181 375
rect 1122 316 1135 350
rect 1169 316 1181 350
rect 1122 291 1181 316
rect 67 128 126 153
rect 67 94 79 128
rect 113 94 126 128
rect 67 69 126 94
rect 162 128 222 153
rect 162 94 175 128
rect 209 94 222 128
rect 162 69 222 94
rect 258 128 414 153
rect 258 94 271 128
rect 305 94 367 128
rect 401 94 414 128
rect 258 69 414 94
rect 450 128 510 153
rect 450 94 463 128
rect 497 94 510 128
rect 450 69 510 94
rect 546 128 606 153
rect 546 94 559 128
rect 593 94 606 128
rect 546 69 606 94
rect 642 128 702 153
rect 642 94 655 128
rect 689 94 702 128
rect 642 69 702 94
rect 738 128 798 153
rect 738 94 751 128
rect 785 94 798 128
rect 738 69 798 94
rect 834 69 894 153
rect 930 128 990 153
rect 930 94 943 128
rect 977 94 990 128
rect 930 69 990 94
rect 1026 69 1086 153
rect 1122 128 1278 153
rect 1122 94 1135 128
rect 1169 94 1231 128
rect 1265 94 1278 128
rect 1122 69 1278 94
rect 1314 128 1374 153
rect 1314 94 1327 128
rect 1361 94 1374 128
rect 1314 69 1374 94
rect 1410 128 1469 153
rect 1410 94 1423 128
rect 1457 94 1469 128
rect 1410 69 1469 94
<< pdiff >>
rect 67 572 126 597
rect 67 538 79 572
rect 113 538 126 572
rect 67 513 126 538
rect 162 572 222 597
rect 162 538 175 572
rect 209 538 222 572
rect 162 513 222 538
rect 258 572 317 597
rect 258 538 271 572
rect 305 538 317 572
rect 258 513 317 538
rect 1219 572 1278 597
rect 1219 538 1231 572
rect 1265 538 1278 572
rect 1219 513 1278 538
rect 1314 572 1374 597
rect 1314 538 1327 572
rect 1361 538 1374 572
rect 1314 513 1374 538
rect 1410 572 1469 597
rect 1410 538 1423 572
rect 1457 538 1469 572
rect 1410 513 1469 538
<< ndiffc >>
rect 367 316 401 350
rect 463 316 497 350
rect 559 316 593 350
rect 655 316 689 350
rect 751 316 785 350
rect 943 316 977 350
rect 1135 316 1169 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 367 94 401 128
rect 463 94 497 128
rect 559 94 593 128
rect 655 94 689 128
rect 751 94 785 128
rect 943 94 977 128
rect 1135 94 1169 128
rect 1231 94 1265 128
rect 1327 94 1361 128
rect 1423 94 1457 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 271 538 305 572
rect 1231 538 1265 572
rect 1327 538 1361 572
rect 1423 538 1457 572
<< poly >>
rect 126 597 162 623
rect 222 597 258 623
rect 1278 597 1314 623
rect 1374 597 1410 623
rect 126 366 162 513
rect 222 366 258 513
rect 405 498 555 514
rect 405 464 415 498
rect 449 464 555 498
rect 405 448 555 464
rect 597 498 747 514
rect 597 464 607 498
rect 641 464 747 498
rect 597 448 747 464
rect 789 498 843 514
rect 789 464 799 498
rect 833 464 843 498
rect 789 448 843 464
rect 885 498 1035 514
rect 885 464 895 498
rect 929 464 1035 498
rect 885 448 1035 464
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
rect 117 350 267 366
rect 117 316 127 350
rect 161 316 267 350
rect 117 300 267 316
rect 126 153 162 300
rect 222 153 258 300
rect 1278 366 1314 513
rect 1374 366 1410 513
rect 1269 350 1419 366
rect 1269 316 1279 350
rect 1313 316 1419 350
rect 1269 300 1419 316
rect 414 153 450 291
rect 510 153 546 291
rect 606 153 642 291
rect 702 153 738 291
rect 798 153 834 291
rect 894 153 930 291
rect 990 153 1026 291
rect 1086 153 1122 291
rect 1278 153 1314 300
rect 1374 153 1410 300
rect 126 43 162 69
rect 222 43 258 69
rect 414 43 450 69
rect 510 43 546 69
rect 606 43 642 69
rect 702 43 738 69
rect 798 43 834 69
rect 894 43 930 69
rect 990 43 1026 69
rect 1086 43 1122 69
rect 1278 43 1314 69
rect 1374 43 1410 69
<< polycont >>
rect 415 464 449 498
rect 607 464 641 498
rect 799 464 833 498
rect 895 464 929 498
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
rect 1409 649 1471 683
rect 1505 649 1553 683
rect 79 572 113 609
rect 79 535 113 538
rect 175 572 209 609
rect 175 461 209 538
rect 271 572 305 609
rect 271 535 305 538
rect 799 575 1025 609
rect 305 501 353 535
rect 319 387 353 501
rect 415 498 449 535
rect 415 427 449 464
rect 607 498 641 535
rect 607 427 641 464
rect 799 498 833 575
rect 991 535 1025 575
rect 1231 572 1265 609
rect 1231 535 1265 538
rect 799 427 833 464
rect 895 498 929 535
rect 991 501 1121 535
rect 1327 572 1361 609
rect 895 427 929 464
rect 1087 498 1121 501
rect 1087 427 1121 464
rect 1327 461 1361 538
rect 1183 427 1361 461
rect 1423 572 1457 609
rect 1423 535 1457 538
rect 991 387 1025 427
rect 1183 387 1217 427
rect 1423 387 1457 501
rect 127 350 161 387
rect 319 353 401 387
rect 127 313 161 316
rect 367 350 401 353
rect 367 313 401 316
rect 127 279 305 313
rect 463 350 497 387
rect 271 239 305 279
rect 463 239 497 316
rect 559 350 593 387
rect 559 313 593 316
rect 655 350 689 387
rect 655 239 689 316
rect 751 350 785 387
rect 751 313 785 316
rect 943 353 1025 387
rect 1135 353 1217 387
rect 943 350 977 353
rect 943 313 977 316
rect 1135 350 1169 353
rect 1135 313 1169 316
rect 1279 350 1313 387
rect 1279 313 1313 316
rect 943 279 1073 313
rect 1231 279 1313 313
rect 1375 353 1457 387
rect 1039 239 1073 279
rect 1231 239 1265 279
rect 1375 239 1409 353
rect 271 205 977 239
rect 79 128 113 165
rect 79 17 113 94
rect 175 128 209 165
rect 175 57 209 94
rect 271 128 305 165
rect 271 17 305 94
rect 367 128 401 165
rect 367 17 401 94
rect 463 128 497 165
rect 463 57 497 94
rect 559 128 593 165
rect 559 17 593 94
rect 655 128 689 165
rect 655 57 689 94
rect 751 128 785 165
rect 751 17 785 94
rect 943 128 977 205
rect 1039 205 1265 239
rect 1327 205 1409 239
rect 1039 202 1073 205
rect 943 57 977 94
rect 1135 128 1169 165
rect 1135 17 1169 94
rect 1231 128 1265 165
rect 1231 17 1265 94
rect 1327 128 1361 205
rect 1327 57 1361 94
rect 1423 128 1457 165
rect 1423 17 1457 94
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
rect 1409 -17 1471 17
rect 1505 -17 1553 17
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
rect 1471 649 1505 683
rect 79 501 113 535
rect 271 501 305 535
rect 175 427 209 461
rect 415 464 449 498
rect 607 464 641 498
rect 799 464 833 498
rect 1231 501 1265 535
rect 895 464 929 498
rect 991 427 1025 461
rect 1423 501 1457 535
rect 367 279 401 313
rect 559 279 593 313
rect 751 279 785 313
rect 1135 279 1169 313
rect 175 94 209 128
rect 463 94 497 128
rect 655 94 689 128
rect 1039 168 1073 202
rect 943 94 977 128
rect 1327 94 1361 128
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
<< metal1 >>
rect 0 689 1536 714
rect -23 683 1559 689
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
rect 1409 649 1471 683
rect 1505 649 1559 683
rect -23 643 1559 649
rect 0 618 1536 643
rect 67 535 317 541
rect 67 501 79 535
rect 113 501 271 535
rect 305 501 317 535
rect 985 532 1175 578
rect 1270 544 1322 550
rect 1219 535 1270 541
rect 406 507 458 513
rect 67 495 317 501
rect 163 461 221 467
rect 163 427 175 461
rect 209 430 221 461
rect 403 458 406 504
rect 598 507 650 513
rect 458 458 461 504
rect 595 458 598 504
rect 790 507 842 513
rect 406 449 458 455
rect 650 458 653 504
rect 787 458 790 504
rect 886 507 938 513
rect 598 449 650 455
rect 842 458 845 504
rect 883 458 886 504
rect 790 449 842 455
rect 938 458 941 504
rect 985 467 1031 532
rect 1219 501 1231 535
rect 1265 501 1270 535
rect 1219 495 1270 501
rect 1322 535 1469 541
rect 1322 501 1423 535
rect 1457 501 1469 535
rect 1322 495 1469 501
rect 1270 486 1322 492
rect 979 461 1037 467
rect 886 449 938 455
rect 209 427 266 430
rect 163 421 266 427
rect 979 427 991 461
rect 1025 427 1037 461
rect 979 421 1037 427
rect 169 396 266 421
rect 169 344 214 396
rect 169 310 266 344
rect 502 322 554 328
rect 355 313 502 319
rect 169 134 215 310
rect 355 279 367 313
rect 401 279 502 313
rect 355 273 502 279
rect 554 313 1181 319
rect 554 279 559 313
rect 593 279 751 313
rect 785 279 1135 313
rect 1169 279 1181 313
rect 554 273 1181 279
rect 502 264 554 270
rect 841 202 1175 208
rect 841 168 1039 202
rect 1073 168 1175 202
rect 841 162 1175 168
rect 841 134 887 162
rect 25 128 887 134
rect 25 94 175 128
rect 209 94 463 128
rect 497 94 655 128
rect 689 94 887 128
rect 25 88 887 94
rect 931 128 1373 134
rect 931 94 943 128
rect 977 94 1327 128
rect 1361 94 1373 128
rect 931 88 1373 94
rect 0 23 1536 48
rect -23 17 1559 23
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
rect 1409 -17 1471 17
rect 1505 -17 1559 17
rect -23 -23 1559 -17
rect 0 -48 1536 -23
<< via1 >>
rect 406 498 458 507
rect 406 464 415 498
rect 415 464 449 498
rect 449 464 458 498
rect 406 455 458 464
rect 598 498 650 507
rect 598 464 607 498
rect 607 464 641 498
rect 641 464 650 498
rect 598 455 650 464
rect 790 498 842 507
rect 790 464 799 498
rect 799 464 833 498
rect 833 464 842 498
rect 790 455 842 464
rect 886 498 938 507
rect 886 464 895 498
rect 895 464 929 498
rect 929 464 938 498
rect 886 455 938 464
rect 1270 492 1322 544
rect 214 344 266 396
rect 502 270 554 322
<< metal2 >>
rect 1270 544 1322 550
rect 406 507 458 538
rect 214 396 266 402
rect 406 350 458 455
rect 598 507 650 538
rect 214 338 266 344
rect 502 322 554 390
rect 598 350 650 455
rect 790 507 842 538
rect 790 350 842 455
rect 886 507 938 538
rect 1270 486 1322 492
rect 886 350 938 455
rect 502 264 554 270
<< labels >>
flabel metal2 406 350 458 538 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 790 350 842 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 598 350 650 538 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal2 886 350 938 538 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal2 502 264 554 390 0 FreeSans 160 0 0 0 PC
port 5 nsew clock input
flabel metal1 0 -48 1536 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell 0 40 1536 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 500 1536 540 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 0 618 1536 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 1270 486 1322 550 0 FreeSans 160 0 0 0 Y
port 10 nsew signal output
flabel metal2 214 338 266 402 0 FreeSans 160 0 0 0 Y_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1536 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
