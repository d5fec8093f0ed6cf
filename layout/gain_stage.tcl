# ----------------------------------------------------------------------------
# gain_stage.tcl  folded-cascode gain stage, placed and wired
# ----------------------------------------------------------------------------
#
# Devices sit in rows. Every source and drain strip drops on metal 1 to its
# net's metal 2 track below the row, every gate bar rises to a track above it,
# and all tracks run east to one metal 3 column per net. Tracks of a row never
# share a height with another row's, so no two nets can touch.

drc off
load gain_stage
snap internal

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

set pitch   0.7    ;# track pitch
set gap     0.8    ;# diffusion gap between devices of a row
set left    2.0    ;# west edge of the rows
set chan    44.0   ;# first channel column
set colstep 0.9    ;# channel column pitch

proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {x y size layers} {
    set h [expr {$size / 2.0}]
    foreach layer $layers {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
}

proc via1 {x y} {pad $x $y 0.36 {m1 m2}; pad $x $y 0.26 via1}
proc via2 {x y} {pad $x $y 0.40 {m2 m3}; pad $x $y 0.28 via2}
proc via3 {x y} {pad $x $y 0.44 {m3 m4}; pad $x $y 0.32 via3}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

set columns {SUMP SUMN INP INN FBP FBN TAIL FOLDN FOLDP IB IBN NC PB PBX PC
             SINKP SINKN FT1 FT2 FD CMO CMOX VCM CMI OUTP OUTN VDD VSS}
set index 0
foreach net $columns {
    set colx($net) [expr {$chan + $index * $colstep}]
    set reach($net) {}
    incr index
}

# A track runs from its westmost via to the net's column, or only between
# its vias for a net local to the row (resistor joints).
proc track {net y xs} {
    global colx reach
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    if {[info exists colx($net)]} {
        set x2 [expr {$colx($net) + 0.2}]
        via2 $colx($net) $y
        lappend reach($net) $y
    } else {
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# The two sides' tracks start at the same west end, so the pair sees alike
# wiring capacitance.
proc twin {xsname net} {
    upvar $xsname xs
    set xl $xs($net)
    foreach {a b} {SUMP SUMN OUTP OUTN FOLDP FOLDN SINKP SINKN FBP FBN INP INN FT1 FT2} {
        if {$net == $a && [info exists xs($b)]} {lappend xl {*}$xs($b)}
        if {$net == $b && [info exists xs($a)]} {lappend xl {*}$xs($a)}
    }
    return $xl
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

array set kind {
    n  {sky130_fd_pr__nfet_01v8     0.275}
    nl {sky130_fd_pr__nfet_01v8_lvt 0.275}
    p  {sky130_fd_pr__pfet_01v8     0.32}
}

# The generator centres a cell on its own extent, so with gate contacts on
# top only, the diffusion centre lies below the cell origin.
proc fet {type w l nf x y} {
    global kind cells
    lassign $kind($type) model gatey
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model tmp w $w l $l nf $nf guard 0 topc 1 botc 0
        set cells($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
    }
    set lift [grid [expr {($gatey + 0.165 - 0.13) / 2.0}]]
    getcell $cells($key) child 0 0 parent [grid $x]um [grid [expr {$y + $lift}]]um
}

# Each device is {type finger_w l nf drain gate source}. The row starts at y0
# with its source/drain band, and the top of its gate band is returned.
proc row {y0 devices} {
    global pitch gap left kind
    set sdnets {}
    set gnets {}
    set wmax 0
    foreach dev $devices {
        lassign $dev type w l nf d g s
        foreach net [list $d $s] {if {$net ni $sdnets} {lappend sdnets $net}}
        if {$g ni $gnets} {lappend gnets $g}
        set wmax [expr {max($wmax, $w)}]
    }
    set yb [expr {$y0 + 0.4 + [llength $sdnets] * $pitch + 0.3}]
    set yg [expr {$yb + $wmax + 0.435 + 0.7}]

    set x $left
    foreach dev $devices {
        lassign $dev type w l nf d g s
        set gatey [lindex $kind($type) 1]
        set dx [expr {$l + 0.29}]
        set width [expr {$nf * $dx + 0.29}]
        set xc [expr {$x + $width / 2.0}]
        fet $type $w $l $nf $xc [expr {$yb + $w / 2.0}]

        # source and drain strips down to their tracks
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$xc - $nf * $dx / 2.0 + $i * $dx}]
            set net [expr {$i % 2 ? $s : $d}]
            set ty [expr {$y0 + 0.4 + [lsearch $sdnets $net] * $pitch}]
            rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$yb + 0.1}]
            via1 $sx $ty
            lappend xs($net) $sx
        }

        # gate bar over the top contacts, then up to the gate track
        set gy [expr {$yb + $w + $gatey - 0.115}]
        rect m1 [expr {$xc - $nf * $dx / 2.0 + 0.145 + 0.02}] $gy \
                [expr {$xc + $nf * $dx / 2.0 - 0.145 - 0.02}] [expr {$gy + 0.23}]
        set ty [expr {$yg + [lsearch $gnets $g] * $pitch}]
        rect m1 [expr {$xc - 0.115}] $gy [expr {$xc + 0.115}] $ty
        via1 $xc $ty
        lappend xg($g) $xc

        set x [expr {$x + $width + $gap}]
    }

    foreach net $sdnets {track $net [expr {$y0 + 0.4 + [lsearch $sdnets $net] * $pitch}] [twin xs $net]}
    foreach net $gnets {track $net [expr {$yg + [lsearch $gnets $net] * $pitch}] [twin xg $net]}
    return [expr {$yg + ([llength $gnets] - 1) * $pitch + 0.4}]
}

