* four-ota gm-c biquad: f0 = gm/(2 pi sqrt(c1 c2)), q = sqrt(c1/c2), unity dc gain
* each common-mode loop is brought out at the amplifier output (cmcx_amp, cmcy_amp) and at the
* load gates (cmcx, cmcy): the level above joins them, and a testbench can open them
.subckt biquad inp inn outp outn vcm ntail nbias pd vdd vdda vss cmcx_amp cmcx cmcy_amp cmcy c1=1.24p c2=3.98p

* node x: input, damping and feedback transconductors
xinput inp inn xp xn cmcx ntail vdda vss ota
xdamping xn xp xp xn cmcx ntail vdda vss ota
xfeedback outn outp xp xn cmcx ntail vdda vss ota
xcmfbx xp xn vcm cmcx_amp nbias pd vss vdd vss cmfb

* node y: integrator
xintegrator xp xn outp outn cmcy ntail vdda vss ota
xcmfby outp outn vcm cmcy_amp nbias pd vss vdd vss cmfb

* floating capacitors, square cap_cmim at 1.5 fF/um2
xc1 xp xn cap_cmim w={sqrt(c1/1.5e-15)*1e-6} l={sqrt(c1/1.5e-15)*1e-6} m=1
xc2 outp outn cap_cmim w={sqrt(c2/1.5e-15)*1e-6} l={sqrt(c2/1.5e-15)*1e-6} m=1

* wire load estimates
cwxp xp vss 6f
cwxn xn vss 6f
cwyp outp vss 6f
cwyn outn vss 6f
cwcx cmcx vss 4f
cwcy cmcy vss 2f
.ends biquad
