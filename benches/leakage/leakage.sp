faiquad leakage: every analog block in power-down, each on its own supply
.include $ROOT/benches/levels.spice
.include $ROOT/build/leakage/saves.spice
.option method=gear reltol=1e-4

vvbias vbias 0 {vdd}
vvdac vdac 0 {vdd}
vvfilter vfilter 0 {vdd}
vvreplica vreplica 0 {vdd}
vvotar votar 0 {vdd}
vvcmfbr vcmfbr 0 {vdd}
vvcomparator vcomparator 0 {vdd}
vpd pd 0 {vdd}

* 10 uA sunk by ibias from its own supply; in power-down the clamp returns it to vbias
vbiassupply biassupply 0 {vdd}
iibias biassupply ibias 10u
ribias biassupply ibias 10meg

* board: input driver and reference around vcm, 1 kohm a side, and the output loads
ecm cm 0 vcm 0 1
rinp cm inp 1k
rinn cm inn 1k
vrefp refp_src cm 0.1
vrefn refn_src cm -0.1
rrefp refp_src refp 1k
rrefn refn_src refn 1k
cloadp outp 0 250f
cloadn outn 0 250f

* the analog core as faiquad_core wires it, the controller's outputs at their held levels: the
* cleared search holds rst_int high, chop and strobe low
xbias ibias ntail vcm nbias iref pd vbias 0 bias
xdac code0 code1 code2 code3 code4 code5 code6 code7 iref ntail pd vdac 0 dac
xfilter inp inn outp outn vcm ntail nbias pd vfilter 0 filter
xreplica refp refn vcm rst_int 0 0 ia ib oa ob cp cn vreplica 0 replica
xotar ia ib oa ob cmcr ntail votar_switched 0 ota
xotarswitch pd votar_switched votar 0 supply_switch fingers=100
xcmfbr oa ob vcm cmcr nbias pd rst_int vcmfbr 0 cmfb
xcomparator cp cn 0 pd cmp nbias vcomparator 0 comparator
cwntail ntail 0 30f
cwnbias nbias 0 20f
cwvcm vcm 0 30f
vrstint rst_int 0 {vdd}

vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vcode4 code4 0 {vdd*codebit4}
vcode5 code5 0 {vdd*codebit5}
vcode6 code6 0 {vdd*codebit6}
vcode7 code7 0 {vdd*codebit7}
.param codebit0=0 codebit1=0 codebit2=1 codebit3=0 codebit4=0 codebit5=1 codebit6=0 codebit7=0

* pd is high from the start, so the operating point is the fully leaked state; the hold
* latch is set as a powered chip leaves it, because balanced it draws current
.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd}

.tran 1n 400n
.control
run
set filetype=ascii
write leakage.raw
foreach supply vvbias vbiassupply vvdac vvfilter vvreplica vvotar vvcmfbr vvcomparator
  meas tran i_$supply avg i($supply) from=300n to=400n
end
let bias_na = -(i_vvbias + i_vbiassupply) * 1e9
let dac_na = -i_vvdac * 1e9
let filter_na = -i_vvfilter * 1e9
let replica_na = -i_vvreplica * 1e9
let tuner_ota_na = -i_vvotar * 1e9
let tuner_cmfb_na = -i_vvcmfbr * 1e9
let comparator_na = -i_vvcomparator * 1e9
let analog_na = bias_na + dac_na + filter_na + replica_na + tuner_ota_na + tuner_cmfb_na + comparator_na
echo "bias_na = $&bias_na"
echo "dac_na = $&dac_na"
echo "filter_na = $&filter_na"
echo "replica_na = $&replica_na"
echo "tuner_ota_na = $&tuner_ota_na"
echo "tuner_cmfb_na = $&tuner_cmfb_na"
echo "comparator_na = $&comparator_na"
echo "analog_na = $&analog_na"
.endc
.end
