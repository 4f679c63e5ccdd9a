faiquad wake from the fully leaked state: the analog core in power-down from its operating point, held code
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.option method=gear reltol=1e-4

* at -40 c the leaked state is set by femtoampere leakage, which the operating point does not
* resolve; 1 Tohm from every node to ground, six decades below any running current, makes
* it a well-posed point, with the floating nodes near 0 V as after a long sleep when hot
.option rshunt=1e12

* the controller holds its code and idle phases through power-down and passes pd straight
* to pd_analog, so the testbench drives them through the same kit buffers
xcore inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog cmp vdd 0 faiquad_core
vcode0 bit0 0 {vdd*codebit0}
vcode1 bit1 0 {vdd*codebit1}
vcode2 bit2 0 {vdd*codebit2}
vcode3 bit3 0 {vdd*codebit3}
vcode4 bit4 0 {vdd*codebit4}
vcode5 bit5 0 {vdd*codebit5}
vcode6 bit6 0 {vdd*codebit6}
vcode7 bit7 0 {vdd*codebit7}
.param codebit0=0 codebit1=0 codebit2=0 codebit3=1 codebit4=0 codebit5=0 codebit6=1 codebit7=0
xbuffers bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 rst_int_src chop_src strobe_src pd_src
+ code0 code1 code2 code3 code4 code5 code6 code7 rst_int chop strobe pd_analog vdd 0 held_outputs
vrstint rst_int_src 0 {vdd}
vchop chop_src 0 0
vstrobe strobe_src 0 0

.subckt held_outputs bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 rst_int_src chop_src strobe_src pd_src
+ code0 code1 code2 code3 code4 code5 code6 code7 rst_int chop strobe pd_analog vdd vss
.include sg13g2_stdcell.spice
xbuf_code0 code0 bit0 vdd vss sg13g2_buf_2
xbuf_code1 code1 bit1 vdd vss sg13g2_buf_2
xbuf_code2 code2 bit2 vdd vss sg13g2_buf_2
xbuf_code3 code3 bit3 vdd vss sg13g2_buf_2
xbuf_code4 code4 bit4 vdd vss sg13g2_buf_2
xbuf_code5 code5 bit5 vdd vss sg13g2_buf_2
xbuf_code6 code6 bit6 vdd vss sg13g2_buf_2
xbuf_code7 code7 bit7 vdd vss sg13g2_buf_2
xbuf_rst_int rst_int rst_int_src vdd vss sg13g2_buf_4
xbuf_chop chop chop_src vdd vss sg13g2_buf_4
xbuf_strobe strobe strobe_src vdd vss sg13g2_buf_4
xbuf_pd_analog pd_analog pd_src vdd vss sg13g2_buf_4
.ends held_outputs

* pd is high in the operating point, which is the state after a sleep of any length, and
* falls at 200 ns with the 100 ps edge of the controller's output bridge
vpd pd_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

* 0.1 V differential at the input, as in the startup testbench
vsigp sigp cmin 0.05
vsign sign cmin -0.05

* the comparator holds one state, as a chip that has calibrated does; the pin and the otas'
* switched supplies start near vdd, where power-down leaves them
.nodeset v(xcore.xtuner.xcomparator.hold_p)=0 v(xcore.xtuner.xcomparator.hold_n)={vdd}
.nodeset v(ibias)={vdd} v(xcore.xfilter.xloops.vdda)={vdd-0.05} v(xcore.xtuner.vdda)={vdd-0.05}

.tran 0.2n 1.7u 0 20n
.control
save v(outp) v(outn) v(vdd)
run
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata wake_leaked.dat out common v(vdd)
.endc
.end
