v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=sp}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=sn}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {STIMULATION PAIR} -100 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=spg}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=vdd}
T {3.2u for 2 kOhm at mid-rail, slow_cold} 60 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=sng}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {1.5u for 2 kOhm at mid-rail, slow_cold} 60 20 0 0 0.25 0.25 {}
T {PMOS GATE, LOW ONLY FOR EN HIGH AND SP/SN = 0/0} -900 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 160 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -880 160 0 0 {name=l10 lab=sp}
C {lab_pin.sym} -840 190 0 1 {name=l11 lab=nor_mid}
C {lab_pin.sym} -840 160 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 280 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 250 0 1 {name=l13 lab=nor_mid}
C {lab_pin.sym} -880 280 0 0 {name=l14 lab=sn}
C {lab_pin.sym} -840 310 0 1 {name=l15 lab=spa}
C {lab_pin.sym} -840 280 0 1 {name=l16 lab=vdd}
T {series pair at 1.2u, as strong as one 0.6u} -900 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 130 0 1 {name=l17 lab=spa}
C {lab_pin.sym} -720 160 0 0 {name=l18 lab=sp}
C {lab_pin.sym} -680 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -680 160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 280 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 250 0 1 {name=l21 lab=spa}
C {lab_pin.sym} -720 280 0 0 {name=l22 lab=sn}
C {lab_pin.sym} -680 310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -680 280 0 1 {name=l24 lab=vss}
T {0.3u each, the load on sp and sn stays light} -740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 160 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -560 160 0 0 {name=l26 lab=en}
C {lab_pin.sym} -520 190 0 1 {name=l27 lab=spg}
C {lab_pin.sym} -520 160 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 160 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -400 160 0 0 {name=l30 lab=spa}
C {lab_pin.sym} -360 190 0 1 {name=l31 lab=spg}
C {lab_pin.sym} -360 160 0 1 {name=l32 lab=vdd}
T {1u each, holds the gate of M1 at vdd alone} -580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 280 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 250 0 1 {name=l33 lab=spg}
C {lab_pin.sym} -560 280 0 0 {name=l34 lab=spa}
C {lab_pin.sym} -520 310 0 1 {name=l35 lab=nand_mid}
C {lab_pin.sym} -520 280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 370 0 1 {name=l37 lab=nand_mid}
C {lab_pin.sym} -560 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} -520 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -520 400 0 1 {name=l40 lab=vss}
T {series pair at 1u, turns the 8 fF gate of M1 on in under 0.1 ns} -580 450 0 0 0.2 0.2 {}
T {NMOS GATE, HIGH ONLY FOR EN HIGH AND SP/SN = 1/1} -900 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 600 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -880 600 0 0 {name=l42 lab=en}
C {lab_pin.sym} -840 630 0 1 {name=l43 lab=snb}
C {lab_pin.sym} -840 600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 600 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -720 600 0 0 {name=l46 lab=sp}
C {lab_pin.sym} -680 630 0 1 {name=l47 lab=snb}
C {lab_pin.sym} -680 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -560 600 0 0 {name=l50 lab=sn}
C {lab_pin.sym} -520 630 0 1 {name=l51 lab=snb}
C {lab_pin.sym} -520 600 0 1 {name=l52 lab=vdd}
T {0.6u each, any low input holds snb high} -900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 740 0 0 {name=M14 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 710 0 1 {name=l53 lab=snb}
C {lab_pin.sym} -880 740 0 0 {name=l54 lab=sn}
C {lab_pin.sym} -840 770 0 1 {name=l55 lab=nand3_top}
C {lab_pin.sym} -840 740 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 860 0 0 {name=M15 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 830 0 1 {name=l57 lab=nand3_top}
C {lab_pin.sym} -880 860 0 0 {name=l58 lab=sp}
C {lab_pin.sym} -840 890 0 1 {name=l59 lab=nand3_bottom}
C {lab_pin.sym} -840 860 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 980 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 950 0 1 {name=l61 lab=nand3_bottom}
C {lab_pin.sym} -880 980 0 0 {name=l62 lab=en}
C {lab_pin.sym} -840 1010 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -840 980 0 1 {name=l64 lab=vss}
T {three in series at 0.9u, as strong as one 0.3u} -900 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 740 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 710 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -400 740 0 0 {name=l66 lab=snb}
C {lab_pin.sym} -360 770 0 1 {name=l67 lab=sng}
C {lab_pin.sym} -360 740 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 860 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 830 0 1 {name=l69 lab=sng}
C {lab_pin.sym} -400 860 0 0 {name=l70 lab=snb}
C {lab_pin.sym} -360 890 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -360 860 0 1 {name=l72 lab=vss}
T {1u/0.5u drives the gate of M2 and holds it at vss in readout} -420 910 0 0 0.2 0.2 {}
