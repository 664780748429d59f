v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tp_mirror: cascoded PTAT source and NMOS sink steered between vc and dumps near 2 Vbe; CT 2 pF.} -200 -230 0 0 0.3 0.3 {}
T {upb switches both vc sides and the sink dump, up the source dump, so each pair breaks before it makes. A boost adds about 3 I0 to vc from enable to the first fall of up.} -200 -190 0 0 0.2 0.2 {}
T {DUMP BIAS} -80 -80 0 0 0.3 0.3 {}
T {SOURCE AND ITS DUMP} 340 -80 0 0 0.3 0.3 {}
T {SINK AND ITS DUMP} 860 -80 0 0 0.3 0.3 {}
T {TIMING CAPACITOR} 1500 -80 0 0 0.3 0.3 {}
T {FIRST-CHARGE BOOST} 1960 -80 0 0 0.3 0.3 {}
T {armed is set while EN is low and cleared in the first down phase, once vc is above Vtn, so not at enable while vc is still at 0 V.} 1960 -55 0 0 0.2 0.2 {}
T {It stays a leaky dynamic node with one switch on vc: a latch fed by up, or a floating node between two boost switches, cost the enabled operating point.} 1960 -37 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 80 0 0 {name=MP1u l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MP1c l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=MP1e l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 440 0 1 {name=MPs1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 440 0 0 {name=MPs2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 380 600 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 380 720 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 80 0 0 {name=MPw l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MPwe l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 440 0 0 {name=MNr l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 80 0 0 {name=MP2u l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 200 0 0 {name=MP2c l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 320 0 0 {name=MP2e l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3240 300 0 0 {name=R1 w=0.5e-6 l=54e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 740 0 0 {name=MN2c l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 860 0 0 {name=MN2u l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 860 0 1 {name=MN3u l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 740 0 1 {name=MN3c l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 600 0 1 {name=MNk1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 600 2 1 {name=MPk2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 420 0 0 {name=MNf l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 860 0 0 {name=MNb l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 620 0 0 {name=MNdm l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 620 0 0 {name=MNcl l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 620 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MPbu l=3u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPbt l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 740 0 0 {name=MNbt1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 860 0 0 {name=MNbt2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 80 0 0 {name=MPbt1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 80 0 0 {name=MPbt2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 80 0 0 {name=MPar l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 740 0 0 {name=MNac1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 860 0 0 {name=MNac2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 860 0 0 {name=MNal l=16u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 700 0 0 {name=Car model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 440 0 0 {name=MNpr l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 860 0 0 {name=MNpg l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 860 0 0 {name=MNpd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 960 0 1 {name=p2 lab=VSS}
C {ipin.sym} 2580 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -120 440 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 30 0 0 {name=p5 lab=pg}
C {ipin.sym} -200 145 0 0 {name=p6 lab=pc}
C {ipin.sym} 2120 400 0 0 {name=p7 lab=up}
C {ipin.sym} 720 440 2 0 {name=p8 lab=upb}
C {iopin.sym} 2080 510 0 0 {name=p9 lab=vc}
N -200 0 2680 0 {lab=VDD}
N -200 960 3080 960 {lab=VSS}
N -200 30 1980 30 {lab=pg}
N -200 145 900 145 {lab=pc}
N 120 0 120 50 {lab=VDD}
N 120 80 130 80 {lab=VDD}
N 120 200 130 200 {lab=VDD}
N 130 0 130 200 {lab=VDD}
N 80 80 80 30 {lab=pg}
N 80 200 50 200 {lab=ENB}
C {lab_pin.sym} 50 200 0 0 {name=l1 sig_type=std_logic lab=ENB}
N 120 110 120 170 {lab=vw}
C {lab_wire.sym} 120 140 0 0 {name=l2 sig_type=std_logic lab=vw}
N 120 230 120 410 {lab=vr}
C {lab_wire.sym} 120 260 0 0 {name=l3 sig_type=std_logic lab=vr}
N 80 440 60 440 {lab=vr}
N 60 440 60 380 {lab=vr}
N 60 380 120 380 {lab=vr}
N 120 440 130 440 {lab=VSS}
N 130 440 130 960 {lab=VSS}
N 120 470 120 520 {lab=dp}
N 120 520 400 520 {lab=dp}
N -40 300 120 300 {lab=vr}
N -40 300 -40 410 {lab=vr}
N -40 470 -40 960 {lab=VSS}
N -40 440 -30 440 {lab=VSS}
N -30 440 -30 960 {lab=VSS}
N -80 440 -120 440 {lab=ENB}
N 520 0 520 50 {lab=VDD}
N 520 80 530 80 {lab=VDD}
N 520 200 530 200 {lab=VDD}
N 520 320 530 320 {lab=VDD}
N 530 0 530 320 {lab=VDD}
N 480 80 480 30 {lab=pg}
N 480 200 480 145 {lab=pc}
N 480 320 450 320 {lab=ENB}
C {lab_pin.sym} 450 320 0 0 {name=l4 sig_type=std_logic lab=ENB}
N 520 110 520 170 {lab=a1}
C {lab_wire.sym} 520 140 0 0 {name=l5 sig_type=std_logic lab=a1}
N 520 230 520 290 {lab=a2}
C {lab_wire.sym} 520 260 0 0 {name=l6 sig_type=std_logic lab=a2}
N 520 350 520 390 {lab=ps}
N 400 390 640 390 {lab=ps}
C {lab_wire.sym} 460 390 0 0 {name=l7 sig_type=std_logic lab=ps}
N 400 390 400 410 {lab=ps}
N 640 390 640 410 {lab=ps}
N 360 440 330 440 {lab=up}
C {lab_pin.sym} 330 440 0 0 {name=l8 sig_type=std_logic lab=up}
N 400 440 410 440 {lab=dp}
N 410 440 410 470 {lab=dp}
N 410 470 400 470 {lab=dp}
N 640 440 630 440 {lab=dp}
N 630 440 630 500 {lab=dp}
N 630 500 400 500 {lab=dp}
N 680 440 720 440 {lab=upb}
N 400 470 400 570 {lab=dp}
C {lab_wire.sym} 400 485 0 0 {name=l9 sig_type=std_logic lab=dp}
N 360 600 340 600 {lab=dp}
N 340 600 340 550 {lab=dp}
N 340 550 400 550 {lab=dp}
N 400 630 400 690 {lab=dq}
C {lab_wire.sym} 400 655 0 0 {name=l10 sig_type=std_logic lab=dq}
N 360 720 340 720 {lab=dq}
N 340 720 340 670 {lab=dq}
N 340 670 400 670 {lab=dq}
N 400 750 400 960 {lab=VSS}
N 400 600 460 600 {lab=VSS}
N 400 720 460 720 {lab=VSS}
N 460 600 460 960 {lab=VSS}
N 940 0 940 50 {lab=VDD}
N 940 80 950 80 {lab=VDD}
N 940 200 950 200 {lab=VDD}
N 940 320 950 320 {lab=VDD}
N 950 0 950 320 {lab=VDD}
N 900 80 900 30 {lab=pg}
N 900 200 900 145 {lab=pc}
N 900 320 870 320 {lab=ENB}
C {lab_pin.sym} 870 320 0 0 {name=l11 sig_type=std_logic lab=ENB}
N 940 110 940 170 {lab=b1}
C {lab_wire.sym} 940 140 0 0 {name=l12 sig_type=std_logic lab=b1}
N 940 230 940 290 {lab=b2}
C {lab_wire.sym} 940 260 0 0 {name=l13 sig_type=std_logic lab=b2}
N 940 350 940 400 {lab=nbc}
C {lab_pin.sym} 940 400 0 0 {name=l14 sig_type=std_logic lab=nbc}
N 640 470 640 570 {lab=vc}
N 640 510 2080 510 {lab=vc}
C {lab_wire.sym} 1320 510 0 0 {name=l15 sig_type=std_logic lab=vc}
N 680 600 800 600 {lab=upb}
C {lab_wire.sym} 760 600 0 0 {name=l16 sig_type=std_logic lab=upb}
N 840 600 850 600 {lab=dn}
N 850 600 850 570 {lab=dn}
N 850 570 840 570 {lab=dn}
N 640 630 640 710 {lab=ns}
N 840 630 840 660 {lab=ns}
N 640 660 840 660 {lab=ns}
C {lab_wire.sym} 760 660 0 0 {name=l17 sig_type=std_logic lab=ns}
N 640 770 640 830 {lab=y3}
C {lab_wire.sym} 640 800 0 0 {name=l18 sig_type=std_logic lab=y3}
N 640 890 640 960 {lab=VSS}
N 640 600 630 600 {lab=VSS}
N 640 740 630 740 {lab=VSS}
N 640 860 630 860 {lab=VSS}
N 630 600 630 960 {lab=VSS}
N 680 740 900 740 {lab=nbc}
C {lab_wire.sym} 800 740 0 0 {name=l19 sig_type=std_logic lab=nbc}
N 680 860 900 860 {lab=ng}
N 940 710 940 690 {lab=ng}
N 740 690 1200 690 {lab=ng}
N 740 690 740 860 {lab=ng}
C {lab_wire.sym} 1040 690 0 0 {name=l20 sig_type=std_logic lab=ng}
N 940 770 940 830 {lab=y2}
C {lab_wire.sym} 940 800 0 0 {name=l21 sig_type=std_logic lab=y2}
N 940 890 940 960 {lab=VSS}
N 940 740 950 740 {lab=VSS}
N 940 860 950 860 {lab=VSS}
N 950 740 950 960 {lab=VSS}
N 840 550 1460 550 {lab=dn}
N 840 550 840 570 {lab=dn}
C {lab_wire.sym} 1040 550 0 0 {name=l22 sig_type=std_logic lab=dn}
N 1180 0 1180 390 {lab=VDD}
N 1140 420 1110 420 {lab=vr}
C {lab_pin.sym} 1110 420 0 0 {name=l23 sig_type=std_logic lab=vr}
N 1180 420 1190 420 {lab=VSS}
N 1190 420 1190 380 {lab=VSS}
C {lab_pin.sym} 1190 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1180 450 1180 550 {lab=dn}
N 1120 690 1120 830 {lab=ng}
N 1080 860 1050 860 {lab=ENB}
C {lab_pin.sym} 1050 860 0 0 {name=l25 sig_type=std_logic lab=ENB}
N 1120 890 1120 960 {lab=VSS}
N 1120 860 1130 860 {lab=VSS}
N 1130 860 1130 960 {lab=VSS}
N 1200 690 1200 860 {lab=ng}
N 1200 860 1220 860 {lab=ng}
N 1260 550 1260 830 {lab=dn}
N 1260 890 1260 960 {lab=VSS}
N 1260 860 1270 860 {lab=VSS}
N 1270 860 1270 960 {lab=VSS}
N 1460 550 1460 830 {lab=dn}
N 1420 860 1390 860 {lab=ENB}
C {lab_pin.sym} 1390 860 0 0 {name=l26 sig_type=std_logic lab=ENB}
N 1460 890 1460 960 {lab=VSS}
N 1460 860 1470 860 {lab=VSS}
N 1470 860 1470 960 {lab=VSS}
N 1600 510 1600 590 {lab=vc}
N 1600 650 1600 680 {lab=vc}
N 1600 680 1680 680 {lab=vc}
N 1680 680 1680 510 {lab=vc}
N 1600 620 1610 620 {lab=VSS}
N 1610 620 1610 960 {lab=VSS}
N 1560 620 1530 620 {lab=up}
C {lab_pin.sym} 1530 620 0 0 {name=l27 sig_type=std_logic lab=up}
N 1820 510 1820 590 {lab=vc}
N 1820 650 1820 960 {lab=VSS}
N 1820 620 1830 620 {lab=VSS}
N 1830 620 1830 960 {lab=VSS}
N 1780 620 1750 620 {lab=ENB}
C {lab_pin.sym} 1750 620 0 0 {name=l28 sig_type=std_logic lab=ENB}
N 1960 510 1960 590 {lab=vc}
N 1960 650 1960 960 {lab=VSS}
N 2020 0 2020 50 {lab=VDD}
N 2020 80 2030 80 {lab=VDD}
N 2020 200 2030 200 {lab=VDD}
N 2030 0 2030 200 {lab=VDD}
N 1980 80 1980 30 {lab=pg}
N 2020 110 2020 170 {lab=bs}
C {lab_wire.sym} 2020 140 0 0 {name=l29 sig_type=std_logic lab=bs}
N 1980 200 1950 200 {lab=boostb}
C {lab_pin.sym} 1950 200 0 0 {name=l30 sig_type=std_logic lab=boostb}
N 2020 230 2020 510 {lab=vc}
N 2220 0 2220 50 {lab=VDD}
N 2220 80 2230 80 {lab=VDD}
N 2230 80 2230 0 {lab=VDD}
N 2220 110 2220 710 {lab=boostb}
C {lab_wire.sym} 2220 300 0 1 {name=l31 sig_type=std_logic lab=boostb}
N 2440 0 2440 50 {lab=VDD}
N 2440 80 2450 80 {lab=VDD}
N 2450 80 2450 0 {lab=VDD}
N 2400 80 2370 80 {lab=armed}
C {lab_pin.sym} 2370 80 0 0 {name=l32 sig_type=std_logic lab=armed}
N 2440 110 2440 160 {lab=boostb}
N 2440 160 2220 160 {lab=boostb}
N 2180 80 2180 740 {lab=up}
N 2120 400 2180 400 {lab=up}
N 2220 770 2220 830 {lab=xbt}
C {lab_wire.sym} 2220 800 0 0 {name=l33 sig_type=std_logic lab=xbt}
N 2180 860 2150 860 {lab=armed}
C {lab_pin.sym} 2150 860 0 0 {name=l34 sig_type=std_logic lab=armed}
N 2220 890 2220 960 {lab=VSS}
N 2220 740 2230 740 {lab=VSS}
N 2220 860 2230 860 {lab=VSS}
N 2230 740 2230 960 {lab=VSS}
N 2660 0 2660 50 {lab=VDD}
N 2660 80 2670 80 {lab=VDD}
N 2670 80 2670 0 {lab=VDD}
N 2620 80 2580 80 {lab=EN}
N 2660 110 2660 710 {lab=armed}
N 2620 740 2590 740 {lab=upb}
C {lab_pin.sym} 2590 740 0 0 {name=l35 sig_type=std_logic lab=upb}
N 2660 770 2660 830 {lab=xac}
C {lab_wire.sym} 2660 800 0 0 {name=l36 sig_type=std_logic lab=xac}
N 2620 860 2590 860 {lab=vc}
C {lab_pin.sym} 2590 860 0 0 {name=l37 sig_type=std_logic lab=vc}
N 2660 890 2660 960 {lab=VSS}
N 2660 740 2670 740 {lab=VSS}
N 2660 860 2670 860 {lab=VSS}
N 2670 740 2670 960 {lab=VSS}
N 2660 600 3060 600 {lab=armed}
C {lab_wire.sym} 2760 600 0 0 {name=l38 sig_type=std_logic lab=armed}
N 2840 600 2840 830 {lab=armed}
N 2800 860 2770 860 {lab=ng}
C {lab_pin.sym} 2770 860 0 0 {name=l39 sig_type=std_logic lab=ng}
N 2840 890 2840 960 {lab=VSS}
N 2840 860 2850 860 {lab=VSS}
N 2850 860 2850 960 {lab=VSS}
N 3060 600 3060 670 {lab=armed}
N 3060 730 3060 960 {lab=VSS}
N 3240 240 3240 270 {lab=nbc}
C {lab_pin.sym} 3240 240 0 0 {name=l40 sig_type=std_logic lab=nbc}
N 3240 330 3240 360 {lab=ng}
C {lab_pin.sym} 3240 360 0 0 {name=l41 sig_type=std_logic lab=ng}
T {I0/4 keeps dp biased, sets vr} 135 122 0 0 0.2 0.2 {}
T {enable of the weak branch} 135 242 0 0 0.2 0.2 {}
T {replica of MNf at I0/4: dn ~ dp} 135 482 0 0 0.2 0.2 {}
T {power-down: vr} -25 482 0 0 0.2 0.2 {}
T {source unit on pg} 535 122 0 0 0.2 0.2 {}
T {source cascode on pc} 535 242 0 0 0.2 0.2 {}
T {enable, below the cascode} 535 362 0 0 0.2 0.2 {}
T {to the dump; n-well on dp} 415 482 0 0 0.2 0.2 {}
T {to vc: minimum, small Qedge; n-well on dp} 650 482 0 0 0.2 0.2 {}
T {dp = 2 Vbe, VDD-independent} 150 590 0 0 0.2 0.2 {}
T {source dump, lower diode} 150 710 0 0 0.2 0.2 {}
T {sink unit on pg} 955 122 0 0 0.2 0.2 {}
T {sink cascode on pc} 955 242 0 0 0.2 0.2 {}
T {sink enable} 955 362 0 0 0.2 0.2 {}
T {160 kohm: I0 R lifts nbc, MN2u and MN3u at Vds ~ I0 R} 3255 345 0 0 0.2 0.2 {}
T {input cascode, wide:} 955 782 0 0 0.2 0.2 {}
T {0.43 V compliance, fast} 955 798 0 0 0.2 0.2 {}
T {mirror input:} 955 902 0 0 0.2 0.2 {}
T {32 um2 for matching} 955 918 0 0 0.2 0.2 {}
T {output cascode,} 470 735 0 0 0.2 0.2 {}
T {matches MN2c} 470 751 0 0 0.2 0.2 {}
T {mirror output,} 470 855 0 0 0.2 0.2 {}
T {matches MN2u} 470 871 0 0 0.2 0.2 {}
T {steer to vc;} 470 596 0 0 0.2 0.2 {}
T {minimum size} 470 612 0 0 0.2 0.2 {}
T {steer to the dump, on the gate of MNk1:} 910 600 0 0 0.2 0.2 {}
T {breaks before it makes; n-well on dn} 910 616 0 0 0.2 0.2 {}
T {follower: dn = vr - Vgs, VDD-independent} 1215 462 0 0 0.2 0.2 {}
T {bleed ~I0/30: dn} 1275 902 0 0 0.2 0.2 {}
T {defined, sink on vc} 1275 918 0 0 0.2 0.2 {}
T {power-down: ng} 1135 902 0 0 0.2 0.2 {}
T {power-down: dn,} 1475 902 0 0 0.2 0.2 {}
T {n-well of MPk2} 1475 918 0 0 0.2 0.2 {}
T {MNdm: dummy on up, 0.3u by simulation: cancels} 1500 440 0 0 0.2 0.2 {}
T {the VDD-dependent edge charge of MNk1 and MPs1} 1500 458 0 0 0.2 0.2 {}
T {clamp: vc = 0 V} 1835 662 0 0 0.2 0.2 {}
T {while EN low} 1835 678 0 0 0.2 0.2 {}
T {2.0 pF at 1.5 fF/um2} 1975 662 0 0 0.2 0.2 {}
T {boost ~3 I0, short:} 2035 122 0 0 0.2 0.2 {}
T {little load on pg} 2035 138 0 0 0.2 0.2 {}
T {boost switch, static off} 2035 242 0 0 0.2 0.2 {}
T {after the first fall} 2035 258 0 0 0.2 0.2 {}
T {NAND boostb = /(up . armed)} 2235 782 0 0 0.2 0.2 {}
T {NAND boostb} 2235 902 0 0 0.2 0.2 {}
T {NAND boostb} 2235 122 0 0 0.2 0.2 {}
T {NAND boostb} 2455 122 0 0 0.2 0.2 {}
T {arm while EN low} 2675 122 0 0 0.2 0.2 {}
T {clear in the down phase} 2675 782 0 0 0.2 0.2 {}
T {only with vc charged} 2675 902 0 0 0.2 0.2 {}
T {leak ~I0/100: far above} 2855 902 0 0 0.2 0.2 {}
T {the hot leakage of MPar} 2855 918 0 0 0.2 0.2 {}
T {54 fF: holds armed} 3075 762 0 0 0.2 0.2 {}
T {through the first charge} 3075 778 0 0 0.2 0.2 {}
