file mkdir build/layout
load tp_core_op -silent

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc mos {kind name x y w l args} {
    box $x $y $x $y
    eval magic::gencell sg13g2::$kind $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 $args
}

# PORT PADS
foreach {name y1} {inp 0.0 inn 1.85 pg 6.1 pc 7.6 ENB 24.6 EN 26.6 VDD 35.0 VSS 37.0} {
    rect metal2 0 $y1 1.2 [expr {$y1 + 1.2}]
}
rect metal2 57.0 48.4 58.2 54.15

# TAIL SOURCE
# Both branches sit beside the pair so that tail stays short; pg and pc gates are merged
# between the two rows.
foreach r {0 1} y {3.6 7.6} {
    mos sg13_hv_pmos MPut[expr {$r + 1}] 4.3 $y 2 10
    mos sg13_hv_pmos MPct[expr {$r + 1}] 16.52 $y 2 2
    rect metal1 3.25 [expr {$y + 1.3}] 5.2 [expr {$y + 1.9}]
    rect metal1 15.32 [expr {$y + 1.3}] 17.42 [expr {$y + 1.9}]
    rect metal1 19.54 [expr {$y + 1.3}] 20.38 [expr {$y + 1.9}]
}
rect metal1 5.28 6.36 15.24 8.08
rect metal1 17.5 6.36 19.46 8.08
rect nwell 2.5 3.2 20.44 11.65
rect hvnsd 3.2 3.9 3.8 11.0
rect hvnsc 3.35 4.05 3.65 10.85
rect metal1 3.25 3.9 3.75 11.0
rect metal1 1.6 10.4 3.75 10.9
rect metal1 19.98 4.9 20.38 20.1

# pg and pc
rect metal2 1.2 6.55 10.15 6.85
rect via1 9.85 6.55 10.15 6.85
rect metal2 1.2 7.6 18.9 7.9
rect via1 18.6 7.6 18.9 7.9
rect metal2 11.15 7.6 11.45 27.95

# INPUT PAIR
# Eight 15 um units, ABBA BAAB (A = M1 on inn, B = M2 on inp), all in one NWell on tail.
set pair {A B B A B A A B}
set inp_end 0
set inn_end 0
for {set i 0} {$i < 8} {incr i} {
    set x [expr {21.5 + 5.4 * $i}]
    set kind [lindex $pair $i]
    if {$kind eq "A"} {set dev M1} else {set dev M2}
    mos sg13_hv_pmos ${dev}_$i $x 3.0 15 4 topc 0
    set left [expr {$x + 0.64}]
    set right [expr {$x + 5.02}]
    if {$i % 2 == 0} {set drain $left; set source $right} else {set drain $right; set source $left}

    # source to tail tie, drain up to its bus
    rect metal1 $source 18.4 [expr {$source + 0.26}] 19.7
    rect via1 $drain 17.9 [expr {$drain + 0.26}] 18.2
    if {$kind eq "A"} {
        rect metal2 $drain 17.85 [expr {$drain + 0.26}] 21.3
        rect via1 $drain 20.95 [expr {$drain + 0.26}] 21.25
    } else {
        rect metal2 $drain 17.85 [expr {$drain + 0.26}] 22.2
    }

    # gate to its input bus
    set c [expr {$x + 2.96}]
    if {$kind eq "B"} {
        rect metal1 [expr {$c - 0.15}] 0.45 [expr {$c + 0.15}] 3.48
        set inp_end [expr {$c + 0.15}]
    } else {
        rect metal1 [expr {$c - 0.15}] 1.9 [expr {$c + 0.15}] 3.48
        rect via1 [expr {$c - 0.15}] 2.0 [expr {$c + 0.15}] 2.3
        set inn_end [expr {$c + 0.3}]
    }
}
rect nwell 21.3 3.0 65.5 20.85
rect hvnsd 22.0 19.5 64.7 20.2
rect hvnsc 22.15 19.7 64.55 20.0
rect metal1 19.98 19.6 64.6 20.1

