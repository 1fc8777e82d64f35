# ------------------------------------------------------------------------------
# ota1.tcl    Layout of the first integrator's op-amp
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.18
    pad metal2 $x $y 0.18
    pad via1   $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.2
    pad via2   $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3   $x $y 0.16
}

proc pin_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

set made [dict create]

proc device {model args} {
    global made
    set key "$model $args"
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sky130::$model {*}$args]
        load ota1
        writeall force $cell
        dict set made $key $cell
    }
    return [dict get $made $key]
}

# Rectangles of a saved cell by layer, in um
proc shapes {cell} {
    set unit 0.01
    set layer ""
    set found [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $found
}

proc extent {rects} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layers {found names} {
    set rects {}
    foreach name $names {
        if {[dict exists $found $name]} {
            lappend rects {*}[dict get $found $name]
        }
    }
    return $rects
}

proc place {cell name x y orient} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Every row has a channel above and below it. First-metal stubs run from the
# device terminals to second-metal tracks, which are packed into levels 0.8 um
# apart, and third-metal columns join the tracks of a net across channels.

array set channel {}
array set track {}
set stubs [dict create]
set points [dict create]
set reaches [dict create]
set risers {}

proc level_y {name k} {
    global channel
    lassign $channel($name) edge direction
    return [expr {$edge + $direction * (0.6 + 0.8 * $k)}]
}

proc channel_height {levels} {
    return [expr {0.8 * $levels + 0.5}]
}

proc stub {name net x y} {
    global stubs
    dict lappend stubs $name [list $net $x $y]
}

proc point {name net x} {
    global points
    dict lappend points $name [list $net $x]
}

# Track end without a via, for a port at the edge
proc reach {name net x} {
    global reaches
    dict lappend reaches $name [list $net $x]
}

# Third-metal column of one net through several channels
proc column {net x names} {
    global risers
    foreach name $names {
        point $name $net $x
    }
    lappend risers [list $net $x $names {}]
}

# Third-metal drop from a channel track to a fixed height
proc drop {name net x y} {
    global risers
    point $name $net $x
    lappend risers [list $net $x [list $name] $y]
}

proc route {} {
    global channel track stubs points reaches risers
    set short {}
    foreach name [lsort [array names channel]] {
        lassign $channel($name) edge direction levels
        set span [dict create]
        set items {}
        if {[dict exists $stubs $name]} {
            foreach item [dict get $stubs $name] {
                lappend items [lrange $item 0 1]
            }
        }
        foreach table [list $points $reaches] {
            if {[dict exists $table $name]} {
                lappend items {*}[dict get $table $name]
            }
        }
        foreach item $items {
            lassign $item net x
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }

        # Interval packing, lowest free level first
        set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net {*}[dict get $span $net]}]]
        set ends {}
        foreach item $order {
            lassign $item net a b
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.9} {
                incr k
            }
            if {$k == [llength $ends]} {
                lappend ends $b
            } else {
                lset ends $k $b
            }
            set track($name,$net) [list $k $a $b]
        }
        if {[llength $ends] != $levels} {
            lappend short "$name [llength $ends]"
            continue
        }

        foreach item $order {
            lassign $item net a b
            set y [level_y $name [lindex $track($name,$net) 0]]
            rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
        }
        if {[dict exists $stubs $name]} {
            foreach item [dict get $stubs $name] {
                lassign $item net x y0
                set y [level_y $name [lindex $track($name,$net) 0]]
                rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
                via1 $x $y
            }
        }
        if {[dict exists $points $name]} {
            foreach item [dict get $points $name] {
                lassign $item net x
                via2 $x [level_y $name [lindex $track($name,$net) 0]]
            }
        }
    }
    if {$short ne ""} {
        error "channel levels differ from the allotted counts: $short"
    }

    foreach riser $risers {
        lassign $riser net x names y
        set ys [lmap name $names {net_y $name $net}]
        if {$y ne ""} {
            lappend ys $y
        }
        rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                    [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# Height of a net's track in a channel
proc net_y {name net} {
    global track
    return [level_y $name [lindex $track($name,$net) 0]]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# MOS gencell with gate contacts on one side only, so that the strips can be
# led out on the other. Nets are listed by strip and by finger, left to right.
proc mos {name model w l nf x top flipped strips gates ring gate_channel strip_channel} {
    set cell [device $model w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100]
    set found [shapes $cell]
    set diffusion [lsort -real -index 0 [layers $found {ndiffc pdiffc}]]
    set poly [lsort -real -index 0 [layers $found {polycont}]]
    lassign [extent [layers $found {psubdiffcont nsubdiffcont}]] rx1 ry1 rx2 ry2
    if {[llength $diffusion] != [llength $strips] || [llength $poly] != [llength $gates]} {
        error "$name has [llength $diffusion] strips and [llength $poly] gates"
    }
    set sign [expr {$flipped ? -1 : 1}]
    set ox [expr {$x - $rx1}]
    set oy [expr {$top - ($flipped ? -$ry1 : $ry2)}]
    place $cell $name $ox $oy [expr {$flipped ? "v" : ""}]

    foreach r $diffusion net $strips {
        lassign $r a b c d
        stub $strip_channel $net [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + $sign * ($b + 0.1)}]
    }
    foreach r $poly net $gates {
        lassign $r a b c d
        stub $gate_channel $net [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + $sign * ($b + $d) / 2.0}]
    }

    # Both ring sides reach the strip channel
    set side [expr {$oy + $sign * ($ry1 + 0.4)}]
    stub $strip_channel $ring [expr {$ox + $rx1 + 0.085}] $side
    stub $strip_channel $ring [expr {$ox + $rx2 - 0.085}] $side
    return [list [expr {$ox + $rx1}] [expr {$oy + $sign * $ry1}] [expr {$ox + $rx2}] [expr {$oy + $sign * $ry2}]]
}

# High-resistance poly pair, ends named left to right
proc resistors {name length x top ends_top ends_bottom top_channel bottom_channel} {
    set cell [device sky130_fd_pr__res_high_po_0p35 l $length nx [llength $ends_top]]
    set found [shapes $cell]
    set contacts [lsort -real -index 0 [layers $found {xpolycontact}]]
    lassign [extent [layers $found {psubdiffcont}]] rx1 ry1 rx2 ry2
    set ox [expr {$x - $rx1}]
    set oy [expr {$top - $ry2}]
    place $cell $name $ox $oy ""
    set upper {}
    set lower {}
    foreach r $contacts {
        lassign $r a b c d
        set point [list [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + ($b + $d) / 2.0}]]
        if {$b > 0} {
            lappend upper $point
        } else {
            lappend lower $point
        }
    }
    foreach p $upper net $ends_top {
        stub $top_channel $net {*}$p
    }
    foreach p $lower net $ends_bottom {
        stub $bottom_channel $net {*}$p
    }
    return [list [expr {$ox + $rx1}] [expr {$oy + $ry1}] [expr {$ox + $rx2}] [expr {$oy + $ry2}]]
}

