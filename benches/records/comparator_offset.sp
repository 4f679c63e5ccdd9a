faiquad comparator_offset: input offset of the comparator by bisection, after a decision of either sign
.param vt=0 previous=20m
.param codebit0=1 codebit1=1 codebit2=0 codebit3=0 codebit4=0 codebit5=0 codebit6=1 codebit7=0

vvdd vdd 0 {vdd}
vbiassupply biassupply 0 {vdd}
iibias biassupply ibias 10u
ribias biassupply ibias 10meg
xbias ibias ntail vcm nbias iref 0 vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 iref ntail 0 vdd 0 dac
vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vcode4 code4 0 {vdd*codebit4}
vcode5 code5 0 {vdd*codebit5}
vcode6 code6 0 {vdd*codebit6}
vcode7 code7 0 {vdd*codebit7}

* two trials on the controller's timing (reset, integrate, decide, 50 ns each); the input
* starts at refn as after the replica's reset, steps by the reference charge and ramps to
* the trial level, so the preamplifier sees the same history as in the tuner
ecmref cmref 0 vcm 0 1
vlow cmin cmref -80m
vdiff diff 0 pwl(0 0 50n 0 50.1n -55m 100n {previous} 150n {previous} 150.1n 0
+ 200n 0 200.1n -55m 250n {vt} 300n {vt})
einp inp_src cmin diff 0 0.5
einn inn_src cmin diff 0 -0.5
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp 0 3.75p
cinn inn 0 3.75p
vstrobe strobe 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd} 300n {vdd})
xcomparator inp inn strobe 0 out nbias vdd 0 comparator
cout out 0 5f
.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd}

* the trip level after a high and after a low decision, 10 halvings of 8 mV each
.control
let trips = vector(2)
let firsts = vector(2)
let index = 0
foreach previous 0.02 -0.02
  alterparam previous = $previous
  let low = -4m
  let high = 4m
  let step = 0
  while step lt 10
    let middle = (low + high) / 2
    alterparam vt = $&middle
    reset
    tran 0.1n 300n
    meas tran supply find v(vdd) at=10n
    meas tran first find v(out) at=148n
    meas tran decided find v(out) at=298n
    if step = 0
      let firsts[index] = first / supply
    end
    if decided gt supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[index] = (low + high) / 2
  let index = index + 1
end

* both earlier decisions must have gone the way they were driven, and the trip must lie inside the range
let settled = firsts[0] gt 0.9 and firsts[1] lt 0.1
let inside = abs(trips[0]) lt 3.9e-3 and abs(trips[1]) lt 3.9e-3
if settled and inside
  let offset_mv = 1000 * (trips[0] + trips[1]) / 2
  let hysteresis_mv = 1000 * (trips[1] - trips[0])
  print offset_mv hysteresis_mv
else
  echo "comparator_offset: no trip found, earlier decisions $&firsts, trips $&trips"
end
.endc
.end