# inp kept to one narrow Metal1 run: it is node B of the core
rect metal1 0.45 0.45 $inp_end 0.75
rect via1 0.5 0.45 0.8 0.75
rect metal2 0 2.0 $inn_end 2.3

# d1 and v1 buses
rect metal1 18.3 20.9 65.0 21.3
rect metal2 22.3 21.8 65.0 22.2

# NMOS MIRROR
# M3 and M4 as two 3 um halves each, stacked ABBA; all four gates are d1 and merged.
set mirror {M3 M4 M4 M3}
for {set k 0} {$k < 4} {incr k} {
    set y [expr {24.0 + 4.0 * $k}]
    mos sg13_hv_nmos [lindex $mirror $k]_$k 23.0 $y 3 10
    if {$k < 3} {
        rect metal1 23.36 [expr {$y + 3.51}] 33.32 [expr {$y + 4.23}]
    }
    if {[lindex $mirror $k] eq "M4"} {
        rect via1 23.02 [expr {$y + 1.7}] 23.28 [expr {$y + 1.96}]
        rect metal2 22.3 [expr {$y + 1.65}] 23.33 [expr {$y + 2.01}]
    }
}
rect metal1 23.02 27.2 23.6 27.67
rect metal1 23.02 35.51 23.6 36.54
rect metal1 27.0 20.9 27.4 24.23
rect metal2 22.3 21.8 22.6 34.05
rect metal1 33.52 24.44 34.7 40.9
rect hvpsd 34.2 24.0 34.8 40.0
rect hvpsc 34.35 24.2 34.65 39.8

# SECOND STAGE
mos sg13_hv_nmos M5 36.0 24.0 10 4
rect metal1 34.7 28.0 36.28 28.5
rect metal1 38.2 21.8 38.5 24.23
rect via1 38.2 21.85 38.5 22.15
rect via1 40.4 30.8 40.66 31.06
rect metal2 40.35 30.75 42.0 31.15
rect metal2 40.35 30.75 40.71 48.8
rect via1 40.4 48.45 40.66 48.75

# MILLER CAPACITOR
# Plates reached inside the footprint: out by a stack via2-via3-via4-TopVia1 on a tab at its
# left (x 41.5-45.2), z by via2-via3-via4 on a Metal5 tab at its upper right corner.
box 44.0 23.3 44.0 23.3
magic::gencell sg13g2::cap_cmim Cc w 20 l 20 m 1
rect via2 41.6 30.8 41.9 31.1
rect metal3 41.55 30.75 42.45 31.15
rect via3 42.1 30.8 42.4 31.1
rect metal4 42.05 30.75 42.95 31.15
rect via4 42.6 30.8 42.9 31.1
rect metal5 41.5 30.6 43.0 32.4
rect via5 41.7 31.0 42.6 31.9
rect metal6 41.5 30.6 45.2 32.4

# ZERO RESISTOR
box 14.0 45.6 14.0 45.6
magic::gencell sg13g2::rhigh Rz w 0.5 l 50 m 1 bar 0 guard 0
select cell Rz
rotate 90
select clear
rect metal5 62.8 44.5 65.2 46.4
rect via4 63.0 45.6 63.3 45.9
rect metal4 62.95 45.55 63.95 45.95
rect via3 63.6 45.6 63.9 45.9
rect metal3 63.55 45.55 64.55 45.95
rect via2 64.2 45.6 64.5 45.9
rect metal2 64.15 45.55 64.86 46.03

# rz to v1
rect metal2 14.0 45.67 14.4 46.03
rect metal2 14.0 29.5 14.3 46.03

