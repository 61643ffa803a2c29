magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 116 47 146 177
<< scpmos >>
rect 116 331 146 497
<< ndiff >>
rect 60 47 116 95
rect 146 47 202 95
rect 60 95 74 129
rect 108 95 116 129
rect 146 95 154 129
rect 188 95 202 129
rect 60 129 116 177
rect 146 129 202 177
<< pdiff >>
rect 60 331 116 397
rect 146 331 202 397
rect 60 397 74 431
rect 108 397 116 431
rect 146 397 154 431
rect 188 397 202 431
rect 60 431 116 497
rect 146 431 202 497
<< ndiffc >>
rect 74 95 108 129
rect 154 95 188 129
<< pdiffc >>
rect 74 397 108 431
rect 154 397 188 431
<< poly >>
rect 116 20 146 47
rect 14 199 60 205
rect 14 205 20 239
rect 54 205 60 239
rect 60 209 116 235
rect 14 239 60 245
rect 116 177 146 331
rect 116 497 146 524
<< polycont >>
rect 20 205 54 239
<< locali >>
rect 0 -17 29 17
rect 63 -17 213 17
rect 247 -17 276 17
rect 74 17 108 95
rect 154 129 188 397
rect 20 239 54 300
rect 74 431 108 527
rect 0 527 29 561
rect 63 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 213 -17 247 17
rect 29 527 63 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 20 260 54 293 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 154 250 188 284 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string MASKHINTS_NSDM 0 -38 276 200
string MASKHINTS_PSDM 0 300 276 582
<< end >>
