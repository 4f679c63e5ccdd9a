v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 120 0 0 {name=p4 lab=cmc}
C {ipin.sym} -300 160 0 0 {name=p5 lab=nbias}
C {ipin.sym} -300 200 0 0 {name=p6 lab=pd}
C {ipin.sym} -300 220 0 0 {name=p9 lab=rst}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R1A w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter of 4 Mohm, light load on the node"}
C {lab_pin.sym} 0 1170 0 0 {name=l_R1A_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1230 0 0 {name=l_R1A_m sig_type=std_logic lab=tap_p1}
C {sg13g2_pr/rhigh.sym} 200 1200 0 0 {name=R1B w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 200 1170 0 0 {name=l_R1B_p sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 200 1230 0 0 {name=l_R1B_m sig_type=std_logic lab=tap_p2}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R1C w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 400 1170 0 0 {name=l_R1C_p sig_type=std_logic lab=tap_p2}
C {lab_pin.sym} 400 1230 0 0 {name=l_R1C_m sig_type=std_logic lab=tap_p3}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=R1D w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 600 1170 0 0 {name=l_R1D_p sig_type=std_logic lab=tap_p3}
C {lab_pin.sym} 600 1230 0 0 {name=l_R1D_m sig_type=std_logic lab=mid}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=R2A w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter of 4 Mohm, light load on the node"}
C {lab_pin.sym} 800 1170 0 0 {name=l_R2A_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 1230 0 0 {name=l_R2A_m sig_type=std_logic lab=tap_n1}
C {sg13g2_pr/rhigh.sym} 1000 1200 0 0 {name=R2B w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 1000 1170 0 0 {name=l_R2B_p sig_type=std_logic lab=tap_n1}
C {lab_pin.sym} 1000 1230 0 0 {name=l_R2B_m sig_type=std_logic lab=tap_n2}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=R2C w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 1200 1170 0 0 {name=l_R2C_p sig_type=std_logic lab=tap_n2}
C {lab_pin.sym} 1200 1230 0 0 {name=l_R2C_m sig_type=std_logic lab=tap_n3}
C {sg13g2_pr/rhigh.sym} 1400 1200 0 0 {name=R2D w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="sense, a quarter; its taps let the body follow the window"}
C {lab_pin.sym} 1400 1170 0 0 {name=l_R2D_p sig_type=std_logic lab=tap_n3}
C {lab_pin.sym} 1400 1230 0 0 {name=l_R2D_m sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M32 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 20 1370 0 0 {name=l_M32_d sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} -20 1400 0 0 {name=l_M32_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 20 1430 0 0 {name=l_M32_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 1400 0 0 {name=l_M32_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M33 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 220 1430 0 0 {name=l_M33_d sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 180 1400 0 0 {name=l_M33_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 220 1370 0 0 {name=l_M33_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 1400 0 0 {name=l_M33_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M34 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 420 1370 0 0 {name=l_M34_d sig_type=std_logic lab=tap_p2}
C {lab_pin.sym} 380 1400 0 0 {name=l_M34_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 420 1430 0 0 {name=l_M34_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 1400 0 0 {name=l_M34_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M35 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 620 1430 0 0 {name=l_M35_d sig_type=std_logic lab=tap_p2}
C {lab_pin.sym} 580 1400 0 0 {name=l_M35_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 620 1370 0 0 {name=l_M35_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 1400 0 0 {name=l_M35_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M36 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 820 1370 0 0 {name=l_M36_d sig_type=std_logic lab=tap_p3}
C {lab_pin.sym} 780 1400 0 0 {name=l_M36_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 820 1430 0 0 {name=l_M36_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 1400 0 0 {name=l_M36_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M37 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 1020 1430 0 0 {name=l_M37_d sig_type=std_logic lab=tap_p3}
C {lab_pin.sym} 980 1400 0 0 {name=l_M37_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1020 1370 0 0 {name=l_M37_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 1400 0 0 {name=l_M37_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M38 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 1220 1370 0 0 {name=l_M38_d sig_type=std_logic lab=tap_n1}
C {lab_pin.sym} 1180 1400 0 0 {name=l_M38_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 1220 1430 0 0 {name=l_M38_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 1400 0 0 {name=l_M38_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=M39 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 1420 1430 0 0 {name=l_M39_d sig_type=std_logic lab=tap_n1}
C {lab_pin.sym} 1380 1400 0 0 {name=l_M39_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1420 1370 0 0 {name=l_M39_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 1400 0 0 {name=l_M39_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M40 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 1620 1370 0 0 {name=l_M40_d sig_type=std_logic lab=tap_n2}
C {lab_pin.sym} 1580 1400 0 0 {name=l_M40_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 1620 1430 0 0 {name=l_M40_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1620 1400 0 0 {name=l_M40_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M41 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 1820 1430 0 0 {name=l_M41_d sig_type=std_logic lab=tap_n2}
C {lab_pin.sym} 1780 1400 0 0 {name=l_M41_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1820 1370 0 0 {name=l_M41_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1820 1400 0 0 {name=l_M41_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M42 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 2020 1370 0 0 {name=l_M42_d sig_type=std_logic lab=tap_n3}
C {lab_pin.sym} 1980 1400 0 0 {name=l_M42_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 2020 1430 0 0 {name=l_M42_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 2020 1400 0 0 {name=l_M42_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=M43 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="tap short, minimum for the least injection"}
C {lab_pin.sym} 2220 1430 0 0 {name=l_M43_d sig_type=std_logic lab=tap_n3}
C {lab_pin.sym} 2180 1400 0 0 {name=l_M43_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 2220 1370 0 0 {name=l_M43_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 2220 1400 0 0 {name=l_M43_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X comment="sense bypass, loop zero; the taps keep the mid column away from the outputs"}
C {lab_pin.sym} 400 -30 0 0 {name=l_C1_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 30 0 0 {name=l_C1_m sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X comment="sense bypass, loop zero"}
C {lab_pin.sym} 600 -30 0 0 {name=l_C2_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 30 0 0 {name=l_C2_m sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="error pair, sense side"}
C {lab_pin.sym} 820 -30 0 0 {name=l_M1_d sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l_M1_g sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l_M1_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="error pair, reference side"}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M2_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 980 0 0 0 {name=l_M2_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 30 0 0 {name=l_M2_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="error tail, 2x nbias"}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M3_d sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 1180 0 0 0 {name=l_M3_g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M4 w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="mirror, error gain"}
C {lab_pin.sym} 1420 30 0 0 {name=l_M4_d sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1380 0 0 0 {name=l_M4_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_M4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 w=10u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="mirror, error gain"}
C {lab_pin.sym} 20 230 0 0 {name=l_M5_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 200 0 0 {name=l_M5_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 170 0 0 {name=l_M5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_M5_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3 model=cap_cmim w=15u l=15u m=1 spiceprefix=X comment="miller, splits cmc and output poles"}
C {lab_pin.sym} 200 170 0 0 {name=l_C3_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 230 0 0 {name=l_C3_m sig_type=std_logic lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C4 model=cap_cmim w=15u l=15u m=1 spiceprefix=X comment="miller, splits cmc and output poles"}
C {lab_pin.sym} 400 170 0 0 {name=l_C4_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 230 0 0 {name=l_C4_m sig_type=std_logic lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="pd inverter, off in pd, long l"}
C {lab_pin.sym} 620 230 0 0 {name=l_M6_d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 580 200 0 0 {name=l_M6_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 170 0 0 {name=l_M6_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l_M6_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="pd inverter, minimum"}
C {lab_pin.sym} 820 170 0 0 {name=l_M7_d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 780 200 0 0 {name=l_M7_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 230 0 0 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_M7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="pulls cmc up in pd"}
C {lab_pin.sym} 1020 230 0 0 {name=l_M8_d sig_type=std_logic lab=cmc}
C {lab_pin.sym} 980 200 0 0 {name=l_M8_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 170 0 0 {name=l_M8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l_M8_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R3 w=0.5u l=148u model=rppd body=vss spiceprefix=X b=0 m=1 comment="diode window delay"}
C {lab_pin.sym} 1200 170 0 0 {name=l_R3_p sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1200 230 0 0 {name=l_R3_m sig_type=std_logic lab=hold_ramp}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C7 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X comment="diode window delay"}
C {lab_pin.sym} 1400 170 0 0 {name=l_C7_p sig_type=std_logic lab=hold_ramp}
C {lab_pin.sym} 1400 230 0 0 {name=l_C7_m sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=0.5u l=340u model=rppd body=vss spiceprefix=X b=0 m=1 comment="sense window delay, 150 to 180 ns over the corners with M13"}
C {lab_pin.sym} 0 370 0 0 {name=l_R4_p sig_type=std_logic lab=pdb}
C {lab_pin.sym} 0 430 0 0 {name=l_R4_m sig_type=std_logic lab=sense_ramp}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C8 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X comment="sense window delay"}
C {lab_pin.sym} 200 370 0 0 {name=l_C8_p sig_type=std_logic lab=sense_ramp}
C {lab_pin.sym} 200 430 0 0 {name=l_C8_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M9 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="slow input, long against crowbar"}
C {lab_pin.sym} 420 430 0 0 {name=l_M9_d sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 380 400 0 0 {name=l_M9_g sig_type=std_logic lab=hold_ramp}
C {lab_pin.sym} 420 370 0 0 {name=l_M9_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l_M9_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M25 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="nor with pd, off in pd, long l"}
C {lab_pin.sym} 620 430 0 0 {name=l_M25_d sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 400 0 0 {name=l_M25_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 370 0 0 {name=l_M25_s sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 620 400 0 0 {name=l_M25_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M10 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="slow input, long against crowbar"}
C {lab_pin.sym} 820 370 0 0 {name=l_M10_d sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 400 0 0 {name=l_M10_g sig_type=std_logic lab=hold_ramp}
C {lab_pin.sym} 820 430 0 0 {name=l_M10_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l_M10_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="nor with pd"}
C {lab_pin.sym} 1020 370 0 0 {name=l_M26_d sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 400 0 0 {name=l_M26_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 430 0 0 {name=l_M26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l_M26_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="window buffer, minimum"}
C {lab_pin.sym} 1220 430 0 0 {name=l_M11_d sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1180 400 0 0 {name=l_M11_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 370 0 0 {name=l_M11_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l_M11_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="window buffer, minimum"}
C {lab_pin.sym} 1420 370 0 0 {name=l_M12_d sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1380 400 0 0 {name=l_M12_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 430 0 0 {name=l_M12_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l_M12_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="strong against M14, so the threshold sits near vdd - Vthp, which ends the window late at fast and early at slow"}
C {lab_pin.sym} 20 630 0 0 {name=l_M13_d sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 600 0 0 {name=l_M13_g sig_type=std_logic lab=sense_ramp}
C {lab_pin.sym} 20 570 0 0 {name=l_M13_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l_M13_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="off in pd, short l leaks least"}
C {lab_pin.sym} 220 570 0 0 {name=l_M14_d sig_type=std_logic lab=sense}
C {lab_pin.sym} 180 600 0 0 {name=l_M14_g sig_type=std_logic lab=sense_ramp}
C {lab_pin.sym} 220 630 0 0 {name=l_M14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_M14_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="nor with rst, series pair"}
C {lab_pin.sym} 420 630 0 0 {name=l_M15_d sig_type=std_logic lab=sense_stack}
C {lab_pin.sym} 380 600 0 0 {name=l_M15_g sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 570 0 0 {name=l_M15_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l_M15_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="nor with rst, minimum"}
C {lab_pin.sym} 620 570 0 0 {name=l_M16_d sig_type=std_logic lab=senseb}
C {lab_pin.sym} 580 600 0 0 {name=l_M16_g sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 630 0 0 {name=l_M16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_M16_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="diode switch, charges cmc fast"}
C {lab_pin.sym} 820 570 0 0 {name=l_M17_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 600 0 0 {name=l_M17_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 630 0 0 {name=l_M17_s sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 600 0 0 {name=l_M17_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M18 w=8u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="diode switch, long l against pd leakage"}
C {lab_pin.sym} 1020 630 0 0 {name=l_M18_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 600 0 0 {name=l_M18_g sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 570 0 0 {name=l_M18_s sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 600 0 0 {name=l_M18_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M19 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="diode switch, charges cmc fast"}
C {lab_pin.sym} 1220 570 0 0 {name=l_M19_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l_M19_g sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 630 0 0 {name=l_M19_s sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 600 0 0 {name=l_M19_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M20 w=8u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="diode switch, long l against pd leakage"}
C {lab_pin.sym} 1420 630 0 0 {name=l_M20_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 600 0 0 {name=l_M20_g sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1420 570 0 0 {name=l_M20_s sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 600 0 0 {name=l_M20_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="sense short, small injection"}
C {lab_pin.sym} 20 770 0 0 {name=l_M21_d sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l_M21_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 20 830 0 0 {name=l_M21_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 800 0 0 {name=l_M21_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M22 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="sense short, small injection"}
C {lab_pin.sym} 220 830 0 0 {name=l_M22_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 800 0 0 {name=l_M22_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 220 770 0 0 {name=l_M22_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 800 0 0 {name=l_M22_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="sense short, small injection"}
C {lab_pin.sym} 420 770 0 0 {name=l_M23_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 800 0 0 {name=l_M23_g sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 420 830 0 0 {name=l_M23_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 800 0 0 {name=l_M23_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M24 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="sense short, small injection"}
C {lab_pin.sym} 620 830 0 0 {name=l_M24_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 800 0 0 {name=l_M24_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 620 770 0 0 {name=l_M24_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 800 0 0 {name=l_M24_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="nor with rst, series pair"}
C {lab_pin.sym} 20 1030 0 0 {name=l_M27_d sig_type=std_logic lab=senseb}
C {lab_pin.sym} -20 1000 0 0 {name=l_M27_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 970 0 0 {name=l_M27_s sig_type=std_logic lab=sense_stack}
C {lab_pin.sym} 20 1000 0 0 {name=l_M27_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="nor with rst, minimum"}
C {lab_pin.sym} 220 970 0 0 {name=l_M28_d sig_type=std_logic lab=senseb}
C {lab_pin.sym} 180 1000 0 0 {name=l_M28_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 1030 0 0 {name=l_M28_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l_M28_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M29 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="switch gate buffer, minimum"}
C {lab_pin.sym} 420 1030 0 0 {name=l_M29_d sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 380 1000 0 0 {name=l_M29_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 420 970 0 0 {name=l_M29_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l_M29_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="switch gate buffer, minimum"}
C {lab_pin.sym} 620 970 0 0 {name=l_M30_d sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 580 1000 0 0 {name=l_M30_g sig_type=std_logic lab=senseb}
C {lab_pin.sym} 620 1030 0 0 {name=l_M30_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l_M30_b sig_type=std_logic lab=vss}
T {The sense short also closes while rst is high, so the sense capacitors lose the charge
that a code step leaves on them. rst must only be high while the outputs are shorted.} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M31 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="cuts the error tail in pd, short l leaks least"}
C {lab_pin.sym} 1220 970 0 0 {name=l_M31_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 1000 0 0 {name=l_M31_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 1030 0 0 {name=l_M31_s sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 1220 1000 0 0 {name=l_M31_b sig_type=std_logic lab=vss}
