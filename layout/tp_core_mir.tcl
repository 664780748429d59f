namespace eval tp_core_mir {
    variable pitch 2.0                     ;# mirror column pitch
    variable x0 1.5                        ;# column 0, the left dummy

    # HELPERS
    proc rect {layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    proc via {x y} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    proc pad {name x1 y1 x2 y2} {
        rect metal2 $x1 $y1 $x2 $y2
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c metal2
        port make
    }

    # Every transistor stands with its channel length vertical: source or drain contact on top
    # and bottom, a gate contact bar down each side. cx, cy is the channel centre.
    proc fet {kind name w l cx cy} {
        if {$kind eq "pmos"} {
            set halfx [expr {$w / 2.0 + 0.62}]
            set halfy [expr {$l / 2.0 + 0.96}]
        } else {
            set halfx [expr {$w / 2.0 + 0.37}]
            set halfy [expr {$l / 2.0 + 0.34}]
        }
        box [format %.3fum [expr {$cx - $halfx}]] [format %.3fum [expr {$cy - $halfy}]] \
            [format %.3fum [expr {$cx - $halfx}]] [format %.3fum [expr {$cy - $halfy}]]
        magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0
        rotate 90
        select clear
    }

    proc column {c} {
        variable pitch
        variable x0
        return [expr {$x0 + $pitch * $c}]
    }

    proc draw {} {
        # FLOORPLAN
        set yunit 18.1                             ;# unit row centre
        set ycas 7.6                               ;# cascode row centre
        set ys 1.8                                 ;# NMOS source contacts
        set units {A1 A2 A3 B A4 A5 A5 A4 B A3 A2 A1}
        set track {A1 0 A2 1 A3 2 B 3 A4 4 A5 5}   ;# mid node strap tracks, bottom up

        # MIRROR
        # Every 2 um unit and cascode is two 1 um halves placed symmetrically about the
        # centre, so the 5:1 ratio keeps a common centroid; the dummies even out the ends.
        for {set c 0} {$c < 14} {incr c} {
            set cx [column $c]
            if {$c == 0 || $c == 13} {
                set tag D[expr {$c / 13}]
            } else {
                set tag [lindex $units [expr {$c - 1}]]$c
            }
            fet pmos MPu$tag 1 10 $cx $yunit
            fet pmos MPc$tag 1 2 $cx $ycas
        }

        # dummies, gate source and drain on VDD
        # The strap stops 0.26 um short of the inner gate bar: both are long and wide (M1.e).
        foreach c {0 13} side {-1 1} {
            set cx [column $c]
            set outer [expr {$cx + $side * 0.80}]
            set inner [expr {$cx - $side * 0.38}]
            rect metal1 [expr {min($outer, $inner)}] 6.26 [expr {max($outer, $inner)}] 23.6
        }

        # gate lines
        set gl [expr {[column 1] - 0.80}]
        set gr [expr {[column 12] + 0.80}]
        rect metal1 $gl [expr {$yunit - 0.2}] $gr [expr {$yunit + 0.2}]
        rect metal1 $gl [expr {$ycas - 0.2}] $gr [expr {$ycas + 0.2}]

        # unit drains to cascode sources
        for {set c 1} {$c <= 12} {incr c} {
            set cx [column $c]
            rect metal1 [expr {$cx - 0.15}] 8.7 [expr {$cx + 0.15}] 13.0
        }

        # mid node straps
        foreach {unit k} $track {
            set cols {}
            for {set c 1} {$c <= 12} {incr c} {
                if {[lindex $units [expr {$c - 1}]] eq $unit} {lappend cols $c}
            }
            set y [expr {9.5 + 0.55 * $k}]
            rect metal2 [expr {[column [lindex $cols 0]] - 0.15}] [expr {$y - 0.15}] \
                [expr {[column [lindex $cols 1]] + 0.15}] [expr {$y + 0.15}]
            foreach c $cols {via [column $c] $y}
        }

        # cascode drains: na rail in Metal1, nb line in Metal2
        rect metal1 [expr {[column 1] - 0.35}] 4.9 [expr {[column 12] + 0.35}] 5.3
        rect metal2 [expr {[column 4] - 0.15}] 5.6 [expr {[column 9] + 0.15}] 5.9
        for {set c 1} {$c <= 12} {incr c} {
            set cx [column $c]
            if {[lindex $units [expr {$c - 1}]] eq "B"} {
                rect metal1 [expr {$cx - 0.15}] 5.55 [expr {$cx + 0.15}] 6.4
                via $cx 5.75
            } else {
                rect metal1 [expr {$cx - 0.15}] 5.3 [expr {$cx + 0.15}] 6.4
            }
        }

        # unit sources
        for {set c 1} {$c <= 12} {incr c} {
            set cx [column $c]
            rect metal1 [expr {$cx - 0.35}] 23.3 [expr {$cx + 0.35}] 23.6
        }

        # BIAS PMOS
        set xpb 36.1
        set xpc 33.0
        set xpe 38.9
        fet pmos MPb 0.6 12 $xpb 17.1              ;# top contact level with the units
        fet pmos MPpc 2 10 $xpc $yunit
        fet pmos MPen 0.5 0.45 $xpe 22.875

        foreach cx [list $xpb $xpc $xpe] {
            rect metal1 [expr {$cx - 0.15}] 23.3 [expr {$cx + 0.15}] 23.6
        }

        # MPb gate to drain
        rect metal1 [expr {$xpb - 0.56}] 10.76 [expr {$xpb + 0.20}] 11.6

        # WELLS AND TIES
        rect nwell 0.0 5.64 29.0 24.9
        rect nwell 29.0 9.6 40.5 24.9
        rect hvntap 0.7 23.95 39.8 24.25
        rect hvntapc 0.8 24.02 39.7 24.18
        rect metal1 0.3 23.6 44.3 24.6

        rect hvptap 0.5 0.55 41.5 0.85
        rect hvptapc 0.6 0.62 41.4 0.78
        rect metal1 0.3 0.3 44.3 1.1

        # ENABLE AND BIAS NMOS
        set xna 7.5
        set xnb 18.5
        set xne 30.5
        set xn1 33.0
        set xn2 36.1
        fet nmos MNa 0.5 2 $xna [expr {$ys + 1.27}]
        fet nmos MNb 0.5 2 $xnb [expr {$ys + 1.27}]
        fet nmos MNen 0.5 0.45 $xne [expr {$ys + 0.495}]
        fet nmos MNpc1 2 4 $xn1 [expr {$ys + 2.27}]
        fet nmos MNpc2 2 4 $xn2 [expr {$ys + 2.27}]

        # sources to VSS
        foreach cx [list $xna $xnb $xne] {
            rect metal1 [expr {$cx - 0.15}] 1.1 [expr {$cx + 0.15}] 1.9
        }
        foreach cx [list $xn1 $xn2] {
            rect metal1 [expr {$cx - 0.5}] 1.1 [expr {$cx + 0.5}] 1.9
        }

        # ENB gates
        rect metal1 [expr {$xna - 0.55}] 2.25 [expr {$xne - 0.39}] 2.5
        rect metal1 [expr {$xne + 0.39}] 2.14 [expr {$xne + 0.95}] 2.45

        # n1: MNen and MNpc1 drains, MNpc1 and MNpc2 gates, MPpc drain
        rect metal1 [expr {$xne - 0.15}] 2.56 [expr {$xne + 0.15}] 6.8
        rect metal1 [expr {$xne - 0.15}] 6.45 [expr {$xn1 + 0.8}] 6.8
        rect metal1 [expr {$xn1 - 1.30}] 5.8 [expr {$xn1 + 0.8}] 6.8
        rect metal1 [expr {$xn1 + 1.14}] 3.5 [expr {$xn2 - 1.14}] 4.5
        rect metal1 [expr {$xpc - 0.3}] 6.45 [expr {$xpc + 0.3}] 13.0

        # pc: MNpc2 drain, MPb, MPen drain
        rect metal1 [expr {$xn2 - 0.3}] 6.2 [expr {$xn2 + 0.2}] 10.8
        rect metal1 [expr {$xn2 - 0.3}] 10.0 [expr {$xpe + 0.2}] 10.4
        rect metal1 [expr {$xpe - 0.2}] 10.0 [expr {$xpe + 0.2}] 22.45

        # na and nb drains of the enable switches
        rect metal1 [expr {$xna - 0.15}] 4.3 [expr {$xna + 0.15}] 4.9
        rect metal1 [expr {$xnb - 0.2}] 4.11 [expr {$xnb + 0.2}] 4.5

        # gate contacts for MPpc and MPen
        rect metal1 [expr {$xpc - 1.7}] [expr {$yunit - 0.2}] [expr {$xpc - 1.14}] [expr {$yunit + 0.2}]
        rect metal1 [expr {$xpe + 0.39}] 22.72 [expr {$xpe + 0.95}] 23.03
        rect metal1 [expr {$xpe - 0.95}] 22.72 [expr {$xpe - 0.39}] 23.03

        # METAL2 ROUTES AND PADS
        set padx1 43.1
        set padx2 44.3

        # pg and pc from the mirror gate lines to MPpc, MPb and the pads
        rect metal2 [expr {$gr - 0.3}] [expr {$yunit - 0.15}] $padx2 [expr {$yunit + 0.15}]
        rect metal2 [expr {$gr - 0.3}] [expr {$ycas - 0.15}] $padx2 [expr {$ycas + 0.15}]
        via [expr {$gr - 0.15}] $yunit
        via [expr {$gr - 0.15}] $ycas
        via [expr {$xpc - 1.55}] $yunit
        via [expr {$xn2 - 0.05}] $ycas

        # na and nb down to the bottom edge; nb stays short, its budget is 0.1 pF
        rect metal2 5.35 0.0 5.65 5.25
        via 5.5 5.1
        rect metal2 [expr {$xnb - 0.15}] 0.0 [expr {$xnb + 0.15}] 5.9
        via $xnb 4.3

        # EN and ENB
        rect metal2 [expr {$xpe + 0.6}] 22.725 $padx2 23.025
        via [expr {$xpe + 0.75}] 22.875
        rect metal2 [expr {$xne + 0.6}] 2.15 $padx2 2.45
        via [expr {$xne + 0.75}] 2.3

        # rails to their pads
        via [expr {$padx1 + 0.6}] 0.7
        via [expr {$padx1 + 0.6}] 24.1

        pad VDD $padx1 23.7 $padx2 24.9
        pad VSS $padx1 0.0 $padx2 1.2
        pad EN $padx1 22.2 $padx2 23.4
        pad ENB $padx1 1.75 $padx2 2.95
        pad pg $padx1 17.5 $padx2 18.7
        pad pc $padx1 7.0 $padx2 8.2
        pad na 4.9 0.0 6.1 1.2
        pad nb [expr {$xnb - 0.6}] 0.0 [expr {$xnb + 0.6}] 1.2
    }
}

load tp_core_mir
tp_core_mir::draw
select clear
file mkdir build/layout
cellname filepath tp_core_mir build/layout
save
