* board around the chip: supply, bias source, reference, input drivers and loads
* a testbench adds the chip, the signal sources (sigp and sign around cmin) and the logic

vvdd vdd 0 {vdd}

* 10 uA sunk by ibias, from its own supply so that i(vvdd) is the chip's alone, with 1 pF of
* routing and source capacitance on the pin
vbiassupply biassupply 0 {vdd}
iibias biassupply ibias 10u
ribias biassupply ibias 10meg
cibias ibias 0 1p

* reference: 0.2 V differential around vcm, 1 kohm a side
ecmref cmref 0 vcm 0 1
vrefp refp_src cmref 0.1
vrefn refn_src cmref -0.1
rrefp refp_src refp 1k
rrefn refn_src refn 1k

* input driver: common mode from vcm, 1 kohm a side
ecmin cmin 0 vcm 0 1
rinp sigp inp 1k
rinn sign inn 1k

* loads of 250 fF a side
cloadp outp 0 250f
cloadn outn 0 250f
