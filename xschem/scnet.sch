v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=x}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vref}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ph1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ph1b}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ph2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=ph2b}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {C1, 20 units} -200 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -520 0 0 {name=C101 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -550 0 0 {name=l10 lab=x}
C {lab_pin.sym} -200 -490 0 0 {name=l11 lab=in}
C {sg13g2_pr/cap_cmim.sym} -120 -520 0 0 {name=C102 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -120 -550 0 0 {name=l12 lab=x}
C {lab_pin.sym} -120 -490 0 0 {name=l13 lab=in}
C {sg13g2_pr/cap_cmim.sym} -40 -520 0 0 {name=C103 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -40 -550 0 0 {name=l14 lab=x}
C {lab_pin.sym} -40 -490 0 0 {name=l15 lab=in}
C {sg13g2_pr/cap_cmim.sym} 40 -520 0 0 {name=C104 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -550 0 0 {name=l16 lab=x}
C {lab_pin.sym} 40 -490 0 0 {name=l17 lab=in}
C {sg13g2_pr/cap_cmim.sym} 120 -520 0 0 {name=C105 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -550 0 0 {name=l18 lab=x}
C {lab_pin.sym} 120 -490 0 0 {name=l19 lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 -520 0 0 {name=C106 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -550 0 0 {name=l20 lab=x}
C {lab_pin.sym} 200 -490 0 0 {name=l21 lab=in}
C {sg13g2_pr/cap_cmim.sym} 280 -520 0 0 {name=C107 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 280 -550 0 0 {name=l22 lab=x}
C {lab_pin.sym} 280 -490 0 0 {name=l23 lab=in}
C {sg13g2_pr/cap_cmim.sym} 360 -520 0 0 {name=C108 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -550 0 0 {name=l24 lab=x}
C {lab_pin.sym} 360 -490 0 0 {name=l25 lab=in}
C {sg13g2_pr/cap_cmim.sym} 440 -520 0 0 {name=C109 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -550 0 0 {name=l26 lab=x}
C {lab_pin.sym} 440 -490 0 0 {name=l27 lab=in}
C {sg13g2_pr/cap_cmim.sym} 520 -520 0 0 {name=C110 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -550 0 0 {name=l28 lab=x}
C {lab_pin.sym} 520 -490 0 0 {name=l29 lab=in}
C {sg13g2_pr/cap_cmim.sym} 600 -520 0 0 {name=C111 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -550 0 0 {name=l30 lab=x}
C {lab_pin.sym} 600 -490 0 0 {name=l31 lab=in}
C {sg13g2_pr/cap_cmim.sym} 680 -520 0 0 {name=C112 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -550 0 0 {name=l32 lab=x}
C {lab_pin.sym} 680 -490 0 0 {name=l33 lab=in}
C {sg13g2_pr/cap_cmim.sym} 760 -520 0 0 {name=C113 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -550 0 0 {name=l34 lab=x}
C {lab_pin.sym} 760 -490 0 0 {name=l35 lab=in}
C {sg13g2_pr/cap_cmim.sym} 840 -520 0 0 {name=C114 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -550 0 0 {name=l36 lab=x}
C {lab_pin.sym} 840 -490 0 0 {name=l37 lab=in}
C {sg13g2_pr/cap_cmim.sym} 920 -520 0 0 {name=C115 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -550 0 0 {name=l38 lab=x}
C {lab_pin.sym} 920 -490 0 0 {name=l39 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1000 -520 0 0 {name=C116 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -550 0 0 {name=l40 lab=x}
C {lab_pin.sym} 1000 -490 0 0 {name=l41 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1080 -520 0 0 {name=C117 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -550 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1080 -490 0 0 {name=l43 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1160 -520 0 0 {name=C118 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -550 0 0 {name=l44 lab=x}
C {lab_pin.sym} 1160 -490 0 0 {name=l45 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1240 -520 0 0 {name=C119 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -550 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1240 -490 0 0 {name=l47 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1320 -520 0 0 {name=C120 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -550 0 0 {name=l48 lab=x}
C {lab_pin.sym} 1320 -490 0 0 {name=l49 lab=in}
T {Square unit of 1.000 pF (1.5 fF/um2 and 0.04 fF/um edge).
The bottom plate (minus) carries the larger parasitic, so it faces in, out, vref or vss, never x or cs.} -200 -440 0 0 0.25 0.25 {}
T {C2, 2 units} -200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -240 0 0 {name=C201 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -270 0 0 {name=l50 lab=x}
C {lab_pin.sym} -200 -210 0 0 {name=l51 lab=out}
C {sg13g2_pr/cap_cmim.sym} -120 -240 0 0 {name=C202 model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -120 -270 0 0 {name=l52 lab=x}
C {lab_pin.sym} -120 -210 0 0 {name=l53 lab=out}
T {Cs} 100 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -240 0 0 {name=C301 model=cap_cmim w=3.55u l=3.55u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -270 0 0 {name=l54 lab=cs}
C {lab_pin.sym} 100 -210 0 0 {name=l55 lab=vref}
T {MIM part of Cs for 25.1 fF effective at tt,
with switch junctions, channel charge and wiring.
Bottom plate on vref rather than vss: Cs samples
its bottom node every clock period, and vss ripple
near fck would fold into the band.} 140 -280 0 0 0.25 0.25 {}
T {S1, phase 1} -200 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -70 0 1 {name=l56 lab=x}
C {lab_pin.sym} -180 -40 0 0 {name=l57 lab=ph1}
C {lab_pin.sym} -140 -10 0 1 {name=l58 lab=cs}
C {lab_pin.sym} -140 -40 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -40 0 0 {name=M2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -10 0 1 {name=l60 lab=x}
C {lab_pin.sym} 20 -40 0 0 {name=l61 lab=ph1b}
C {lab_pin.sym} 60 -70 0 1 {name=l62 lab=cs}
C {lab_pin.sym} 60 -40 0 1 {name=l63 lab=vref}
T {S2, phase 2} 300 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -40 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -70 0 1 {name=l64 lab=cs}
C {lab_pin.sym} 320 -40 0 0 {name=l65 lab=ph2}
C {lab_pin.sym} 360 -10 0 1 {name=l66 lab=out}
C {lab_pin.sym} 360 -40 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -40 0 0 {name=M4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -10 0 1 {name=l68 lab=cs}
C {lab_pin.sym} 520 -40 0 0 {name=l69 lab=ph2b}
C {lab_pin.sym} 560 -70 0 1 {name=l70 lab=out}
C {lab_pin.sym} 560 -40 0 1 {name=l71 lab=vref}
T {W for at most 0.2 MOhm at mid-rail at slow_cold, channel charge under 1 fF of Cs at fast_hot.
The PMOS tunnel two to four times an NMOS's gate current into x, so they are narrower. They share an
n-well on vref, where their junctions at x carry no current.} -200 20 0 0 0.25 0.25 {}
