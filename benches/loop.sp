faiquad loop: common-mode loop of the drawn ota with its cmfb, on node x and node y, at codes 0 and 255

* ntail: (24 + code) uA into an eight-unit diode, as the dac draws it
iitail vdd ntail {(24 + code) * 1u}
xmdiode ntail ntail 0 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1
cwntail ntail 0 10f

* nbias: 10 uA into the bias block's diode
inbias vdd nbias 10u
xmbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cwnbias nbias 0 20f

* vcm: the bias replica's level at the code (0.58 V at code 0, 0.87 V at code 255, within 40 mV
* at every corner), through the replica's output resistance
vvcm vcmsource 0 {vcmlevel}
rvcm vcmsource vcm 5k
cwvcm vcm 0 20f

* input driver: common mode from the vcm source, 1 kohm a side
rinxp vcmsource inxp 1k
rinxn vcmsource inxn 1k
rfbxp vcmsource fbxp 1k
rfbxn vcmsource fbxn 1k
rinyp vcmsource inyp 1k
rinyn vcmsource inyn 1k

* node x: input, damping and feedback otas on one cmfb
xinput inxp inxn xp xn cmcx ntail vdd 0 ota
xdamping xn xp xp xn cmcx ntail vdd 0 ota
xfeedback fbxn fbxp xp xn cmcx ntail vdd 0 ota
xcmfbx xp xn vcm cmcxamp nbias 0 0 vdd 0 cmfb
xc1 xp xn cap_cmim w=26.83u l=26.83u m=1
cwxp xp 0 6f
cwxn xn 0 6f
cwcx cmcx 0 4f

* node y: the integrator alone
xintegrator inyp inyn yp yn cmcy ntail vdd 0 ota
xcmfby yp yn vcm cmcyamp nbias 0 0 vdd 0 cmfb
xc2 yp yn cap_cmim w=44.94u l=44.94u m=1
cwyp yp 0 6f
cwyn yn 0 6f
cwcy cmcy 0 2f

* voltage and current injection (middlebrook) between each cmfb and its load gates
vinjx cmcx cmcxamp dc 0 ac {vx_x}
iinjx 0 cmcx dc 0 ac {ix_x}
vinjy cmcy cmcyamp dc 0 ac {vx_y}
iinjy 0 cmcy dc 0 ac {ix_y}
.param vx_x=0 ix_x=0 vx_y=0 ix_y=0 code=0 vcmlevel=0.58

vvdd vdd 0 {vdd}

.ac dec 40 1k 10g
.control
set wr_singlescale
set wr_vecnames
foreach code 0 255
  alterparam code = $code
  let level = 0.58 + 0.29 * $code / 255
  alterparam vcmlevel = $&level
  foreach loop x y
    alterparam vx_$loop = 1
    alterparam ix_$loop = 0
    reset
    run
    let tv_re = real(-v(cmc{$loop}amp) / v(cmc{$loop}))
    let tv_im = imag(-v(cmc{$loop}amp) / v(cmc{$loop}))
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
