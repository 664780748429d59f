v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT mirror: five units into A, one into B, each over its cascode} 300 -60 0 0 0.25 0.25 {}
T {I0 = UT ln(20) / R into B, 5 I0 into A} 300 -35 0 0 0.2 0.2 {}
T {pc bias} 2600 -60 0 0 0.25 0.25 {}
T {EN low: pc = VDD, na = nb = VSS, every branch off (pg = VDD from tp_opamp)} 2600 -35 0 0 0.2 0.2 {}
T {Q1: 20 units of Nx 1: the kit draws an Is mismatch per instance,} 300 320 0 0 0.2 0.2 {}
T {so 20 instances give about 1 % sigma of I0} 300 335 0 0 0.2 0.2 {}
T {Q2: 20 units of Nx 4 for the 1:4 emitter ratio,} 1240 320 0 0 0.2 0.2 {}
T {the same count as Q1 for a common centroid} 1240 335 0 0 0.2 0.2 {}
T {R (nb to nq) lies in tp_core} 2420 320 0 0 0.2 0.2 {}
N -60 0 3560 0 {lab=VDD}
N 320 0 320 70 {lab=VDD}
N 320 100 420 100 {lab=VDD}
N 320 200 420 200 {lab=VDD}
N 420 0 420 200 {lab=VDD}
N 520 0 520 70 {lab=VDD}
N 520 100 620 100 {lab=VDD}
N 520 200 620 200 {lab=VDD}
N 620 0 620 200 {lab=VDD}
N 720 0 720 70 {lab=VDD}
N 720 100 820 100 {lab=VDD}
N 720 200 820 200 {lab=VDD}
N 820 0 820 200 {lab=VDD}
N 920 0 920 70 {lab=VDD}
N 920 100 1020 100 {lab=VDD}
N 920 200 1020 200 {lab=VDD}
N 1020 0 1020 200 {lab=VDD}
N 1120 0 1120 70 {lab=VDD}
N 1120 100 1220 100 {lab=VDD}
N 1120 200 1220 200 {lab=VDD}
N 1220 0 1220 200 {lab=VDD}
N 1320 0 1320 70 {lab=VDD}
N 1320 100 1420 100 {lab=VDD}
N 1320 200 1420 200 {lab=VDD}
N 1420 0 1420 200 {lab=VDD}
N 2820 0 2820 70 {lab=VDD}
N 2820 100 2920 100 {lab=VDD}
N 2920 0 2920 100 {lab=VDD}
N 3180 0 3180 70 {lab=VDD}
N 3180 100 3280 100 {lab=VDD}
N 3280 0 3280 100 {lab=VDD}
N 3460 0 3460 70 {lab=VDD}
N 3460 100 3560 100 {lab=VDD}
N 3560 0 3560 100 {lab=VDD}
N 320 130 320 170 {lab=xa1}
N 520 130 520 170 {lab=xa2}
N 720 130 720 170 {lab=xa3}
N 920 130 920 170 {lab=xa4}
N 1120 130 1120 170 {lab=xa5}
N 1320 130 1320 170 {lab=xb}
N 320 230 320 300 {lab=na}
N 520 230 520 300 {lab=na}
N 720 230 720 300 {lab=na}
N 920 230 920 300 {lab=na}
N 1120 230 1120 300 {lab=na}
N 20 300 1160 300 {lab=na}
N 20 300 20 330 {lab=na}
N 260 300 260 1000 {lab=na}
N 260 400 980 400 {lab=na}
N 260 600 980 600 {lab=na}
N 260 800 980 800 {lab=na}
N 260 1000 980 1000 {lab=na}
N 1320 230 1320 300 {lab=nb}
N 1320 300 2400 300 {lab=nb}
N 2200 300 2200 330 {lab=nb}
N 1220 400 2000 400 {lab=nq}
N 1220 600 2000 600 {lab=nq}
N 1220 800 2000 800 {lab=nq}
N 1220 1000 2000 1000 {lab=nq}
N 2000 400 2000 1000 {lab=nq}
N 2000 400 2060 400 {lab=nq}
N -60 1130 3280 1130 {lab=VSS}
N 380 530 1100 530 {lab=VSS}
N 380 730 1100 730 {lab=VSS}
N 380 930 1100 930 {lab=VSS}
N 1100 530 1100 1130 {lab=VSS}
N 1100 530 1950 530 {lab=VSS}
N 1100 730 1950 730 {lab=VSS}
N 1100 930 1950 930 {lab=VSS}
N 20 360 120 360 {lab=VSS}
N 120 360 120 1130 {lab=VSS}
N 20 390 20 1130 {lab=VSS}
N 2200 360 2300 360 {lab=VSS}
N 2300 360 2300 1130 {lab=VSS}
N 2200 390 2200 1130 {lab=VSS}
N 2620 400 2720 400 {lab=VSS}
N 2720 400 2720 1130 {lab=VSS}
N 2620 430 2620 1130 {lab=VSS}
N 2820 400 2920 400 {lab=VSS}
N 2920 400 2920 1130 {lab=VSS}
N 2820 430 2820 1130 {lab=VSS}
N 3180 400 3280 400 {lab=VSS}
N 3280 400 3280 1130 {lab=VSS}
N 3180 430 3180 1130 {lab=VSS}
N 2820 130 2820 370 {lab=n1}
N 2620 370 2620 340 {lab=n1}
N 2620 340 2760 340 {lab=n1}
N 2760 340 2820 340 {lab=n1}
N 2780 400 2760 400 {lab=n1}
N 2760 400 2760 340 {lab=n1}
N 2820 340 3100 340 {lab=n1}
N 3100 340 3100 400 {lab=n1}
N 3100 400 3140 400 {lab=n1}
N 3180 130 3180 370 {lab=pc}
N 3140 100 3120 100 {lab=pc}
N 3120 100 3120 160 {lab=pc}
N 3120 160 3180 160 {lab=pc}
N 3460 130 3460 200 {lab=pc}
N 3180 200 3640 200 {lab=pc}
N 380 400 380 430 {lab=na}
N 340 460 320 460 {lab=na}
N 320 460 320 400 {lab=na}
N 380 490 380 530 {lab=VSS}
N 380 460 450 460 {lab=VSS}
N 450 460 450 530 {lab=VSS}
N 530 400 530 430 {lab=na}
N 490 460 470 460 {lab=na}
N 470 460 470 400 {lab=na}
N 530 490 530 530 {lab=VSS}
N 530 460 600 460 {lab=VSS}
N 600 460 600 530 {lab=VSS}
N 680 400 680 430 {lab=na}
N 640 460 620 460 {lab=na}
N 620 460 620 400 {lab=na}
N 680 490 680 530 {lab=VSS}
N 680 460 750 460 {lab=VSS}
N 750 460 750 530 {lab=VSS}
N 830 400 830 430 {lab=na}
N 790 460 770 460 {lab=na}
N 770 460 770 400 {lab=na}
N 830 490 830 530 {lab=VSS}
N 830 460 900 460 {lab=VSS}
N 900 460 900 530 {lab=VSS}
N 980 400 980 430 {lab=na}
N 940 460 920 460 {lab=na}
N 920 460 920 400 {lab=na}
N 980 490 980 530 {lab=VSS}
N 980 460 1050 460 {lab=VSS}
N 1050 460 1050 530 {lab=VSS}
N 380 600 380 630 {lab=na}
N 340 660 320 660 {lab=na}
N 320 660 320 600 {lab=na}
N 380 690 380 730 {lab=VSS}
N 380 660 450 660 {lab=VSS}
N 450 660 450 730 {lab=VSS}
N 530 600 530 630 {lab=na}
N 490 660 470 660 {lab=na}
N 470 660 470 600 {lab=na}
N 530 690 530 730 {lab=VSS}
N 530 660 600 660 {lab=VSS}
N 600 660 600 730 {lab=VSS}
N 680 600 680 630 {lab=na}
N 640 660 620 660 {lab=na}
N 620 660 620 600 {lab=na}
N 680 690 680 730 {lab=VSS}
N 680 660 750 660 {lab=VSS}
N 750 660 750 730 {lab=VSS}
N 830 600 830 630 {lab=na}
N 790 660 770 660 {lab=na}
N 770 660 770 600 {lab=na}
N 830 690 830 730 {lab=VSS}
N 830 660 900 660 {lab=VSS}
N 900 660 900 730 {lab=VSS}
N 980 600 980 630 {lab=na}
N 940 660 920 660 {lab=na}
N 920 660 920 600 {lab=na}
N 980 690 980 730 {lab=VSS}
N 980 660 1050 660 {lab=VSS}
N 1050 660 1050 730 {lab=VSS}
N 380 800 380 830 {lab=na}
N 340 860 320 860 {lab=na}
N 320 860 320 800 {lab=na}
N 380 890 380 930 {lab=VSS}
N 380 860 450 860 {lab=VSS}
N 450 860 450 930 {lab=VSS}
N 530 800 530 830 {lab=na}
N 490 860 470 860 {lab=na}
N 470 860 470 800 {lab=na}
N 530 890 530 930 {lab=VSS}
N 530 860 600 860 {lab=VSS}
N 600 860 600 930 {lab=VSS}
N 680 800 680 830 {lab=na}
N 640 860 620 860 {lab=na}
N 620 860 620 800 {lab=na}
N 680 890 680 930 {lab=VSS}
N 680 860 750 860 {lab=VSS}
N 750 860 750 930 {lab=VSS}
N 830 800 830 830 {lab=na}
N 790 860 770 860 {lab=na}
N 770 860 770 800 {lab=na}
N 830 890 830 930 {lab=VSS}
N 830 860 900 860 {lab=VSS}
N 900 860 900 930 {lab=VSS}
N 980 800 980 830 {lab=na}
N 940 860 920 860 {lab=na}
N 920 860 920 800 {lab=na}
N 980 890 980 930 {lab=VSS}
N 980 860 1050 860 {lab=VSS}
N 1050 860 1050 930 {lab=VSS}
N 380 1000 380 1030 {lab=na}
N 340 1060 320 1060 {lab=na}
N 320 1060 320 1000 {lab=na}
N 380 1090 380 1130 {lab=VSS}
N 380 1060 450 1060 {lab=VSS}
N 450 1060 450 1130 {lab=VSS}
N 530 1000 530 1030 {lab=na}
N 490 1060 470 1060 {lab=na}
N 470 1060 470 1000 {lab=na}
N 530 1090 530 1130 {lab=VSS}
N 530 1060 600 1060 {lab=VSS}
N 600 1060 600 1130 {lab=VSS}
N 680 1000 680 1030 {lab=na}
N 640 1060 620 1060 {lab=na}
N 620 1060 620 1000 {lab=na}
N 680 1090 680 1130 {lab=VSS}
N 680 1060 750 1060 {lab=VSS}
N 750 1060 750 1130 {lab=VSS}
N 830 1000 830 1030 {lab=na}
N 790 1060 770 1060 {lab=na}
N 770 1060 770 1000 {lab=na}
N 830 1090 830 1130 {lab=VSS}
N 830 1060 900 1060 {lab=VSS}
N 900 1060 900 1130 {lab=VSS}
N 980 1000 980 1030 {lab=na}
N 940 1060 920 1060 {lab=na}
N 920 1060 920 1000 {lab=na}
N 980 1090 980 1130 {lab=VSS}
N 980 1060 1050 1060 {lab=VSS}
N 1050 1060 1050 1130 {lab=VSS}
N 1280 400 1280 430 {lab=nq}
N 1240 460 1220 460 {lab=nq}
N 1220 460 1220 400 {lab=nq}
N 1280 490 1280 530 {lab=VSS}
N 1280 460 1350 460 {lab=VSS}
N 1350 460 1350 530 {lab=VSS}
N 1430 400 1430 430 {lab=nq}
N 1390 460 1370 460 {lab=nq}
N 1370 460 1370 400 {lab=nq}
N 1430 490 1430 530 {lab=VSS}
N 1430 460 1500 460 {lab=VSS}
N 1500 460 1500 530 {lab=VSS}
N 1580 400 1580 430 {lab=nq}
N 1540 460 1520 460 {lab=nq}
N 1520 460 1520 400 {lab=nq}
N 1580 490 1580 530 {lab=VSS}
N 1580 460 1650 460 {lab=VSS}
N 1650 460 1650 530 {lab=VSS}
N 1730 400 1730 430 {lab=nq}
N 1690 460 1670 460 {lab=nq}
N 1670 460 1670 400 {lab=nq}
N 1730 490 1730 530 {lab=VSS}
N 1730 460 1800 460 {lab=VSS}
N 1800 460 1800 530 {lab=VSS}
N 1880 400 1880 430 {lab=nq}
N 1840 460 1820 460 {lab=nq}
N 1820 460 1820 400 {lab=nq}
N 1880 490 1880 530 {lab=VSS}
N 1880 460 1950 460 {lab=VSS}
N 1950 460 1950 530 {lab=VSS}
N 1280 600 1280 630 {lab=nq}
N 1240 660 1220 660 {lab=nq}
N 1220 660 1220 600 {lab=nq}
N 1280 690 1280 730 {lab=VSS}
N 1280 660 1350 660 {lab=VSS}
N 1350 660 1350 730 {lab=VSS}
N 1430 600 1430 630 {lab=nq}
N 1390 660 1370 660 {lab=nq}
N 1370 660 1370 600 {lab=nq}
N 1430 690 1430 730 {lab=VSS}
N 1430 660 1500 660 {lab=VSS}
N 1500 660 1500 730 {lab=VSS}
N 1580 600 1580 630 {lab=nq}
N 1540 660 1520 660 {lab=nq}
N 1520 660 1520 600 {lab=nq}
N 1580 690 1580 730 {lab=VSS}
N 1580 660 1650 660 {lab=VSS}
N 1650 660 1650 730 {lab=VSS}
N 1730 600 1730 630 {lab=nq}
N 1690 660 1670 660 {lab=nq}
N 1670 660 1670 600 {lab=nq}
N 1730 690 1730 730 {lab=VSS}
N 1730 660 1800 660 {lab=VSS}
N 1800 660 1800 730 {lab=VSS}
N 1880 600 1880 630 {lab=nq}
N 1840 660 1820 660 {lab=nq}
N 1820 660 1820 600 {lab=nq}
N 1880 690 1880 730 {lab=VSS}
N 1880 660 1950 660 {lab=VSS}
N 1950 660 1950 730 {lab=VSS}
N 1280 800 1280 830 {lab=nq}
N 1240 860 1220 860 {lab=nq}
N 1220 860 1220 800 {lab=nq}
N 1280 890 1280 930 {lab=VSS}
N 1280 860 1350 860 {lab=VSS}
N 1350 860 1350 930 {lab=VSS}
N 1430 800 1430 830 {lab=nq}
N 1390 860 1370 860 {lab=nq}
N 1370 860 1370 800 {lab=nq}
N 1430 890 1430 930 {lab=VSS}
N 1430 860 1500 860 {lab=VSS}
N 1500 860 1500 930 {lab=VSS}
N 1580 800 1580 830 {lab=nq}
N 1540 860 1520 860 {lab=nq}
N 1520 860 1520 800 {lab=nq}
N 1580 890 1580 930 {lab=VSS}
N 1580 860 1650 860 {lab=VSS}
N 1650 860 1650 930 {lab=VSS}
N 1730 800 1730 830 {lab=nq}
N 1690 860 1670 860 {lab=nq}
N 1670 860 1670 800 {lab=nq}
N 1730 890 1730 930 {lab=VSS}
N 1730 860 1800 860 {lab=VSS}
N 1800 860 1800 930 {lab=VSS}
N 1880 800 1880 830 {lab=nq}
N 1840 860 1820 860 {lab=nq}
N 1820 860 1820 800 {lab=nq}
N 1880 890 1880 930 {lab=VSS}
N 1880 860 1950 860 {lab=VSS}
N 1950 860 1950 930 {lab=VSS}
N 1280 1000 1280 1030 {lab=nq}
N 1240 1060 1220 1060 {lab=nq}
N 1220 1060 1220 1000 {lab=nq}
N 1280 1090 1280 1130 {lab=VSS}
N 1280 1060 1350 1060 {lab=VSS}
N 1350 1060 1350 1130 {lab=VSS}
N 1430 1000 1430 1030 {lab=nq}
N 1390 1060 1370 1060 {lab=nq}
N 1370 1060 1370 1000 {lab=nq}
N 1430 1090 1430 1130 {lab=VSS}
N 1430 1060 1500 1060 {lab=VSS}
N 1500 1060 1500 1130 {lab=VSS}
N 1580 1000 1580 1030 {lab=nq}
N 1540 1060 1520 1060 {lab=nq}
N 1520 1060 1520 1000 {lab=nq}
N 1580 1090 1580 1130 {lab=VSS}
N 1580 1060 1650 1060 {lab=VSS}
N 1650 1060 1650 1130 {lab=VSS}
N 1730 1000 1730 1030 {lab=nq}
N 1690 1060 1670 1060 {lab=nq}
N 1670 1060 1670 1000 {lab=nq}
N 1730 1090 1730 1130 {lab=VSS}
N 1730 1060 1800 1060 {lab=VSS}
N 1800 1060 1800 1130 {lab=VSS}
N 1880 1000 1880 1030 {lab=nq}
N 1840 1060 1820 1060 {lab=nq}
N 1820 1060 1820 1000 {lab=nq}
N 1880 1090 1880 1130 {lab=VSS}
N 1880 1060 1950 1060 {lab=VSS}
N 1950 1060 1950 1130 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPuA1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit 1/5 into A} 325 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPcA1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 325 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPuA2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit 2/5 into A} 525 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPcA2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 525 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MPuA3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit 3/5 into A} 725 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MPcA3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 725 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MPuA4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit 4/5 into A} 925 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPcA4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 925 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPuA5 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit 5/5 into A} 1125 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MPcA5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1125 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MPuB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit into B: I0} 1325 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MPcB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, the only MOS drain on nb} 1325 255 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 460 0 0 {name=Q1u1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 510 460 0 0 {name=Q1u2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 460 0 0 {name=Q1u3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 810 460 0 0 {name=Q1u4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 960 460 0 0 {name=Q1u5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 360 660 0 0 {name=Q1u6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 510 660 0 0 {name=Q1u7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 660 0 0 {name=Q1u8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 810 660 0 0 {name=Q1u9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 960 660 0 0 {name=Q1u10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 360 860 0 0 {name=Q1u11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 510 860 0 0 {name=Q1u12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 860 0 0 {name=Q1u13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 810 860 0 0 {name=Q1u14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 960 860 0 0 {name=Q1u15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 360 1060 0 0 {name=Q1u16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 510 1060 0 0 {name=Q1u17 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 660 1060 0 0 {name=Q1u18 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 810 1060 0 0 {name=Q1u19 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 960 1060 0 0 {name=Q1u20 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1260 460 0 0 {name=Q2u1 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1410 460 0 0 {name=Q2u2 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1560 460 0 0 {name=Q2u3 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1710 460 0 0 {name=Q2u4 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1860 460 0 0 {name=Q2u5 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1260 660 0 0 {name=Q2u6 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1410 660 0 0 {name=Q2u7 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1560 660 0 0 {name=Q2u8 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1710 660 0 0 {name=Q2u9 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1860 660 0 0 {name=Q2u10 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1260 860 0 0 {name=Q2u11 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1410 860 0 0 {name=Q2u12 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1560 860 0 0 {name=Q2u13 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1710 860 0 0 {name=Q2u14 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1860 860 0 0 {name=Q2u15 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1260 1060 0 0 {name=Q2u16 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1410 1060 0 0 {name=Q2u17 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1560 1060 0 0 {name=Q2u18 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1710 1060 0 0 {name=Q2u19 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1860 1060 0 0 {name=Q2u20 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=MPpc l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit copy, no cascode:} 2935 120 0 0 0.2 0.2 {}
T {pc follows pg at start-up} 2935 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MNpc1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pc mirror diode at I0} 2935 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 400 0 0 {name=MNpc2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks I0 from the pc diode} 3295 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 100 0 0 {name=MPb l=12u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pc diode at I0:} 3295 120 0 0 0.2 0.2 {}
T {Vsg(MPb) - Vsg(MPc)} 3295 135 0 0 0.2 0.2 {}
T {sets each unit Vsd} 3295 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 100 0 0 {name=MPen l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: pc to VDD} 3575 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MNen l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: n1 to VSS} 2470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MNa l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: holds na;} 130 400 0 0 0.2 0.2 {}
T {the falling tail would} 130 415 0 0 0.2 0.2 {}
T {couple it below VSS} 130 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 360 0 0 {name=MNb l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: holds nb} 2310 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 100 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 100 0 0 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l4 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 100 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 100 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 200 0 0 {name=l7 sig_type=std_logic lab=pc}
C {lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=pc}
C {lab_pin.sym} 680 200 0 0 {name=l9 sig_type=std_logic lab=pc}
C {lab_pin.sym} 880 200 0 0 {name=l10 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1080 200 0 0 {name=l11 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1280 200 0 0 {name=l12 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2780 100 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3420 100 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 360 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2160 360 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2580 400 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 320 150 0 0 {name=l18 sig_type=std_logic lab=xa1}
C {lab_wire.sym} 520 150 0 0 {name=l19 sig_type=std_logic lab=xa2}
C {lab_wire.sym} 720 150 0 0 {name=l20 sig_type=std_logic lab=xa3}
C {lab_wire.sym} 920 150 0 0 {name=l21 sig_type=std_logic lab=xa4}
C {lab_wire.sym} 1120 150 0 0 {name=l22 sig_type=std_logic lab=xa5}
C {lab_wire.sym} 1320 150 0 0 {name=l23 sig_type=std_logic lab=xb}
C {lab_wire.sym} 220 300 0 0 {name=l24 sig_type=std_logic lab=na}
C {lab_wire.sym} 1700 300 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1980 400 0 0 {name=l26 sig_type=std_logic lab=nq}
C {lab_wire.sym} 2820 250 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_wire.sym} 3180 280 0 0 {name=l28 sig_type=std_logic lab=pc}
C {iopin.sym} -60 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} -60 1130 2 0 {name=p2 lab=VSS}
C {ipin.sym} -60 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} -60 -120 0 0 {name=p4 lab=ENB}
C {ipin.sym} -60 -160 0 0 {name=p5 lab=pg}
C {opin.sym} 3640 200 0 0 {name=p6 lab=pc}
C {opin.sym} 1160 300 0 0 {name=p7 lab=na}
C {opin.sym} 2400 300 0 0 {name=p8 lab=nb}
C {opin.sym} 2060 400 0 0 {name=p9 lab=nq}
