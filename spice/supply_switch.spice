* supply switch of the otas, open in pd. their pmos loads leak about 30 nA an ota at ff and
* 85 c with gate and source at vdd, and a thick-oxide header leaks about a hundredth of what
* an sg13_lv one of the same conductance would
.subckt supply_switch pd vdda vdd vss fingers=100
* 10 um fingers, 1000 um an ota: 26 ohm at slow, about 7 mV at the calibrated code
xheader vdda gate vdd vdd sg13_hv_pmos w={fingers*10u} l=0.45u ng={fingers} m=1
* driver and buffer scale with the header's gate; thick oxide for leakage too
xdrivep gate pd_buffered vdd vdd sg13_hv_pmos w={ceil(fingers/16)*1u} l=0.45u ng=1 m=1
xdriven gate pd_buffered vss vss sg13_hv_nmos w={ceil(fingers/32)*1u} l=0.45u ng=1 m=1
xbufferp pd_buffered pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xbuffern pd_buffered pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends supply_switch
