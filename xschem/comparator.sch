v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTAIL
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="40 ua keeps the kickback short"}
C {lab_pin.sym} 20 570 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 630 2 0 {name=l3 lab=tail_stack}
C {lab_pin.sym} 20 600 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MTAILS
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="stacked to cut pd leakage"}
C {lab_pin.sym} 20 770 2 0 {name=l5 lab=tail_stack}
C {lab_pin.sym} -20 800 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 830 2 0 {name=l7 lab=tail_off}
C {lab_pin.sym} 20 800 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MINP
l=2.5u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="large area for 0.4 mv sigma"}
C {lab_pin.sym} 20 370 2 0 {name=l9 lab=pre_n}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 430 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MINN
l=2.5u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="large area for 0.4 mv sigma"}
C {lab_pin.sym} 280 370 2 0 {name=l13 lab=pre_p}
C {lab_pin.sym} 240 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 280 430 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 280 400 2 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RLOADN
w=2e-6
l=172e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
comment="22 kohm, wide for matching"}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 230 2 0 {name=l18 lab=pre_n}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RLOADP
w=2e-6
l=172e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
comment="22 kohm, wide for matching"}
C {lab_pin.sym} 260 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 260 230 2 0 {name=l20 lab=pre_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MTAIL2
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="20 ua second stage"}
C {lab_pin.sym} 540 770 2 0 {name=l21 lab=tail2}
C {lab_pin.sym} 500 800 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 540 830 2 0 {name=l23 lab=tail2_stack}
C {lab_pin.sym} 540 800 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MTAIL2S
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="stacked to cut pd leakage"}
C {lab_pin.sym} 540 970 2 0 {name=l25 lab=tail2_stack}
C {lab_pin.sym} 500 1000 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 540 1030 2 0 {name=l27 lab=tail2_off}
C {lab_pin.sym} 540 1000 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MMIDP
l=1.25u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="30 um2 keeps its offset small"}
C {lab_pin.sym} 280 770 2 0 {name=l29 lab=mid_n}
C {lab_pin.sym} 240 800 0 0 {name=l30 lab=pre_p}
C {lab_pin.sym} 280 830 2 0 {name=l31 lab=tail2}
C {lab_pin.sym} 280 800 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MMIDN
l=1.25u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="30 um2 keeps its offset small"}
C {lab_pin.sym} 540 570 2 0 {name=l33 lab=mid_p}
C {lab_pin.sym} 500 600 0 0 {name=l34 lab=pre_n}
C {lab_pin.sym} 540 630 2 0 {name=l35 lab=tail2}
C {lab_pin.sym} 540 600 2 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RMIDN
w=1e-6
l=115e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
comment="30 kohm, 0.3 v drop at 10 ua"}
C {lab_pin.sym} 260 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 260 630 2 0 {name=l38 lab=mid_n}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RMIDP
w=1e-6
l=115e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
comment="30 kohm, 0.3 v drop at 10 ua"}
C {lab_pin.sym} 520 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 30 2 0 {name=l40 lab=mid_p}
C {capa.sym} 260 0 0 0 {name=CWMIDP
m=1
value=2f
comment="wire load estimate"}
C {lab_pin.sym} 260 -30 0 0 {name=l41 lab=mid_p}
C {lab_pin.sym} 260 30 2 0 {name=l42 lab=vss}
C {capa.sym} 0 0 0 0 {name=CWMIDN
m=1
value=2f
comment="wire load estimate"}
C {lab_pin.sym} 0 -30 0 0 {name=l43 lab=mid_n}
C {lab_pin.sym} 0 30 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MCLK
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
comment="thick oxide, off in pd"}
C {lab_pin.sym} 800 770 2 0 {name=l45 lab=sa_tail}
C {lab_pin.sym} 760 800 0 0 {name=l46 lab=clock}
C {lab_pin.sym} 800 830 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 800 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MLATP
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="latch offset under 2 mv"}
C {lab_pin.sym} 800 570 2 0 {name=l49 lab=sa_dp}
C {lab_pin.sym} 760 600 0 0 {name=l50 lab=mid_p}
C {lab_pin.sym} 800 630 2 0 {name=l51 lab=sa_tail}
C {lab_pin.sym} 800 600 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MLATN
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="latch offset under 2 mv"}
C {lab_pin.sym} 1060 570 2 0 {name=l53 lab=sa_dn}
C {lab_pin.sym} 1020 600 0 0 {name=l54 lab=mid_n}
C {lab_pin.sym} 1060 630 2 0 {name=l55 lab=sa_tail}
C {lab_pin.sym} 1060 600 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MXNP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="regeneration, low mismatch"}
C {lab_pin.sym} 800 370 2 0 {name=l57 lab=latch_n}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=latch_p}
C {lab_pin.sym} 800 430 2 0 {name=l59 lab=sa_dp}
C {lab_pin.sym} 800 400 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MXNN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="regeneration, low mismatch"}
C {lab_pin.sym} 1060 370 2 0 {name=l61 lab=latch_p}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=latch_n}
C {lab_pin.sym} 1060 430 2 0 {name=l63 lab=sa_dn}
C {lab_pin.sym} 1060 400 2 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MXPP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="regeneration, low mismatch"}
C {lab_pin.sym} 800 170 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l66 lab=latch_p}
C {lab_pin.sym} 800 230 2 0 {name=l67 lab=latch_n}
C {lab_pin.sym} 800 200 2 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MXPN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="regeneration, low mismatch"}
C {lab_pin.sym} 1060 170 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l70 lab=latch_n}
C {lab_pin.sym} 1060 230 2 0 {name=l71 lab=latch_p}
C {lab_pin.sym} 1060 200 2 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MRSTN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="precharge in the low strobe"}
C {lab_pin.sym} 1320 170 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l74 lab=clock}
C {lab_pin.sym} 1320 230 2 0 {name=l75 lab=latch_n}
C {lab_pin.sym} 1320 200 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MRSTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="precharge in the low strobe"}
C {lab_pin.sym} 1580 170 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l78 lab=clock}
C {lab_pin.sym} 1580 230 2 0 {name=l79 lab=latch_p}
C {lab_pin.sym} 1580 200 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MRSTDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="clears the previous decision"}
C {lab_pin.sym} 1320 370 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l82 lab=clock}
C {lab_pin.sym} 1320 430 2 0 {name=l83 lab=sa_dp}
C {lab_pin.sym} 1320 400 2 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MRSTDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="clears the previous decision"}
C {lab_pin.sym} 1580 370 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l86 lab=clock}
C {lab_pin.sym} 1580 430 2 0 {name=l87 lab=sa_dn}
C {lab_pin.sym} 1580 400 2 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MSETP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="weak, low threshold rides out the dip"}
C {lab_pin.sym} 2100 170 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2060 200 0 0 {name=l90 lab=latch_n}
C {lab_pin.sym} 2100 230 2 0 {name=l91 lab=set}
C {lab_pin.sym} 2100 200 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MSETN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="strong, low threshold rides out the dip"}
C {lab_pin.sym} 2100 370 2 0 {name=l93 lab=set}
C {lab_pin.sym} 2060 400 0 0 {name=l94 lab=latch_n}
C {lab_pin.sym} 2100 430 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 2100 400 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 200 0 0 {name=MCLRP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="weak, low threshold rides out the dip"}
C {lab_pin.sym} 2360 170 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l98 lab=latch_p}
C {lab_pin.sym} 2360 230 2 0 {name=l99 lab=clear}
C {lab_pin.sym} 2360 200 2 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=MCLRN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="strong, low threshold rides out the dip"}
C {lab_pin.sym} 2360 370 2 0 {name=l101 lab=clear}
C {lab_pin.sym} 2320 400 0 0 {name=l102 lab=latch_p}
C {lab_pin.sym} 2360 430 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 2360 400 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 0 0 {name=MHP1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="series pair of the nor, long for pd leakage"}
C {lab_pin.sym} 2880 -30 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2840 0 0 0 {name=l106 lab=clear}
C {lab_pin.sym} 2880 30 2 0 {name=l107 lab=nor_p}
C {lab_pin.sym} 2880 0 2 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 200 0 0 {name=MHP2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="series pair of the nor, long for pd leakage"}
C {lab_pin.sym} 2880 170 2 0 {name=l109 lab=nor_p}
C {lab_pin.sym} 2840 200 0 0 {name=l110 lab=hold_n}
C {lab_pin.sym} 2880 230 2 0 {name=l111 lab=hold_p}
C {lab_pin.sym} 2880 200 2 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 400 0 0 {name=MHN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="minimum logic"}
C {lab_pin.sym} 2880 370 2 0 {name=l113 lab=hold_p}
C {lab_pin.sym} 2840 400 0 0 {name=l114 lab=clear}
C {lab_pin.sym} 2880 430 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 2880 400 2 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 400 0 0 {name=MHN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="minimum logic"}
C {lab_pin.sym} 3140 370 2 0 {name=l117 lab=hold_p}
C {lab_pin.sym} 3100 400 0 0 {name=l118 lab=hold_n}
C {lab_pin.sym} 3140 430 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 3140 400 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 0 0 0 {name=MHP3
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="series pair of the nor, long for pd leakage"}
C {lab_pin.sym} 3400 -30 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3360 0 0 0 {name=l122 lab=set}
C {lab_pin.sym} 3400 30 2 0 {name=l123 lab=nor_n}
C {lab_pin.sym} 3400 0 2 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 200 0 0 {name=MHP4
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="series pair of the nor, long for pd leakage"}
C {lab_pin.sym} 3400 170 2 0 {name=l125 lab=nor_n}
C {lab_pin.sym} 3360 200 0 0 {name=l126 lab=hold_p}
C {lab_pin.sym} 3400 230 2 0 {name=l127 lab=hold_n}
C {lab_pin.sym} 3400 200 2 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 400 0 0 {name=MHN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="minimum logic"}
C {lab_pin.sym} 3400 370 2 0 {name=l129 lab=hold_n}
C {lab_pin.sym} 3360 400 0 0 {name=l130 lab=set}
C {lab_pin.sym} 3400 430 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 3400 400 2 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 400 0 0 {name=MHN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="minimum logic"}
C {lab_pin.sym} 3660 370 2 0 {name=l133 lab=hold_n}
C {lab_pin.sym} 3620 400 0 0 {name=l134 lab=hold_p}
C {lab_pin.sym} 3660 430 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 3660 400 2 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 200 0 0 {name=MOUTP
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="drives the logic input, long for pd leakage"}
C {lab_pin.sym} 4180 170 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4140 200 0 0 {name=l138 lab=hold_n}
C {lab_pin.sym} 4180 230 2 0 {name=l139 lab=out}
C {lab_pin.sym} 4180 200 2 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 400 0 0 {name=MOUTN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="drives the logic input"}
C {lab_pin.sym} 4180 370 2 0 {name=l141 lab=out}
C {lab_pin.sym} 4140 400 0 0 {name=l142 lab=hold_n}
C {lab_pin.sym} 4180 430 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 4180 400 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 200 0 0 {name=MDUMP
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="balances the latch load"}
C {lab_pin.sym} 4440 170 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} 4400 200 0 0 {name=l146 lab=hold_p}
C {lab_pin.sym} 4440 230 2 0 {name=l147 lab=dummy}
C {lab_pin.sym} 4440 200 2 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 400 0 0 {name=MDUMN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="balances the latch load"}
C {lab_pin.sym} 4440 370 2 0 {name=l149 lab=dummy}
C {lab_pin.sym} 4400 400 0 0 {name=l150 lab=hold_p}
C {lab_pin.sym} 4440 430 2 0 {name=l151 lab=vss}
C {lab_pin.sym} 4440 400 2 0 {name=l152 lab=vss}
C {capa.sym} 520 200 0 0 {name=CWPREP
m=1
value=2f
comment="wire load estimate"}
C {lab_pin.sym} 520 170 0 0 {name=l153 lab=pre_p}
C {lab_pin.sym} 520 230 2 0 {name=l154 lab=vss}
C {capa.sym} 520 400 0 0 {name=CWPREN
m=1
value=2f
comment="wire load estimate"}
C {lab_pin.sym} 520 370 0 0 {name=l155 lab=pre_n}
C {lab_pin.sym} 520 430 2 0 {name=l156 lab=vss}
C {capa.sym} 1820 200 0 0 {name=CWLATN
m=1
value=1f
comment="wire load estimate"}
C {lab_pin.sym} 1820 170 0 0 {name=l157 lab=latch_n}
C {lab_pin.sym} 1820 230 2 0 {name=l158 lab=vss}
C {capa.sym} 1820 400 0 0 {name=CWLATP
m=1
value=1f
comment="wire load estimate"}
C {lab_pin.sym} 1820 370 0 0 {name=l159 lab=latch_p}
C {lab_pin.sym} 1820 430 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 20 1170 2 0 {name=l_MDP_t lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l_MDP_g lab=strobe}
C {lab_pin.sym} 20 1230 2 0 {name=l_MDP_b lab=strobe_b}
C {lab_pin.sym} 20 1200 2 0 {name=l_MDP_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 20 1370 2 0 {name=l_MDN_t lab=strobe_b}
C {lab_pin.sym} -20 1400 0 0 {name=l_MDN_g lab=strobe}
C {lab_pin.sym} 20 1430 2 0 {name=l_MDN_b lab=vss}
C {lab_pin.sym} 20 1400 2 0 {name=l_MDN_w lab=vss}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RDLY
w=0.5e-6
l=154e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
comment="80 kohm, sets the latch delay"}
C {lab_pin.sym} 260 1170 0 0 {name=l_RDLY_p lab=strobe_b}
C {lab_pin.sym} 260 1230 2 0 {name=l_RDLY_m lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 260 1400 0 0 {name=CDLY
w=18e-6
l=18e-6
model=cap_cmim
spiceprefix=X
m=1
comment="0.49 pf, 39 ns with rdly"}
C {lab_pin.sym} 260 1370 0 0 {name=l_CDLY_p lab=ramp}
C {lab_pin.sym} 260 1430 2 0 {name=l_CDLY_m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MLP
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="long for pd leakage"}
C {lab_pin.sym} 540 1170 2 0 {name=l_MLP_t lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l_MLP_g lab=ramp}
C {lab_pin.sym} 540 1230 2 0 {name=l_MLP_b lab=late}
C {lab_pin.sym} 540 1200 2 0 {name=l_MLP_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MLN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 540 1370 2 0 {name=l_MLN_t lab=late}
C {lab_pin.sym} 500 1400 0 0 {name=l_MLN_g lab=ramp}
C {lab_pin.sym} 540 1430 2 0 {name=l_MLN_b lab=vss}
C {lab_pin.sym} 540 1400 2 0 {name=l_MLN_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MPA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 800 1170 2 0 {name=l_MPA1_t lab=vdd}
C {lab_pin.sym} 760 1200 0 0 {name=l_MPA1_g lab=strobe}
C {lab_pin.sym} 800 1230 2 0 {name=l_MPA1_b lab=clock_b}
C {lab_pin.sym} 800 1200 2 0 {name=l_MPA1_w lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 1060 1170 2 0 {name=l_MPA2_t lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l_MPA2_g lab=late}
C {lab_pin.sym} 1060 1230 2 0 {name=l_MPA2_b lab=clock_b}
C {lab_pin.sym} 1060 1200 2 0 {name=l_MPA2_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 800 1370 2 0 {name=l_MNA1_t lab=clock_b}
C {lab_pin.sym} 760 1400 0 0 {name=l_MNA1_g lab=strobe}
C {lab_pin.sym} 800 1430 2 0 {name=l_MNA1_b lab=nand_x}
C {lab_pin.sym} 800 1400 2 0 {name=l_MNA1_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 1060 1370 2 0 {name=l_MNA2_t lab=nand_x}
C {lab_pin.sym} 1020 1400 0 0 {name=l_MNA2_g lab=late}
C {lab_pin.sym} 1060 1430 2 0 {name=l_MNA2_b lab=vss}
C {lab_pin.sym} 1060 1400 2 0 {name=l_MNA2_w lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MCP
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="drives five latch gates, long for pd leakage"}
C {lab_pin.sym} 1320 1170 2 0 {name=l_MCP_t lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l_MCP_g lab=clock_b}
C {lab_pin.sym} 1320 1230 2 0 {name=l_MCP_b lab=clock}
C {lab_pin.sym} 1320 1200 2 0 {name=l_MCP_w lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MCN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="drives five latch gates"}
C {lab_pin.sym} 1320 1370 2 0 {name=l_MCN_t lab=clock}
C {lab_pin.sym} 1280 1400 0 0 {name=l_MCN_g lab=clock_b}
C {lab_pin.sym} 1320 1430 2 0 {name=l_MCN_b lab=vss}
C {lab_pin.sym} 1320 1400 2 0 {name=l_MCN_w lab=vss}
C {capa.sym} 1560 1200 0 0 {name=CWRAMP
m=1
value=2f
comment="wire load estimate"}
C {lab_pin.sym} 1560 1170 0 0 {name=l_CWRAMP_p lab=ramp}
C {lab_pin.sym} 1560 1230 2 0 {name=l_CWRAMP_m lab=vss}
C {capa.sym} 1560 1400 0 0 {name=CWCLOCK
m=1
value=3f
comment="wire load estimate"}
C {lab_pin.sym} 1560 1370 0 0 {name=l_CWCLOCK_p lab=clock}
C {lab_pin.sym} 1560 1430 2 0 {name=l_CWCLOCK_m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MRAMP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="resets ramp within one strobe low phase"}
C {lab_pin.sym} 2220 1170 2 0 {name=l_MRAMP_t lab=vdd}
C {lab_pin.sym} 2180 1200 0 0 {name=l_MRAMP_g lab=strobe}
C {lab_pin.sym} 2220 1230 2 0 {name=l_MRAMP_b lab=ramp}
C {lab_pin.sym} 2220 1200 2 0 {name=l_MRAMP_w lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MTAILSW
l=0.45u
w=28u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
comment="thick oxide, off in pd, 6 mv drop at tt"}
C {lab_pin.sym} 20 970 2 0 {name=l_MTAILSW_d lab=tail_off}
C {lab_pin.sym} -20 1000 0 0 {name=l_MTAILSW_g lab=biased}
C {lab_pin.sym} 20 1030 2 0 {name=l_MTAILSW_s lab=vss}
C {lab_pin.sym} 20 1000 2 0 {name=l_MTAILSW_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=MTAIL2SW
l=0.45u
w=14u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
comment="thick oxide, off in pd"}
C {lab_pin.sym} 540 1570 2 0 {name=l_MTAIL2SW_d lab=tail2_off}
C {lab_pin.sym} 500 1600 0 0 {name=l_MTAIL2SW_g lab=biased}
C {lab_pin.sym} 540 1630 2 0 {name=l_MTAIL2SW_s lab=vss}
C {lab_pin.sym} 540 1600 2 0 {name=l_MTAIL2SW_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1200 0 0 {name=MBIASP
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
comment="long for pd leakage"}
C {lab_pin.sym} 2880 1170 2 0 {name=l_MBIASP_s lab=vdd}
C {lab_pin.sym} 2840 1200 0 0 {name=l_MBIASP_g lab=pd}
C {lab_pin.sym} 2880 1230 2 0 {name=l_MBIASP_d lab=biased}
C {lab_pin.sym} 2880 1200 2 0 {name=l_MBIASP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1400 0 0 {name=MBIASN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
comment="logic, minimum"}
C {lab_pin.sym} 2880 1370 2 0 {name=l_MBIASN_d lab=biased}
C {lab_pin.sym} 2840 1400 0 0 {name=l_MBIASN_g lab=pd}
C {lab_pin.sym} 2880 1430 2 0 {name=l_MBIASN_s lab=vss}
C {lab_pin.sym} 2880 1400 2 0 {name=l_MBIASN_b lab=vss}
T {the latch clock rises about 27 ns after strobe, so the preamplifier has settled on the held input.
it falls with strobe, and mramp returns the ramp to vdd while strobe is low.} 0 1080 0 0 0.3 0.3 {}
T {pd opens the thick-oxide tail switches through the inverter mbiasp and mbiasn.} 2600 1000 0 0 0.3 0.3 {}
