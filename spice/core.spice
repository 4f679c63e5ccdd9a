* analog part of faiquad: every block but the controller
.subckt faiquad_core inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd cmp vdd vss
xbias ibias ntail vcm nbias iref pd vdd vss bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 iref ntail pd vdd vss dac
xfilter inp inn outp outn vcm ntail nbias pd vdd vss filter
xtuner refp refn vcm rst_int chop strobe ntail nbias pd cmp vdd vss tuner

* wire load estimates
cwntail ntail vss 30f
cwnbias nbias vss 20f
cwvcm vcm vss 30f
.ends faiquad_core
