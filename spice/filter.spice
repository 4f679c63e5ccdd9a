* fourth-order equal-ripple-delay lowpass: section a (f0 10.75 MHz, q 0.557) then section b
* (f0 16.03 MHz, q 1.077). the drawn capacitors are the totals that give those at code 72 and
* tt with the otas' finite gain (gm*rout about 20 dB), less the node parasitics (about 0.60 pF
* differential on node x, 0.40 pF on y of section a, 0.48 pF with the output load on y of b)
.subckt filter inp inn outp outn vcm ntail nbias pd vdd vss
xloops inp inn outp outn vcm ntail nbias pd vdd vss ax ax ay ay bx bx by by filter_open
.ends filter

* the same filter with its common-mode loops brought out, for testbenches that open them
.subckt filter_open inp inn outp outn vcm ntail nbias pd vdd vss
+ axamp axload ayamp ayload bxamp bxload byamp byload
xsectiona inp inn midp midn vcm ntail nbias pd vdd vss axamp axload ayamp ayload biquad c1=1.08p c2=3.03p
xsectionb midp midn outp outn vcm ntail nbias pd vdd vss bxamp bxload byamp byload biquad c1=1.87p c2=0.57p
.ends filter_open
