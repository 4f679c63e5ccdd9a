.subckt tuner refp refn vcm rst_int chop strobe ntail nbias pd cmp vdd vss
xreplica refp refn vcm rst_int chop strobe ia ib oa ob cp cn vdd vss replica
xota ia ib oa ob cmc ntail vdda vss ota
* the sense is shorted during every reset, because the bypass capacitors and the sense
* node hold a common-mode error for longer than one trial after a code step
xcmfb oa ob vcm cmc nbias pd rst_int vdd vss cmfb

* the replica node carries no dummy otas, because at 20 dB of ota gain their
* output conductance turned the decision down again above code 80
xcomparator cp cn strobe pd cmp nbias vdd vss comparator
xswitch pd vdda vdd vss supply_switch fingers=100
.ends tuner
