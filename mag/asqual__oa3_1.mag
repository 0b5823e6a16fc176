magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1382 704
<< pwell >>
rect 0 0 1344 460
<< nmos >>
rect 318 291 354 375
rect 414 291 450 375
rect 510 291 546 375
rect 798 291 834 375
rect 894 291 930 375
rect 990 291 1026 375
rect 126 69 162 153
rect 318 69 354 153
rect 414 69 450 153
rect 510 69 546 153
rect 798 69 834 153
rect 894 69 930 153
rect 990 69 1026 153
rect 1182 69 1218 153
<< pmos >>
rect 126 513 162 597
rect 1182 513 1218 597
<< ndiff >>
rect 259 350 318 375
rect 259 316 271 350
rect 305 316 318 350
rect 259 291 318 316
rect 354 350 414 375
rect 354 316 367 350
rect 401 316 414 350
rect 354 291 414 316
rect 450 350 510 375
rect 450 316 463 350
rect 497 316 510 350
rect 450 291 510 316
rect 546 350 605 375
rect 546 316 559 350
rect 593 316 605 350
rect 546 291 605 316
rect 739 350 798 375
rect 739 316 751 350
rect 785 316 798 350
rect 739 291 798 316
rect 834 291 894 375
rect 930 350 990 375
rect 930 316 943 350
rect 977 316 990 350
rect 930 291 990 316
rect 1026 350 1085 375
rect 1026 316 1039 350
rect 1073 316 1085 350
rect 1026 291 1085 316
rect 67 128 126 153
rect 67 94 79 128
rect 113 94 126 128
rect 67 69 126 94
rect 162 128 318 153
rect 162 94 175 128
rect 209 94 271 128
rect 305 94 318 128
rect 162 69 318 94
rect 354 128 414 153
rect 354 94 367 128
rect 401 94 414 128
rect 354 69 414 94
rect 450 128 510 153
rect 450 94 463 128
rect 497 94 510 128
rect 450 69 510 94
rect 546 128 605 153
rect 546 94 559 128
rect 593 94 605 128
rect 546 69 605 94
rect 739 128 798 153
rect 739 94 751 128
rect 785 94 798 128
rect 739 69 798 94
rect 834 69 894 153
rect 930 128 990 153
rect 930 94 943 128
rect 977 94 990 128
rect 930 69 990 94
rect 1026 128 1182 153
rect 1026 94 1039 128
rect 1073 94 1135 128
rect 1169 94 1182 128
rect 1026 69 1182 94
rect 1218 128 1277 153
rect 1218 94 1231 128
rect 1265 94 1277 128
rect 1218 69 1277 94
<< pdiff >>
rect 67 572 126 597
rect 67 538 79 572
rect 113 538 126 572
rect 67 513 126 538
rect 162 572 221 597
rect 162 538 175 572
rect 209 538 221 572
rect 162 513 221 538
rect 1123 572 1182 597
rect 1123 538 1135 572
rect 1169 538 1182 572
rect 1123 513 1182 538
rect 1218 572 1277 597
rect 1218 538 1231 572
rect 1265 538 1277 572
rect 1218 513 1277 538
<< ndiffc >>
rect 271 316 305 350
rect 367 316 401 350
rect 463 316 497 350
rect 559 316 593 350
rect 751 316 785 350
rect 943 316 977 350
rect 1039 316 1073 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 367 94 401 128
rect 463 94 497 128
rect 559 94 593 128
rect 751 94 785 128
rect 943 94 977 128
rect 1039 94 1073 128
rect 1135 94 1169 128
rect 1231 94 1265 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 1135 538 1169 572
rect 1231 538 1265 572
<< poly >>
rect 126 597 162 623
rect 1182 597 1218 623
rect 126 366 162 513
rect 309 498 363 514
rect 309 464 319 498
rect 353 464 363 498
rect 309 448 363 464
rect 405 498 459 514
rect 405 464 415 498
rect 449 464 459 498
rect 405 448 459 464
rect 501 498 555 514
rect 501 464 511 498
rect 545 464 555 498
rect 501 448 555 464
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
rect 318 375 354 448
rect 414 375 450 448
rect 510 375 546 448
rect 798 375 834 448
rect 894 375 930 448
rect 990 375 1026 448
rect 117 350 171 366
rect 117 316 127 350
rect 161 316 171 350
rect 117 300 171 316
rect 126 153 162 300
rect 1182 366 1218 513
rect 1173 350 1227 366
rect 1173 316 1183 350
rect 1217 316 1227 350
rect 1173 300 1227 316
rect 318 153 354 291
rect 414 153 450 291
rect 510 153 546 291
rect 798 153 834 291
rect 894 153 930 291
rect 990 153 1026 291
rect 1182 153 1218 300
rect 126 43 162 69
rect 318 43 354 69
rect 414 43 450 69
rect 510 43 546 69
rect 798 43 834 69
rect 894 43 930 69
rect 990 43 1026 69
rect 1182 43 1218 69
<< polycont >>
rect 319 464 353 498
rect 415 464 449 498
rect 511 464 545 498
rect 799 464 833 498
rect 895 464 929 498
rect 991 464 1025 498
rect 127 316 161 350
rect 1183 316 1217 350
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
rect 1313 649 1361 683
rect 79 572 113 609
rect 79 535 113 538
rect 31 501 113 535
rect 175 575 641 609
rect 175 572 209 575
rect 31 239 65 501
rect 175 461 209 538
rect 607 572 641 575
rect 319 498 353 535
rect 319 427 353 464
rect 415 498 449 535
rect 415 427 449 464
rect 511 498 545 535
rect 511 427 545 464
rect 607 461 641 538
rect 1135 572 1169 609
rect 799 498 833 535
rect 607 427 689 461
rect 799 427 833 464
rect 895 498 929 535
rect 895 427 929 464
rect 991 498 1025 535
rect 991 427 1025 464
rect 1135 461 1169 538
rect 1231 572 1265 609
rect 1231 535 1265 538
rect 1231 501 1313 535
rect 655 387 689 427
rect 127 350 161 387
rect 127 313 161 316
rect 271 350 305 387
rect 271 313 305 316
rect 127 279 271 313
rect 367 350 401 387
rect 367 313 401 316
rect 463 350 497 387
rect 463 239 497 316
rect 559 350 593 387
rect 655 353 785 387
rect 559 313 593 316
rect 751 350 785 353
rect 751 313 785 316
rect 943 350 977 387
rect 943 313 977 316
rect 847 279 943 313
rect 1039 350 1073 387
rect 1039 313 1073 316
rect 1183 350 1217 387
rect 1183 313 1217 316
rect 1039 279 1217 313
rect 847 239 881 279
rect 31 205 881 239
rect 1039 239 1073 279
rect 1279 239 1313 501
rect 1135 205 1313 239
rect 79 128 113 165
rect 79 17 113 94
rect 175 128 209 131
rect 175 91 209 94
rect 271 128 305 165
rect 271 91 305 94
rect 175 57 305 91
rect 367 128 401 165
rect 367 57 401 94
rect 463 128 497 165
rect 463 17 497 94
rect 559 128 593 165
rect 559 57 593 94
rect 751 128 785 165
rect 751 57 785 94
rect 943 128 977 165
rect 943 17 977 94
rect 1039 128 1073 165
rect 1135 128 1169 205
rect 1073 94 1135 128
rect 1039 57 1073 94
rect 1135 57 1169 94
rect 1231 128 1265 165
rect 1231 17 1265 94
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
rect 1313 -17 1361 17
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
rect 607 538 641 572
rect 175 427 209 461
rect 319 464 353 498
rect 415 464 449 498
rect 511 464 545 498
rect 799 464 833 498
rect 895 464 929 498
rect 991 464 1025 498
rect 1135 427 1169 461
rect 271 279 305 313
rect 367 279 401 313
rect 559 279 593 313
rect 751 279 785 313
rect 943 279 977 313
rect 1039 205 1073 239
rect 175 131 209 165
rect 367 94 401 128
rect 559 94 593 128
rect 751 94 785 128
rect 1039 94 1073 128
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
<< metal1 >>
rect 0 689 1344 714
rect -23 683 1367 689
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
rect 1313 649 1367 683
rect -23 643 1367 649
rect 0 618 1344 643
rect 595 572 743 578
rect 595 538 607 572
rect 641 538 743 572
rect 595 532 743 538
rect 310 507 362 513
rect 163 461 221 467
rect 163 430 175 461
rect 118 427 175 430
rect 209 427 221 461
rect 307 458 310 504
rect 406 507 458 513
rect 362 458 365 504
rect 403 458 406 504
rect 502 507 554 513
rect 310 449 362 455
rect 458 458 461 504
rect 499 458 502 504
rect 790 507 842 513
rect 406 449 458 455
rect 554 458 557 504
rect 787 458 790 504
rect 886 507 938 513
rect 502 449 554 455
rect 842 458 845 504
rect 883 458 886 504
rect 982 507 1034 513
rect 790 449 842 455
rect 938 458 941 504
rect 979 458 982 504
rect 886 449 938 455
rect 1034 458 1037 504
rect 1123 461 1181 467
rect 982 449 1034 455
rect 118 421 221 427
rect 1123 427 1135 461
rect 1169 430 1181 461
rect 1169 427 1226 430
rect 1123 421 1226 427
rect 118 396 215 421
rect 170 344 215 396
rect 118 310 215 344
rect 1129 396 1226 421
rect 1129 344 1174 396
rect 1129 319 1226 344
rect 169 171 215 310
rect 259 313 317 319
rect 259 279 271 313
rect 305 279 317 313
rect 259 273 317 279
rect 355 313 605 319
rect 355 279 367 313
rect 401 279 559 313
rect 593 279 605 313
rect 355 273 605 279
rect 739 313 887 319
rect 739 279 751 313
rect 785 279 887 313
rect 739 273 887 279
rect 931 313 1226 319
rect 931 279 943 313
rect 977 310 1226 313
rect 977 279 1175 310
rect 931 273 1175 279
rect 265 208 311 273
rect 841 245 887 273
rect 841 239 1085 245
rect 265 174 746 208
rect 163 165 221 171
rect 163 134 175 165
rect 25 131 175 134
rect 209 134 221 165
rect 265 162 694 174
rect 209 131 311 134
rect 25 88 311 131
rect 355 128 605 134
rect 355 94 367 128
rect 401 94 559 128
rect 593 94 605 128
rect 355 88 605 94
rect 649 122 694 162
rect 841 205 1039 239
rect 1073 205 1085 239
rect 841 199 1085 205
rect 841 162 983 199
rect 746 128 1085 134
rect 746 122 751 128
rect 649 94 751 122
rect 785 94 1039 128
rect 1073 94 1085 128
rect 649 88 1085 94
rect 0 23 1344 48
rect -23 17 1367 23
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
rect 1313 -17 1367 17
rect -23 -23 1367 -17
rect 0 -48 1344 -23
<< via1 >>
rect 310 498 362 507
rect 310 464 319 498
rect 319 464 353 498
rect 353 464 362 498
rect 310 455 362 464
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
rect 886 498 938 507
rect 886 464 895 498
rect 895 464 929 498
rect 929 464 938 498
rect 886 455 938 464
rect 982 498 1034 507
rect 982 464 991 498
rect 991 464 1025 498
rect 1025 464 1034 498
rect 982 455 1034 464
rect 118 344 170 396
rect 1174 344 1226 396
rect 694 122 746 174
<< metal2 >>
rect 310 507 362 538
rect 118 396 170 402
rect 310 350 362 455
rect 406 507 458 538
rect 406 350 458 455
rect 502 507 554 538
rect 502 350 554 455
rect 790 507 842 538
rect 790 350 842 455
rect 886 507 938 538
rect 886 350 938 455
rect 982 507 1034 538
rect 982 350 1034 455
rect 1174 396 1226 402
rect 118 338 170 344
rect 1174 338 1226 344
rect 694 174 746 242
rect 694 116 746 122
<< labels >>
flabel metal2 406 350 458 538 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel metal2 886 350 938 538 0 FreeSans 160 0 0 0 A1_N
port 2 nsew signal input
flabel metal2 502 350 554 538 0 FreeSans 160 0 0 0 A2
port 3 nsew signal input
flabel metal2 790 350 842 538 0 FreeSans 160 0 0 0 A2_N
port 4 nsew signal input
flabel metal2 310 350 362 538 0 FreeSans 160 0 0 0 B1
port 5 nsew signal input
flabel metal2 982 350 1034 538 0 FreeSans 160 0 0 0 B1_N
port 6 nsew signal input
flabel metal2 1174 338 1226 402 0 FreeSans 160 0 0 0 PC
port 7 nsew clock input
flabel metal1 0 -48 1344 48 0 FreeSans 160 0 0 0 VGND
port 8 nsew ground bidirectional
flabel pwell 0 40 1344 80 0 FreeSans 160 0 0 0 VNB
port 9 nsew ground bidirectional
flabel nwell 0 500 1344 540 0 FreeSans 160 0 0 0 VPB
port 10 nsew power bidirectional
flabel metal1 0 618 1344 714 0 FreeSans 160 0 0 0 VPWR
port 11 nsew power bidirectional
flabel metal2 694 116 746 242 0 FreeSans 160 0 0 0 Y
port 12 nsew signal output
flabel metal2 118 338 170 402 0 FreeSans 160 0 0 0 Y_N
port 13 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1344 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
