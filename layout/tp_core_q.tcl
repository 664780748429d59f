# KIT CELLS
# The kit's GDS holds only the Nx = 1 npn13G2; layout/npn_nx4.py writes its PCell at Nx = 4.
gds readonly true
if {![cellname list exists npn13G2]} {
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}
if {![cellname list exists npn13G2_nx4]} {
    gds read build/layout/npn13G2_nx4.gds
}

load tp_core_q -silent
box values -10um -10um 200um 100um
select area
delete

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# PLACEMENT
# Q1 and Q2 share each row mirror-symmetrically about the axis, and the Q1 counts 4, 6, 6, 4
# put both centroids on the array's centre in y too. QD units are dummies on VSS.
set rows {
    {QDu1 Q2u1  Q1u1  Q2u2  Q1u2  Q2u3  Q2u4  Q1u3  Q2u5  Q1u4  Q2u6  QDu2}
    {QDu3 Q1u5  Q2u7  Q1u6  Q2u8  Q1u7  Q1u8  Q2u9  Q1u9  Q2u10 Q1u10 QDu4}
    {QDu5 Q1u11 Q2u11 Q1u12 Q2u12 Q1u13 Q1u14 Q2u13 Q1u15 Q2u14 Q1u16 QDu6}
    {QDu7 Q2u15 Q1u17 Q2u16 Q1u18 Q2u17 Q2u18 Q1u19 Q2u19 Q1u20 Q2u20 QDu8}
}

set axis 57.0
set row_y {3.5 12.5 21.5 30.5}
set na_x 3.5                        ;# na riser, left of the array
set nq_x 113.0                      ;# nq riser, up to R1's right contact
set vss_x 114.0                     ;# VSS riser, right of R1
set top 40.4
set nq_bus {3.9 4.5}                ;# above each row's origin
set na_bus {5.1 5.7}

# Neighbouring units share one substrate ring (0.5 um of Activ), so a unit's pitch is its
# ring's outer width less 0.5 um. The unit's origin is its first emitter.
array set pitch {npn13G2 5.8 npn13G2_nx4 11.35}
array set collector {npn13G2 {1.01 1.25} npn13G2_nx4 {1.02 1.46}}

proc kind {unit} {
    if {[string match Q2* $unit]} {return npn13G2_nx4}
    return npn13G2
}

# ARRAY
lassign $nq_bus nq1 nq2
lassign $na_bus na1 na2
foreach row $rows y $row_y {
    set width 0.5
    foreach unit $row {
        set width [expr {$width + $pitch([kind $unit])}]
    }
    set left [expr {$axis - $width / 2.0}]
    set ring $left
    set na_span {}
    set nq_span {}

    foreach unit $row {
        set cell [kind $unit]
        set x [expr {$ring + 3.15}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $unit

        # ring tap, tied up to the emitter bar
        rect psc [expr {$ring + 0.1}] [expr {$y - 2.4}] [expr {$ring + 0.4}] [expr {$y + 2.9}]
        rect via1 [expr {$ring + 0.1}] [expr {$y - 0.15}] [expr {$ring + 0.4}] [expr {$y + 0.15}]

        # collector-base strap, left of the emitters
        lassign $collector($cell) c1 c2
        set s1 [expr {$x - 1.6}]
        set s2 [expr {$x - 1.3}]
        rect metal1 $s1 [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
        rect metal1 $s1 [expr {$y + $c1}] [expr {$x - 0.9}] [expr {$y + $c2}]
        switch -glob $unit {
            Q1* {
                rect metal1 $s1 [expr {$y - 1.26}] $s2 [expr {$y + $na2}]
                rect via1 $s1 [expr {$y + $na1 + 0.15}] $s2 [expr {$y + $na2 - 0.15}]
                lappend na_span $s1 $s2
            }
            Q2* {
                rect metal1 $s1 [expr {$y - 1.26}] $s2 [expr {$y + $nq2}]
                rect via1 $s1 [expr {$y + $nq1 + 0.15}] $s2 [expr {$y + $nq2 - 0.15}]
                lappend nq_span $s1 $s2
            }
            default {
                rect metal1 $s1 [expr {$y - 1.26}] $s2 [expr {$y + $c2}]
                rect metal1 [expr {$ring + 0.1}] [expr {$y - 1.26}] $s1 [expr {$y - 1.02}]
            }
        }
        set ring [expr {$ring + $pitch($cell)}]
    }

    # last ring tap
    rect psc [expr {$ring + 0.1}] [expr {$y - 2.4}] [expr {$ring + 0.4}] [expr {$y + 2.9}]
    rect via1 [expr {$ring + 0.1}] [expr {$y - 0.15}] [expr {$ring + 0.4}] [expr {$y + 0.15}]

    # emitter bar (VSS) and the buses above the row
    rect metal2 $left [expr {$y - 0.6}] [expr {$vss_x + 0.8}] [expr {$y + 0.6}]
    rect via1 [expr {$vss_x + 0.25}] [expr {$y - 0.15}] [expr {$vss_x + 0.55}] [expr {$y + 0.15}]
    rect metal2 $na_x [expr {$y + $na1}] [expr {[tcl::mathfunc::max {*}$na_span] + 0.15}] [expr {$y + $na2}]
    rect via1 [expr {$na_x + 0.15}] [expr {$y + $na1 + 0.15}] [expr {$na_x + 0.45}] [expr {$y + $na2 - 0.15}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$nq_span] - 0.15}] [expr {$y + $nq1}] [expr {$nq_x + 0.6}] [expr {$y + $nq2}]
    rect via1 [expr {$nq_x + 0.15}] [expr {$y + $nq1 + 0.15}] [expr {$nq_x + 0.45}] [expr {$y + $nq2 - 0.15}]
}

# risers
set first [lindex $row_y 0]
set last [lindex $row_y end]
rect metal1 $na_x [expr {$first + $na1}] [expr {$na_x + 0.6}] [expr {$last + $na2}]
rect metal1 $nq_x [expr {$first + $nq1}] [expr {$nq_x + 0.6}] 39.0
rect metal1 $vss_x [expr {$first - 0.6}] [expr {$vss_x + 0.8}] $top

# R1
# Along the top edge, so that nb is only R1's left contact and its pad.
box values 0 0 0 0
magic::gencell sg13g2::rhigh R1 w 2 l 112 m 1 bar 0 guard 0
set resistor [lsearch -inline -glob [cellname list children tp_core_q] rhigh_*]
select cell R1
delete
box values 0 0 0 0
getcell $resistor 90 child 0 0 parent ${axis}um 38.2um
identify R1

# PORTS
# na crosses R1 on Metal2 to reach the top edge over the array's left half.
pad nb metal2 0.55 38.2 1.55 $top
rect metal2 17.0 [expr {$last + $na1}] 18.0 [expr {$top - 1.0}]
pad na metal2 17.0 [expr {$top - 1.0}] 18.0 $top
rect via1 [expr {$vss_x + 0.25}] [expr {$top - 0.65}] [expr {$vss_x + 0.55}] [expr {$top - 0.35}]
pad VSS metal2 [expr {$vss_x - 0.1}] [expr {$top - 1.0}] [expr {$vss_x + 0.9}] $top

# Magic 8.3 renames a cell saved under a path to that path; set the folder instead.
file mkdir build/layout
cellname filepath tp_core_q build/layout
save
