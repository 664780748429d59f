# BLOCKS
# Each part draws and saves its own cell; the IHP generators run one at a time in this session.
drc off
source layout/tp_core_q.tcl
source layout/tp_core_mir.tcl
source layout/tp_core_op.tcl

load tp_core -silent
box values -10um -10um 200um 200um
select area
delete

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from Metal2 up to Metal4 on a 0.5 um square centred at (x, y).
proc stack {x y {top metal4}} {
    set x1 [expr {$x - 0.25}]
    set y1 [expr {$y - 0.25}]
    set x2 [expr {$x + 0.25}]
    set y2 [expr {$y + 0.25}]
    rect via2 $x1 $y1 $x2 $y2
    if {$top eq "metal4"} {
        rect via3 $x1 $y1 $x2 $y2
    }
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# FLOORPLAN
# npn array and R1 along the bottom, the mirror above its left end, the opamp to the right of
# the mirror. The channel between them (y 40.4 to 44.4) carries na, nb and VSS; the gap between
# the mirror and the opamp (x 44.3 to 53) holds one Metal4 track for each shared net.
box values 0 0 0 0
getcell tp_core_q child 0 0 parent 0um 0um
identify xq
box values 0 0 0 0
getcell tp_core_mir child 0 0 parent 0um 44.4um
identify xmir
box values 0 0 0 0
getcell tp_core_op child 0 0 parent 53um 44.4um
identify xop

# NODE B
# Metal4 from R1's end to the mirror's B unit and the opamp's + input, above every na piece.
stack 1.05 39.9
rect metal4 0.75 39.6 1.35 42.7
rect metal4 0.75 42.1 53.9 42.7
rect metal4 18.2 42.1 18.8 45.3
stack 18.5 45.0
rect metal4 53.3 42.1 53.9 45.3
stack 53.6 45.0

# NODE A
stack 17.5 39.9 metal3
rect metal3 17.2 39.6 17.8 41.8
rect metal3 5.2 41.2 52.7 41.8
rect metal3 5.2 41.2 5.8 45.3
stack 5.5 45.0 metal3
rect metal3 52.1 41.2 52.7 47.15
rect metal3 52.1 46.55 53.9 47.15
stack 53.6 46.85 metal3

# SHARED NETS
# Track (Metal4 x range), then the mirror's and the opamp's pad centres in y.
set tracks {
    VDD 45.0 68.7 80.0
    VSS 46.2 45.0 82.0
    pc  47.4 52.0 52.6
    pg  48.6 62.5 51.1
    EN  49.8 67.2 71.6
    ENB 51.0 46.75 69.6
}
foreach {net x ymir yop} $tracks {
    set xr [expr {$x + 0.6}]
    set ylo [expr {min($ymir, $yop) - 0.3}]
    set yhi [expr {max($ymir, $yop) + 0.3}]
    rect metal4 $x $ylo $xr $yhi
    port $net metal4 $x $ylo $xr $yhi

    rect metal3 43.4 [expr {$ymir - 0.3}] $xr [expr {$ymir + 0.3}]
    stack 43.7 $ymir metal3
    via3 [expr {$x + 0.3}] $ymir

    rect metal3 $x [expr {$yop - 0.3}] 53.9 [expr {$yop + 0.3}]
    stack 53.6 $yop metal3
    via3 [expr {$x + 0.3}] $yop
}

# VSS OF THE ARRAY
# From the array's pad at its right end, along the channel and up over the opamp's left edge.
stack 114.4 39.9 metal3
rect metal3 114.1 39.6 114.7 43.8
rect metal3 55.2 43.2 114.7 43.8
via3 55.5 43.5
rect metal4 55.2 43.2 55.8 82.3
rect metal3 53.9 81.7 55.8 82.3
via3 55.5 82.0

# OUTPUT
rect metal2 110.0 97.4 111.2 98.55
port og metal2 110.0 97.4 111.2 98.55

file mkdir build/layout
cellname filepath tp_core build/layout
save
