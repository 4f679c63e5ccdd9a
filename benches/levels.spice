* levels above the leaf cells
.include $ROOT/spice/faiquad.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/tuner.spice
.include $ROOT/spice/supply_switch.spice
.include $ROOT/spice/ctrl.spice
