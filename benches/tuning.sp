faiquad tuning: cutoff at the lowest and the highest code
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/core_fixed.spice

vsigp sigp cmin dc 0 ac 0.5 0
vsign sign cmin dc 0 ac 0.5 180

.ac dec 40 100k 200meg
.control
set wr_singlescale
set wr_vecnames
alterparam codebit0=0
alterparam codebit1=0
alterparam codebit2=0
alterparam codebit3=0
alterparam codebit4=0
alterparam codebit5=0
alterparam codebit6=0
alterparam codebit7=0
reset
run
let gain_db = vdb(outp, outn)
wrdata tuning_lowest.dat gain_db
alterparam codebit0=1
alterparam codebit1=1
alterparam codebit2=1
alterparam codebit3=1
alterparam codebit4=1
alterparam codebit5=1
alterparam codebit6=1
alterparam codebit7=1
reset
run
let gain_db = vdb(outp, outn)
wrdata tuning_highest.dat gain_db
.endc
.end