# One row of devices between its two channels; returns the height below them
proc row {name top above below flipped elements} {
    global channel rows
    set edge [expr {$top - [channel_height $above]}]
    set channel($name.top) [list $edge 1 $above]
    set gate_channel [expr {$flipped ? "$name.bot" : "$name.top"}]
    set strip_channel [expr {$flipped ? "$name.top" : "$name.bot"}]
    set bottom $edge
    set boxes {}
    foreach element $elements {
        set args [lassign $element kind]
        switch $kind {
            mos {
                lassign $args id model w l nf x strips gates ring
                set b [mos $id $model $w $l $nf $x $edge $flipped $strips $gates $ring $gate_channel $strip_channel]
            }
            res {
                lassign $args id length x ends_top ends_bottom
                set b [resistors $id $length $x $edge $ends_top $ends_bottom $name.top $name.bot]
            }
        }
        lappend boxes $b
        set bottom [expr {min($bottom, [lindex $b 1], [lindex $b 3])}]
    }
    set channel($name.bot) [list $bottom -1 $below]
    set rows($name) [list $edge $bottom $boxes]
    return [expr {$bottom - [channel_height $below]}]
}

# Load row. Each two-finger drain strip carries one diode finger and one
# cross-coupled finger, and a row of 13 ends in a single diode finger.
proc loads {first second count} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k % 2 == 0} {
            lappend strips VSS
        } elseif {$k % 4 == 1} {
            lappend strips $first
        } else {
            lappend strips $second
        }
    }
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            lappend gates [lindex $strips [expr {$k + 1}]]
        } else {
            set drain [lindex $strips $k]
            lappend gates [expr {$drain eq $first ? $second : $first}]
        }
    }
    return [list $strips $gates]
}

