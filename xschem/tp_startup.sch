v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: no PTAT current} 160 -370 0 0 0.25 0.25 {}
T {NOR} 1380 -370 0 0 0.25 0.25 {}
T {injector} 2060 -370 0 0 0.25 0.25 {}
T {EN unused: ENB alone gates the injector} 120 -450 0 0 0.2 0.2 {}
T {EN low: sen to VSS, inj low, no current} 120 150 0 0 0.2 0.2 {}
N 100 -300 220 -300 {lab=VDD}
N 220 -300 340 -300 {lab=VDD}
N 340 -300 1420 -300 {lab=VDD}
N 1420 -300 1540 -300 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 220 -200 340 -200 {lab=VDD}
N 340 -300 340 -200 {lab=VDD}
N 1420 -300 1420 -250 {lab=VDD}
N 1420 -220 1540 -220 {lab=VDD}
N 1420 -120 1540 -120 {lab=VDD}
N 1540 -300 1540 -220 {lab=VDD}
N 1540 -220 1540 -120 {lab=VDD}
N 140 -200 180 -200 {lab=pg}
N 2120 -80 2120 -140 {lab=pg}
N 2120 -140 2400 -140 {lab=pg}
N 220 -170 220 -120 {lab=sen}
N 220 -120 220 -90 {lab=sen}
N 220 -120 640 -120 {lab=sen}
N 640 -120 640 -90 {lab=sen}
N 640 -120 1020 -120 {lab=sen}
N 1020 -120 1020 -90 {lab=sen}
N 1020 -120 1340 -120 {lab=sen}
N 1340 -120 1380 -120 {lab=sen}
N 1340 -120 1340 20 {lab=sen}
N 1340 20 1380 20 {lab=sen}
N 220 -30 220 10 {lab=npd}
N 100 -60 140 -60 {lab=pc}
N 140 -60 180 -60 {lab=pc}
N 140 -60 140 40 {lab=pc}
N 140 40 180 40 {lab=pc}
N 1420 -190 1420 -150 {lab=ya}
N 1420 -90 1420 -50 {lab=inj}
N 1420 -50 1420 -10 {lab=inj}
N 1420 -50 1780 -50 {lab=inj}
N 1780 -50 1780 -10 {lab=inj}
N 1780 -50 2080 -50 {lab=inj}
N 220 -60 340 -60 {lab=VSS}
N 220 40 340 40 {lab=VSS}
N 340 -60 340 40 {lab=VSS}
N 340 40 340 300 {lab=VSS}
N 220 70 220 300 {lab=VSS}
N 640 -30 640 300 {lab=VSS}
N 640 -60 760 -60 {lab=VSS}
N 760 -60 760 300 {lab=VSS}
N 1020 -30 1020 300 {lab=VSS}
N 1020 -60 1140 -60 {lab=VSS}
N 1140 -60 1140 300 {lab=VSS}
N 1420 50 1420 300 {lab=VSS}
N 1420 20 1540 20 {lab=VSS}
N 1540 20 1540 300 {lab=VSS}
N 1780 50 1780 300 {lab=VSS}
N 1780 20 1900 20 {lab=VSS}
N 1900 20 1900 300 {lab=VSS}
N 2120 -20 2120 300 {lab=VSS}
N 2120 -50 2240 -50 {lab=VSS}
N 2240 -50 2240 300 {lab=VSS}
N 100 300 220 300 {lab=VSS}
N 220 300 340 300 {lab=VSS}
N 340 300 640 300 {lab=VSS}
N 640 300 760 300 {lab=VSS}
N 760 300 1020 300 {lab=VSS}
N 1020 300 1140 300 {lab=VSS}
N 1140 300 1420 300 {lab=VSS}
N 1420 300 1540 300 {lab=VSS}
N 1540 300 1780 300 {lab=VSS}
N 1780 300 1900 300 {lab=VSS}
N 1900 300 2120 300 {lab=VSS}
N 2120 300 2240 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPus l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense copy: two units, no cascode} 360 -210 0 0 0.2 0.2 {}
T {on as soon as pg falls} 360 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MNpd1 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull-down 0.45u/200u} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MNpd2 l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lower half, gate on pc} 360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=MNhy l=100u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis while injecting} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MNrst l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: sen to VSS} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -220 0 0 {name=MPi1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR pull-up, ENB leg} 1560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=MPi2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR pull-up, sen leg} 1560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MNi1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR pull-down, sen leg} 1560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 20 0 0 {name=MNi2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ENB leg: off while EN low} 1920 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -50 0 0 {name=MNinj l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 3 uA into pg:} 2260 -40 0 0 0.2 0.2 {}
T {no overdrive of the core,} 2260 -25 0 0 0.2 0.2 {}
T {pA off at fast} 2260 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -200 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 -60 0 0 {name=l2 sig_type=std_logic lab=inj}
C {lab_pin.sym} 980 -60 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1380 -220 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1740 20 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 900 -120 0 0 {name=l6 sig_type=std_logic lab=sen}
C {lab_wire.sym} 220 -10 0 0 {name=l7 sig_type=std_logic lab=npd}
C {lab_wire.sym} 1420 -170 0 0 {name=l8 sig_type=std_logic lab=ya}
C {lab_wire.sym} 1660 -50 0 0 {name=l9 sig_type=std_logic lab=inj}
C {iopin.sym} 100 -300 2 0 {name=p1 lab=VDD}
C {iopin.sym} 100 300 2 0 {name=p2 lab=VSS}
C {ipin.sym} 100 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 120 0 0 {name=p4 lab=ENB}
C {iopin.sym} 2400 -140 0 0 {name=p5 lab=pg}
C {ipin.sym} 100 -60 0 0 {name=p6 lab=pc}
