* faiquad: analog core and the co-simulated calibration controller
.subckt faiquad inp inn outp outn vcm ibias refp refn clk rst_n en pd done cal_err
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vss
xcore inp inn outp outn vcm ibias refp refn code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog cmp vdd vss faiquad_core
xctrl clk rst_n en pd cmp code0 code1 code2 code3 code4 code5 code6 code7
+ rst_int chop strobe pd_analog done cal_err vdd vss ctrl
.ends faiquad
