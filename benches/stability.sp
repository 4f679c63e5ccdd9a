faiquad stability: common-mode loop gain of every filter node at codes 0, 72 and 255
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice

* filter with its common-mode loops open, and a probe in each
xbias ibias ntail vcm nbias iref 0 vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 iref ntail 0 vdd 0 dac
xfilter inp inn outp outn vcm ntail nbias 0 vdd 0 axamp axload ayamp ayload bxamp bxload byamp byload filter_open

* voltage and current injection (middlebrook), one loop at a time
vinjax axload axamp dc 0 ac {vx_ax}
iinjax 0 axload dc 0 ac {ix_ax}
vinjay ayload ayamp dc 0 ac {vx_ay}
iinjay 0 ayload dc 0 ac {ix_ay}
vinjbx bxload bxamp dc 0 ac {vx_bx}
iinjbx 0 bxload dc 0 ac {ix_bx}
vinjby byload byamp dc 0 ac {vx_by}
iinjby 0 byload dc 0 ac {ix_by}
.param vx_ax=0 ix_ax=0 vx_ay=0 ix_ay=0 vx_bx=0 ix_bx=0 vx_by=0 ix_by=0

vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vcode4 code4 0 {vdd*codebit4}
vcode5 code5 0 {vdd*codebit5}
vcode6 code6 0 {vdd*codebit6}
vcode7 code7 0 {vdd*codebit7}
.param codebit0=0 codebit1=0 codebit2=0 codebit3=0 codebit4=0 codebit5=0 codebit6=0 codebit7=0
vsigp sigp cmin 0
vsign sign cmin 0

.ac dec 40 1k 10g
.control
set wr_singlescale
set wr_vecnames
foreach code 0 72 255
  let bits = $code
  foreach bit 0 1 2 3 4 5 6 7
    let value = floor(bits / 2 ^ $bit) - 2 * floor(bits / 2 ^ ($bit + 1))
    alterparam codebit$bit = $&value
  end
  foreach loop ax ay bx by
    alterparam vx_$loop = 1
    alterparam ix_$loop = 0
    reset
    run
    let tv_re = real(-v({$loop}amp) / v({$loop}load))
    let tv_im = imag(-v({$loop}amp) / v({$loop}load))
    wrdata loop_{$loop}_{$code}_v.dat tv_re tv_im
    alterparam vx_$loop = 0
    alterparam ix_$loop = 1
    reset
    run
    let ireturn = -i(vinj{$loop})
    let tiv = -ireturn / (ireturn + 1)
    let ti_re = real(tiv)
    let ti_im = imag(tiv)
    wrdata loop_{$loop}_{$code}_i.dat ti_re ti_im
    alterparam ix_$loop = 0
  end
end
.endc
.end
