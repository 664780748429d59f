v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT unit copy} 60 -430 0 0 0.25 0.25 {}
T {stacked diodes} 40 40 0 0 0.25 0.25 {}
T {power-down, decoupling} 480 -110 0 0 0.25 0.25 {}
T {EN unused: ENB alone opens the branch} 120 -490 0 0 0.2 0.2 {}
N 100 -380 220 -380 {lab=VDD}
N 220 -380 340 -380 {lab=VDD}
N 220 -380 220 -330 {lab=VDD}
N 340 -380 340 -300 {lab=VDD}
N 340 -300 340 -200 {lab=VDD}
N 340 -200 340 -100 {lab=VDD}
N 220 -300 340 -300 {lab=VDD}
N 220 -200 340 -200 {lab=VDD}
N 220 -100 340 -100 {lab=VDD}
N 100 -300 180 -300 {lab=pg}
N 100 -200 180 -200 {lab=pc}
N 100 -100 180 -100 {lab=ENB}
N 220 -270 220 -230 {lab=a1}
N 220 -170 220 -130 {lab=a2}
N 220 -70 220 -50 {lab=vh}
N 220 -50 220 -30 {lab=vh}
N 160 -50 220 -50 {lab=vh}
N 160 -50 160 0 {lab=vh}
N 160 0 180 0 {lab=vh}
N 220 -50 1020 -50 {lab=vh}
N 1020 -50 1280 -50 {lab=vh}
N 1280 -50 1400 -50 {lab=vh}
N 220 30 220 60 {lab=vl}
N 220 60 220 90 {lab=vl}
N 160 60 220 60 {lab=vl}
N 160 60 160 120 {lab=vl}
N 160 120 180 120 {lab=vl}
N 220 60 500 60 {lab=vl}
N 500 60 760 60 {lab=vl}
N 760 60 880 60 {lab=vl}
N 220 0 300 0 {lab=VSS}
N 220 120 300 120 {lab=VSS}
N 220 150 220 260 {lab=VSS}
N 500 120 500 260 {lab=VSS}
N 500 90 600 90 {lab=VSS}
N 600 90 600 260 {lab=VSS}
N 760 120 760 260 {lab=VSS}
N 1020 10 1020 260 {lab=VSS}
N 1020 -20 1120 -20 {lab=VSS}
N 1120 -20 1120 260 {lab=VSS}
N 1280 10 1280 260 {lab=VSS}
N 100 260 220 260 {lab=VSS}
N 220 260 500 260 {lab=VSS}
N 500 260 600 260 {lab=VSS}
N 600 260 760 260 {lab=VSS}
N 760 260 1020 260 {lab=VSS}
N 1020 260 1120 260 {lab=VSS}
N 1120 260 1280 260 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPu l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PTAT unit on pg: I0} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPc l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode: vh free of VDD} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MPe l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {upper: vh - vl = Vbe} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {lower: vl = Vbe} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -20 0 0 {name=Cvh model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
T {0.25 pF: vh up before} 1300 30 0 0 0.2 0.2 {}
T {the first boosted charge of vc} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 90 0 0 {name=Cvl model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
T {0.25 pF: vl decoupling} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -20 0 0 {name=MNh l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down: vh to VSS} 1135 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 90 0 0 {name=MNl l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down: vl to VSS} 615 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 90 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 -20 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 220 -250 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_wire.sym} 220 -150 0 0 {name=l6 sig_type=std_logic lab=a2}
C {lab_wire.sym} 420 -50 0 0 {name=l7 sig_type=std_logic lab=vh}
C {lab_wire.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=vl}
C {iopin.sym} 100 -380 2 0 {name=p1 lab=VDD}
C {iopin.sym} 100 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} 100 -460 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -100 0 0 {name=p4 lab=ENB}
C {ipin.sym} 100 -300 0 0 {name=p5 lab=pg}
C {ipin.sym} 100 -200 0 0 {name=p6 lab=pc}
C {opin.sym} 1400 -50 0 0 {name=p7 lab=vh}
C {opin.sym} 880 60 0 0 {name=p8 lab=vl}
