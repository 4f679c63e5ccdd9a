* whole chip with its controller, logic inputs through 100 ohm
xdut inp inn outp outn vcm ibias refp refn clk rst_n en pd done cal_err
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 faiquad
rclk clk_src clk 100
rrstn rst_n_src rst_n 100
ren en_src en 100
rpd pd_src pd 100

* the otas' switched supplies start near vdd, where leakage holds them in power-down; without
* this the operating point of the startup testbench at slow found no solution
.nodeset v(xdut.xcore.xfilter.xloops.vdda)={vdd-0.05} v(xdut.xcore.xtuner.vdda)={vdd-0.05}

* in power-down the ibias pin sits at vdd, where its clamp returns the bias current; without
* this some mismatch samples' operating points at slow found no solution
.nodeset v(ibias)={vdd}
