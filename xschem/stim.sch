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
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=in}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=spg}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l9 lab=vdd}
T {3.2u for 2 kOhm at mid-rail, slow_cold} 60 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=sng}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vss}
T {1.5u for 2 kOhm at mid-rail, slow_cold} 60 20 0 0 0.25 0.25 {}
T {GATE BUFFER FOR SP} -600 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 160 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 190 0 1 {name=l14 lab=spb}
C {lab_pin.sym} -520 160 0 0 {name=l15 lab=sp}
C {lab_pin.sym} -480 130 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -480 160 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 280 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 250 0 1 {name=l18 lab=spb}
C {lab_pin.sym} -520 280 0 0 {name=l19 lab=sp}
C {lab_pin.sym} -480 310 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -480 280 0 1 {name=l21 lab=vss}
T {0.6u/0.3u input stage, light load on the driver of sp} -560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 160 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 190 0 1 {name=l22 lab=spg}
C {lab_pin.sym} -360 160 0 0 {name=l23 lab=spb}
C {lab_pin.sym} -320 130 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -320 160 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 250 0 1 {name=l26 lab=spg}
C {lab_pin.sym} -360 280 0 0 {name=l27 lab=spb}
C {lab_pin.sym} -320 310 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -320 280 0 1 {name=l29 lab=vss}
T {1u/0.5u drives the 8 fF gate of M1 in under 0.1 ns and holds it at vdd in readout} -400 370 0 0 0.2 0.2 {}
T {GATE BUFFER FOR SN} -300 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 160 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l30 lab=snb}
C {lab_pin.sym} -220 160 0 0 {name=l31 lab=sn}
C {lab_pin.sym} -180 130 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -180 160 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 280 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 250 0 1 {name=l34 lab=snb}
C {lab_pin.sym} -220 280 0 0 {name=l35 lab=sn}
C {lab_pin.sym} -180 310 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -180 280 0 1 {name=l37 lab=vss}
T {0.6u/0.3u input stage, light load on the driver of sn} -260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 160 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 190 0 1 {name=l38 lab=sng}
C {lab_pin.sym} -60 160 0 0 {name=l39 lab=snb}
C {lab_pin.sym} -20 130 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 160 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 280 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 1 {name=l42 lab=sng}
C {lab_pin.sym} -60 280 0 0 {name=l43 lab=snb}
C {lab_pin.sym} -20 310 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -20 280 0 1 {name=l45 lab=vss}
T {1u/0.5u drives the gate of M2 and holds it at vss in readout} -100 370 0 0 0.2 0.2 {}