# Output row with drains in the order first, second, first
proc outputs {first second} {
    set gate [dict create OUTP stagep OUTN stagen]
    set a [dict get $gate $first]
    set b [dict get $gate $second]
    return [list [list VSS $first VSS $second VSS $first VSS] [list $a $a $b $b $a $a]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load ota1 -quiet
drc off
snap internal

set pfet   sky130_fd_pr__pfet_01v8
set lvt    sky130_fd_pr__pfet_01v8_lvt
set nfet   sky130_fd_pr__nfet_01v8
set nlvt   sky130_fd_pr__nfet_01v8_lvt
set right  83.0
set rail   1.6
set start  200.0

# Supply rail on top, built downwards and moved to the origin at the end
set y $start
rect metal2 0 [expr {$y - $rail}] $right $y
set channel(rail_vdd) [list [expr {$y - $rail / 2 + 0.6}] -1 1]
set y [expr {$y - $rail - 0.3}]

# Switch pairs of the common-mode feedback, in the order of their capacitors
set switches {
    SC {OUTP cmoutp}    P1
    SA {cmoutp VCM}     P2
    SE {VCM cmoutn}     P2
    SG {cmoutn OUTN}    P1
    SD {cmgate cmgatep} P1
    SB {cmgatep IB}     P2
    SF {IB cmgaten}     P2
    SH {cmgaten cmgate} P1
}
set upper {}
set lower {}
set k 0
foreach {id strips clock} $switches {
    lappend upper [list mos X${id}2 $lvt  0.42 0.35 1 [expr {0.6 + 2.91 * $k}] $strips [list ${clock}B] VDD]
    lappend lower [list mos X${id}1 $nlvt 0.42 0.15 1 [expr {0.6 + 2.71 * $k}] $strips [list $clock] VSS]
    incr k
}

# Mirror and switch PMOS
set mirror_gates [lrepeat 7 IB]
set y [row R1 $y 3 4 0 [list {*}$upper \
    [list mos XMB  $pfet 4 1 1 26.0  {IB VDD} {IB} VDD] \
    [list mos XMT  $pfet 4 1 7 29.56 {tail VDD tail VDD tail VDD tail VDD} $mirror_gates VDD] \
    [list mos XMLPN $pfet 4 1 2 40.86 {stagep VDD stagen} {IB IB} VDD] \
]]

# Input pair and output PMOS, common centroid over two rows
set output_gates [lrepeat 6 cmgate]
set y [row R2 $y 4 7 0 [list {*}$lower \
    [list mos XM1A $lvt 10 1.5 6 26.0 {tail stagep tail stagen tail stagep tail} {INP INP INN INN INP INP} VDD] \
    [list mos XM7A $pfet 4 1 6 40.0 {VDD OUTP VDD OUTN VDD OUTP VDD} $output_gates VDD] \
    [list res XRZ 8 50.7 {zerop zeron} {stagep stagen}] \
]]
set r3_top $y
set y [row R3 $y 4 2 1 [list \
    [list mos XM1B $lvt 10 1.5 6 26.0 {tail stagen tail stagep tail stagen tail} {INN INN INP INP INN INN} VDD] \
    [list mos XM7B $pfet 4 1 6 40.0 {VDD OUTN VDD OUTP VDD OUTN VDD} $output_gates VDD] \
]]

# Loads and output NMOS
set flipped 0
foreach {id first second count output above below} {
    R4 stagep stagen 14 {OUTP OUTN} 2 4
    R5 stagen stagep 14 {OUTN OUTP} 3 2
    R6 stagep stagen 13 {OUTN OUTP} 2 3
    R7 stagen stagep 13 {OUTP OUTN} 3 2
} {
    lassign [loads $first $second $count] strips gates
    lassign [outputs {*}$output] ostrips ogates
    set y [row $id $y $above $below $flipped [list \
        [list mos XMDX$id $nfet 0.5 2 $count 0.6 $strips $gates VSS] \
        [list mos XM6$id $nfet 1.5 2 6 36.5 $ostrips $ogates VSS] \
    ]]
    set flipped [expr {1 - $flipped}]
}

# Ground rail
set y [expr {$y - 0.3}]
rect metal2 0 [expr {$y - $rail}] $right $y
set channel(rail_vss) [list [expr {$y - $rail / 2 - 0.6}] 1 1]
set bottom_edge [expr {$y - $rail}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Any third metal that is not a bottom plate must keep 1.2 um from every plate,
# so plates are left through fourth-metal tabs to via islands clear of them.

# MIM unit placed by its bottom plate; returns the boxes of that plate, of the
# top plate and of the fourth-metal strip on the bottom plate
proc capacitor {name w l left yc mirrored} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set found [shapes $cell]
    lassign [extent [layers $found {metal3}]] mx1 my1 mx2 my2
    lassign [extent [layers $found {mimcap}]] cx1 cy1 cx2 cy2
    lassign [extent [layers $found {via3}]] vx1 vy1 vx2 vy2
    set oy [expr {$yc - ($my1 + $my2) / 2.0}]
    if {$mirrored} {
        set ox [expr {$left + $mx2}]
        place $cell $name $ox $oy h
        set boxes [list [list $mx1 $mx2] [list $cx1 $cx2] [list [expr {$vx1 - 0.08}] [expr {$vx2 + 0.08}]]]
        set boxes [lmap pair $boxes {lassign $pair a b; list [expr {$ox - $b}] [expr {$ox - $a}]}]
    } else {
        set ox [expr {$left - $mx1}]
        place $cell $name $ox $oy ""
        set boxes [list [list $mx1 $mx2] [list $cx1 $cx2] [list [expr {$vx1 - 0.08}] [expr {$vx2 + 0.08}]]]
        set boxes [lmap pair $boxes {lassign $pair a b; list [expr {$ox + $a}] [expr {$ox + $b}]}]
    }
    set result {}
    foreach pair $boxes ys [list [list $my1 $my2] [list $cy1 $cy2] [list $vy1 $vy2]] {
        lappend result [list [lindex $pair 0] [expr {$oy + [lindex $ys 0]}] [lindex $pair 1] [expr {$oy + [lindex $ys 1]}]]
    }
    return $result
}

# Fourth-metal tab from a plate straight up to a via island
proc tab_up {x y_from y_to} {
    rect metal4 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] [expr {$y_to + 0.25}]
    via3 $x $y_to
}

# Miller capacitors as units A B B A from the top, A for XCCP and B for XCCN
lassign $rows(R2) r2_top r2_bottom
set middle [expr {$r2_bottom + 1.5}]
set half 5.7
set b_center [expr {$middle + 1.2 + $half}]
set a_center [expr {$b_center + 2 * $half + 1.3}]
set miller {}
foreach {id yc} [list XCCP1 $a_center XCCN1 $b_center XCCN2 [expr {2 * $middle - $b_center}] XCCP2 [expr {2 * $middle - $a_center}]] {
    dict set miller $id [capacitor $id 22 11 56.9 $yc 0]
}
lassign [dict get $miller XCCP1] a1_bottom a1_top
set plate_left [lindex $a1_bottom 0]
set plate_right [lindex $a1_bottom 2]
set top_left [lindex $a1_top 0]
set a1_y $a_center
set a2_y [expr {2 * $middle - $a_center}]

# Bottom plates of A on a third-metal link, top plates on a fourth-metal link
rect metal3 55.2 [expr {$a2_y - 0.5}] 55.6 [expr {$a1_y + 0.5}]
foreach yc [list $a1_y $a2_y] {
    rect metal3 55.2 [expr {$yc - 0.5}] [expr {$plate_left + 0.3}] [expr {$yc + 0.5}]
    rect metal4 53.3 [expr {$yc - 0.5}] [expr {$top_left + 1.0}] [expr {$yc + 0.5}]
}
rect metal4 53.3 [expr {$a2_y - 0.5}] 53.7 [expr {$a1_y + 0.5}]
point R2.bot OUTP 55.4
point R2.top zerop 53.5

# Bottom plates of B joined across the middle gap, top plates bridged over it
rect metal3 60.0 [expr {$middle - 1.3}] 78.0 [expr {$middle + 1.3}]
rect metal3 78.0 [expr {$middle - 1.3}] $right [expr {$middle - 0.7}]
drop R2.bot OUTN 82.4 [expr {$middle - 1.0}]
rect metal4 58.0 [expr {$middle - 2.0}] 59.5 [expr {$middle + 2.0}]
rect metal4 58.0 [expr {$middle + 0.3}] 82.65 [expr {$middle + 0.7}]
via3 82.4 [expr {$middle + 0.9}]
drop R2.top zeron 82.4 [expr {$middle + 0.9}]

# Refresh capacitors below the switches
set cr_y [expr {$r3_top - 2.0 - 3.2}]
lassign [capacitor XCRP 6 6 0.6 $cr_y 0] crp_bottom crp_top crp_strip
lassign [capacitor XCRN 6 6 13.0 $cr_y 0] crn_bottom crn_top crn_strip
set island [expr {[lindex $crp_bottom 3] + 1.5}]
tab_up 3.2 $cr_y $island
drop R2.bot cmoutp 3.2 $island
tab_up 15.5 $cr_y $island
drop R2.bot cmoutn 15.5 $island
foreach {strip x net} [list $crp_strip 7.2 cmgatep $crn_strip 19.7 cmgaten] {
    lassign $strip sx1 sy1 sx2 sy2
    rect metal4 $sx1 $cr_y $sx2 [expr {$island + 0.3}]
    rect metal4 [expr {$x - 0.25}] [expr {$island - 0.3}] $sx2 [expr {$island + 0.3}]
    via3 $x $island
    drop R2.bot $net $x $island
}

# Sense capacitors in the corner beside the output NMOS, strips facing
lassign $rows(R4) r4_top r4_bottom
set cs_y [expr {$r4_bottom - [channel_height 4] - 2.0 - 4.45}]
lassign [capacitor XCSP 8.5 8.5 57.0 $cs_y 0] csp_bottom csp_top csp_strip
lassign [capacitor XCSN 8.5 8.5 68.6 $cs_y 1] csn_bottom csn_top csn_strip
set island [expr {[lindex $csp_bottom 3] + 1.5}]
tab_up 58.5 $cs_y $island
drop R4.bot OUTP 58.5 $island
tab_up 77.5 $cs_y $island
drop R4.bot OUTN 77.5 $island
rect metal4 [lindex $csp_strip 0] [expr {$cs_y - 0.3}] [lindex $csn_strip 2] [expr {$cs_y + 0.3}]
tab_up 68.0 $cs_y $island
drop R4.bot cmgate 68.0 $island

# ------------------------------------------------------------------------------
# Columns and port tracks
# ------------------------------------------------------------------------------

set pmos_strips {R1.bot R2.bot R3.top}
set nmos_strips {R4.bot R5.top R6.bot R7.top}
set nmos_all {R4.top R4.bot R5.top R5.bot R6.top R6.bot R7.top R7.bot}

foreach x {24.6 39.2 49.9} {
    column VDD $x [list rail_vdd {*}$pmos_strips]
}
column VSS 23.6 [list R2.bot {*}$nmos_strips rail_vss]
foreach x {4.0 35.4 52.9} {
    column VSS $x [list {*}$nmos_strips rail_vss]
}
column tail   31.0 $pmos_strips
column INP    27.4 {R2.top R3.bot}
column INN    28.2 {R2.top R3.bot}
column stagep 33.0 [list {*}$pmos_strips {*}$nmos_all]
column stagen 33.8 [list {*}$pmos_strips {*}$nmos_all]
column OUTP   42.6 [list R2.bot R3.top {*}$nmos_strips]
column OUTN   43.4 [list R2.bot R3.top {*}$nmos_strips]
column cmgate 46.6 {R2.top R2.bot R3.bot R4.bot}
column IB     16.9 {R1.top R1.bot R2.bot}
foreach {net x} {OUTP 0.9 cmoutp 3.2 VCM 5.8 cmoutn 8.6 OUTN 11.2 cmgate 12.0 cmgatep 14.2 cmgaten 19.7} {
    column $net $x {R1.bot R2.bot}
}

foreach {name net} {R1.top IB R1.top P1B R1.top P2B R2.top P1 R2.top P2 R1.bot VCM} {
    reach $name $net 0.2
}
reach R2.top INP [expr {$right - 0.2}]
reach R2.top INN [expr {$right - 0.2}]

route
via3 53.5 [net_y R2.top zerop]

# ------------------------------------------------------------------------------
# Wells, labels and ports
# ------------------------------------------------------------------------------

proc cover {boxes} {
    lassign [extent $boxes] x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}
cover [lindex $rows(R1) 2]
cover [list {*}[lrange [lindex $rows(R2) 2] end-2 end-1] {*}[lindex $rows(R3) 2]]

foreach {name net} {R2.bot tail R2.bot stagep R2.bot stagen R2.top zerop R2.top zeron R2.top cmgate
                    R2.bot cmoutp R2.bot cmoutn R2.bot cmgatep R2.bot cmgaten} {
    set x [expr {[lindex $track($name,$net) 1] + 0.1}]
    set y [net_y $name $net]
    pin_label $net metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0
}

pin_label VDD metal2 0 [expr {$start - $rail}] 2.0 $start 1
pin_label VSS metal2 0 $bottom_edge 2.0 [expr {$bottom_edge + $rail}] 2
foreach {net index} {INP 3 INN 4} {
    set y [net_y R2.top $net]
    pin_label $net metal2 [expr {$right - 0.5}] [expr {$y - 0.2}] $right [expr {$y + 0.2}] $index
}
set y [expr {$a1_y + 3.0}]
pin_label OUTP metal3 $plate_right [expr {$y - 0.3}] $right [expr {$y + 0.3}] 5
pin_label OUTN metal3 [expr {$right - 0.5}] [expr {$middle - 1.3}] $right [expr {$middle - 0.7}] 6
foreach {name net index} {R1.bot VCM 7 R1.top IB 8 R2.top P1 9 R1.top P1B 10 R2.top P2 11 R1.top P2B 12} {
    set y [net_y $name $net]
    pin_label $net metal2 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] $index
}

# Origin at the lower left corner
select top cell
lassign [box values] x1 y1 x2 y2
select area
move s ${y1}i
select top cell
puts "CELL BOX [box values]"
save ota1
quit -noprompt
