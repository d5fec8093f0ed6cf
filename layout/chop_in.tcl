# ----------------------------------------------------------------------------
# chop_in.tcl  input modulator, eight mirrored transmission gates
# ----------------------------------------------------------------------------

drc off

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square via or contact centred on a point
proc via {layer x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vertical wire, width w
proc vwire {layer x y0 y1 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# horizontal wire, width w
proc hwire {layer y x0 x1 w} {
    set h [expr {$w / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# via1 on a source or drain strip, widened to cover the via
proc strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via via1 $x $y
}

# Generated devices land with their bounding box at the cursor, so each one
# is made once, taken out and placed again by its own origin, the centre.
proc device {type name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set master [instance list celldef $name]
    select cell $name
    delete
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $master child 0 0
    identify $name
    select clear
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Gate cell
# ----------------------------------------------------------------------------
# Devices sit in one row centred on y = 0, fingers vertical at 0.48 um pitch.
# Neighbouring guard rings share one side, so the implants merge.

load chop_in_gate

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# device centres
set dn_x     1.80
set mn_x     5.82
set mp_x    10.71
set dp_x    12.55

device $nfet DN $dn_x 0 w 10 l 0.15 nf 4 viagb 100
device $nfet MN $mn_x 0 w 10 l 0.15 nf 8 viagb 100
device $pfet MP $mp_x 0 w 10 l 0.15 nf 2 viagl 100 viagr 100
device $pfet DP $dp_x 0 w 10 l 0.15 nf 1 viagl 100 viagr 100

# source and drain strips, A or OUT
set strips_a   {}
set strips_out {}
for {set i 0} {$i <= 4} {incr i} {
    lappend strips_out [expr {$dn_x - 0.96 + 0.48 * $i}]
}
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$mn_x - 1.92 + 0.48 * $i}]
    if {$i % 2 == 0} {lappend strips_a $x} else {lappend strips_out $x}
}
lappend strips_a   [expr {$mp_x - 0.48}] [expr {$mp_x + 0.48}]
lappend strips_out $mp_x [expr {$dp_x - 0.22}] [expr {$dp_x + 0.22}]

# A and OUT bars on metal2, interleaved over the channels
foreach y {-1.2 3.6} {
    hwire metal2 $y 3.65 11.44 0.5
    foreach x $strips_a {strip_via $x $y}
}
foreach y {-3.6 1.2} {
    hwire metal2 $y 0.59 13.02 0.5
    foreach x $strips_out {strip_via $x $y}
}

# Gate straps
# With l = 0.15 the generator puts poly contacts on alternate ends, so a
# poly bar joins the free finger ends at the top and the bottom contacts idle.
rect poly   [expr {$dn_x - 0.885}] 5.13 [expr {$dn_x + 0.885}] 5.44
rect poly   [expr {$mn_x - 1.845}] 5.13 [expr {$mn_x + 1.845}] 5.44
rect poly   [expr {$mp_x - 0.405}] 5.13 [expr {$mp_x + 0.405}] 5.485
rect metal1 [expr {$dn_x - 0.385}] 5.145 [expr {$dn_x + 0.865}] 5.405
rect metal1 [expr {$mn_x - 1.345}] 5.145 [expr {$mn_x + 1.825}] 5.405
rect metal1 [expr {$mp_x + 0.04}]  5.19  [expr {$mp_x + 0.44}]  5.45
rect metal1 [expr {$dp_x - 0.2}]   5.19  [expr {$dp_x + 0.2}]   5.45

# The idle bottom contacts are strapped too, to meet the metal1 area rule.
rect metal1 [expr {$dn_x - 0.865}] -5.39  [expr {$dn_x + 0.385}] -5.16
rect metal1 [expr {$mn_x - 1.825}] -5.39  [expr {$mn_x + 1.345}] -5.16
rect metal1 [expr {$mp_x - 0.44}]  -5.435 [expr {$mp_x - 0.04}]  -5.205
rect metal1 [expr {$dp_x - 0.2}]   -5.435 [expr {$dp_x + 0.2}]   -5.205

# Gate taps, taken up to the drive buses at the top level
set tap_sb_dn [expr {$dn_x + 0.24}]
set tap_s_mn  [expr {$mn_x + 0.24}]
set tap_sb_mp [expr {$mp_x + 0.24}]
set tap_s_dp  $dp_x
via via1 $tap_sb_dn 5.275
via via1 $tap_s_mn  5.275
via via1 $tap_sb_mp 5.32
via via1 $tap_s_dp  5.32

# Output and input taps, taken down to the buses at the top level
set tap_out 2.5
set tap_a   8.0
via via2 $tap_out -3.6 0.28
via via2 $tap_a   -1.2 0.28

# Ring ties
rect metal1 [expr {$dn_x + 1.0}] -5.9 [expr {$mn_x - 2.0}] -5.67
rect metal1 [expr {$dn_x - 0.5}] -6.6 [expr {$dn_x + 0.5}] -5.7
rect metal1 [expr {$mn_x - 0.5}] -6.6 [expr {$mn_x + 0.5}] -5.7
rect metal1 [expr {$mp_x - 1.165}] 5.6 [expr {$mp_x - 0.935}] 6.6
rect metal1 [expr {$dp_x + 0.675}] 5.6 [expr {$dp_x + 0.905}] 6.6

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# Four gates feed OUTP on the left and their mirror images feed OUTN on the
# right. Each mirrored pair shares its input, so the input bus of a pair is
# symmetric about x = 0. Position 0 is next to the centre line.

load chop_in

set pitch  14.5
set origin -14.355
set edge   58.0

#       position  input  left (OUTP)         right (OUTN)
set pairs {
    {0  INP   {XBDP SBD SBDB}  {XBXN SBX SBXB}}
    {1  INN   {XBXP SBX SBXB}  {XBDN SBD SBDB}}
    {2  CALP  {XCDP SCD SCDB}  {XCXN SCX SCXB}}
    {3  CALN  {XCXP SCX SCXB}  {XCDN SCD SCDB}}
}

# bus tracks
set y_vdd   6.8
set y_vss  -6.8
set y_out  -7.8
set y_drive {SBD 8.0 SBDB 9.0 SBX 10.0 SBXB 11.0 SCD 12.0 SCDB 13.0 SCX 14.0 SCXB 15.0}

# Gates
# The right gate of a pair is the left one flipped about x = 0, so a point
# x of the gate cell lands at side * (ox + x) with side = 1 on the left.
foreach pair $pairs {
    lassign $pair k input left right
    set ox [expr {$origin - $k * $pitch}]
    set y_in [expr {-8.8 - $k}]

    foreach side {1 -1} gate [list $left $right] {
        lassign $gate name s sb
        set bx [expr {$side * $ox}]
        box values ${bx}um 0 ${bx}um 0
        if {$side > 0} {getcell chop_in_gate child 0 0} else {getcell chop_in_gate h child 0 0}
        identify $name

        foreach {x net} [list $tap_sb_dn $sb $tap_s_mn $s $tap_sb_mp $sb $tap_s_dp $s] {
            set y  [dict get $y_drive $net]
            set bx [expr {$side * ($ox + $x)}]
            vwire metal2 $bx 5.145 [expr {$y + 0.24}] 0.34
            via via2 $bx $y 0.28
        }

        set bx [expr {$side * ($ox + $tap_out)}]
        vwire metal3 $bx [expr {$y_out - 0.2}] -3.4 0.4
        via via2 $bx $y_out 0.28

        set bx [expr {$side * ($ox + $tap_a)}]
        vwire metal3 $bx [expr {$y_in - 0.2}] -1.0 0.4
        via via2 $bx $y_in 0.28
    }

    # input bus of the pair
    set half [expr {-($ox + $tap_a) + 0.3}]
    hwire metal2 $y_in -$half $half 0.5
    pin $input metal2 -0.25 [expr {$y_in - 0.25}] 0.25 [expr {$y_in + 0.25}]
}

# Output buses
set x_in  [expr {-($origin + $tap_out) - 0.3}]
set x_out [expr {-($origin - 3 * $pitch + $tap_out) + 0.3}]
hwire metal2 $y_out -$x_out -$x_in 0.5
hwire metal2 $y_out $x_in $x_out 0.5
pin OUTP metal2 [expr {-$x_in - 0.5}] [expr {$y_out - 0.25}] -$x_in [expr {$y_out + 0.25}]
pin OUTN metal2 $x_in [expr {$y_out - 0.25}] [expr {$x_in + 0.5}] [expr {$y_out + 0.25}]

# Drive buses
dict for {net y} $y_drive {
    hwire metal3 $y -$edge $edge 0.5
    pin $net metal3 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
}

# Supply rails
hwire metal1 $y_vdd -$edge $edge 0.6
hwire metal1 $y_vss -$edge $edge 0.6
pin VDD metal1 -0.3 [expr {$y_vdd - 0.3}] 0.3 [expr {$y_vdd + 0.3}]
pin VSS metal1 -0.3 [expr {$y_vss - 0.3}] 0.3 [expr {$y_vss + 0.3}]

select top cell
gds write chop_in
quit -noprompt
