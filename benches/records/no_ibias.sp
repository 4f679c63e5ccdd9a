faiquad no_ibias: enable and calibrate with the ibias source missing
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/chip.spice
.option method=gear reltol=1e-4

vsigp sigp cmin 0
vsign sign cmin 0

* enable at 200 ns and one whole search; the ibias source is set to zero below, so only its
* 10 Mohm to the bias supply is left on the pin
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd_src 0 0

.tran 0.2n 2.6u 0 20n
.control
alter iibias dc = 0
save v(vdd) v(done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
run
meas tran supply find v(vdd) at=2.55u
let code = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran bit_level find v(code$bit) at=2.55u
  if bit_level gt supply / 2
    let code = code + 2 ^ $bit
  end
end
meas tran done_level find v(done) at=2.55u
meas tran error_level find v(cal_err) at=2.55u
let done_flag = done_level gt supply / 2
let error_flag = error_level gt supply / 2
echo "code = $&code"
echo "done = $&done_flag"
echo "cal_err = $&error_flag"
.endc
.end
