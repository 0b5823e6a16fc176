magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 460 134 704
<< pwell >>
rect 0 0 96 460
<< locali >>
rect 0 649 31 683
rect 65 649 96 683
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 649 65 683
rect 31 -17 65 17
<< metal1 >>
rect 0 683 96 714
rect 0 649 31 683
rect 65 649 96 683
rect 0 618 96 649
rect 0 17 96 48
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -48 96 -17
<< labels >>
flabel metal1 0 -48 96 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 40 96 80 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 500 96 540 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 618 96 714 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE
string LEFsite asqual_unit
string LEFsymmetry X Y
<< end >>
