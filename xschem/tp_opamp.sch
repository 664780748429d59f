v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage: PMOS pair over an NMOS mirror, tail 2 I0} 360 -70 0 0 0.25 0.25 {}
T {offset ~0.75 mV sigma: wide pair near weak inversion over a long mirror} 360 -45 0 0 0.2 0.2 {}
T {start-up clamp} 1100 -70 0 0 0.25 0.25 {}
T {v1 near VDD - 2 Vt while pc = VDD; off once pc settles} 1100 -45 0 0 0.2 0.2 {}
T {second stage: M5 into four PTAT-sized load diodes} 1640 -70 0 0 0.25 0.25 {}
T {Vsg referred to VDD like the units on pg} 1640 -45 0 0 0.2 0.2 {}
N 100 0 2600 0 {lab=VDD}
N 480 0 480 70 {lab=VDD}
N 480 100 580 100 {lab=VDD}
N 480 200 580 200 {lab=VDD}
N 580 0 580 200 {lab=VDD}
N 680 0 680 70 {lab=VDD}
N 680 100 780 100 {lab=VDD}
N 680 200 780 200 {lab=VDD}
N 780 0 780 200 {lab=VDD}
N 1180 0 1180 70 {lab=VDD}
N 1700 0 1700 70 {lab=VDD}
N 1700 100 1800 100 {lab=VDD}
N 1800 0 1800 100 {lab=VDD}
N 1900 0 1900 70 {lab=VDD}
N 1900 100 2000 100 {lab=VDD}
N 2000 0 2000 100 {lab=VDD}
N 2100 0 2100 70 {lab=VDD}
N 2100 100 2200 100 {lab=VDD}
N 2200 0 2200 100 {lab=VDD}
N 2300 0 2300 70 {lab=VDD}
N 2300 100 2400 100 {lab=VDD}
N 2400 0 2400 100 {lab=VDD}
N 2500 0 2500 70 {lab=VDD}
N 2500 100 2600 100 {lab=VDD}
N 2600 0 2600 100 {lab=VDD}
N 480 130 480 170 {lab=xt1}
N 680 130 680 170 {lab=xt2}
N 480 230 480 280 {lab=tail}
N 680 230 680 280 {lab=tail}
N 400 280 800 280 {lab=tail}
N 400 280 400 330 {lab=tail}
N 800 280 800 330 {lab=tail}
N 600 280 600 360 {lab=tail}
N 400 360 800 360 {lab=tail}
N 200 360 360 360 {lab=inn}
N 840 360 1000 360 {lab=inp}
N 400 390 400 460 {lab=d1}
N 400 460 400 530 {lab=d1}
N 200 460 480 460 {lab=d1}
N 200 460 200 530 {lab=d1}
N 480 460 480 560 {lab=d1}
N 440 560 760 560 {lab=d1}
N 800 390 800 530 {lab=v1}
N 800 460 2080 460 {lab=v1}
N 1000 460 1000 530 {lab=v1}
N 1180 330 1180 460 {lab=v1}
N 1440 430 1440 460 {lab=v1}
N 2080 460 2080 560 {lab=v1}
N 2080 560 2120 560 {lab=v1}
N 1180 130 1180 170 {lab=k0}
N 1180 230 1180 270 {lab=k1}
N 1140 300 1120 300 {lab=k1}
N 1120 300 1120 250 {lab=k1}
N 1120 250 1180 250 {lab=k1}
N 1180 100 1280 100 {lab=VSS}
N 1180 200 1280 200 {lab=VSS}
N 1180 300 1280 300 {lab=VSS}
N 1280 100 1280 340 {lab=VSS}
N 1440 340 1440 370 {lab=z}
N 1440 250 1440 280 {lab=out}
N 1440 250 2700 250 {lab=out}
N 1700 130 1700 250 {lab=out}
N 1660 100 1640 100 {lab=out}
N 1640 100 1640 160 {lab=out}
N 1640 160 1700 160 {lab=out}
N 1900 130 1900 250 {lab=out}
N 1860 100 1840 100 {lab=out}
N 1840 100 1840 160 {lab=out}
N 1840 160 1900 160 {lab=out}
N 2100 130 2100 250 {lab=out}
N 2060 100 2040 100 {lab=out}
N 2040 100 2040 160 {lab=out}
N 2040 160 2100 160 {lab=out}
N 2300 130 2300 250 {lab=out}
N 2260 100 2240 100 {lab=out}
N 2240 100 2240 160 {lab=out}
N 2240 160 2300 160 {lab=out}
N 2500 130 2500 250 {lab=out}
N 2160 250 2160 530 {lab=out}
N 100 720 2260 720 {lab=VSS}
N 200 590 200 720 {lab=VSS}
N 200 560 300 560 {lab=VSS}
N 300 560 400 560 {lab=VSS}
N 300 560 300 720 {lab=VSS}
N 400 590 400 720 {lab=VSS}
N 800 590 800 720 {lab=VSS}
N 800 560 900 560 {lab=VSS}
N 900 560 900 720 {lab=VSS}
N 1000 590 1000 720 {lab=VSS}
N 1000 560 1100 560 {lab=VSS}
N 1100 560 1100 720 {lab=VSS}
N 2160 590 2160 720 {lab=VSS}
N 2160 560 2260 560 {lab=VSS}
N 2260 560 2260 720 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 100 0 0 {name=MPut1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail unit 1/2} 485 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MPct1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 485 247 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 100 0 0 {name=MPut2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail unit 2/2} 685 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=MPct2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 685 247 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 360 0 0 {name=M1 l=4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {60u/4u: 0.4 mV pair sigma;} 140 290 0 0 0.2 0.2 {}
T {bulk on tail: its gate charge} 140 305 0 0 0.2 0.2 {}
T {stays off node B} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 360 0 1 {name=M2 l=4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input on node B, matches M1} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 560 0 1 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6u/10u diode at I0: low gm/Id;} 420 600 0 0 0.2 0.2 {}
T {M1 keeps 0.12 V of Vds at fast} 420 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 560 0 0 {name=M4 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror output} 690 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 560 0 0 {name=M5 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10u/4u at 4 I0: the Vgs of M4,} 2270 580 0 0 0.2 0.2 {}
T {short for little charge on v1} 2270 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=MPul1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 1/4} 1705 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=MPul2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 2/4} 1905 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 100 0 0 {name=MPul3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 3/4} 2105 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 100 0 0 {name=MPul4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 4/4} 2305 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 310 0 0 {name=Cc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF Miller: PM 73 to 86 deg,} 1550 290 0 0 0.2 0.2 {}
T {UGF 0.55 to 1.0 MHz} 1550 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=Rz w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {nulling 148 kohm:} 1575 370 0 0 0.2 0.2 {}
T {LHP zero near the output pole} 1575 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 100 0 0 {name=MNk0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {supply, open while EN low} 1290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=MNk1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower on pc} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 300 0 0 {name=MNk2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode: 2nd Vt below pc} 1290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 100 0 0 {name=MPen l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {EN low: out to VDD} 2610 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 560 0 0 {name=MNen1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: v1 to VSS} 1005 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 560 0 0 {name=MNen2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN low: d1 to VSS} 205 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 100 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 100 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 200 0 0 {name=l3 sig_type=std_logic lab=pc}
C {lab_pin.sym} 640 200 0 0 {name=l4 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1140 100 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1140 200 0 0 {name=l6 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1280 340 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 100 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 160 560 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 560 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 480 150 0 0 {name=l11 sig_type=std_logic lab=xt1}
C {lab_wire.sym} 680 150 0 0 {name=l12 sig_type=std_logic lab=xt2}
C {lab_wire.sym} 560 280 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_wire.sym} 300 460 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_wire.sym} 960 460 0 0 {name=l15 sig_type=std_logic lab=v1}
C {lab_wire.sym} 1180 150 0 0 {name=l16 sig_type=std_logic lab=k0}
C {lab_wire.sym} 1120 280 0 0 {name=l18 sig_type=std_logic lab=k1}
C {lab_wire.sym} 1440 355 0 0 {name=l17 sig_type=std_logic lab=z}
C {iopin.sym} 100 0 2 0 {name=p1 lab=VDD}
C {iopin.sym} 100 720 2 0 {name=p2 lab=VSS}
C {ipin.sym} 100 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -40 0 0 {name=p4 lab=ENB}
C {ipin.sym} 100 -160 0 0 {name=p5 lab=pg}
C {ipin.sym} 100 -120 0 0 {name=p6 lab=pc}
C {ipin.sym} 1000 360 2 0 {name=p7 lab=inp}
C {ipin.sym} 200 360 0 0 {name=p8 lab=inn}
C {opin.sym} 2700 250 0 0 {name=p9 lab=out}
