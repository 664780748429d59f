v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tp_comp: continuous-time comparator. up = 1 while vc < vth; vth = vh while up = 1 and vl while up = 0, the only hysteresis.} -200 -200 0 0 0.3 0.3 {}
T {EN low: every branch off, pc = VDD from tp_ptat, up = 0, upb = VDD, vth = vl.} -200 -160 0 0 0.2 0.2 {}
T {BIAS} -40 -70 0 0 0.3 0.3 {}
T {TAIL: 5 PTAT UNITS, CASCODED} 280 -70 0 0 0.3 0.3 {}
T {INPUT PAIR AND LOADS} 300 290 0 0 0.3 0.3 {}
T {COPIES INTO r (VSS-REFERENCED) AND u (VDD-REFERENCED)} 1460 -70 0 0 0.3 0.3 {}
T {OUTPUT} 3060 -70 0 0 0.3 0.3 {}
T {PHASES} 100 770 0 0 0.3 0.3 {}
T {upb switches the vc side of both mirrors and the sink dump; up, after a longer RC, the source dump: each pair breaks before it makes.} 100 805 0 0 0.2 0.2 {}
T {Resistive delays and a NAND sized as the inverter it replaces: at DC it acts as that inverter and the enabled operating point converges.} 100 825 0 0 0.2 0.2 {}
T {THRESHOLD SWITCHES} 1740 770 0 0 0.3 0.3 {}
T {gh falls with n1 through MNgh but rises only once gl is low, so MNsl always turns off first. Rgh keeps gh = n1 at DC for the operating point.} 1740 805 0 0 0.2 0.2 {}
T {MNdv returns the charge that the falling gate of MNsl takes from the floating vth (47 mV at slow without it).} 1740 825 0 0 0.2 0.2 {}
T {DELAYS} 3560 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 80 0 0 {name=MPut0 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPct0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 80 0 0 {name=MPut1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=MPct1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 80 0 0 {name=MPut2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 200 0 0 {name=MPct2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=MPut3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPct3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 80 0 0 {name=MPut4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 200 0 0 {name=MPct4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPub l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPcb l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MNb1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNb2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MNvb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 340 0 0 {name=MP1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 340 0 1 {name=MP2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 640 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 640 0 1 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=MN1x l=0.5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 640 0 1 {name=MN2x l=0.5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 640 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 540 0 0 {name=MN6c l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 80 0 0 {name=MP6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 200 0 0 {name=MP6c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 80 0 0 {name=MP7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 200 0 0 {name=MP7c l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 640 0 0 {name=MN7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 80 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 640 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 540 0 0 {name=MN8c l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 640 0 0 {name=MNcr l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 80 0 0 {name=MPcu l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=MNa l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 1 {name=MNb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 80 0 0 {name=MPp l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 640 0 0 {name=MNr l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 80 0 0 {name=MPu l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 640 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 80 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 80 0 0 {name=MPo3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1320 0 0 {name=MNi1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 980 0 0 {name=MPi1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1320 0 0 {name=MNi2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 980 0 0 {name=MPi2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3600 1000 0 0 {name=Rd1 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3600 1160 0 0 {name=Rd2 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=MNi4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 980 0 0 {name=MPi4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1320 0 0 {name=MNi3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 980 0 0 {name=MPi3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1220 0 0 {name=MNup1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1320 0 0 {name=MNup2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 980 0 0 {name=MPup1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 980 0 0 {name=MPup2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3600 1320 0 0 {name=Rgh w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1120 2 1 {name=MNgh l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1120 0 0 {name=MPgi l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 1250 0 0 {name=Cgh model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1320 0 0 {name=MNl1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1320 0 0 {name=MNl2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 980 0 0 {name=MPl1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MPl2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 1240 0 0 {name=MNsh l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 1240 0 0 {name=MNsl l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1320 0 0 {name=MNgb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 980 0 0 {name=MPgb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1240 0 0 {name=MNdv l=0.45u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 720 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1670 80 0 0 {name=p3 lab=EN}
C {ipin.sym} 140 640 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 30 0 0 {name=p5 lab=pg}
C {ipin.sym} -200 145 0 0 {name=p6 lab=pc}
C {ipin.sym} 620 340 0 0 {name=p7 lab=vc}
C {ipin.sym} 2900 1310 0 0 {name=p8 lab=vh}
C {ipin.sym} 3100 1310 0 0 {name=p9 lab=vl}
C {opin.sym} 1000 1080 0 0 {name=p10 lab=up}
C {opin.sym} 1280 1150 0 0 {name=p11 lab=upb}
N -200 0 3360 0 {lab=VDD}
N -200 720 3160 720 {lab=VSS}
N -200 30 840 30 {lab=pg}
N -200 145 1900 145 {lab=pc}
N 20 0 20 50 {lab=VDD}
N 20 80 30 80 {lab=VDD}
N 20 200 30 200 {lab=VDD}
N 30 0 30 200 {lab=VDD}
N -20 80 -20 30 {lab=pg}
N -20 200 -20 145 {lab=pc}
N 20 110 20 170 {lab=xb}
N 20 230 20 510 {lab=vbn}
N -20 540 -40 540 {lab=vbn}
N -40 540 -40 480 {lab=vbn}
N -40 480 20 480 {lab=vbn}
N 20 570 20 610 {lab=nb1}
N -20 640 -40 640 {lab=nb1}
N -40 640 -40 590 {lab=nb1}
N -40 590 20 590 {lab=nb1}
N 20 670 20 720 {lab=VSS}
N 20 540 30 540 {lab=VSS}
N 20 640 30 640 {lab=VSS}
N 30 540 30 720 {lab=VSS}
N 20 440 220 440 {lab=vbn}
N 220 440 220 610 {lab=vbn}
N 220 670 220 720 {lab=VSS}
N 220 640 230 640 {lab=VSS}
N 230 640 230 720 {lab=VSS}
N 140 640 180 640 {lab=ENB}
C {lab_wire.sym} 20 140 0 0 {name=l1 sig_type=std_logic lab=xb}
C {lab_wire.sym} 20 350 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 0 590 0 0 {name=l3 sig_type=std_logic lab=nb1}
N 320 0 320 50 {lab=VDD}
N 320 80 330 80 {lab=VDD}
N 320 200 330 200 {lab=VDD}
N 330 0 330 200 {lab=VDD}
N 280 80 280 30 {lab=pg}
N 280 200 280 145 {lab=pc}
N 320 110 320 170 {lab=xt0}
N 320 230 320 270 {lab=cs}
N 460 0 460 50 {lab=VDD}
N 460 80 470 80 {lab=VDD}
N 460 200 470 200 {lab=VDD}
N 470 0 470 200 {lab=VDD}
N 420 80 420 30 {lab=pg}
N 420 200 420 145 {lab=pc}
N 460 110 460 170 {lab=xt1}
N 460 230 460 270 {lab=cs}
N 600 0 600 50 {lab=VDD}
N 600 80 610 80 {lab=VDD}
N 600 200 610 200 {lab=VDD}
N 610 0 610 200 {lab=VDD}
N 560 80 560 30 {lab=pg}
N 560 200 560 145 {lab=pc}
N 600 110 600 170 {lab=xt2}
N 600 230 600 270 {lab=cs}
N 740 0 740 50 {lab=VDD}
N 740 80 750 80 {lab=VDD}
N 740 200 750 200 {lab=VDD}
N 750 0 750 200 {lab=VDD}
N 700 80 700 30 {lab=pg}
N 700 200 700 145 {lab=pc}
N 740 110 740 170 {lab=xt3}
N 740 230 740 270 {lab=cs}
N 880 0 880 50 {lab=VDD}
N 880 80 890 80 {lab=VDD}
N 880 200 890 200 {lab=VDD}
N 890 0 890 200 {lab=VDD}
N 840 80 840 30 {lab=pg}
N 840 200 840 145 {lab=pc}
N 880 110 880 170 {lab=xt4}
N 880 230 880 270 {lab=cs}
N 320 270 960 270 {lab=cs}
C {lab_wire.sym} 320 140 0 0 {name=l4 sig_type=std_logic lab=xt0}
C {lab_wire.sym} 460 140 0 0 {name=l5 sig_type=std_logic lab=xt1}
C {lab_wire.sym} 600 140 0 0 {name=l6 sig_type=std_logic lab=xt2}
C {lab_wire.sym} 740 140 0 0 {name=l7 sig_type=std_logic lab=xt3}
C {lab_wire.sym} 880 140 0 0 {name=l8 sig_type=std_logic lab=xt4}
C {lab_wire.sym} 820 270 0 0 {name=l9 sig_type=std_logic lab=cs}
N 720 270 720 310 {lab=cs}
N 960 270 960 310 {lab=cs}
N 720 340 730 340 {lab=cs}
N 730 340 730 310 {lab=cs}
N 730 310 720 310 {lab=cs}
N 960 340 950 340 {lab=cs}
N 950 340 950 310 {lab=cs}
N 950 310 960 310 {lab=cs}
N 620 340 680 340 {lab=vc}
N 1000 340 1040 340 {lab=vth}
C {lab_pin.sym} 1040 340 0 1 {name=l10 sig_type=std_logic lab=vth}
N 720 370 720 610 {lab=a}
N 440 440 720 440 {lab=a}
N 960 370 960 610 {lab=b}
N 960 480 1240 480 {lab=b}
C {lab_wire.sym} 660 440 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_wire.sym} 1060 480 0 0 {name=l12 sig_type=std_logic lab=b}
N 440 440 440 610 {lab=a}
N 440 670 440 720 {lab=VSS}
N 440 640 450 640 {lab=VSS}
N 450 640 450 720 {lab=VSS}
N 400 640 370 640 {lab=ENB}
C {lab_pin.sym} 370 640 0 0 {name=l13 sig_type=std_logic lab=ENB}
N 580 440 580 610 {lab=a}
N 540 640 520 640 {lab=a}
N 520 640 520 590 {lab=a}
N 520 590 580 590 {lab=a}
N 580 670 580 720 {lab=VSS}
N 580 640 590 640 {lab=VSS}
N 590 640 590 720 {lab=VSS}
N 680 640 660 640 {lab=b}
N 660 640 660 530 {lab=b}
N 660 530 960 530 {lab=b}
N 720 670 720 720 {lab=VSS}
N 720 640 730 640 {lab=VSS}
N 730 640 730 720 {lab=VSS}
N 1000 640 1020 640 {lab=a}
N 1020 640 1020 560 {lab=a}
N 1020 560 720 560 {lab=a}
N 960 670 960 720 {lab=VSS}
N 960 640 950 640 {lab=VSS}
N 950 640 950 720 {lab=VSS}
N 1100 480 1100 610 {lab=b}
N 1140 640 1160 640 {lab=b}
N 1160 640 1160 590 {lab=b}
N 1160 590 1100 590 {lab=b}
N 1100 670 1100 720 {lab=VSS}
N 1100 640 1090 640 {lab=VSS}
N 1090 640 1090 720 {lab=VSS}
N 1240 480 1240 610 {lab=b}
N 1280 640 1310 640 {lab=ENB}
C {lab_pin.sym} 1310 640 0 1 {name=l14 sig_type=std_logic lab=ENB}
N 1240 670 1240 720 {lab=VSS}
N 1240 640 1230 640 {lab=VSS}
N 1230 640 1230 720 {lab=VSS}
N 1540 0 1540 50 {lab=VDD}
N 1540 80 1550 80 {lab=VDD}
N 1540 200 1550 200 {lab=VDD}
N 1550 0 1550 200 {lab=VDD}
N 1540 110 1540 170 {lab=y6}
N 1540 230 1540 510 {lab=p}
N 1540 570 1540 610 {lab=x6}
N 1540 670 1540 720 {lab=VSS}
N 1540 540 1550 540 {lab=VSS}
N 1540 640 1550 640 {lab=VSS}
N 1550 540 1550 720 {lab=VSS}
N 1500 80 1500 30 {lab=p}
N 1500 200 1500 145 {lab=pc}
N 1480 30 2500 30 {lab=p}
N 1480 30 1480 300 {lab=p}
N 1480 300 1540 300 {lab=p}
N 1500 540 1470 540 {lab=vbn}
C {lab_pin.sym} 1470 540 0 0 {name=l15 sig_type=std_logic lab=vbn}
N 1500 640 1470 640 {lab=a}
C {lab_pin.sym} 1470 640 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_wire.sym} 1540 140 0 0 {name=l17 sig_type=std_logic lab=y6}
C {lab_wire.sym} 1540 595 0 0 {name=l18 sig_type=std_logic lab=x6}
C {lab_wire.sym} 1640 300 0 0 {name=l19 sig_type=std_logic lab=p}
N 1740 0 1740 50 {lab=VDD}
N 1740 80 1750 80 {lab=VDD}
N 1750 80 1750 0 {lab=VDD}
N 1700 80 1670 80 {lab=EN}
N 1740 110 1740 300 {lab=p}
N 1740 300 1540 300 {lab=p}
N 1940 0 1940 50 {lab=VDD}
N 1940 80 1950 80 {lab=VDD}
N 1940 200 1950 200 {lab=VDD}
N 1950 0 1950 200 {lab=VDD}
N 1900 80 1900 30 {lab=p}
N 1900 200 1900 145 {lab=pc}
N 1940 110 1940 170 {lab=y7}
N 1940 230 1940 610 {lab=r}
N 1940 670 1940 720 {lab=VSS}
N 1940 640 1950 640 {lab=VSS}
N 1950 640 1950 720 {lab=VSS}
N 1900 640 1870 640 {lab=b}
C {lab_pin.sym} 1870 640 0 0 {name=l20 sig_type=std_logic lab=b}
C {lab_wire.sym} 1940 140 0 0 {name=l21 sig_type=std_logic lab=y7}
N 1940 440 3060 440 {lab=r}
C {lab_wire.sym} 2040 440 0 0 {name=l22 sig_type=std_logic lab=r}
N 2140 440 2140 610 {lab=r}
N 2100 640 2080 640 {lab=r}
N 2080 640 2080 590 {lab=r}
N 2080 590 2140 590 {lab=r}
N 2140 670 2140 720 {lab=VSS}
N 2140 640 2150 640 {lab=VSS}
N 2150 640 2150 720 {lab=VSS}
N 2340 440 2340 610 {lab=r}
N 2300 640 2280 640 {lab=ENB}
C {lab_pin.sym} 2280 640 0 0 {name=l23 sig_type=std_logic lab=ENB}
N 2340 670 2340 720 {lab=VSS}
N 2340 640 2350 640 {lab=VSS}
N 2350 640 2350 720 {lab=VSS}
N 2540 0 2540 50 {lab=VDD}
N 2540 80 2550 80 {lab=VDD}
N 2550 80 2550 0 {lab=VDD}
N 2500 80 2500 30 {lab=p}
N 2540 110 2540 510 {lab=u}
N 2540 570 2540 610 {lab=x8}
N 2540 670 2540 720 {lab=VSS}
N 2540 540 2550 540 {lab=VSS}
N 2540 640 2550 640 {lab=VSS}
N 2550 540 2550 720 {lab=VSS}
N 2500 540 2470 540 {lab=vbn}
C {lab_pin.sym} 2470 540 0 0 {name=l24 sig_type=std_logic lab=vbn}
N 2500 640 2470 640 {lab=b}
C {lab_pin.sym} 2470 640 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_wire.sym} 2540 595 0 0 {name=l26 sig_type=std_logic lab=x8}
N 2540 300 3080 300 {lab=u}
C {lab_wire.sym} 2640 300 0 0 {name=l27 sig_type=std_logic lab=u}
N 2740 0 2740 50 {lab=VDD}
N 2740 80 2750 80 {lab=VDD}
N 2750 80 2750 0 {lab=VDD}
N 2700 80 2680 80 {lab=u}
N 2680 80 2680 300 {lab=u}
N 2740 110 2740 300 {lab=u}
N 2920 0 2920 50 {lab=VDD}
N 2920 80 2930 80 {lab=VDD}
N 2930 80 2930 0 {lab=VDD}
N 2880 80 2860 80 {lab=EN}
C {lab_pin.sym} 2860 80 0 0 {name=l28 sig_type=std_logic lab=EN}
N 2920 110 2920 300 {lab=u}
N 3140 0 3140 50 {lab=VDD}
N 3140 80 3150 80 {lab=VDD}
N 3150 80 3150 0 {lab=VDD}
N 3080 300 3080 80 {lab=u}
N 3080 80 3100 80 {lab=u}
N 3140 110 3140 610 {lab=o3}
N 3060 440 3060 640 {lab=r}
N 3060 640 3100 640 {lab=r}
N 3140 670 3140 720 {lab=VSS}
N 3140 640 3150 640 {lab=VSS}
N 3150 640 3150 720 {lab=VSS}
N 3340 0 3340 50 {lab=VDD}
N 3340 80 3350 80 {lab=VDD}
N 3350 80 3350 0 {lab=VDD}
N 3300 80 3280 80 {lab=EN}
C {lab_pin.sym} 3280 80 0 0 {name=l29 sig_type=std_logic lab=EN}
N 3340 110 3340 370 {lab=o3}
N 3340 370 3140 370 {lab=o3}
C {lab_wire.sym} 3140 500 0 0 {name=l30 sig_type=std_logic lab=o3}
N 100 900 3440 900 {lab=VDD}
C {lab_pin.sym} 100 900 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 100 1400 3440 1400 {lab=VSS}
C {lab_pin.sym} 100 1400 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 220 900 220 950 {lab=VDD}
N 220 980 230 980 {lab=VDD}
N 230 980 230 900 {lab=VDD}
N 220 1350 220 1400 {lab=VSS}
N 220 1320 230 1320 {lab=VSS}
N 230 1320 230 1400 {lab=VSS}
N 180 980 180 1320 {lab=o3}
N 100 1150 180 1150 {lab=o3}
C {lab_pin.sym} 100 1150 0 0 {name=l33 sig_type=std_logic lab=o3}
N 220 1010 220 1290 {lab=n1}
N 220 1150 420 1150 {lab=n1}
C {lab_wire.sym} 320 1150 0 0 {name=l34 sig_type=std_logic lab=n1}
N 460 900 460 950 {lab=VDD}
N 460 980 470 980 {lab=VDD}
N 470 980 470 900 {lab=VDD}
N 460 1350 460 1400 {lab=VSS}
N 460 1320 470 1320 {lab=VSS}
N 470 1320 470 1400 {lab=VSS}
N 420 980 420 1320 {lab=n1}
N 460 1010 460 1290 {lab=n2}
N 460 1150 660 1150 {lab=n2}
C {lab_wire.sym} 580 1150 0 0 {name=l35 sig_type=std_logic lab=n2}
N 700 900 700 950 {lab=VDD}
N 700 980 710 980 {lab=VDD}
N 710 980 710 900 {lab=VDD}
N 900 900 900 950 {lab=VDD}
N 900 980 910 980 {lab=VDD}
N 910 980 910 900 {lab=VDD}
N 660 980 660 1220 {lab=n2}
N 700 1010 700 1190 {lab=up}
N 700 1080 1000 1080 {lab=up}
N 900 1010 900 1080 {lab=up}
N 700 1250 700 1290 {lab=xu}
C {lab_wire.sym} 700 1270 0 0 {name=l36 sig_type=std_logic lab=xu}
N 700 1350 700 1400 {lab=VSS}
N 700 1220 710 1220 {lab=VSS}
N 700 1320 710 1320 {lab=VSS}
N 710 1220 710 1400 {lab=VSS}
N 860 980 830 980 {lab=n2b}
C {lab_pin.sym} 830 980 0 0 {name=l37 sig_type=std_logic lab=n2b}
N 660 1320 630 1320 {lab=n2b}
C {lab_pin.sym} 630 1320 0 0 {name=l38 sig_type=std_logic lab=n2b}
N 1220 900 1220 950 {lab=VDD}
N 1220 980 1230 980 {lab=VDD}
N 1230 980 1230 900 {lab=VDD}
N 1220 1350 1220 1400 {lab=VSS}
N 1220 1320 1230 1320 {lab=VSS}
N 1230 1320 1230 1400 {lab=VSS}
N 1180 980 1180 1320 {lab=n1a}
N 1100 1150 1180 1150 {lab=n1a}
C {lab_pin.sym} 1100 1150 0 0 {name=l39 sig_type=std_logic lab=n1a}
N 1220 1010 1220 1290 {lab=upb}
N 1220 1150 1280 1150 {lab=upb}
N 1540 900 1540 950 {lab=VDD}
N 1540 980 1550 980 {lab=VDD}
N 1550 980 1550 900 {lab=VDD}
N 1540 1350 1540 1400 {lab=VSS}
N 1540 1320 1550 1320 {lab=VSS}
N 1550 1320 1550 1400 {lab=VSS}
N 1500 980 1500 1320 {lab=n1b}
N 1420 1150 1500 1150 {lab=n1b}
C {lab_pin.sym} 1420 1150 0 0 {name=l40 sig_type=std_logic lab=n1b}
N 1540 1010 1540 1290 {lab=n2b}
N 1540 1150 1600 1150 {lab=n2b}
C {lab_pin.sym} 1600 1150 0 1 {name=l41 sig_type=std_logic lab=n2b}
N 1820 900 1820 950 {lab=VDD}
N 1820 980 1830 980 {lab=VDD}
N 1820 1100 1830 1100 {lab=VDD}
N 1830 900 1830 1100 {lab=VDD}
N 1820 1010 1820 1070 {lab=yl}
C {lab_wire.sym} 1820 1040 0 0 {name=l42 sig_type=std_logic lab=yl}
N 1820 1130 1820 1290 {lab=gl}
N 1820 1350 1820 1400 {lab=VSS}
N 1820 1320 1830 1320 {lab=VSS}
N 1830 1320 1830 1400 {lab=VSS}
N 2020 1200 2020 1290 {lab=gl}
N 2020 1350 2020 1400 {lab=VSS}
N 2020 1320 2030 1320 {lab=VSS}
N 2030 1320 2030 1400 {lab=VSS}
N 1820 1200 2220 1200 {lab=gl}
C {lab_wire.sym} 1920 1200 0 0 {name=l43 sig_type=std_logic lab=gl}
N 1780 980 1750 980 {lab=n1}
C {lab_pin.sym} 1750 980 0 0 {name=l44 sig_type=std_logic lab=n1}
N 1780 1100 1750 1100 {lab=n1a}
C {lab_pin.sym} 1750 1100 0 0 {name=l45 sig_type=std_logic lab=n1a}
N 1780 1320 1750 1320 {lab=n1}
C {lab_pin.sym} 1750 1320 0 0 {name=l46 sig_type=std_logic lab=n1}
N 1980 1320 1950 1320 {lab=n1a}
C {lab_pin.sym} 1950 1320 0 0 {name=l47 sig_type=std_logic lab=n1a}
N 2260 900 2260 950 {lab=VDD}
N 2260 980 2270 980 {lab=VDD}
N 2270 980 2270 900 {lab=VDD}
N 2260 1350 2260 1400 {lab=VSS}
N 2260 1320 2270 1320 {lab=VSS}
N 2270 1320 2270 1400 {lab=VSS}
N 2220 980 2220 1320 {lab=gl}
N 2260 1010 2260 1290 {lab=glb}
C {lab_wire.sym} 2260 1250 0 1 {name=l48 sig_type=std_logic lab=glb}
N 2400 1060 2620 1060 {lab=n1}
C {lab_pin.sym} 2400 1060 0 0 {name=l49 sig_type=std_logic lab=n1}
N 2460 1060 2460 1090 {lab=n1}
N 2460 1150 2460 1180 {lab=gh}
N 2460 1120 2470 1120 {lab=VDD}
N 2470 1120 2470 900 {lab=VDD}
N 2420 1120 2390 1120 {lab=gl}
C {lab_pin.sym} 2390 1120 0 0 {name=l50 sig_type=std_logic lab=gl}
N 2620 1060 2620 1090 {lab=n1}
N 2620 1150 2620 1180 {lab=gh}
N 2580 1120 2580 1180 {lab=gh}
N 2620 1120 2630 1120 {lab=VSS}
N 2630 1120 2630 1400 {lab=VSS}
N 2460 1180 2920 1180 {lab=gh}
C {lab_wire.sym} 2700 1180 0 0 {name=l51 sig_type=std_logic lab=gh}
N 2760 1180 2760 1220 {lab=gh}
N 2760 1280 2760 1400 {lab=VSS}
N 2920 1180 2920 1240 {lab=gh}
N 2920 1240 2940 1240 {lab=gh}
N 2980 1160 2980 1210 {lab=vth}
N 2980 1270 2980 1310 {lab=vh}
N 2900 1310 2980 1310 {lab=vh}
N 2980 1240 2990 1240 {lab=VSS}
N 2990 1240 2990 1400 {lab=VSS}
N 3180 1160 3180 1210 {lab=vth}
N 3180 1270 3180 1310 {lab=vl}
N 3100 1310 3180 1310 {lab=vl}
N 3140 1240 3110 1240 {lab=gl}
C {lab_pin.sym} 3110 1240 0 0 {name=l52 sig_type=std_logic lab=gl}
N 3180 1240 3190 1240 {lab=VSS}
N 3190 1240 3190 1400 {lab=VSS}
N 3380 1160 3380 1210 {lab=vth}
N 3380 1270 3380 1300 {lab=vth}
N 3380 1300 3420 1300 {lab=vth}
N 3420 1300 3420 1160 {lab=vth}
N 3340 1240 3310 1240 {lab=glb}
C {lab_pin.sym} 3310 1240 0 0 {name=l53 sig_type=std_logic lab=glb}
N 3380 1240 3390 1240 {lab=VSS}
N 3390 1240 3390 1400 {lab=VSS}
N 2980 1160 3420 1160 {lab=vth}
C {lab_wire.sym} 3080 1160 0 0 {name=l54 sig_type=std_logic lab=vth}
N 3600 940 3600 970 {lab=n1}
C {lab_pin.sym} 3600 940 0 0 {name=l55 sig_type=std_logic lab=n1}
N 3600 1030 3600 1130 {lab=n1a}
C {lab_wire.sym} 3600 1080 0 0 {name=l56 sig_type=std_logic lab=n1a}
N 3600 1190 3600 1220 {lab=n1b}
C {lab_pin.sym} 3600 1220 0 0 {name=l57 sig_type=std_logic lab=n1b}
N 3600 1260 3600 1290 {lab=n1}
C {lab_pin.sym} 3600 1260 0 0 {name=l58 sig_type=std_logic lab=n1}
N 3600 1350 3600 1380 {lab=gh}
C {lab_pin.sym} 3600 1380 0 0 {name=l59 sig_type=std_logic lab=gh}
T {MPut0-4: 5 PTAT units, 5 I0 for gm} 950 60 0 0 0.2 0.2 {}
T {MPct0-4: cascodes, td independent of VDD} 950 180 0 0 0.2 0.2 {}
T {one PTAT unit for vbn} 35 122 0 0 0.2 0.2 {}
T {unit cascode} 35 242 0 0 0.2 0.2 {}
T {vbn = 2 Vgs over VSS} 35 582 0 0 0.2 0.2 {}
T {lower diode} 35 682 0 0 0.2 0.2 {}
T {power-down: vbn to VSS} 235 682 0 0 0.2 0.2 {}
T {MP1, MP2: near weak inversion for gm,} 1100 290 0 0 0.2 0.2 {}
T {bulk to source for headroom} 1100 310 0 0 0.2 0.2 {}
T {diode load} 595 682 0 0 0.2 0.2 {}
T {cross-coupled, alpha 0.75:} 735 682 0 0 0.2 0.2 {}
T {gain x4, no hysteresis} 735 698 0 0 0.2 0.2 {}
T {alpha 0.75} 965 682 0 0 0.2 0.2 {}
T {matches MN1} 1105 682 0 0 0.2 0.2 {}
T {power-down: a} 455 682 0 0 0.2 0.2 {}
T {power-down: b} 1245 682 0 0 0.2 0.2 {}
T {1:1 copy of I(a)} 1555 682 0 0 0.2 0.2 {}
T {cascode: copy independent of VDD} 1555 582 0 0 0.2 0.2 {}
T {small: little C on p} 1555 122 0 0 0.2 0.2 {}
T {matches MP7c} 1555 242 0 0 0.2 0.2 {}
T {power-down: p} 1755 122 0 0 0.2 0.2 {}
T {I(a) copy into r} 1955 122 0 0 0.2 0.2 {}
T {r balance independent of VDD} 1955 242 0 0 0.2 0.2 {}
T {I(b) copy out of r} 1955 682 0 0 0.2 0.2 {}
T {clamp: r high ~1.2 V} 2155 682 0 0 0.2 0.2 {}
T {power-down: r} 2355 682 0 0 0.2 0.2 {}
T {I(a) copy into u} 2555 122 0 0 0.2 0.2 {}
T {u balance independent of VDD} 2555 582 0 0 0.2 0.2 {}
T {I(b) copy out of u} 2555 682 0 0 0.2 0.2 {}
T {clamp: u >= VDD - 1.5 V} 2755 122 0 0 0.2 0.2 {}
T {power-down: u} 2935 122 0 0 0.2 0.2 {}
T {pull-up, gate swing VDD-referenced} 3155 122 0 0 0.2 0.2 {}
T {pull-down, gate swing VSS-referenced} 3155 682 0 0 0.2 0.2 {}
T {power-down: o3 to VDD, up low} 3355 122 0 0 0.2 0.2 {}
T {INV1: small gate on o3} 235 1362 0 0 0.2 0.2 {}
T {INV1} 235 1022 0 0 0.2 0.2 {}
T {INV2} 475 1362 0 0 0.2 0.2 {}
T {INV2} 475 1022 0 0 0.2 0.2 {}
T {24 kohm into ~40 fF: upb after up at the VL crossing} 3615 1045 0 0 0.2 0.2 {}
T {24 kohm into ~20 fF: up after upb at the VH crossing} 3615 1205 0 0 0.2 0.2 {}
T {upb: vc switches, sink dump} 1235 1362 0 0 0.2 0.2 {}
T {INV upb} 1235 1022 0 0 0.2 0.2 {}
T {n2b: delayed n2, same size} 1555 1362 0 0 0.2 0.2 {}
T {INV n2b} 1555 1022 0 0 0.2 0.2 {}
T {up = /(n2 . n2b), as a 4u/8u INV; ~30 fF} 715 1170 0 0 0.2 0.2 {}
T {NAND up} 715 1362 0 0 0.2 0.2 {}
T {NAND up} 715 1022 0 0 0.2 0.2 {}
T {NAND up} 915 1022 0 0 0.2 0.2 {}
T {30 kohm: gh = n1 at DC; 100 kohm lost the op} 3615 1365 0 0 0.2 0.2 {}
T {diode: fast fall of gh} 2635 1030 0 0 0.2 0.2 {}
T {interlock: gh to n1 once gl is low} 2360 1200 0 0 0.2 0.2 {}
T {50 fF: gh holds until MPgi} 2775 1290 0 0 0.2 0.2 {}
T {gl = /(n1 + n1a); strong pull-down} 1835 1362 0 0 0.2 0.2 {}
T {NOR gl} 2035 1382 0 0 0.2 0.2 {}
T {NOR gl} 1835 1022 0 0 0.2 0.2 {}
T {NOR gl} 1835 1142 0 0 0.2 0.2 {}
T {vth = vh; small: little kick} 2995 1282 0 0 0.2 0.2 {}
T {vth = vl, also with EN low} 3195 1282 0 0 0.2 0.2 {}
T {glb = /gl, for the dummy} 2275 1362 0 0 0.2 0.2 {}
T {INV glb} 2275 1022 0 0 0.2 0.2 {}
T {dummy: half of MNsl} 3435 1320 0 0 0.2 0.2 {}
