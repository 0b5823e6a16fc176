magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1574 704
<< pwell >>
rect 0 0 1536 460
<< nmos >>
rect 417 291 447 375
rect 513 291 543 375
rect 609 291 639 375
rect 705 291 735 375
rect 801 291 831 375
rect 897 291 927 375
rect 993 291 1023 375
rect 1089 291 1119 375
rect 129 69 159 153
rect 225 69 255 153
rect 417 69 447 153
rect 513 69 543 153
rect 609 69 639 153
rect 705 69 735 153
rect 801 69 831 153
rect 897 69 927 153
rect 993 69 1023 153
rect 1089 69 1119 153
rect 1281 69 1311 153
rect 1377 69 1407 153
<< pmos >>
rect 129 513 159 597
rect 225 513 255 597
rect 1281 513 1311 597
rect 1377 513 1407 597
<< ndiff >>
rect 355 350 417 375
rect 355 316 367 350
rect 401 316 417 350
rect 355 291 417 316
rect 447 291 513 375
rect 543 350 609 375
rect 543 316 559 350
rect 593 316 609 350
rect 543 291 609 316
rect 639 291 705 375
rect 735 350 801 375
rect 735 316 751 350
rect 785 316 801 350
rect 735 291 801 316
rect 831 350 897 375
rect 831 316 847 350
rect 881 316 897 350
rect 831 291 897 316
rect 927 350 993 375
rect 927 316 943 350
rect 977 316 993 350
rect 927 291 993 316
rect 1023 350 1089 375
rect 1023 316 1039 350
rect 1073 316 1089 350
rect 1023 291 1089 316
rect 1119 350 1181 375
rect 1119 316 1135 350
rect 1169 316 1181 350
rect 1119 291 1181 316
rect 67 128 129 153
rect 67 94 79 128
rect 113 94 129 128
rect 67 69 129 94
rect 159 128 225 153
rect 159 94 175 128
rect 209 94 225 128
rect 159 69 225 94
rect 255 128 417 153
rect 255 94 271 128
rect 305 94 367 128
rect 401 94 417 128
rect 255 69 417 94
rect 447 69 513 153
rect 543 128 609 153
rect 543 94 559 128
rect 593 94 609 128
rect 543 69 609 94
rect 639 69 705 153
rect 735 128 801 153
rect 735 94 751 128
rect 785 94 801 128
rect 735 69 801 94
rect 831 128 897 153
rect 831 94 847 128
rect 881 94 897 128
rect 831 69 897 94
rect 927 128 993 153
rect 927 94 943 128
rect 977 94 993 128
rect 927 69 993 94
rect 1023 128 1089 153
rect 1023 94 1039 128
rect 1073 94 1089 128
rect 1023 69 1089 94
rect 1119 128 1281 153
rect 1119 94 1135 128
rect 1169 94 1231 128
rect 1265 94 1281 128
rect 1119 69 1281 94
rect 1311 128 1377 153
rect 1311 94 1327 128
rect 1361 94 1377 128
rect 1311 69 1377 94
rect 1407 128 1469 153
rect 1407 94 1423 128
rect 1457 94 1469 128
rect 1407 69 1469 94
<< pdiff >>
rect 67 572 129 597
rect 67 538 79 572
rect 113 538 129 572
rect 67 513 129 538
rect 159 572 225 597
rect 159 538 175 572
rect 209 538 225 572
rect 159 513 225 538
rect 255 572 317 597
rect 255 538 271 572
rect 305 538 317 572
rect 255 513 317 538
rect 1219 572 1281 597
rect 1219 538 1231 572
rect 1265 538 1281 572
rect 1219 513 1281 538
rect 1311 572 1377 597
rect 1311 538 1327 572
rect 1361 538 1377 572
rect 1311 513 1377 538
rect 1407 572 1469 597
rect 1407 538 1423 572
rect 1457 538 1469 572
rect 1407 513 1469 538
<< ndiffc >>
rect 367 316 401 350
rect 559 316 593 350
rect 751 316 785 350
rect 847 316 881 350
rect 943 316 977 350
rect 1039 316 1073 350
rect 1135 316 1169 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 367 94 401 128
rect 559 94 593 128
rect 751 94 785 128
rect 847 94 881 128
rect 943 94 977 128
rect 1039 94 1073 128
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
rect 129 597 159 623
rect 225 597 255 623
rect 1281 597 1311 623
rect 1377 597 1407 623
rect 129 366 159 513
rect 225 366 255 513
rect 405 498 459 514
rect 405 464 415 498
rect 449 464 459 498
rect 405 448 459 464
rect 501 498 651 514
rect 501 464 511 498
rect 545 464 651 498
rect 501 448 651 464
rect 693 498 747 514
rect 693 464 703 498
rect 737 464 747 498
rect 693 448 747 464
rect 789 498 939 514
rect 789 464 799 498
rect 833 464 939 498
rect 789 448 939 464
rect 981 498 1131 514
rect 981 464 991 498
rect 1025 464 1131 498
rect 981 448 1131 464
rect 417 375 447 448
rect 513 375 543 448
rect 609 375 639 448
rect 705 375 735 448
rect 801 375 831 448
rect 897 375 927 448
rect 993 375 1023 448
rect 1089 375 1119 448
rect 117 350 267 366
rect 117 316 127 350
rect 161 316 267 350
rect 117 300 267 316
rect 129 153 159 300
rect 225 153 255 300
rect 1281 366 1311 513
rect 1377 366 1407 513
rect 1269 350 1419 366
rect 1269 316 1279 350
rect 1313 316 1419 350
rect 1269 300 1419 316
rect 417 153 447 291
rect 513 153 543 291
rect 609 153 639 291
rect 705 153 735 291
rect 801 153 831 291
rect 897 153 927 291
rect 993 153 1023 291
rect 1089 153 1119 291
rect 1281 153 1311 300
rect 1377 153 1407 300
rect 129 43 159 69
rect 225 43 255 69
rect 417 43 447 69
rect 513 43 543 69
rect 609 43 639 69
rect 705 43 735 69
rect 801 43 831 69
rect 897 43 927 69
rect 993 43 1023 69
rect 1089 43 1119 69
rect 1281 43 1311 69
rect 1377 43 1407 69
<< polycont >>
rect 415 464 449 498
rect 511 464 545 498
rect 703 464 737 498
rect 799 464 833 498
rect 991 464 1025 498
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
rect 31 501 79 535
rect 175 572 209 609
rect 31 239 65 501
rect 175 461 209 538
rect 271 572 305 609
rect 271 535 305 538
rect 415 575 641 609
rect 415 498 449 575
rect 607 535 641 575
rect 1231 572 1265 609
rect 1231 535 1265 538
rect 175 427 353 461
rect 415 427 449 464
rect 511 498 545 535
rect 607 501 737 535
rect 511 427 545 464
rect 703 498 737 501
rect 703 427 737 464
rect 799 498 833 535
rect 799 427 833 464
rect 991 498 1025 535
rect 991 427 1025 464
rect 1135 501 1231 535
rect 1327 572 1361 609
rect 319 387 353 427
rect 127 350 161 387
rect 319 353 401 387
rect 127 313 161 316
rect 367 350 401 353
rect 367 313 401 316
rect 127 279 305 313
rect 559 350 593 387
rect 559 313 593 316
rect 751 350 785 387
rect 751 313 785 316
rect 559 279 689 313
rect 847 350 881 387
rect 271 239 305 279
rect 559 239 593 279
rect 31 205 209 239
rect 271 205 593 239
rect 79 128 113 165
rect 79 17 113 94
rect 175 128 209 205
rect 175 57 209 94
rect 271 128 305 165
rect 271 17 305 94
rect 367 128 401 165
rect 367 17 401 94
rect 559 128 593 165
rect 655 128 689 279
rect 847 239 881 316
rect 943 350 977 387
rect 943 313 977 316
rect 1039 350 1073 387
rect 1039 239 1073 316
rect 1135 350 1169 501
rect 1327 461 1361 538
rect 1423 572 1457 609
rect 1423 535 1457 538
rect 1327 427 1409 461
rect 1135 313 1169 316
rect 1279 350 1313 387
rect 1279 313 1313 316
rect 1231 279 1313 313
rect 1231 239 1265 279
rect 1375 239 1409 427
rect 1073 205 1265 239
rect 1327 205 1409 239
rect 751 128 785 165
rect 559 57 593 94
rect 751 17 785 94
rect 847 128 881 165
rect 847 57 881 94
rect 943 128 977 165
rect 943 17 977 94
rect 1039 128 1073 165
rect 1039 57 1073 94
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
rect 415 464 449 498
rect 511 464 545 498
rect 799 464 833 498
rect 991 464 1025 498
rect 1231 501 1265 535
rect 367 279 401 313
rect 751 279 785 313
rect 175 94 209 128
rect 559 94 593 128
rect 943 279 977 313
rect 847 205 881 239
rect 1423 501 1457 535
rect 1135 279 1169 313
rect 1039 205 1073 239
rect 655 94 689 128
rect 847 94 881 128
rect 1039 94 1073 128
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
rect 118 544 359 578
rect 67 535 118 541
rect 67 501 79 535
rect 113 501 118 535
rect 67 495 118 501
rect 170 535 359 544
rect 170 501 271 535
rect 305 532 359 535
rect 1219 535 1469 541
rect 305 504 317 532
rect 406 507 458 513
rect 305 501 359 504
rect 170 492 359 501
rect 118 458 359 492
rect 403 458 406 504
rect 502 507 554 513
rect 458 458 461 504
rect 499 458 502 504
rect 790 507 842 513
rect 406 449 458 455
rect 554 458 557 504
rect 787 458 790 504
rect 982 507 1034 513
rect 502 449 554 455
rect 842 458 845 504
rect 979 458 982 504
rect 790 449 842 455
rect 1034 458 1037 504
rect 1219 501 1231 535
rect 1265 501 1423 535
rect 1457 501 1469 535
rect 1219 495 1469 501
rect 982 449 1034 455
rect 598 322 650 328
rect 355 313 598 319
rect 355 279 367 313
rect 401 279 598 313
rect 355 273 598 279
rect 650 313 1181 319
rect 650 279 751 313
rect 785 279 943 313
rect 977 279 1135 313
rect 1169 279 1181 313
rect 650 273 1181 279
rect 598 264 650 270
rect 835 239 893 245
rect 835 208 847 239
rect 25 205 847 208
rect 881 208 893 239
rect 1027 239 1085 245
rect 1027 208 1039 239
rect 881 205 1039 208
rect 1073 205 1085 239
rect 25 199 1085 205
rect 25 162 1079 199
rect 1174 174 1226 180
rect 553 134 599 162
rect 25 128 605 134
rect 25 94 175 128
rect 209 94 559 128
rect 593 94 605 128
rect 25 88 605 94
rect 643 128 1174 134
rect 643 94 655 128
rect 689 94 847 128
rect 881 94 1039 128
rect 1073 122 1174 128
rect 1226 128 1373 134
rect 1226 122 1327 128
rect 1073 94 1327 122
rect 1361 94 1373 128
rect 643 88 1373 94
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
rect 118 492 170 544
rect 406 498 458 507
rect 406 464 415 498
rect 415 464 449 498
rect 449 464 458 498
rect 406 455 458 464
rect 502 498 554 507
rect 502 464 511 498
rect 511 464 545 498
rect 545 464 554 498
rect 502 455 554 464
rect 790 498 842 507
rect 790 464 799 498
rect 799 464 833 498
rect 833 464 842 498
rect 790 455 842 464
rect 982 498 1034 507
rect 982 464 991 498
rect 991 464 1025 498
rect 1025 464 1034 498
rect 982 455 1034 464
rect 598 270 650 322
rect 1174 122 1226 174
<< metal2 >>
rect 118 544 170 550
rect 118 486 170 492
rect 406 507 458 538
rect 406 350 458 455
rect 502 507 554 538
rect 502 350 554 455
rect 790 507 842 538
rect 598 322 650 390
rect 790 350 842 455
rect 982 507 1034 538
rect 982 350 1034 455
rect 598 264 650 270
rect 1174 174 1226 242
rect 1174 116 1226 122
<< labels >>
flabel metal2 406 350 458 538 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 790 350 842 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 502 350 554 538 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal2 982 350 1034 538 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal2 598 264 650 390 0 FreeSans 160 0 0 0 PC
port 5 nsew clock input
flabel metal1 0 -48 1536 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell 0 40 1536 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 500 1536 540 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 0 618 1536 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 1174 116 1226 242 0 FreeSans 160 0 0 0 Y
port 10 nsew signal output
flabel metal2 118 486 170 550 0 FreeSans 160 0 0 0 Y_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1536 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
