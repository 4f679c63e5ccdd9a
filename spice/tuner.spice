.subckt tuner refp refn vcm rst_int chop strobe ntail nbias pd cmp vdd vss
xreplica refp refn vcm rst_int chop strobe ia ib oa ob cp cn vdd vss replica
xota ia ib oa ob cmc ntail vdd vss ota
xcmfb oa ob vcm cmc nbias pd vdd vss cmfb

* dummies give oa and ob the output conductance of filter node x
xdummy1 vcm vcm oa ob cmc ntail vdd vss ota
xdummy2 vcm vcm oa ob cmc ntail vdd vss ota

xcomparator cp cn strobe cmp nbias vdd vss comparator
.ends tuner
