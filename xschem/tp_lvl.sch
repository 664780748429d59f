v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en_lv -> EN, ENB: VDD logic} 160 -370 0 0 0.25 0.25 {}
T {up -> osc_lv: VDD_CORE logic} 160 260 0 0 0.25 0.25 {}
N 100 -300 220 -300 {lab=VDD}
N 220 -300 340 -300 {lab=VDD}
N 340 -300 520 -300 {lab=VDD}
N 520 -300 760 -300 {lab=VDD}
N 760 -300 880 -300 {lab=VDD}
N 880 -300 1060 -300 {lab=VDD}
N 1060 -300 1180 -300 {lab=VDD}
N 1180 -300 1360 -300 {lab=VDD}
N 1360 -300 1480 -300 {lab=VDD}
N 1480 -300 1800 -300 {lab=VDD}
N 1800 -300 1920 -300 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 220 -200 340 -200 {lab=VDD}
N 340 -300 340 -200 {lab=VDD}
N 520 -300 520 -170 {lab=VDD}
N 760 -300 760 -230 {lab=VDD}
N 760 -200 880 -200 {lab=VDD}
N 880 -300 880 -200 {lab=VDD}
N 1060 -300 1060 -230 {lab=VDD}
N 1060 -200 1180 -200 {lab=VDD}
N 1180 -300 1180 -200 {lab=VDD}
N 1360 -300 1360 -230 {lab=VDD}
N 1360 -200 1480 -200 {lab=VDD}
N 1480 -300 1480 -200 {lab=VDD}
N 1800 -300 1800 -230 {lab=VDD}
N 1800 -200 1920 -200 {lab=VDD}
N 1920 -300 1920 -200 {lab=VDD}
N 80 -80 140 -80 {lab=en_lv}
N 140 -200 180 -200 {lab=en_lv}
N 140 50 180 50 {lab=en_lv}
N 140 -200 140 -80 {lab=en_lv}
N 140 -80 140 50 {lab=en_lv}
N 220 -170 220 -80 {lab=n1}
N 220 -80 220 20 {lab=n1}
N 220 -80 520 -80 {lab=n1}
N 520 -110 520 -80 {lab=n1}
N 520 -80 680 -80 {lab=n1}
N 680 -200 740 -200 {lab=n1}
N 680 50 740 50 {lab=n1}
N 680 -200 680 -80 {lab=n1}
N 680 -80 680 50 {lab=n1}
N 760 -170 760 -80 {lab=n2}
N 760 -80 760 20 {lab=n2}
N 760 -80 980 -80 {lab=n2}
N 980 -200 1040 -200 {lab=n2}
N 980 50 1040 50 {lab=n2}
N 980 -200 980 -80 {lab=n2}
N 980 -80 980 50 {lab=n2}
N 1680 -80 1720 -80 {lab=n2}
N 1720 -200 1780 -200 {lab=n2}
N 1720 50 1780 50 {lab=n2}
N 1720 -200 1720 -80 {lab=n2}
N 1720 -80 1720 50 {lab=n2}
N 1060 -170 1060 -80 {lab=n3}
N 1060 -80 1060 20 {lab=n3}
N 1060 -80 1280 -80 {lab=n3}
N 1280 -200 1340 -200 {lab=n3}
N 1280 50 1340 50 {lab=n3}
N 1280 -200 1280 -80 {lab=n3}
N 1280 -80 1280 50 {lab=n3}
N 1360 -170 1360 -80 {lab=EN}
N 1360 -80 1360 20 {lab=EN}
N 1360 -80 1560 -80 {lab=EN}
N 1800 -170 1800 -80 {lab=ENB}
N 1800 -80 1800 20 {lab=ENB}
N 1800 -80 2000 -80 {lab=ENB}
N 220 80 220 200 {lab=VSS}
N 220 50 340 50 {lab=VSS}
N 340 50 340 200 {lab=VSS}
N 760 80 760 200 {lab=VSS}
N 760 50 880 50 {lab=VSS}
N 880 50 880 200 {lab=VSS}
N 1060 80 1060 200 {lab=VSS}
N 1060 50 1180 50 {lab=VSS}
N 1180 50 1180 200 {lab=VSS}
N 1360 80 1360 200 {lab=VSS}
N 1360 50 1480 50 {lab=VSS}
N 1480 50 1480 200 {lab=VSS}
N 1800 80 1800 200 {lab=VSS}
N 1800 50 1920 50 {lab=VSS}
N 1920 50 1920 200 {lab=VSS}
N 100 200 220 200 {lab=VSS}
N 220 200 340 200 {lab=VSS}
N 340 200 760 200 {lab=VSS}
N 760 200 880 200 {lab=VSS}
N 880 200 1060 200 {lab=VSS}
N 1060 200 1180 200 {lab=VSS}
N 1180 200 1360 200 {lab=VSS}
N 1360 200 1480 200 {lab=VSS}
N 1480 200 1800 200 {lab=VSS}
N 1800 200 1920 200 {lab=VSS}
N 100 340 420 340 {lab=VDD_CORE}
N 420 340 540 340 {lab=VDD_CORE}
N 540 340 720 340 {lab=VDD_CORE}
N 720 340 840 340 {lab=VDD_CORE}
N 420 340 420 410 {lab=VDD_CORE}
N 420 440 540 440 {lab=VDD_CORE}
N 540 340 540 440 {lab=VDD_CORE}
N 720 340 720 410 {lab=VDD_CORE}
N 720 440 840 440 {lab=VDD_CORE}
N 840 340 840 440 {lab=VDD_CORE}
N 260 560 340 560 {lab=up}
N 340 440 380 440 {lab=up}
N 340 690 380 690 {lab=up}
N 340 440 340 560 {lab=up}
N 340 560 340 690 {lab=up}
N 420 470 420 560 {lab=x}
N 420 560 420 660 {lab=x}
N 420 560 640 560 {lab=x}
N 640 440 680 440 {lab=x}
N 640 690 680 690 {lab=x}
N 640 440 640 560 {lab=x}
N 640 560 640 690 {lab=x}
N 720 470 720 560 {lab=osc_lv}
N 720 560 720 660 {lab=osc_lv}
N 720 560 900 560 {lab=osc_lv}
N 420 720 420 840 {lab=VSS}
N 420 690 540 690 {lab=VSS}
N 540 690 540 840 {lab=VSS}
N 720 720 720 840 {lab=VSS}
N 720 690 840 690 {lab=VSS}
N 840 690 840 840 {lab=VSS}
N 260 840 420 840 {lab=VSS}
N 420 840 540 840 {lab=VSS}
N 540 840 720 840 {lab=VSS}
N 720 840 840 840 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 50 0 0 {name=MNe l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down: ~20 uA at slow, -40 C,} 230 -50 0 0 0.2 0.2 {}
T {50x the weak pull-up} 230 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPw l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up: ~0.3 uA; EN low} 230 -150 0 0 0.2 0.2 {}
T {while en_lv or VDD_CORE is 0 V} 230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -140 0 0 {name=Cn1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {24 fF to VDD: n1 follows} 535 -250 0 0 0.2 0.2 {}
T {a fast VDD ramp} 535 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 50 0 0 {name=MNi1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {INV1: small gate, quick pull-up} 770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -200 0 0 {name=MPi1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INV1} 770 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 50 0 0 {name=MNi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {INV2} 1070 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -200 0 0 {name=MPi2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INV2} 1070 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 50 0 0 {name=MNi3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN driver: 0.3 pF line} 1370 -50 0 0 0.2 0.2 {}
T {(30 hv gates) in ~2 ns} 1370 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -200 0 0 {name=MPi3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN driver} 1370 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 50 0 0 {name=MNi4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ENB driver: 0.3 pF line} 1810 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -200 0 0 {name=MPi4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ENB driver} 1810 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 690 0 0 {name=MNj1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {J1: hv gate takes up at VDD} 430 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 440 0 0 {name=MPj1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {J1: Vsg = VDD_CORE (1.08 V slow),} 430 495 0 0 0.2 0.2 {}
T {bulk on source: no body effect} 430 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 690 0 0 {name=MNj2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {J2: drives the 1.2 V flop} 730 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 440 0 0 {name=MPj2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {J2: bulk on source} 730 495 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -80 0 0 {name=l1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 840 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 -80 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_wire.sym} 920 -80 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_wire.sym} 1220 -80 0 0 {name=l5 sig_type=std_logic lab=n3}
C {lab_wire.sym} 580 560 0 0 {name=l6 sig_type=std_logic lab=x}
C {iopin.sym} 100 -300 2 0 {name=p1 lab=VDD}
C {iopin.sym} 100 200 2 0 {name=p2 lab=VSS}
C {iopin.sym} 100 340 2 0 {name=p3 lab=VDD_CORE}
C {ipin.sym} 80 -80 0 0 {name=p4 lab=en_lv}
C {ipin.sym} 260 560 0 0 {name=p5 lab=up}
C {opin.sym} 1560 -80 0 0 {name=p6 lab=EN}
C {opin.sym} 2000 -80 0 0 {name=p7 lab=ENB}
C {opin.sym} 900 560 0 0 {name=p8 lab=osc_lv}
