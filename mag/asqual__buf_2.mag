magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 1190 704
<< pwell >>
rect 0 0 1152 460
<< nmos >>
rect 417 291 447 375
rect 513 291 543 375
rect 609 291 639 375
rect 705 291 735 375
rect 129 69 159 153
rect 225 69 255 153
rect 417 69 447 153
rect 513 69 543 153
rect 609 69 639 153
rect 705 69 735 153
rect 897 69 927 153
rect 993 69 1023 153
<< pmos >>
rect 129 513 159 597
rect 225 513 255 597
rect 897 513 927 597
rect 993 513 1023 597
<< ndiff >>
rect 355 350 417 375
rect 355 316 367 350
rect 401 316 417 350
rect 355 291 417 316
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
rect 735 350 797 375
rect 735 316 751 350
rect 785 316 797 350
rect 735 291 797 316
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
rect 735 128 897 153
rect 735 94 751 128
rect 785 94 847 128
rect 881 94 897 128
rect 735 69 897 94
rect 927 128 993 153
rect 927 94 943 128
rect 977 94 993 128
rect 927 69 993 94
rect 1023 128 1085 153
rect 1023 94 1039 128
rect 1073 94 1085 128
rect 1023 69 1085 94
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
rect 835 572 897 597
rect 835 538 847 572
rect 881 538 897 572
rect 835 513 897 538
rect 927 572 993 597
rect 927 538 943 572
rect 977 538 993 572
rect 927 513 993 538
rect 1023 572 1085 597
rect 1023 538 1039 572
rect 1073 538 1085 572
rect 1023 513 1085 538
<< ndiffc >>
rect 367 316 401 350
rect 463 316 497 350
rect 559 316 593 350
rect 655 316 689 350
rect 751 316 785 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 367 94 401 128
rect 463 94 497 128
rect 559 94 593 128
rect 655 94 689 128
rect 751 94 785 128
rect 847 94 881 128
rect 943 94 977 128
rect 1039 94 1073 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 271 538 305 572
rect 847 538 881 572
rect 943 538 977 572
rect 1039 538 1073 572
<< poly >>
rect 129 597 159 623
rect 225 597 255 623
rect 897 597 927 623
rect 993 597 1023 623
rect 129 366 159 513
rect 225 366 255 513
rect 405 498 555 514
rect 405 464 415 498
rect 449 464 555 498
rect 405 448 555 464
rect 597 498 747 514
rect 597 464 607 498
rect 641 464 747 498
rect 597 448 747 464
rect 417 375 447 448
rect 513 375 543 448
rect 609 375 639 448
rect 705 375 735 448
rect 117 350 267 366
rect 117 316 127 350
rect 161 316 267 350
rect 117 300 267 316
rect 129 153 159 300
rect 225 153 255 300
rect 897 366 927 513
rect 993 366 1023 513
rect 885 350 1035 366
rect 885 316 895 350
rect 929 316 1035 350
rect 885 300 1035 316
rect 417 153 447 291
rect 513 153 543 291
rect 609 153 639 291
rect 705 153 735 291
rect 897 153 927 300
rect 993 153 1023 300
rect 129 43 159 69
rect 225 43 255 69
rect 417 43 447 69
rect 513 43 543 69
rect 609 43 639 69
rect 705 43 735 69
rect 897 43 927 69
rect 993 43 1023 69
<< polycont >>
rect 415 464 449 498
rect 607 464 641 498
rect 127 316 161 350
rect 895 316 929 350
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
rect 1121 649 1169 683
rect 79 572 113 609
rect 79 535 113 538
rect 31 501 79 535
rect 175 572 209 609
rect 31 239 65 501
rect 175 461 209 538
rect 271 572 305 609
rect 271 535 305 538
rect 511 575 737 609
rect 415 498 449 535
rect 175 427 353 461
rect 415 427 449 464
rect 511 461 545 575
rect 703 535 737 575
rect 607 498 641 535
rect 607 427 641 464
rect 703 461 737 501
rect 847 572 881 609
rect 847 461 881 538
rect 943 572 977 609
rect 943 535 977 538
rect 1039 572 1073 609
rect 1039 461 1073 538
rect 703 427 785 461
rect 847 427 1073 461
rect 319 387 353 427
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
rect 655 313 689 316
rect 751 350 785 427
rect 991 387 1025 427
rect 751 279 785 316
rect 895 350 929 387
rect 895 313 929 316
rect 991 239 1025 353
rect 31 205 209 239
rect 271 205 1025 239
rect 79 128 113 165
rect 79 17 113 94
rect 175 128 209 205
rect 175 57 209 94
rect 271 128 305 165
rect 271 17 305 94
rect 367 128 401 165
rect 367 17 401 94
rect 463 128 497 165
rect 463 57 497 94
rect 559 128 593 165
rect 559 17 593 94
rect 655 128 689 205
rect 943 202 977 205
rect 655 57 689 94
rect 751 128 785 165
rect 751 17 785 94
rect 847 128 881 165
rect 847 17 881 94
rect 943 128 977 168
rect 943 57 977 94
rect 1039 128 1073 165
rect 1039 17 1073 94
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
rect 1121 -17 1169 17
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
rect 79 501 113 535
rect 271 501 305 535
rect 415 464 449 498
rect 511 427 545 461
rect 607 464 641 498
rect 703 501 737 535
rect 943 501 977 535
rect 1039 538 1073 572
rect 367 279 401 313
rect 559 279 593 313
rect 655 279 689 313
rect 895 279 929 313
rect 991 353 1025 387
rect 175 94 209 128
rect 463 94 497 128
rect 943 168 977 202
rect 943 94 977 128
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
<< metal1 >>
rect 0 689 1152 714
rect -23 683 1175 689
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
rect 1121 649 1175 683
rect -23 643 1175 649
rect 0 618 1152 643
rect 1027 572 1127 578
rect 67 535 317 541
rect 67 501 79 535
rect 113 501 271 535
rect 305 501 317 535
rect 691 535 989 541
rect 406 507 458 513
rect 67 495 317 501
rect 403 458 406 504
rect 598 507 650 513
rect 458 458 461 504
rect 499 461 557 467
rect 406 449 458 455
rect 499 427 511 461
rect 545 427 557 461
rect 595 458 598 504
rect 650 458 653 504
rect 691 501 703 535
rect 737 501 943 535
rect 977 501 989 535
rect 1027 538 1039 572
rect 1073 538 1127 572
rect 1027 532 1127 538
rect 691 495 989 501
rect 598 449 650 455
rect 499 421 557 427
rect 502 396 554 421
rect 982 396 1034 402
rect 979 347 982 393
rect 502 319 554 344
rect 1034 347 1037 393
rect 982 338 1034 344
rect 694 322 746 328
rect 355 313 605 319
rect 355 279 367 313
rect 401 279 559 313
rect 593 279 605 313
rect 355 273 605 279
rect 643 313 694 319
rect 643 279 655 313
rect 689 279 694 313
rect 643 273 694 279
rect 649 270 694 273
rect 746 313 941 319
rect 746 279 895 313
rect 929 279 941 313
rect 746 273 941 279
rect 649 236 746 270
rect 649 134 695 236
rect 931 202 1031 208
rect 931 168 943 202
rect 977 168 1031 202
rect 931 162 1031 168
rect 163 128 695 134
rect 163 94 175 128
rect 209 94 463 128
rect 497 94 695 128
rect 163 88 695 94
rect 745 128 1127 134
rect 745 94 943 128
rect 977 94 1127 128
rect 745 88 1127 94
rect 0 23 1152 48
rect -23 17 1175 23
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
rect 1121 -17 1175 17
rect -23 -23 1175 -17
rect 0 -48 1152 -23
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
rect 502 344 554 396
rect 982 387 1034 396
rect 982 353 991 387
rect 991 353 1025 387
rect 1025 353 1034 387
rect 982 344 1034 353
rect 694 270 746 322
<< metal2 >>
rect 406 507 458 538
rect 406 350 458 455
rect 598 507 650 538
rect 502 396 554 402
rect 598 350 650 455
rect 982 396 1034 402
rect 502 338 554 344
rect 694 322 746 390
rect 982 338 1034 344
rect 694 264 746 270
<< labels >>
flabel metal2 406 350 458 538 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 598 350 650 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 502 338 554 402 0 FreeSans 160 0 0 0 PC
port 3 nsew clock input
flabel metal1 0 -48 1152 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 40 1152 80 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 500 1152 540 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 618 1152 714 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel metal2 982 338 1034 402 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel metal2 694 264 746 390 0 FreeSans 160 0 0 0 Y_N
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
