faiquad powerdown: held code, pd high, clock running, controller as kit cells
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/ctrl/cal_ctrl_gates.spice
.option method=gear reltol=1e-4

* the controller as synthesised, at transistor level
xcore inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog cmp vdd 0 faiquad_core
xctrl clk rst_n en pd cmp code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog done cal_err vdd 0 cal_ctrl_gates
rclk clk_src clk 100
rrstn rst_n_src rst_n 100
ren en_src en 100
rpd pd_src pd 100

vsigp sigp cmin 0
vsign sign cmin 0

* the bias source stays on and the chip returns its current to vdd in power-down, so the
* figure is the current drawn from both supplies together
* pd and en high from the operating point, which is the fully leaked state; reset
* loads the held code, then the clock runs on
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 {vdd}
vpd pd_src 0 {vdd}

* a powered-up comparator holds one state; the operating point alone would leave its hold
* latch balanced and drawing current until a strobe that never comes in power-down
.nodeset v(xcore.xtuner.xcomparator.hold_p)=0 v(xcore.xtuner.xcomparator.hold_n)={vdd}

.tran 0.1n 1.2u
* the otas' switched supplies start near vdd, as in chip.spice
.nodeset v(xcore.xfilter.xloops.vdda)={vdd-0.05} v(xcore.xtuner.vdda)={vdd-0.05}

.control
save v(vdd) i(vvdd) i(vbiassupply) v(code3) v(code6) v(done)
run
meas tran ichip avg i(vvdd) from=0.8u to=1.2u
meas tran isource avg i(vbiassupply) from=0.8u to=1.2u
let ipd_ua = -(ichip + isource) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
