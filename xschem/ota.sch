v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {third order cancellation
the aux pair is cross-coupled against the main pair, so Gm = Gm_main - Gm_aux.
its third order term cancels the main one when Gm_main/Vdsat_main^2 = Gm_aux/Vdsat_aux^2
(High-Speed Linear Operational Transconductance Amplifiers for Wireless and HDD Systems, section 3.2).
tails are 8 and 1 units, so I_aux/I_main = 1/8 = (Vdsat_aux/Vdsat_main)^3 in square law
and Gm_aux is near a quarter of Gm_main. both pairs carry about the same gm*R (R2 = 4 x R1),
so the null holds while ntail scales both tails. w of M5 and M6 is trimmed in simulation
for the null between code 72 and 150.} -300 -700 0 0 0.3 0.3 {}
T {headroom at slow, 1.08 V, code 255 (one ota on its cmfb, dc op at the signal peaks:
inputs vcm - 25 mV +- 0.1 V, outputs vcm + 25 mV +- 0.1 V)
                       -40 C    85 C
vcm from the replica   0.83     0.87
tail vdsat             0.15     0.21
main vgs               0.63     0.69
load vdsat             0.19     0.25
tail vds - vdsat      -0.03    -0.10
load vds - vdsat      -0.05    -0.12
the stack is 0.18 V (-40 C) and 0.32 V (85 C) short of 50 mV margins on both,
so tails and loads leave saturation at the top codes of this corner.} -300 -1050 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ntail}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="main pair, sets third order null, two fingers as drawn"}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_s sig_type=std_logic lab=s1p}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="main pair, sets third order null, two fingers as drawn"}
C {lab_pin.sym} 220 -30 0 0 {name=l_M2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l_M2_s sig_type=std_logic lab=s1n}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1 comment="main degeneration, gm*r under 0.5"}
C {lab_pin.sym} 400 -30 0 0 {name=l_R1_p sig_type=std_logic lab=s1p}
C {lab_pin.sym} 400 30 0 0 {name=l_R1_m sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 w=32u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X comment="main tail, 8 units"}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_d sig_type=std_logic lab=s1p}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 w=32u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X comment="main tail, 8 units"}
C {lab_pin.sym} 820 -30 0 0 {name=l_M4_d sig_type=std_logic lab=s1n}
C {lab_pin.sym} 780 0 0 0 {name=l_M4_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 820 30 0 0 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 w=7u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="aux pair, cancels main third order, two fingers as drawn"}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M5_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l_M5_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 30 0 0 {name=l_M5_s sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1020 0 0 0 {name=l_M5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 w=7u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="aux pair, cancels main third order, two fingers as drawn"}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M6_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l_M6_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l_M6_s sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1220 0 0 0 {name=l_M6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1 comment="aux degeneration, trims the null"}
C {lab_pin.sym} 1400 -30 0 0 {name=l_R2_p sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1400 30 0 0 {name=l_R2_m sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 w=5u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="aux tail, 1.25 units, set for the third-order null with two-finger pairs"}
C {lab_pin.sym} 20 170 0 0 {name=l_M7_d sig_type=std_logic lab=s2p}
C {lab_pin.sym} -20 200 0 0 {name=l_M7_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 20 230 0 0 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l_M7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 w=5u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="aux tail, 1.25 units, set for the third-order null with two-finger pairs"}
C {lab_pin.sym} 220 170 0 0 {name=l_M8_d sig_type=std_logic lab=s2n}
C {lab_pin.sym} 180 200 0 0 {name=l_M8_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 230 0 0 {name=l_M8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l_M8_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M9 w=120u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X comment="load, low vdsat for headroom"}
C {lab_pin.sym} 420 230 0 0 {name=l_M9_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 200 0 0 {name=l_M9_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 170 0 0 {name=l_M9_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l_M9_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M10 w=120u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X comment="load, low vdsat for headroom"}
C {lab_pin.sym} 620 230 0 0 {name=l_M10_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l_M10_g sig_type=std_logic lab=cmc}
C {lab_pin.sym} 620 170 0 0 {name=l_M10_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l_M10_b sig_type=std_logic lab=vdd}
