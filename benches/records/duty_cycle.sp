faiquad duty_cycle: replica held value at a fixed code, with and without an offset planted at the replica ota's input
.include $ROOT/spice/ctrl.spice
.include $ROOT/spice/tuner.spice
.include $ROOT/spice/supply_switch.spice

.param duty=0.5 planted=20m
* code 67, where the search ends at tt
.param codebit0=1 codebit1=1 codebit2=0 codebit3=0 codebit4=0 codebit5=0 codebit6=1 codebit7=0

* the tuner's parts, with a testbench source in series with one input of the replica ota
.subckt tuner_planted refp refn vcm rst_int chop strobe ntail nbias pd cmp vdd vss
xreplica refp refn vcm rst_int chop strobe ia ib oa ob cp cn vdd vss replica
vplanted ia ia_ota {planted}
xota ia_ota ib oa ob cmc ntail vdda vss ota
xswitch pd vdda vdd vss supply_switch fingers=100
xcmfb oa ob vcm cmc nbias pd rst_int vdd vss cmfb
xcomparator cp cn strobe pd cmp nbias vdd vss comparator
.ends tuner_planted

* supply, bias source and reference as on the board, with a reference for each tuner
vvdd vdd 0 {vdd}
vbiassupply biassupply 0 {vdd}
iibias biassupply ibias 10u
ribias biassupply ibias 10meg
ecmref cmref 0 vcm 0 1
vrefp refp_src cmref 0.1
vrefn refn_src cmref -0.1
rrefp refp_src refp 1k
rrefn refn_src refn 1k
rprefp refp_src prefp 1k
rprefn refn_src prefn 1k

* analog core without the filter, the code held by the testbench; both tuners run on the
* same phases in one run, because the co-simulated controller cannot be restarted by reset
xbias ibias ntail vcm nbias iref pd_analog vdd 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 iref ntail pd_analog vdd 0 dac
xclean refp refn vcm rst_int chop strobe ntail nbias pd_analog cmp vdd 0 tuner
xplanted prefp prefn vcm rst_int chop strobe ntail nbias pd_analog pcmp vdd 0 tuner_planted
cwntail ntail 0 30f
cwnbias nbias 0 20f
cwvcm vcm 0 30f
vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vcode4 code4 0 {vdd*codebit4}
vcode5 code5 0 {vdd*codebit5}
vcode6 code6 0 {vdd*codebit6}
vcode7 code7 0 {vdd*codebit7}

* the controller runs a whole search for its phases, and its own code is left open
xctrl clk rst_n en pd cmp search0 search1 search2 search3 search4 search5 search6 search7
+ rst_int chop strobe pd_analog done cal_err vdd 0 ctrl
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p {duty*50n - 0.1n} 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd 0 0
rclk clk_src clk 100
rrstn rst_n_src rst_n 100
ren en_src en 100
* the otas' switched supplies start near vdd, as in chip.spice
.nodeset v(xclean.vdda)={vdd-0.05} v(xplanted.vdda)={vdd-0.05}
.ic v(xclean.xcomparator.hold_p)=0 v(xclean.xcomparator.hold_n)={vdd}
.ic v(xplanted.xcomparator.hold_p)=0 v(xplanted.xcomparator.hold_n)={vdd}

.tran 0.1n 2.2u
.control
save v(vdd) v(strobe) v(xclean.xreplica.xp) v(xclean.xreplica.xn) v(xplanted.xreplica.xp) v(xplanted.xreplica.xn)
set wr_singlescale
set wr_vecnames
run
let clean = v(xclean.xreplica.xp) - v(xclean.xreplica.xn)
let planted = v(xplanted.xreplica.xp) - v(xplanted.xreplica.xn)
wrdata duty_cycle.dat v(vdd) v(strobe) clean planted
.endc
.end
