magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 998 704
<< pwell >>
rect 0 0 960 460
<< nmos >>
rect 318 291 354 375
rect 414 291 450 375
rect 510 291 546 375
rect 606 291 642 375
rect 126 69 162 153
rect 318 69 354 153
rect 414 69 450 153
rect 510 69 546 153
rect 606 69 642 153
rect 798 69 834 153
<< pmos >>
rect 126 513 162 597
rect 798 513 834 597
<< ndiff >>
rect 259 350 318 375
rect 259 316 271 350
rect 305 316 318 350
rect 259 291 318 316
rect 354 291 414 375
rect 450 350 510 375
rect 450 316 463 350
rect 497 316 510 350
rect 450 291 510 316
rect 546 350 606 375
rect 546 316 559 350
rect 593 316 606 350
rect 546 291 606 316
rect 642 350 701 375
rect 642 316 655 350
rect 689 316 701 350
rect 642 291 701 316
rect 67 128 126 153
rect 67 94 79 128
rect 113 94 126 128
rect 67 69 126 94
rect 162 128 318 153
rect 162 94 175 128
rect 209 94 271 128
rect 305 94 318 128
rect 162 69 318 94
rect 354 69 414 153
rect 450 128 510 153
rect 450 94 463 128
rect 497 94 510 128
rect 450 69 510 94
rect 546 128 606 153
rect 546 94 559 128
rect 593 94 606 128
rect 546 69 606 94
rect 642 128 798 153
rect 642 94 655 128
rect 689 94 751 128
rect 785 94 798 128
rect 642 69 798 94
rect 834 128 893 153
rect 834 94 847 128
rect 881 94 893 128
rect 834 69 893 94
<< pdiff >>
rect 67 572 126 597
rect 67 538 79 572
rect 113 538 126 572
rect 67 513 126 538
rect 162 572 221 597
rect 162 538 175 572
rect 209 538 221 572
rect 162 513 221 538
rect 739 572 798 597
rect 739 538 751 572
rect 785 538 798 572
rect 739 513 798 538
rect 834 572 893 597
rect 834 538 847 572
rect 881 538 893 572
rect 834 513 893 538
<< ndiffc >>
rect 271 316 305 350
rect 463 316 497 350
rect 559 316 593 350
rect 655 316 689 350
rect 79 94 113 128
rect 175 94 209 128
rect 271 94 305 128
rect 463 94 497 128
rect 559 94 593 128
rect 655 94 689 128
rect 751 94 785 128
rect 847 94 881 128
<< pdiffc >>
rect 79 538 113 572
rect 175 538 209 572
rect 751 538 785 572
rect 847 538 881 572
<< poly >>
rect 126 597 162 623
rect 798 597 834 623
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
rect 597 498 651 514
rect 597 464 607 498
rect 641 464 651 498
rect 597 448 651 464
rect 318 375 354 448
rect 414 375 450 448
rect 510 375 546 448
rect 606 375 642 448
rect 117 350 171 366
rect 117 316 127 350
rect 161 316 171 350
rect 117 300 171 316
rect 126 153 162 300
rect 798 366 834 513
rect 789 350 843 366
rect 789 316 799 350
rect 833 316 843 350
rect 789 300 843 316
rect 318 153 354 291
rect 414 153 450 291
rect 510 153 546 291
rect 606 153 642 291
rect 798 153 834 300
rect 126 43 162 69
rect 318 43 354 69
rect 414 43 450 69
rect 510 43 546 69
rect 606 43 642 69
rect 798 43 834 69
<< polycont >>
rect 319 464 353 498
rect 415 464 449 498
rect 511 464 545 498
rect 607 464 641 498
rect 127 316 161 350
rect 799 316 833 350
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
rect 929 649 977 683
rect 79 572 113 609
rect 79 535 113 538
rect 31 501 113 535
rect 175 572 209 609
rect 31 239 65 501
rect 175 461 209 538
rect 751 572 785 609
rect 751 535 785 538
rect 319 498 353 535
rect 319 427 353 464
rect 415 498 449 535
rect 415 427 449 464
rect 511 498 545 535
rect 511 427 545 464
rect 607 498 641 535
rect 847 572 881 609
rect 607 427 641 464
rect 847 461 881 538
rect 703 427 881 461
rect 703 387 737 427
rect 127 350 161 387
rect 127 313 161 316
rect 271 350 305 387
rect 271 313 305 316
rect 127 279 305 313
rect 463 350 497 387
rect 463 313 497 316
rect 559 350 593 387
rect 271 239 305 279
rect 559 239 593 316
rect 655 353 737 387
rect 655 350 689 353
rect 655 313 689 316
rect 799 350 833 387
rect 799 313 833 316
rect 751 279 833 313
rect 751 239 785 279
rect 31 205 209 239
rect 367 205 785 239
rect 175 165 209 205
rect 367 165 401 205
rect 79 128 113 165
rect 79 17 113 94
rect 175 128 209 131
rect 175 91 209 94
rect 271 131 401 165
rect 271 128 305 131
rect 271 91 305 94
rect 175 57 305 91
rect 463 128 497 165
rect 463 17 497 94
rect 559 128 593 165
rect 559 57 593 94
rect 655 128 689 165
rect 655 17 689 94
rect 751 128 785 165
rect 751 17 785 94
rect 847 128 881 165
rect 847 57 881 94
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
rect 929 -17 977 17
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
rect 175 427 209 461
rect 319 464 353 498
rect 415 464 449 498
rect 511 464 545 498
rect 751 501 785 535
rect 607 464 641 498
rect 463 279 497 313
rect 655 279 689 313
rect 271 205 305 239
rect 175 131 209 165
rect 559 94 593 128
rect 847 94 881 128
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
<< metal1 >>
rect 0 689 960 714
rect -23 683 983 689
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
rect 929 649 983 683
rect -23 643 983 649
rect 0 618 960 643
rect 739 535 797 541
rect 310 507 362 513
rect 163 461 221 467
rect 163 427 175 461
rect 209 430 221 461
rect 307 458 310 504
rect 406 507 458 513
rect 362 458 365 504
rect 403 458 406 504
rect 502 507 554 513
rect 310 449 362 455
rect 458 458 461 504
rect 499 458 502 504
rect 598 507 650 513
rect 406 449 458 455
rect 554 458 557 504
rect 595 458 598 504
rect 502 449 554 455
rect 650 458 653 504
rect 739 501 751 535
rect 785 501 797 535
rect 739 495 797 501
rect 598 449 650 455
rect 745 430 791 495
rect 209 427 266 430
rect 163 421 266 427
rect 169 396 266 421
rect 169 344 214 396
rect 169 319 266 344
rect 745 396 842 430
rect 745 344 790 396
rect 169 313 701 319
rect 169 279 463 313
rect 497 279 655 313
rect 689 279 701 313
rect 169 273 701 279
rect 745 310 842 344
rect 259 239 317 245
rect 259 205 271 239
rect 305 205 317 239
rect 259 199 317 205
rect 118 174 170 180
rect 25 122 118 171
rect 170 165 221 171
rect 170 131 175 165
rect 209 131 221 165
rect 170 125 221 131
rect 265 134 311 199
rect 745 134 791 310
rect 265 128 893 134
rect 25 88 170 122
rect 265 94 559 128
rect 593 94 847 128
rect 881 94 893 128
rect 265 88 893 94
rect 0 23 960 48
rect -23 17 983 23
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
rect 929 -17 983 17
rect -23 -23 983 -17
rect 0 -48 960 -23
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
rect 598 498 650 507
rect 598 464 607 498
rect 607 464 641 498
rect 641 464 650 498
rect 598 455 650 464
rect 214 344 266 396
rect 790 344 842 396
rect 118 122 170 174
<< metal2 >>
rect 310 507 362 538
rect 214 396 266 402
rect 310 350 362 455
rect 406 507 458 538
rect 406 350 458 455
rect 502 507 554 538
rect 502 350 554 455
rect 598 507 650 538
rect 598 350 650 455
rect 790 396 842 402
rect 214 338 266 344
rect 790 338 842 344
rect 118 174 170 242
rect 118 116 170 122
<< labels >>
flabel metal2 502 350 554 538 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal2 406 350 458 538 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal2 598 350 650 538 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal2 310 350 362 538 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal2 214 338 266 402 0 FreeSans 160 0 0 0 PC
port 5 nsew clock input
flabel metal1 0 -48 960 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell 0 40 960 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell 0 500 960 540 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 0 618 960 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel metal2 118 116 170 242 0 FreeSans 160 0 0 0 Y
port 10 nsew signal output
flabel metal2 790 338 842 402 0 FreeSans 160 0 0 0 Y_N
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
