faiquad startup: enable, calibrate, run, power down with the clock stopped, sleep, wake
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/chip.spice
.option method=gear reltol=1e-4

* 0.1 V differential at the input, so the output has a level to settle to
vsigp sigp cmin 0.05
vsign sign cmin -0.05

* enable at 200 ns; pd from 2.5 us to 102.5 us; the clock stops one cycle after pd
* and restarts with the wake, and the 100 us sleep lets isolated lines leak
vclk clk_src clk_run pulse(0 {vdd} 10n 100p 100p 24.9n 50n 51)
vclkwake clk_run 0 pulse(0 {vdd} 102.51u 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd_src 0 pwl(0 0 2.5u 0 2.5001u {vdd} 102.5u {vdd} 102.5001u 0)

* a powered-up comparator holds one state, and a balanced hold latch draws current
.ic v(xdut.xcore.xtuner.xcomparator.hold_p)=0 v(xdut.xcore.xtuner.xcomparator.hold_n)={vdd}

.tran 0.2n 104u 0 20n
.control
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd) i(vvdd)
run
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata startup.dat out common v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd) i(vvdd)
.endc
.end