# LOAD AND ENABLE PMOS
mos sg13_hv_pmos MPen 3.0 49.0 1 0.45 topc 0
rect metal1 3.64 50.4 3.9 53.0
rect metal1 4.47 49.9 6.5 50.3
rect metal1 3.98 47.85 4.39 49.48
rect via1 4.05 47.9 4.31 48.16
rect metal2 4.0 47.85 5.3 48.2
for {set j 0} {$j < 4} {incr j} {
    set x [expr {5.6 + 12.3 * $j}]
    mos sg13_hv_pmos MPul[expr {$j + 1}] $x 49.0 2 10 topc 0
    rect metal1 [expr {$x + 0.64}] 49.32 [expr {$x + 1.3}] 49.9
    rect metal1 [expr {$x + 5.0}] 48.4 [expr {$x + 5.6}] 49.48
    rect metal1 [expr {$x + 11.02}] 50.4 [expr {$x + 11.28}] 53.0
}
rect metal1 6.3 48.4 58.0 48.8
rect via1 57.5 48.45 57.8 48.75
rect nwell 2.4 48.9 55.0 54.15
rect hvnsd 3.1 52.9 54.3 53.5
rect hvnsc 3.25 53.05 54.15 53.35
rect metal1 1.6 52.95 54.3 53.45

# VDD
rect metal1 1.6 3.9 2.2 53.45
rect metal2 1.2 35.0 2.2 36.2
rect via1 1.75 35.45 2.05 35.75

# START-UP CLAMP AND DISABLE SWITCHES
mos sg13_hv_nmos MNk0 9.0 28.0 1 0.45 topc 0
mos sg13_hv_nmos MNk1 11.0 28.0 0.5 1
mos sg13_hv_nmos MNk2 13.2 28.0 0.5 1
mos sg13_hv_nmos MNen1 15.6 28.0 0.5 0.45 topc 0
mos sg13_hv_nmos MNen2 17.6 28.0 0.5 0.45 topc 0
rect metal1 2.2 28.44 9.28 28.8
rect metal1 9.85 28.44 11.28 28.8
rect metal1 12.4 28.44 13.48 28.8
rect metal1 13.22 28.44 13.7 29.17
rect metal1 14.6 28.44 15.88 28.8
rect metal1 16.45 28.44 17.88 28.8
rect metal1 16.6 28.44 17.7 30.7

# v1 from the clamp, d1 from MNen2
rect via1 15.0 28.49 15.26 28.75
rect metal2 15.0 28.44 15.3 29.8
rect metal2 14.0 29.5 22.6 29.8
rect via1 18.45 28.49 18.71 28.75
rect metal2 18.43 21.0 18.73 28.8
rect via1 18.45 20.98 18.71 21.24

# EN, ENB, pc
rect metal2 1.2 27.2 9.8 27.5
rect via1 9.45 27.2 9.75 27.5
rect metal1 9.36 27.15 9.8 28.23
rect metal2 5.0 27.2 5.3 48.2
rect metal2 1.2 25.0 10.6 25.4
rect via1 10.3 25.05 10.6 25.35
rect metal1 10.25 25.0 12.25 25.4
rect via1 11.9 25.05 12.2 25.35
rect metal2 11.85 25.0 17.3 25.4
rect via1 16.95 25.05 17.25 25.35
rect metal1 16.9 25.0 17.3 27.88
# bar under 0.3 um, stubs to the gate contacts: M1.e to the shared source strap
rect metal1 15.96 27.6 18.37 27.88
rect metal1 15.96 27.6 16.37 28.23
rect metal1 17.96 27.6 18.37 28.23
rect via1 11.15 27.6 11.45 27.9
rect metal1 11.1 27.55 11.7 28.23

# VSS
rect hvpsd 8.5 30.6 21.0 31.2
rect hvpsc 8.65 30.75 20.85 31.05
rect metal1 7.5 30.65 21.0 31.15
rect metal1 7.5 30.65 8.0 40.9
rect metal1 7.5 40.3 34.7 40.9
rect metal2 1.2 37.4 4.5 37.7
rect via1 4.2 37.4 4.5 37.7
rect metal1 4.15 37.35 8.0 37.75

# LABELS
foreach {name y1} {inp 0.0 inn 1.85 pg 6.1 pc 7.6 ENB 24.6 EN 26.6 VDD 35.0 VSS 37.0} {
    box 0 $y1 1.2 [expr {$y1 + 1.2}]
    label $name c metal2
}
box 57.0 53.0 58.2 54.15
label out c metal2

select clear
box 0 0 0 0
cellname filepath tp_core_op build/layout
save
