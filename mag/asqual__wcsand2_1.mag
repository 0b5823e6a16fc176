magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1382 704
<< pwell >>
rect 0 0 1344 460
<< nmos >>
rect 321 291 351 375
rect 417 291 447 375
rect 513 291 543 375
rect 609 291 639 375
rect 705 291 735 375
rect 801 291 831 375
rect 897 291 927 375
rect 993 291 1023 375
rect 129 69 159 153
rect 321 69 351 153
rect 417 69 447 153
rect 513 69 543 153
rect 609 69 639 153
rect 705 69 735 153
rect 801 69 831 153
rect 897 69 927 153
rect 993 69 1023 153
rect 1185 69 1215 153
<< pmos >>
rect 129 513 159 597
rect 1185 513 1215 597
<< ndiff >>
rect 259 350 321 375
rect 259 316 271 350
rect 305 316 321 350
rect 259 291 321 316
rect 351 350 417 375
rect 351 316 367 350
rect 401 316 417 350
rect 351 291 417 316
rect 447 350 513 375
rect 447 316 463 350
rect 497 316 513 350
rect 447 291 513 316
rect 543 350 609 375
rect 543 316 559 350
rect 593 316 609 350
rect 543 291 609 316
rect 639 350 705 375
rect 639 316 655 350
rect 689 316 705 350
rect 639 291 705 316
rect 735 291 801 375
rect 831 350 897 375
rect 831 316 847 350
rect 881 316 897 350
rect 831 291 897 316
rect 927 291 993 375
rect 1023 350 1085 375
rect 1023 316 1039 350
rect 1073 316 1085 350
rect 1023 291 1085 316
rect 67 128 129 153
rect 67 94 79 128
rect 113 94 129 128
rect 67 69 129 94
rect 159 128 321 153
rect 159 94 175 128
rect 209 94 271 128
rect 305 94 321 128
rect 159 69 321 94
rect 351 128 417 153
rect 351 94 367 128
rect 401 94 417 128
rect 351 69 417 94
rect 447 128 513 153
rect 447 94 463 128
rect 497 94 513 128
rect 447 69 513 94
rect 543 128 609 153
rect 543 94 559 128
rect 593 94 609 128
rect 543 69 609 94
rect 639 128 705 153
rect 639 94 655 128
rect 689 94 705 128
rect 639 69 705 94
rect 735 69 801 153
rect 831 128 897 153
rect 831 94 847 128
rect 881 94 897 128
rect 831 69 897 94
rect 927 69 993 153
rect 1023 128 1185 153
rect 1023 94 1039 128
rect 1073 94 1135 128
rect 1169 94 1185 128
rect 1023 69 1185 94
rect 1215 128 1277 153
rect 1215 94 1231 128
rect 1265 94 1277 128
rect 1215 69 1277 94
<< pdiff >>
rect 67 572 129 597
rect 67 538 79 572
rect 113 538 129 572
rect 67 513 129 538
rect 159 572 221 597
rect 159 538 175 572
rect 209 538 221 572
rect 159 513 221 538
rect 1123 572 1185 597
rect 1123 538 1135 572
rect 1169 538 1185 572
rect 1123 513 1185 538
rect 1215 572 1277 597
rect 1215 538 1231 572
rect 1265 538 1277 572
rect 1215 513 1277 538
<< ndiffc >>
rect 271 316 305 350
rect 367 316 401 350
rect 463 316 497 350
rect 559 316 593 350
rect 655 316 689 350
rect 847 316 881 350
rect 1039 316 1073 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 367 94 401 128
rect 463 94 497 128
rect 559 94 593 128
rect 655 94 689 128
rect 847 94 881 128
rect 1039 94 1073 128
rect 1135 94 1169 128
rect 1231 94 1265 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 1135 538 1169 572
rect 1231 538 1265 572
<< poly >>
rect 129 597 159 623
rect 1185 597 1215 623
rect 129 366 159 513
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
rect 321 375 351 448
rect 417 375 447 448
rect 513 375 543 448
rect 609 375 639 448
rect 705 375 735 448
rect 801 375 831 448
rect 897 375 927 448
rect 993 375 1023 448
rect 117 350 171 366
rect 117 316 127 350
rect 161 316 171 350
rect 117 300 171 316
rect 129 153 159 300
rect 1185 366 1215 513
rect 1173 350 1227 366
rect 1173 316 1183 350
rect 1217 316 1227 350
rect 1173 300 1227 316
rect 321 153 351 291
rect 417 153 447 291
rect 513 153 543 291
rect 609 153 639 291
rect 705 153 735 291
rect 801 153 831 291
rect 897 153 927 291
rect 993 153 1023 291
rect 1185 153 1215 300
rect 129 43 159 69
rect 321 43 351 69
rect 417 43 447 69
rect 513 43 543 69
rect 609 43 639 69
rect 705 43 735 69
rect 801 43 831 69
rect 897 43 927 69
rect 993 43 1023 69
rect 1185 43 1215 69
<< polycont >>
rect 319 464 353 498
rect 415 464 449 498
rect 511 464 545 498
rect 607 464 641 498
rect 703 464 737 498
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
rect 175 572 209 609
rect 799 575 1025 609
rect 175 535 209 538
rect 175 501 257 535
rect 31 387 65 501
rect 223 387 257 501
rect 319 498 353 535
rect 319 461 353 464
rect 415 498 449 535
rect 415 461 449 464
rect 319 427 449 461
rect 511 498 545 535
rect 511 461 545 464
rect 607 498 641 535
rect 607 461 641 464
rect 511 427 641 461
rect 703 498 737 538
rect 703 427 737 464
rect 799 498 833 575
rect 799 427 833 464
rect 895 498 929 535
rect 895 427 929 464
rect 991 498 1025 575
rect 1135 572 1169 609
rect 1135 535 1169 538
rect 991 427 1025 464
rect 1087 501 1169 535
rect 1231 572 1265 609
rect 1231 535 1265 538
rect 1265 501 1313 535
rect 1087 387 1121 501
rect 31 239 65 353
rect 127 350 161 387
rect 223 353 305 387
rect 127 313 161 316
rect 271 350 305 353
rect 271 313 305 316
rect 127 279 209 313
rect 367 350 401 387
rect 367 313 401 316
rect 463 350 497 353
rect 463 279 497 316
rect 559 350 593 387
rect 559 313 593 316
rect 655 350 689 387
rect 655 313 689 316
rect 847 350 881 387
rect 847 313 881 316
rect 751 279 881 313
rect 1039 353 1121 387
rect 1039 350 1073 353
rect 1039 313 1073 316
rect 1183 350 1217 353
rect 1183 279 1217 316
rect 175 239 209 279
rect 751 239 785 279
rect 31 205 113 239
rect 175 205 785 239
rect 847 239 881 279
rect 1279 239 1313 501
rect 847 205 1313 239
rect 79 128 113 205
rect 79 57 113 94
rect 175 128 209 165
rect 175 17 209 94
rect 271 128 305 165
rect 271 17 305 94
rect 367 128 401 165
rect 367 57 401 94
rect 463 128 497 205
rect 463 57 497 94
rect 559 128 593 165
rect 559 57 593 94
rect 655 128 689 165
rect 655 17 689 94
rect 847 128 881 131
rect 847 57 881 94
rect 1039 128 1073 165
rect 1039 17 1073 94
rect 1135 128 1169 165
rect 1135 17 1169 94
rect 1231 128 1265 205
rect 1231 57 1265 94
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
rect 703 538 737 572
rect 319 464 353 498
rect 511 464 545 498
rect 895 464 929 498
rect 991 464 1025 498
rect 1231 501 1265 535
rect 31 353 65 387
rect 271 279 305 313
rect 367 279 401 313
rect 463 353 497 387
rect 559 279 593 313
rect 655 279 689 313
rect 1183 353 1217 387
rect 1039 279 1073 313
rect 367 94 401 128
rect 559 94 593 128
rect 847 131 881 165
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
rect 691 572 935 578
rect 691 544 703 572
rect 737 544 935 572
rect 691 532 694 544
rect 310 507 362 513
rect 307 458 310 504
rect 502 507 554 513
rect 362 458 365 504
rect 499 458 502 504
rect 310 449 362 455
rect 554 458 557 504
rect 746 532 935 544
rect 889 504 935 532
rect 1174 544 1226 550
rect 982 507 1034 513
rect 694 486 746 492
rect 883 498 941 504
rect 883 464 895 498
rect 929 464 941 498
rect 883 458 941 464
rect 979 458 982 504
rect 502 449 554 455
rect 1034 458 1037 504
rect 1226 535 1277 541
rect 1226 501 1231 535
rect 1265 501 1277 535
rect 1226 495 1277 501
rect 1174 486 1226 492
rect 982 449 1034 455
rect 790 396 842 402
rect 19 387 790 393
rect 19 353 31 387
rect 65 353 463 387
rect 497 353 790 387
rect 19 347 790 353
rect 842 387 1229 393
rect 842 353 1183 387
rect 1217 353 1229 387
rect 842 347 1229 353
rect 790 338 842 344
rect 259 313 317 319
rect 259 282 271 313
rect 214 279 271 282
rect 305 279 317 313
rect 214 273 317 279
rect 355 313 605 319
rect 355 279 367 313
rect 401 279 559 313
rect 593 279 605 313
rect 355 273 605 279
rect 643 313 701 319
rect 643 279 655 313
rect 689 282 701 313
rect 1027 313 1085 319
rect 1027 282 1039 313
rect 689 279 1039 282
rect 1073 279 1085 313
rect 643 273 1085 279
rect 214 248 311 273
rect 266 245 311 248
rect 649 245 1079 273
rect 266 236 1079 245
rect 266 199 695 236
rect 1129 208 1175 347
rect 214 190 266 196
rect 841 171 1175 208
rect 835 165 1175 171
rect 355 128 605 134
rect 355 94 367 128
rect 401 94 559 128
rect 593 94 605 128
rect 835 131 847 165
rect 881 162 1175 165
rect 881 134 893 162
rect 881 131 1223 134
rect 835 125 1223 131
rect 355 88 605 94
rect 841 88 1223 125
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
rect 694 538 703 544
rect 703 538 737 544
rect 737 538 746 544
rect 310 498 362 507
rect 310 464 319 498
rect 319 464 353 498
rect 353 464 362 498
rect 310 455 362 464
rect 502 498 554 507
rect 502 464 511 498
rect 511 464 545 498
rect 545 464 554 498
rect 502 455 554 464
rect 694 492 746 538
rect 982 498 1034 507
rect 982 464 991 498
rect 991 464 1025 498
rect 1025 464 1034 498
rect 982 455 1034 464
rect 1174 492 1226 544
rect 790 344 842 396
rect 214 196 266 248
<< metal2 >>
rect 694 544 746 550
rect 310 507 362 538
rect 310 449 362 455
rect 502 507 554 538
rect 1174 544 1226 550
rect 694 486 746 492
rect 982 507 1034 538
rect 502 449 554 455
rect 1174 486 1226 492
rect 982 449 1034 455
rect 790 396 842 402
rect 790 338 842 344
rect 214 248 266 254
rect 214 190 266 196
<< labels >>
flabel metal2 982 449 1034 538 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 310 449 362 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 694 486 746 550 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal2 502 449 554 538 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal2 214 190 266 254 0 FreeSans 160 0 0 0 PC
port 5 nsew clock input
flabel metal1 0 -48 1344 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell 0 40 1344 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 500 1344 540 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 0 618 1344 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 1174 486 1226 550 0 FreeSans 160 0 0 0 Y
port 10 nsew signal output
flabel metal2 790 338 842 402 0 FreeSans 160 0 0 0 Y_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1344 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
