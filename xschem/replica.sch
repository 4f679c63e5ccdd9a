v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=refp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=refn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 120 0 0 {name=p4 lab=rst_int}
C {ipin.sym} -300 160 0 0 {name=p5 lab=chop}
C {ipin.sym} -300 200 0 0 {name=p6 lab=strobe}
C {opin.sym} -300 240 0 0 {name=p7 lab=ia}
C {opin.sym} -300 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -300 320 0 0 {name=p9 lab=oa}
C {iopin.sym} -300 360 0 0 {name=p10 lab=ob}
C {opin.sym} -300 400 0 0 {name=p11 lab=cp}
C {opin.sym} -300 440 0 0 {name=p12 lab=cn}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1 comment="2 kohm unit, k = 2/4"}
C {lab_pin.sym} 0 -30 0 0 {name=l_R1_p sig_type=std_logic lab=refp}
C {lab_pin.sym} 0 30 0 0 {name=l_R1_m sig_type=std_logic lab=dp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1 comment="2 kohm unit, k = 2/4"}
C {lab_pin.sym} 200 -30 0 0 {name=l_R2_p sig_type=std_logic lab=dp}
C {lab_pin.sym} 200 30 0 0 {name=l_R2_m sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1 comment="2 kohm unit, k = 2/4"}
C {lab_pin.sym} 400 -30 0 0 {name=l_R3_p sig_type=std_logic lab=r2}
C {lab_pin.sym} 400 30 0 0 {name=l_R3_m sig_type=std_logic lab=dn}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1 comment="2 kohm unit, k = 2/4"}
C {lab_pin.sym} 600 -30 0 0 {name=l_R4_p sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 30 0 0 {name=l_R4_m sig_type=std_logic lab=refn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 820 -30 0 0 {name=l_MRIN_d sig_type=std_logic lab=rstb}
C {lab_pin.sym} 780 0 0 0 {name=l_MRIN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 820 30 0 0 {name=l_MRIN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_MRIN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MRIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MRIP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l_MRIP_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 1020 30 0 0 {name=l_MRIP_d sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 0 0 0 {name=l_MRIP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MENN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MENN1_d sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 0 0 0 {name=l_MENN1_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 1220 30 0 0 {name=l_MENN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_MENN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MENN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MENN2_d sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 0 0 0 {name=l_MENN2_g sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1420 30 0 0 {name=l_MENN2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_MENN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MENP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 20 170 0 0 {name=l_MENP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l_MENP1_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 20 230 0 0 {name=l_MENP1_d sig_type=std_logic lab=menx}
C {lab_pin.sym} 20 200 0 0 {name=l_MENP1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MENP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 220 170 0 0 {name=l_MENP2_s sig_type=std_logic lab=menx}
C {lab_pin.sym} 180 200 0 0 {name=l_MENP2_g sig_type=std_logic lab=strobe}
C {lab_pin.sym} 220 230 0 0 {name=l_MENP2_d sig_type=std_logic lab=en}
C {lab_pin.sym} 220 200 0 0 {name=l_MENP2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MENIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 420 170 0 0 {name=l_MENIN_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 200 0 0 {name=l_MENIN_g sig_type=std_logic lab=en}
C {lab_pin.sym} 420 230 0 0 {name=l_MENIN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l_MENIN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MENIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 620 170 0 0 {name=l_MENIP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l_MENIP_g sig_type=std_logic lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l_MENIP_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 200 0 0 {name=l_MENIP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MC1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 820 170 0 0 {name=l_MC1N_d sig_type=std_logic lab=chopd1}
C {lab_pin.sym} 780 200 0 0 {name=l_MC1N_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 820 230 0 0 {name=l_MC1N_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_MC1N_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MC1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 1020 170 0 0 {name=l_MC1P_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l_MC1P_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 1020 230 0 0 {name=l_MC1P_d sig_type=std_logic lab=chopd1}
C {lab_pin.sym} 1020 200 0 0 {name=l_MC1P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MC2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 1220 170 0 0 {name=l_MC2N_d sig_type=std_logic lab=chopd2}
C {lab_pin.sym} 1180 200 0 0 {name=l_MC2N_g sig_type=std_logic lab=chopd1}
C {lab_pin.sym} 1220 230 0 0 {name=l_MC2N_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l_MC2N_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MC2P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 1420 170 0 0 {name=l_MC2P_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l_MC2P_g sig_type=std_logic lab=chopd1}
C {lab_pin.sym} 1420 230 0 0 {name=l_MC2P_d sig_type=std_logic lab=chopd2}
C {lab_pin.sym} 1420 200 0 0 {name=l_MC2P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MC3N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 20 370 0 0 {name=l_MC3N_d sig_type=std_logic lab=chopb}
C {lab_pin.sym} -20 400 0 0 {name=l_MC3N_g sig_type=std_logic lab=chopd2}
C {lab_pin.sym} 20 430 0 0 {name=l_MC3N_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l_MC3N_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MC3P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="delay for break before make"}
C {lab_pin.sym} 220 370 0 0 {name=l_MC3P_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l_MC3P_g sig_type=std_logic lab=chopd2}
C {lab_pin.sym} 220 430 0 0 {name=l_MC3P_d sig_type=std_logic lab=chopb}
C {lab_pin.sym} 220 400 0 0 {name=l_MC3P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MGAN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 420 370 0 0 {name=l_MGAN1_d sig_type=std_logic lab=ga}
C {lab_pin.sym} 380 400 0 0 {name=l_MGAN1_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 430 0 0 {name=l_MGAN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l_MGAN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MGAN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 620 370 0 0 {name=l_MGAN2_d sig_type=std_logic lab=ga}
C {lab_pin.sym} 580 400 0 0 {name=l_MGAN2_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 620 430 0 0 {name=l_MGAN2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l_MGAN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MGAP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 820 370 0 0 {name=l_MGAP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l_MGAP1_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 430 0 0 {name=l_MGAP1_d sig_type=std_logic lab=mgax}
C {lab_pin.sym} 820 400 0 0 {name=l_MGAP1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MGAP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1020 370 0 0 {name=l_MGAP2_s sig_type=std_logic lab=mgax}
C {lab_pin.sym} 980 400 0 0 {name=l_MGAP2_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 1020 430 0 0 {name=l_MGAP2_d sig_type=std_logic lab=ga}
C {lab_pin.sym} 1020 400 0 0 {name=l_MGAP2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MGAIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1220 370 0 0 {name=l_MGAIN_d sig_type=std_logic lab=gab}
C {lab_pin.sym} 1180 400 0 0 {name=l_MGAIN_g sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 430 0 0 {name=l_MGAIN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l_MGAIN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MGAIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1420 370 0 0 {name=l_MGAIP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l_MGAIP_g sig_type=std_logic lab=ga}
C {lab_pin.sym} 1420 430 0 0 {name=l_MGAIP_d sig_type=std_logic lab=gab}
C {lab_pin.sym} 1420 400 0 0 {name=l_MGAIP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MGBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 20 570 0 0 {name=l_MGBN1_d sig_type=std_logic lab=gb}
C {lab_pin.sym} -20 600 0 0 {name=l_MGBN1_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l_MGBN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l_MGBN1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MGBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 220 570 0 0 {name=l_MGBN2_d sig_type=std_logic lab=gb}
C {lab_pin.sym} 180 600 0 0 {name=l_MGBN2_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 220 630 0 0 {name=l_MGBN2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_MGBN2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MGBP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 420 570 0 0 {name=l_MGBP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l_MGBP1_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 630 0 0 {name=l_MGBP1_d sig_type=std_logic lab=mgbx}
C {lab_pin.sym} 420 600 0 0 {name=l_MGBP1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MGBP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 620 570 0 0 {name=l_MGBP2_s sig_type=std_logic lab=mgbx}
C {lab_pin.sym} 580 600 0 0 {name=l_MGBP2_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 620 630 0 0 {name=l_MGBP2_d sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 600 0 0 {name=l_MGBP2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MGBIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 820 570 0 0 {name=l_MGBIN_d sig_type=std_logic lab=gbb}
C {lab_pin.sym} 780 600 0 0 {name=l_MGBIN_g sig_type=std_logic lab=gb}
C {lab_pin.sym} 820 630 0 0 {name=l_MGBIN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l_MGBIN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MGBIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="logic, minimum"}
C {lab_pin.sym} 1020 570 0 0 {name=l_MGBIP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l_MGBIP_g sig_type=std_logic lab=gb}
C {lab_pin.sym} 1020 630 0 0 {name=l_MGBIP_d sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1020 600 0 0 {name=l_MGBIP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 1220 570 0 0 {name=l_MIAN_d sig_type=std_logic lab=dp}
C {lab_pin.sym} 1180 600 0 0 {name=l_MIAN_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1220 630 0 0 {name=l_MIAN_s sig_type=std_logic lab=ia}
C {lab_pin.sym} 1220 600 0 0 {name=l_MIAN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MIAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 1420 570 0 0 {name=l_MIAP_s sig_type=std_logic lab=ia}
C {lab_pin.sym} 1380 600 0 0 {name=l_MIAP_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 1420 630 0 0 {name=l_MIAP_d sig_type=std_logic lab=dp}
C {lab_pin.sym} 1420 600 0 0 {name=l_MIAP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MIBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 20 770 0 0 {name=l_MIBN_d sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l_MIBN_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 830 0 0 {name=l_MIBN_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 800 0 0 {name=l_MIBN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MIBP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 220 770 0 0 {name=l_MIBP_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 800 0 0 {name=l_MIBP_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 220 830 0 0 {name=l_MIBP_d sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 800 0 0 {name=l_MIBP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MICN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 420 770 0 0 {name=l_MICN_d sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 800 0 0 {name=l_MICN_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 420 830 0 0 {name=l_MICN_s sig_type=std_logic lab=ia}
C {lab_pin.sym} 420 800 0 0 {name=l_MICN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MICP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 620 770 0 0 {name=l_MICP_s sig_type=std_logic lab=ia}
C {lab_pin.sym} 580 800 0 0 {name=l_MICP_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 620 830 0 0 {name=l_MICP_d sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 800 0 0 {name=l_MICP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MIDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 820 770 0 0 {name=l_MIDN_d sig_type=std_logic lab=dp}
C {lab_pin.sym} 780 800 0 0 {name=l_MIDN_g sig_type=std_logic lab=chop}
C {lab_pin.sym} 820 830 0 0 {name=l_MIDN_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 800 0 0 {name=l_MIDN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MIDP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="small, divider sets the impedance"}
C {lab_pin.sym} 1020 770 0 0 {name=l_MIDP_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 800 0 0 {name=l_MIDP_g sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1020 830 0 0 {name=l_MIDP_d sig_type=std_logic lab=dp}
C {lab_pin.sym} 1020 800 0 0 {name=l_MIDP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MOAN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 1220 770 0 0 {name=l_MOAN_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 800 0 0 {name=l_MOAN_g sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 830 0 0 {name=l_MOAN_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 800 0 0 {name=l_MOAN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MOAP w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 1420 770 0 0 {name=l_MOAP_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 1380 800 0 0 {name=l_MOAP_g sig_type=std_logic lab=gab}
C {lab_pin.sym} 1420 830 0 0 {name=l_MOAP_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 800 0 0 {name=l_MOAP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MOBN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 20 970 0 0 {name=l_MOBN_d sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 1000 0 0 {name=l_MOBN_g sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 1030 0 0 {name=l_MOBN_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1000 0 0 {name=l_MOBN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MOBP w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 220 970 0 0 {name=l_MOBP_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 1000 0 0 {name=l_MOBP_g sig_type=std_logic lab=gab}
C {lab_pin.sym} 220 1030 0 0 {name=l_MOBP_d sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 1000 0 0 {name=l_MOBP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MOCN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 420 970 0 0 {name=l_MOCN_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 380 1000 0 0 {name=l_MOCN_g sig_type=std_logic lab=gb}
C {lab_pin.sym} 420 1030 0 0 {name=l_MOCN_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 1000 0 0 {name=l_MOCN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MOCP w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 620 970 0 0 {name=l_MOCP_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 1000 0 0 {name=l_MOCP_g sig_type=std_logic lab=gbb}
C {lab_pin.sym} 620 1030 0 0 {name=l_MOCP_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 620 1000 0 0 {name=l_MOCP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MODN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 820 970 0 0 {name=l_MODN_d sig_type=std_logic lab=ob}
C {lab_pin.sym} 780 1000 0 0 {name=l_MODN_g sig_type=std_logic lab=gb}
C {lab_pin.sym} 820 1030 0 0 {name=l_MODN_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 1000 0 0 {name=l_MODN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MODP w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="in series with the ota, keeps its drop small"}
C {lab_pin.sym} 1020 970 0 0 {name=l_MODP_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 1000 0 0 {name=l_MODP_g sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1020 1030 0 0 {name=l_MODP_d sig_type=std_logic lab=ob}
C {lab_pin.sym} 1020 1000 0 0 {name=l_MODP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MSD1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="holds the short past the switches"}
C {lab_pin.sym} 1220 970 0 0 {name=l_MSD1N_d sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1180 1000 0 0 {name=l_MSD1N_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1030 0 0 {name=l_MSD1N_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l_MSD1N_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MSD1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="holds the short past the switches"}
C {lab_pin.sym} 1420 970 0 0 {name=l_MSD1P_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l_MSD1P_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1030 0 0 {name=l_MSD1P_d sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l_MSD1P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSD2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="holds the short past the switches"}
C {lab_pin.sym} 20 1170 0 0 {name=l_MSD2N_d sig_type=std_logic lab=idle}
C {lab_pin.sym} -20 1200 0 0 {name=l_MSD2N_g sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 20 1230 0 0 {name=l_MSD2N_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l_MSD2N_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MSD2P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="holds the short past the switches"}
C {lab_pin.sym} 220 1170 0 0 {name=l_MSD2P_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l_MSD2P_g sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 220 1230 0 0 {name=l_MSD2P_d sig_type=std_logic lab=idle}
C {lab_pin.sym} 220 1200 0 0 {name=l_MSD2P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSHN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="shorts the idle ota outputs"}
C {lab_pin.sym} 420 1170 0 0 {name=l_MSHN_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 380 1200 0 0 {name=l_MSHN_g sig_type=std_logic lab=idle}
C {lab_pin.sym} 420 1230 0 0 {name=l_MSHN_s sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 1200 0 0 {name=l_MSHN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MSHP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="shorts the idle ota outputs"}
C {lab_pin.sym} 620 1170 0 0 {name=l_MSHP_s sig_type=std_logic lab=ob}
C {lab_pin.sym} 580 1200 0 0 {name=l_MSHP_g sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 620 1230 0 0 {name=l_MSHP_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 620 1200 0 0 {name=l_MSHP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MRAN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clears 11.8 pf within the reset"}
C {lab_pin.sym} 820 1170 0 0 {name=l_MRAN_d sig_type=std_logic lab=xp}
C {lab_pin.sym} 780 1200 0 0 {name=l_MRAN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 820 1230 0 0 {name=l_MRAN_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 1200 0 0 {name=l_MRAN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MRAP w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clears 11.8 pf within the reset"}
C {lab_pin.sym} 1020 1170 0 0 {name=l_MRAP_s sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 1200 0 0 {name=l_MRAP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 1230 0 0 {name=l_MRAP_d sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 1200 0 0 {name=l_MRAP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MRON w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="ties the plates to the ota common mode"}
C {lab_pin.sym} 1220 1170 0 0 {name=l_MRON_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 1200 0 0 {name=l_MRON_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 1220 1230 0 0 {name=l_MRON_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 1200 0 0 {name=l_MRON_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MROP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="ties the plates to the ota common mode"}
C {lab_pin.sym} 1420 1170 0 0 {name=l_MROP_s sig_type=std_logic lab=xp}
C {lab_pin.sym} 1380 1200 0 0 {name=l_MROP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 1230 0 0 {name=l_MROP_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 1200 0 0 {name=l_MROP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MRCN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clears 4.9 pf within the reset"}
C {lab_pin.sym} 20 1370 0 0 {name=l_MRCN_d sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 1400 0 0 {name=l_MRCN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 20 1430 0 0 {name=l_MRCN_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1400 0 0 {name=l_MRCN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MRCP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clears 4.9 pf within the reset"}
C {lab_pin.sym} 220 1370 0 0 {name=l_MRCP_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 180 1400 0 0 {name=l_MRCP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 1430 0 0 {name=l_MRCP_d sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 1400 0 0 {name=l_MRCP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MRDN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clears 4.9 pf within the reset"}
C {lab_pin.sym} 420 1370 0 0 {name=l_MRDN_d sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 1400 0 0 {name=l_MRDN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 420 1430 0 0 {name=l_MRDN_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 420 1400 0 0 {name=l_MRDN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MRDP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clears 4.9 pf within the reset"}
C {lab_pin.sym} 620 1370 0 0 {name=l_MRDP_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 580 1400 0 0 {name=l_MRDP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 1430 0 0 {name=l_MRDP_d sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 1400 0 0 {name=l_MRDP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MREN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference plate, reset side"}
C {lab_pin.sym} 820 1370 0 0 {name=l_MREN_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 780 1400 0 0 {name=l_MREN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 820 1430 0 0 {name=l_MREN_s sig_type=std_logic lab=refp}
C {lab_pin.sym} 820 1400 0 0 {name=l_MREN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MREP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="reference plate, reset side"}
C {lab_pin.sym} 1020 1370 0 0 {name=l_MREP_s sig_type=std_logic lab=refp}
C {lab_pin.sym} 980 1400 0 0 {name=l_MREP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 1430 0 0 {name=l_MREP_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 1400 0 0 {name=l_MREP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MRFN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference plate, flipped"}
C {lab_pin.sym} 1220 1370 0 0 {name=l_MRFN_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1180 1400 0 0 {name=l_MRFN_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 1430 0 0 {name=l_MRFN_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 1220 1400 0 0 {name=l_MRFN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MRFP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="reference plate, flipped"}
C {lab_pin.sym} 1420 1370 0 0 {name=l_MRFP_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 1380 1400 0 0 {name=l_MRFP_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 1420 1430 0 0 {name=l_MRFP_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1420 1400 0 0 {name=l_MRFP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MRGN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference plate, reset side"}
C {lab_pin.sym} 20 1570 0 0 {name=l_MRGN_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1600 0 0 {name=l_MRGN_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 20 1630 0 0 {name=l_MRGN_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1600 0 0 {name=l_MRGN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MRGP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="reference plate, reset side"}
C {lab_pin.sym} 220 1570 0 0 {name=l_MRGP_s sig_type=std_logic lab=refn}
C {lab_pin.sym} 180 1600 0 0 {name=l_MRGP_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 1630 0 0 {name=l_MRGP_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 220 1600 0 0 {name=l_MRGP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MRHN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference plate, flipped"}
C {lab_pin.sym} 420 1570 0 0 {name=l_MRHN_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 380 1600 0 0 {name=l_MRHN_g sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 1630 0 0 {name=l_MRHN_s sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 1600 0 0 {name=l_MRHN_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MRHP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="reference plate, flipped"}
C {lab_pin.sym} 620 1570 0 0 {name=l_MRHP_s sig_type=std_logic lab=refp}
C {lab_pin.sym} 580 1600 0 0 {name=l_MRHP_g sig_type=std_logic lab=rst_int}
C {lab_pin.sym} 620 1630 0 0 {name=l_MRHP_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 620 1600 0 0 {name=l_MRHP_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CR1 w=62u l=62u model=cap_cmim spiceprefix=X m=1 comment="half of c_rep, trimmed to centre tt, slow and fast"}
C {lab_pin.sym} 800 1570 0 0 {name=l_CR1_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 1630 0 0 {name=l_CR1_m sig_type=std_logic lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CR2 w=62u l=62u model=cap_cmim spiceprefix=X m=1 comment="half of c_rep, flipped plates"}
C {lab_pin.sym} 1000 1570 0 0 {name=l_CR2_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 1630 0 0 {name=l_CR2_m sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CSP1 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 1200 1570 0 0 {name=l_CSP1_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 1630 0 0 {name=l_CSP1_m sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CSN1 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 1400 1570 0 0 {name=l_CSN1_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 1400 1630 0 0 {name=l_CSN1_m sig_type=std_logic lab=cn}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CSP2 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 0 1770 0 0 {name=l_CSP2_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1830 0 0 {name=l_CSP2_m sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CSN2 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 200 1770 0 0 {name=l_CSN2_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 200 1830 0 0 {name=l_CSN2_m sig_type=std_logic lab=cn}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CSP3 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 400 1770 0 0 {name=l_CSP3_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 400 1830 0 0 {name=l_CSP3_m sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CSN3 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 600 1770 0 0 {name=l_CSN3_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 1830 0 0 {name=l_CSN3_m sig_type=std_logic lab=cn}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CSP4 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 800 1770 0 0 {name=l_CSP4_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 1830 0 0 {name=l_CSP4_m sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CSN4 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="signal coupling, one of four"}
C {lab_pin.sym} 1000 1770 0 0 {name=l_CSN4_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 1830 0 0 {name=l_CSN4_m sig_type=std_logic lab=cn}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CRP1 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="reference step, trips at vref/2"}
C {lab_pin.sym} 1200 1770 0 0 {name=l_CRP1_p sig_type=std_logic lab=rp}
C {lab_pin.sym} 1200 1830 0 0 {name=l_CRP1_m sig_type=std_logic lab=cp}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CRN1 w=22.4u l=22.4u model=cap_cmim spiceprefix=X m=1 comment="reference step, trips at vref/2"}
C {lab_pin.sym} 1400 1770 0 0 {name=l_CRN1_p sig_type=std_logic lab=rn}
C {lab_pin.sym} 1400 1830 0 0 {name=l_CRN1_m sig_type=std_logic lab=cn}
C {capa.sym} 0 2000 0 0 {name=CW1 value=5f m=1 comment="wire load estimate"}
C {lab_pin.sym} 0 1970 0 0 {name=l_CW1_p sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 2030 0 0 {name=l_CW1_m sig_type=std_logic lab=vss}
C {capa.sym} 200 2000 0 0 {name=CW2 value=5f m=1 comment="wire load estimate"}
C {lab_pin.sym} 200 1970 0 0 {name=l_CW2_p sig_type=std_logic lab=xn}
C {lab_pin.sym} 200 2030 0 0 {name=l_CW2_m sig_type=std_logic lab=vss}
C {capa.sym} 400 2000 0 0 {name=CW3 value=3f m=1 comment="wire load estimate"}
C {lab_pin.sym} 400 1970 0 0 {name=l_CW3_p sig_type=std_logic lab=cp}
C {lab_pin.sym} 400 2030 0 0 {name=l_CW3_m sig_type=std_logic lab=vss}
C {capa.sym} 600 2000 0 0 {name=CW4 value=3f m=1 comment="wire load estimate"}
C {lab_pin.sym} 600 1970 0 0 {name=l_CW4_p sig_type=std_logic lab=cn}
C {lab_pin.sym} 600 2030 0 0 {name=l_CW4_m sig_type=std_logic lab=vss}
C {capa.sym} 800 2000 0 0 {name=CW5 value=2f m=1 comment="wire load estimate"}
C {lab_pin.sym} 800 1970 0 0 {name=l_CW5_p sig_type=std_logic lab=ia}
C {lab_pin.sym} 800 2030 0 0 {name=l_CW5_m sig_type=std_logic lab=vss}
C {capa.sym} 1000 2000 0 0 {name=CW6 value=2f m=1 comment="wire load estimate"}
C {lab_pin.sym} 1000 1970 0 0 {name=l_CW6_p sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 2030 0 0 {name=l_CW6_m sig_type=std_logic lab=vss}
T {vcm is left unconnected. in reset the plates are shorted and tied to the ota output common mode instead, because a reset to vcm kicked vcm by up to 0.3 V.} -300 -120 0 0 0.3 0.3 {}