# ----------------------------------------------------------------------------
# Feedback resistors
# ----------------------------------------------------------------------------

# Each strip is {length bottom_net top_net}. Nets named j* are the series
# joints of R2, which stay local. Joints whose names share their first three
# letters never overlap, so they share a track.
proc level {net} {
    expr {[string match j* $net] ? [string range $net 0 2] : $net}
}

proc resistors {y0 strips} {
    global pitch left
    set bottom {}
    set top {}
    foreach strip $strips {
        lassign $strip length b t
        if {[level $b] ni $bottom} {lappend bottom [level $b]}
        if {[level $t] ni $top} {lappend top [level $t]}
    }
    set yb [expr {$y0 + 0.4 + [llength $bottom] * $pitch + 0.3}]
    set yt [expr {$yb + 44.47 + 4.16 + 0.8}]

    set x $left
    set count 0
    foreach strip $strips {
        lassign $strip length b t
        box values [grid $x]um [grid $yb]um [grid $x]um [grid $yb]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 R[incr count] w 0.69 l $length guard 0
        set sx [expr {$x + 0.345}]
        set by [expr {$y0 + 0.4 + [lsearch $bottom [level $b]] * $pitch}]
        set ty [expr {$yt + [lsearch $top [level $t]] * $pitch}]
        rect m1 [expr {$sx - 0.115}] $by [expr {$sx + 0.115}] [expr {$yb + 0.5}]
        rect m1 [expr {$sx - 0.115}] [expr {$yb + $length + 3.6}] [expr {$sx + 0.115}] $ty
        via1 $sx $by
        via1 $sx $ty
        lappend xs($b) $sx
        lappend xs($t) $sx
        lappend level($b) $by
        lappend level($t) $ty
        set x [expr {$x + 1.17}]
    }
    foreach net [array names xs] {
        set ys [lsort -unique $level($net)]
        foreach y $ys {track $net $y [twin xs $net]}
    }
    return [expr {$yt + ([llength $top] - 1) * $pitch + 0.4}]
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

proc ring {tap x1 y1 x2 y2} {
    if {$tap == "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set rules [dict merge $sky130::ruleset $types {viagb 100 viagt 100 viagl 100 viagr 100}]
    set xc [grid [expr {($x1 + $x2) / 2.0}]]
    set yc [grid [expr {($y1 + $y2) / 2.0}]]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    sky130::guard_ring [expr {2 * ($x2 - $xc)}] [expr {2 * ($y2 - $yc)}] $rules

    # The generator leaves slivers of metal 1 at the corners.
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    rect m1 [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# Tap strip across a ring, between two rows, on local interconnect only so
# the metal 1 drops above it pass freely. Keeps every diffusion within the
# 15 um latch-up distance of a tap.
proc strap {tap x1 x2 y} {
    rect ${tap}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${tap}sc [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# Floorplan, south to north
# ----------------------------------------------------------------------------

# R2 of each side is ten 44.47 um segments in series, placed ABBA with the
# other side so both have one centroid; R1 and a dummy close each end.
set strips {
    {44.47 VSS  VSS}
    {41.35 INP  SUMP}
    {44.47 jpb1 FBN}
    {44.47 jnb1 FBP}
    {44.47 jnb1 jnt2}
    {44.47 jpb1 jpt2}
    {44.47 jpb3 jpt2}
    {44.47 jnb3 jnt2}
    {44.47 jnb3 jnt4}
    {44.47 jpb3 jpt4}
    {44.47 jpb5 jpt4}
    {44.47 jnb5 jnt4}
    {44.47 jnb5 jnt6}
    {44.47 jpb5 jpt6}
    {44.47 jpb7 jpt6}
    {44.47 jnb7 jnt6}
    {44.47 jnb7 jnt8}
    {44.47 jpb7 jpt8}
    {44.47 jpb9 jpt8}
    {44.47 jnb9 jnt8}
    {44.47 jnb9 SUMN}
    {44.47 jpb9 SUMP}
    {41.35 INN  SUMN}
    {44.47 VSS  VSS}
}

set pbottom 1.0
set east    40.0
set y [resistors 1.8 $strips]

# input pair, common centroid between lvt dummies
strap p 0.8 $east $y
set y [row $y {
    {nl 5 0.5 2 VSS   VSS  VSS}
    {nl 5 0.5 8 FOLDN SUMP TAIL}
    {nl 5 0.5 8 FOLDP SUMN TAIL}
    {nl 5 0.5 8 FOLDP SUMN TAIL}
    {nl 5 0.5 8 FOLDN SUMP TAIL}
    {nl 5 0.5 2 VSS   VSS  VSS}
}]
strap p 0.8 $east $y
set y [row $y {
    {n 10 2 16 TAIL IB VSS}
}]
strap p 0.8 $east $y
set y [row $y {
    {n 4 2 4 SINKP IB VSS}
    {n 4 2 4 SINKN IB VSS}
    {n 4 2 4 IBN   IB VSS}
}]
strap p 0.8 $east $y
set y [row $y {
    {n 4 2 2 PB  IB VSS}
    {n 4 2 2 PC  IB VSS}
    {n 4 2 2 FT1 IB VSS}
    {n 4 2 2 FT2 IB VSS}
    {n 1 3 1 NC  NC VSS}
}]
strap p 0.8 $east $y
set y [row $y {
    {nl 4 0.5 2 FD   OUTP FT1}
    {nl 4 0.5 2 CMO  VCM  FT1}
    {nl 4 0.5 2 FD   OUTN FT2}
    {nl 4 0.5 2 CMO  VCM  FT2}
}]
strap p 0.8 $east $y
set y [row $y {
    {n 4 0.5 2 OUTP NC SINKP}
    {n 4 0.5 2 OUTN NC SINKN}
    {n 4 0.5 2 IB   NC IBN}
}]
set ptop [expr {$y + 0.4}]
ring p 0.8 $pbottom $east $ptop
via1 $east $pbottom
track VSS $pbottom [list $east]

set nbottom [expr {$ptop + 2.6}]
set y [row [expr {$nbottom + 0.8}] {
    {p 4 0.5 1 PB   PC PBX}
    {p 5 0.5 8 OUTP PC FOLDP}
    {p 5 0.5 8 OUTN PC FOLDN}
    {p 4 0.5 1 CMO  PC CMOX}
}]
strap n 0.8 $east $y
set y [row $y {
    {p 6   0.5 4  FOLDP CMI VDD}
    {p 5.5 0.5 14 FOLDP PB  VDD}
    {p 5.5 0.5 14 FOLDN PB  VDD}
    {p 6   0.5 4  FOLDN CMI VDD}
}]
strap n 0.8 $east $y
set y [row $y {
    {p 4 0.5 2 PBX  PB  VDD}
    {p 4 0.5 2 NC   PB  VDD}
    {p 2 1.5 1 PC   PC  VDD}
    {p 4 0.5 2 FD   FD  VDD}
    {p 4 0.5 2 CMOX CMO VDD}
}]
set ntop [expr {$y + 0.4}]
rect nwell 0.2 [expr {$nbottom - 0.6}] [expr {$east + 0.6}] [expr {$ntop + 0.6}]
ring n 0.8 $nbottom $east $ntop
via1 $east $ntop
track VDD $ntop [list $east]

# ----------------------------------------------------------------------------
# Load capacitors
# ----------------------------------------------------------------------------

# Both plates face the gap between the groups, where the cascodes meet.
set capx [expr {$colx(VSS) + 1.6}]
set middle [expr {($ptop + $nbottom) / 2.0}]
foreach {net capy tapy} [list OUTP [expr {$middle - 23.6}] [expr {$middle - 2.7}] \
                              OUTN [expr {$middle + 1.2}]  [expr {$middle + 2.7}]] {
    set capy [grid $capy]
    box values [grid $capx]um ${capy}um [grid $capx]um ${capy}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$net w 22 l 22
    via3 $colx($net) $tapy
    rect m4 [expr {$colx($net) - 0.22}] [expr {$tapy - 0.4}] [expr {$capx + 3.0}] [expr {$tapy + 0.4}]
    lappend reach($net) $tapy
    rect m3 [expr {$colx(VSS) - 0.2}] [expr {$capy + 1.0}] [expr {$capx + 0.1}] [expr {$capy + 21.4}]
    lappend reach(VSS) [expr {$capy + 1.0}] [expr {$capy + 21.4}]
}

# ----------------------------------------------------------------------------
# Columns and ports
# ----------------------------------------------------------------------------

set ports {INP INN OUTP OUTN FBP FBN VCM IB CMO CMI VDD VSS}
foreach net $ports {lappend reach($net) [expr {[tcl::mathfunc::max {*}$reach($net)] + 1.0}]}

foreach net $columns {
    if {$reach($net) == {}} continue
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$colx($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$colx($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

foreach net $ports {
    set ytop [grid [tcl::mathfunc::max {*}$reach($net)]]
    set x [grid $colx($net)]
    box values ${x}um ${ytop}um ${x}um ${ytop}um
    label $net c m3
    port make
}

select top cell
gds write gain_stage.gds
quit -noprompt
