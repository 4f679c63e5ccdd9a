faiquad startup: enable, calibrate, run, then two power-downs with the clock stopped and two wakes
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/chip.spice
.option method=gear reltol=1e-4

* 0.1 V differential at the input, so the output has a level to settle to
vsigp sigp cmin 0.05
vsign sign cmin -0.05

* enable at 200 ns; pd from 2.5 us to 22.5 us and from 24 us to 124 us. the clock stops one
* cycle after each pd and restarts with the wake, and the sleeps let isolated lines leak
vclk clk_src clk_short pulse(0 {vdd} 10n 100p 100p 24.9n 50n 51)
vclkshort clk_short clk_long pulse(0 {vdd} 22.51u 100p 100p 24.9n 50n 31)
vclklong clk_long 0 pulse(0 {vdd} 124.01u 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd_src 0 pwl(0 0 2.5u 0 2.5001u {vdd} 22.5u {vdd} 22.5001u 0 24u 0 24.0001u {vdd} 124u {vdd} 124.0001u 0)

* a powered-up comparator holds one state, and a balanced hold latch draws current
.ic v(xdut.xcore.xtuner.xcomparator.hold_p)=0 v(xdut.xcore.xtuner.xcomparator.hold_n)={vdd}

.tran 0.2n 125.5u 0 20n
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
