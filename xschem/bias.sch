v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ntail}
C {opin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 120 0 0 {name=p4 lab=nbias}
C {iopin.sym} -300 160 0 0 {name=p5 lab=iref}
C {ipin.sym} -300 200 0 0 {name=p6 lab=pd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="blocks ibias in pd, wide for the drop at slow, stacked for leakage"}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_d sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_s sig_type=std_logic lab=ibias_stack}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="nbias diode, 10 uA"}
C {lab_pin.sym} 220 -30 0 0 {name=l_M2_d sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l_M2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="holds nbias low in pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l_M3_d sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 30 0 0 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="returns ibias to vdd in pd"}
C {lab_pin.sym} 620 30 0 0 {name=l_M16_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l_M16_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 -30 0 0 {name=l_M16_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l_M16_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="iref sink, 1:1"}
C {lab_pin.sym} 820 -30 0 0 {name=l_M4_d sig_type=std_logic lab=iref_sink}
C {lab_pin.sym} 780 0 0 0 {name=l_M4_g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="pd inverter, off in pd, long l"}
C {lab_pin.sym} 1020 30 0 0 {name=l_M5_d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 980 0 0 0 {name=l_M5_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_M5_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="pd inverter, minimum"}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M6_d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1180 0 0 0 {name=l_M6_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l_M6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_M6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="one tail unit, feeds the mirror"}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M7_d sig_type=std_logic lab=pgate_sink}
C {lab_pin.sym} 1380 0 0 0 {name=l_M7_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1420 30 0 0 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_M7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M8 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="mirror diode, one unit"}
C {lab_pin.sym} 20 230 0 0 {name=l_M8_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=l_M8_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 170 0 0 {name=l_M8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_M8_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M9 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one unit into the edge diode"}
C {lab_pin.sym} 220 230 0 0 {name=l_M9_d sig_type=std_logic lab=kgate}
C {lab_pin.sym} 180 200 0 0 {name=l_M9_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 170 0 0 {name=l_M9_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l_M9_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M10 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one unit into the replica"}
C {lab_pin.sym} 420 230 0 0 {name=l_M10_d sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 200 0 0 {name=l_M10_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 170 0 0 {name=l_M10_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l_M10_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="turns the mirror off in pd"}
C {lab_pin.sym} 620 230 0 0 {name=l_M11_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 200 0 0 {name=l_M11_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 170 0 0 {name=l_M11_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l_M11_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="quarter unit, gate a vov above ntail"}
C {lab_pin.sym} 820 170 0 0 {name=l_M12_d sig_type=std_logic lab=kgate}
C {lab_pin.sym} 780 200 0 0 {name=l_M12_g sig_type=std_logic lab=kgate}
C {lab_pin.sym} 820 230 0 0 {name=l_M12_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_M12_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="follower, one unit"}
C {lab_pin.sym} 1020 170 0 0 {name=l_M13_d sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 980 200 0 0 {name=l_M13_g sig_type=std_logic lab=kgate}
C {lab_pin.sym} 1020 230 0 0 {name=l_M13_s sig_type=std_logic lab=source}
C {lab_pin.sym} 1020 200 0 0 {name=l_M13_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M14 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="tail replica, two units"}
C {lab_pin.sym} 1220 170 0 0 {name=l_M14_d sig_type=std_logic lab=source}
C {lab_pin.sym} 1180 200 0 0 {name=l_M14_g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1220 230 0 0 {name=l_M14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l_M14_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M15 w=1.25u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="input replica, main pair density"}
C {lab_pin.sym} 1420 170 0 0 {name=l_M15_d sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 200 0 0 {name=l_M15_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 230 0 0 {name=l_M15_s sig_type=std_logic lab=source}
C {lab_pin.sym} 1420 200 0 0 {name=l_M15_b sig_type=std_logic lab=vss}
C {capa.sym} 0 400 0 0 {name=C1 value=3f m=1 comment="wire load estimate"}
C {lab_pin.sym} 0 370 0 0 {name=l_C1_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 430 0 0 {name=l_C1_m sig_type=std_logic lab=vss}
C {capa.sym} 200 400 0 0 {name=C2 value=3f m=1 comment="wire load estimate"}
C {lab_pin.sym} 200 370 0 0 {name=l_C2_p sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 430 0 0 {name=l_C2_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSW1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="second off device on ibias in pd, wide for the drop at slow"}
C {lab_pin.sym} 420 370 0 0 {name=l_MSW1_d sig_type=std_logic lab=ibias_stack}
C {lab_pin.sym} 380 400 0 0 {name=l_MSW1_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 430 0 0 {name=l_MSW1_s sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 400 0 0 {name=l_MSW1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MSW4 w=480u l=0.45u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X comment="isolates iref in pd, thick oxide for its leakage, wide so m4 keeps its drain voltage"}
C {lab_pin.sym} 620 370 0 0 {name=l_MSW4_d sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 400 0 0 {name=l_MSW4_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 430 0 0 {name=l_MSW4_s sig_type=std_logic lab=iref_sink}
C {lab_pin.sym} 620 400 0 0 {name=l_MSW4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSW7 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="second off device over m7 in pd, wide so m7 keeps its drain voltage"}
C {lab_pin.sym} 820 370 0 0 {name=l_MSW7_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 400 0 0 {name=l_MSW7_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 430 0 0 {name=l_MSW7_s sig_type=std_logic lab=pgate_sink}
C {lab_pin.sym} 820 400 0 0 {name=l_MSW7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MSW13 w=6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="second off device over the follower in pd, long l"}
C {lab_pin.sym} 1020 430 0 0 {name=l_MSW13_d sig_type=std_logic lab=follower_drain}
C {lab_pin.sym} 980 400 0 0 {name=l_MSW13_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 370 0 0 {name=l_MSW13_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l_MSW13_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M1P w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="pmos half of the ibias switch, carries the pin charge at wake where m1 saturates at slow"}
C {lab_pin.sym} 1220 430 0 0 {name=l_M1P_d sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 400 0 0 {name=l_M1P_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 370 0 0 {name=l_M1P_s sig_type=std_logic lab=ibias_stack}
C {lab_pin.sym} 1220 400 0 0 {name=l_M1P_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MSW1P w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="pmos half of the second switch, long l against leakage in pd"}
C {lab_pin.sym} 1420 430 0 0 {name=l_MSW1P_d sig_type=std_logic lab=ibias_stack}
C {lab_pin.sym} 1380 400 0 0 {name=l_MSW1P_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 370 0 0 {name=l_MSW1P_s sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 400 0 0 {name=l_MSW1P_b sig_type=std_logic lab=vdd}
