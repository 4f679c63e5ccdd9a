faiquad bias_startup: vcm after a supply ramp and after the leaked power-down state
.include $ROOT/benches/levels.spice
.option method=gear reltol=1e-4

* board: supply, bias source, driver and reference around vcm, output loads
vvdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10n {vdd*(1-ramp)} {10n+ramp_time} {vdd})
iibias vdd ibias 10u
ribias vdd ibias 10meg
ecm cm 0 vcm 0 1
rinp cm inp 1k
rinn cm inn 1k
vrefp refp_src cm 0.1
vrefn refn_src cm -0.1
rrefp refp_src refp 1k
rrefn refn_src refn 1k
cloadp outp 0 250f
cloadn outn 0 250f

* the whole analog core, so the bias sees every cmfb's vcm input, the dac and the nine tails;
* code 72 for the starts, the ends of the range for the vcm steps
xcore inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd cmp vdd 0 faiquad_core
ecode0 code0 0 vdd 0 {codebit0}
ecode1 code1 0 vdd 0 {codebit1}
ecode2 code2 0 vdd 0 {codebit2}
ecode3 code3 0 vdd 0 {codebit3}
ecode4 code4 0 vdd 0 {codebit4}
ecode5 code5 0 vdd 0 {codebit5}
ecode6 code6 0 vdd 0 {codebit6}
ecode7 code7 0 vdd 0 {codebit7}
.param codebit0=0 codebit1=0 codebit2=0 codebit3=1 codebit4=0 codebit5=0 codebit6=1 codebit7=0
vrstint rst_int 0 0
vchop chop 0 0
vstrobe strobe 0 0

* ramp = 1: supply from 0 with pd low; sleep = 1: pd high from the leaked operating point,
* falling at 200 ns
vpd pd 0 dc 0 pwl(0 {vdd*sleep} 200n {vdd*sleep} 200.1n 0)
.param ramp=1 ramp_time=1u sleep=0

* load step on vcm, half its 1 uA budget
istep vcm 0 dc 0 pwl(0 0 300n 0 301n {step_current})
.param step_current=0

* intended state of the vcm replica, for the reference operating point; the hold latch is
* set as a powered chip holds it
.nodeset v(vcm)=0.71 v(xcore.xbias.source)=0.18 v(xcore.xbias.kgate)=0.5 v(xcore.xbias.pgate)={vdd-0.64}
* without it gmin stepping at slow and -40 c ended in the state with no current
.nodeset v(xcore.ntail)=0.43
* the ibias pin starts at vdd, as power-down leaves it; without it the operating point of a
* vcm step at ff and -40 c found no solution
.nodeset v(ibias)={vdd}
.nodeset v(xcore.xtuner.xcomparator.hold_p)=0 v(xcore.xtuner.xcomparator.hold_n)={vdd}

* the otas' switched supplies start near vdd, as in chip.spice
.nodeset v(xcore.xfilter.xloops.vdda)={vdd-0.05} v(xcore.xtuner.vdda)={vdd-0.05}

.control
set wr_singlescale
set wr_vecnames
save v(vcm) v(xcore.ntail) v(xcore.iref) v(vdd) v(pd)
op
let vcm_reference = v(vcm)
let ntail_reference = v(xcore.ntail)
wrdata bias_startup_op.dat vcm_reference ntail_reference
alterparam ramp = 1
reset
tran 1n 3u
wrdata bias_startup_ramp.dat v(vcm) v(xcore.ntail) v(xcore.iref) v(vdd)
alterparam ramp = 0
alterparam sleep = 1
reset
tran 1n 1.2u
wrdata bias_startup_wake.dat v(vcm) v(xcore.ntail) v(xcore.iref) v(pd)

* vcm steps at the ends of the code range
alterparam sleep = 0
alterparam step_current = 0.5u
foreach code 0 255
  let bits = $code
  foreach bit 0 1 2 3 4 5 6 7
    let value = floor(bits / 2 ^ $bit) - 2 * floor(bits / 2 ^ ($bit + 1))
    alterparam codebit$bit = $&value
  end
  reset
  tran 0.5n 1.3u
  wrdata bias_startup_step_{$code}.dat v(vcm)
end
.endc
.end
