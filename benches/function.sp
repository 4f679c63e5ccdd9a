faiquad function: enable, calibrate, then pass 1 MHz and reject 30 MHz
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/chip.spice
.option method=gear reltol=1e-4

* two tones, 0.1 V peak differential each
vsigp1 sigp1 cmin sin(0 0.05 1meg)
vsigp sigp sigp1 sin(0 0.05 30meg)
vsign1 sign1 cmin sin(0 -0.05 1meg)
vsign sign sign1 sin(0 -0.05 30meg)

* reset, then enable at 200 ns
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd_src 0 0

* a powered-up comparator holds one state, and a balanced hold latch draws current
.ic v(xdut.xcore.xtuner.xcomparator.hold_p)=0 v(xdut.xcore.xtuner.xcomparator.hold_n)={vdd}

* steps of at most 1 ns
.tran 1n 3.5u
.control
save v(outp) v(outn) v(sigp) v(sign) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd)
run
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let source = v(sigp) - v(sign)
wrdata function.dat out source v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd)
.endc
.end
