faiquad tuning: cutoff over the code range, and the ota's dc gain at each code
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/core_fixed.spice

vsigp sigp cmin dc 0 ac 0.5 0
vsign sign cmin dc 0 ac 0.5 180

* one ota on its own cmfb, biased by a copy of bias and dac at the same code
vgbiassupply gbiassupply 0 {vdd}
igibias gbiassupply gibias 10u
xgbias gibias gntail gvcm gnbias giref 0 vdd 0 bias
xgdac code0 code1 code2 code3 code4 code5 code6 code7 giref gntail 0 vdd 0 dac
vgip gip gvcm dc 0 ac {0.5 * gainac}
vgin gin gvcm dc 0 ac {-0.5 * gainac}
xgota gip gin gop gon gcmc gntail vdd 0 ota
xgcmfb gop gon gvcm gcmc gnbias 0 0 vdd 0 cmfb
cgop gop 0 50f
cgon gon 0 50f
.param gainac=0

.ac dec 40 10k 300meg
.control
set wr_singlescale
set wr_vecnames
foreach code 0 32 64 96 128 160 192 224 255
  let rest = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let value = floor(rest / weight)
    let rest = rest - value * weight
    alterparam codebit{$bit} = $&value
  end
  alterparam gainac = 0
  reset
  run
  let gain_db = vdb(outp, outn)
  wrdata tuning_{$code}.dat gain_db
  alterparam gainac = 1
  reset
  run
  let ota_db = vdb(gop, gon)
  wrdata ota_{$code}.dat ota_db
end
.endc
.end
