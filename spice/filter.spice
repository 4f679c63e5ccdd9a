* fourth-order equal-ripple-delay lowpass: section a (f0 10.75 MHz, q 0.557) then section b
* (f0 16.03 MHz, q 1.077). the otas' finite gain (gm*rout 12 to 23 dB over codes and corners)
* lowers each q, so the capacitor ratios are set for the least shape error over tt, slow and fast
* at their calibrated codes on the drawn ota and cmfb, and their size for the cutoff at those codes
.subckt filter inp inn outp outn vcm ntail nbias pd vdd vss
xloops inp inn outp outn vcm ntail nbias pd vdd vss ax ax ay ay bx bx by by filter_open
.ends filter

* the same filter with its common-mode loops brought out, for testbenches that open them
.subckt filter_open inp inn outp outn vcm ntail nbias pd vdd vss
+ axamp axload ayamp ayload bxamp bxload byamp byload
xsectiona inp inn midp midn vcm ntail nbias pd vdd vdda vss axamp axload ayamp ayload biquad c1=1.220p c2=2.671p
xsectionb midp midn outp outn vcm ntail nbias pd vdd vdda vss bxamp bxload byamp byload biquad c1=1.341p c2=0.728p
xswitch pd vdda vdd vss supply_switch fingers=800
.ends filter_open
