v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=pbias}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=2u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vdd}
T {tail, 4.5 bias units, MW takes a quarter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1 l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=p11 lab=cs}
C {lab_pin.sym} 240 0 0 0 {name=p12 lab=inn}
C {lab_pin.sym} 280 30 0 1 {name=p13 lab=d1}
C {lab_pin.sym} 280 0 0 1 {name=p14 lab=vw}
T {200 um2 for flicker; forward-biased well, Vsg 0.27 V at slow_cold} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=p15 lab=cs}
C {lab_pin.sym} 500 0 0 0 {name=p16 lab=inp}
C {lab_pin.sym} 540 30 0 1 {name=p17 lab=d2}
C {lab_pin.sym} 540 0 0 1 {name=p18 lab=vw}
T {matches M1} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN1 l=10u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p19 lab=d1}
C {lab_pin.sym} 760 0 0 0 {name=p20 lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=p22 lab=vss}
T {fold sink, three units, long for flicker} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2 l=10u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=p23 lab=d2}
C {lab_pin.sym} 1020 0 0 0 {name=p24 lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p26 lab=vss}
T {matches MN1} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNC1 l=1u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=p27 lab=m3}
C {lab_pin.sym} -20 220 0 0 {name=p28 lab=vcn}
C {lab_pin.sym} 20 250 0 1 {name=p29 lab=d1}
C {lab_pin.sym} 20 220 0 1 {name=p30 lab=d1}
T {own p-well on d1, so d1 = vref - 2 Vgs holds at any vref; 7.6u balances ff against tt once the switches leak less} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNC2 l=1u w=7.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=p31 lab=o1}
C {lab_pin.sym} 240 220 0 0 {name=p32 lab=vcn}
C {lab_pin.sym} 280 250 0 1 {name=p33 lab=d2}
C {lab_pin.sym} 280 220 0 1 {name=p34 lab=d2}
T {matches MNC1, own p-well on d2} 220 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MP3 l=6u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=p36 lab=m3}
C {lab_pin.sym} 540 250 0 1 {name=p37 lab=p3}
C {lab_pin.sym} 540 220 0 1 {name=p38 lab=vdd}
T {mirror, 48 um2 for flicker} 480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MP4 l=6u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=p40 lab=m3}
C {lab_pin.sym} 800 250 0 1 {name=p41 lab=p4}
C {lab_pin.sym} 800 220 0 1 {name=p42 lab=vdd}
T {matches MP3} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPC3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=p43 lab=p3}
C {lab_pin.sym} 1020 220 0 0 {name=p44 lab=vcp}
C {lab_pin.sym} 1060 250 0 1 {name=p45 lab=m3}
C {lab_pin.sym} 1060 220 0 1 {name=p46 lab=vdd}
T {cascode} 1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPC4 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=p47 lab=p4}
C {lab_pin.sym} -20 440 0 0 {name=p48 lab=vcp}
C {lab_pin.sym} 20 470 0 1 {name=p49 lab=o1}
C {lab_pin.sym} 20 440 0 1 {name=p50 lab=vdd}
T {cascode, matches MPC3} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MBN1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 240 440 0 0 {name=p52 lab=pbias}
C {lab_pin.sym} 280 470 0 1 {name=p53 lab=vbn}
C {lab_pin.sym} 280 440 0 1 {name=p54 lab=vdd}
T {one bias unit} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MBN2 l=10u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=p55 lab=vbn}
C {lab_pin.sym} 500 440 0 0 {name=p56 lab=vbn}
C {lab_pin.sym} 540 470 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=p58 lab=vss}
T {sink reference, one unit} 480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MBP1 l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=p60 lab=vcp}
C {lab_pin.sym} 800 470 0 1 {name=p61 lab=vcp}
C {lab_pin.sym} 800 440 0 1 {name=p62 lab=vdd}
T {splits Vsg of M6 between MP4 and MPC4} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MBP2 l=10u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=p63 lab=vcp}
C {lab_pin.sym} 1020 440 0 0 {name=p64 lab=vbn}
C {lab_pin.sym} 1060 470 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=p66 lab=vss}
T {one unit} 1000 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MF1 l=1u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=p68 lab=inp}
C {lab_pin.sym} 20 690 0 1 {name=p69 lab=vcn}
C {lab_pin.sym} 20 660 0 1 {name=p70 lab=vcn}
T {follower in its own p-well, vcn = vref - Vgs} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MF2 l=10u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=p71 lab=vcn}
C {lab_pin.sym} 240 660 0 0 {name=p72 lab=vbn}
C {lab_pin.sym} 280 690 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=p74 lab=vss}
T {one unit} 220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MFB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 500 660 0 0 {name=p76 lab=vfb}
C {lab_pin.sym} 540 690 0 1 {name=p77 lab=vcn}
C {lab_pin.sym} 540 660 0 1 {name=p78 lab=vss}
T {floor on vcn at slow_cold, off at tt and fast_hot} 480 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MFD0 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 760 660 0 0 {name=p80 lab=pbias}
C {lab_pin.sym} 800 690 0 1 {name=p81 lab=vfb}
C {lab_pin.sym} 800 660 0 1 {name=p82 lab=vdd}
T {one unit} 740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MFD1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=p83 lab=vfb}
C {lab_pin.sym} 1020 660 0 0 {name=p84 lab=vfb}
C {lab_pin.sym} 1060 690 0 1 {name=p85 lab=vfm}
C {lab_pin.sym} 1060 660 0 1 {name=p86 lab=vss}
T {two Vgs for the floor} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MFD2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=p87 lab=vfm}
C {lab_pin.sym} -20 880 0 0 {name=p88 lab=vfm}
C {lab_pin.sym} 20 910 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=p90 lab=vss}
T {matches MFD1} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=MW l=2.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=p91 lab=cs}
C {lab_pin.sym} 240 880 0 0 {name=p92 lab=vw}
C {lab_pin.sym} 280 910 0 1 {name=p93 lab=vw}
C {lab_pin.sym} 280 880 0 1 {name=p94 lab=cs}
T {well one Vsg below cs; follows cs, so no supply ripple reaches x through the pair's Cgb} 220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MWS l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=p95 lab=vw}
C {lab_pin.sym} 500 880 0 0 {name=p96 lab=vbn}
C {lab_pin.sym} 540 910 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=p98 lab=vss}
T {quarter unit} 480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=M6 l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=p99 lab=vdd}
C {lab_pin.sym} 760 880 0 0 {name=p100 lab=o1}
C {lab_pin.sym} 800 910 0 1 {name=p101 lab=out}
C {lab_pin.sym} 800 880 0 1 {name=p102 lab=vdd}
T {Vsg leaves room for MP4 and MPC4 at fast_hot} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M7 l=10u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=p103 lab=out}
C {lab_pin.sym} 1020 880 0 0 {name=p104 lab=vbn}
C {lab_pin.sym} 1060 910 0 1 {name=p105 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=p106 lab=vss}
T {eight units (8 uA)} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RZ w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=p107 lab=o1}
C {lab_pin.sym} 0 1130 0 1 {name=p108 lab=z}
T {50 kOhm, left-half-plane zero near crossover} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CC model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=p109 lab=z}
C {lab_pin.sym} 260 1130 0 1 {name=p110 lab=out}
T {Miller 1.0 pF for GBW at slow_cold, bottom plate on out} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=p111 lab=inn}
C {lab_pin.sym} 520 1130 0 1 {name=p112 lab=vss}
T {wire} 480 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=p113 lab=o1}
C {lab_pin.sym} 780 1130 0 1 {name=p114 lab=vss}
T {wire} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=p115 lab=out}
C {lab_pin.sym} 1040 1130 0 1 {name=p116 lab=vss}
T {wire} 1000 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=p117 lab=cs}
C {lab_pin.sym} 0 1350 0 1 {name=p118 lab=vss}
T {wire} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1320 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=p119 lab=d1}
C {lab_pin.sym} 260 1350 0 1 {name=p120 lab=vss}
T {wire} 220 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1320 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=p121 lab=d2}
C {lab_pin.sym} 520 1350 0 1 {name=p122 lab=vss}
T {wire} 480 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1320 0 0 {name=CW7 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 780 1290 0 1 {name=p123 lab=vw}
C {lab_pin.sym} 780 1350 0 1 {name=p124 lab=vss}
T {n-well of the pair to substrate, estimate} 740 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1320 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 1 {name=p125 lab=vcn}
C {lab_pin.sym} 1040 1350 0 1 {name=p126 lab=vss}
T {wire to the cascode gates} 1000 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 1600 0 0 {name=DW1 model=isolbox l=8u w=7u spiceprefix=X}
C {lab_pin.sym} 0 1540 0 1 {name=p127 lab=d1}
C {lab_pin.sym} 0 1600 0 1 {name=p128 lab=d1}
C {lab_pin.sym} 0 1660 0 1 {name=p129 lab=vss}
T {p-well of MNC1 with its n-well ring on d1: a ring on vdd let the op settle at d1 = -0.86 V} -40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 260 1600 0 0 {name=DW2 model=isolbox l=8u w=7u spiceprefix=X}
C {lab_pin.sym} 260 1540 0 1 {name=p130 lab=d2}
C {lab_pin.sym} 260 1600 0 1 {name=p131 lab=d2}
C {lab_pin.sym} 260 1660 0 1 {name=p132 lab=vss}
T {p-well and ring of MNC2 on d2} 220 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 520 1600 0 0 {name=DW3 model=isolbox l=9u w=8u spiceprefix=X}
C {lab_pin.sym} 520 1540 0 1 {name=p133 lab=vcn}
C {lab_pin.sym} 520 1600 0 1 {name=p134 lab=vcn}
C {lab_pin.sym} 520 1660 0 1 {name=p135 lab=vss}
T {p-well and ring of MF1 on vcn} 480 1690 0 0 0.2 0.2 {}
