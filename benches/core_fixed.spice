* analog core alone, with the code from testbench sources (codebit0..7) and the replica idle
xcore inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd cmp vdd 0 faiquad_core
vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vcode4 code4 0 {vdd*codebit4}
vcode5 code5 0 {vdd*codebit5}
vcode6 code6 0 {vdd*codebit6}
vcode7 code7 0 {vdd*codebit7}
vrstint rst_int 0 {vdd}
vchop chop 0 0
vstrobe strobe 0 0
vpd pd 0 0
.param codebit0=0 codebit1=0 codebit2=0 codebit3=1 codebit4=0 codebit5=0 codebit6=1 codebit7=0
