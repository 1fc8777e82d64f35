# ------------------------------------------------------------------------------
# integrator1.tcl    Layout of the first integrator
# ------------------------------------------------------------------------------

units internal
snap internal
drc off
locking disable

# ------------------------------------------------------------------------------
# Drawing helpers (microns)
# ------------------------------------------------------------------------------

proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

array set cut_size {via1 0.26 via2 0.28 via3 0.32}

proc cut {layer x y} {
    set half [expr {$::cut_size($layer) / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack at one point
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first > $last} { lassign [list $first $last] last first }
    for {set k $first} {$k < $last} {incr k} {
        pad [lindex $metals $k] $x $y
        cut [lindex $cuts $k] $x $y
        pad [lindex $metals [expr {$k + 1}]] $x $y
    }
}

# Wire along a path
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Label, and port index if given
proc tag {net layer x y {index 0}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    if {$index > 0} { port make $index }
}

# Box of a cell in um. getcell aligns a generator cell by its FIXED_BBOX, so that
# property is taken where it exists.
proc cell_box {name} {
    set here $::drawing
    load $name -silent
    set found [expr {[catch {property FIXED_BBOX} value] ? "" : $value}]
    if {$found eq ""} {
        select top cell
        set found [box values]
        select clear
    }
    load $here -silent
    return [lmap value $found { expr {$value / 200.0} }]
}

# Instance with its origin at (x, y)
proc place {name instance x y} {
    if {![info exists ::box_of($name)]} { set ::box_of($name) [cell_box $name] }
    lassign $::box_of($name) llx lly
    set left [um [expr {$x + $llx}]]
    set bottom [um [expr {$y + $lly}]]
    box values $left $bottom $left $bottom
    getcell $name
    identify $instance
    select clear
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Rows from y = +6 down to -6, columns from x = -6 to +6. IP and IN are Cint1
# units, AP/AN the 11-unit and BP/BN the 5-unit Cs1 groups, DM a dummy. A ring
# of dummies at |x| = 7 and |y| = 7 is added around it.
# Cint1 takes whole rows of one side, mostly in pairs, so that few of its
# plates face a plate of the other side. Coupling between the sides loads the
# differential output and the summing nodes. Rows 2 and -2 are split in
# halves to keep both sides centred.
set pattern {
    {IP IP IP IP IP IP IP IP IP IP IP IP IP}
    {IN IN IN IN IN IN IN IN IN IN IN IN IN}
    {IN IN IN IN IN IN IN IN IN IN IN IN IN}
    {IP IP IP IP IP IP IP IP IP IP IP IP IP}
    {IP IP IP IP IP IP IN IN IN IN IN IN AP}
    {DM AP AN AN AP AN DM AP AN AP AN AN DM}
    {DM BP BN BN BP BN DM BP BP BN BP BN DM}
    {DM AP AP AN AP AN DM AP AN AP AP AN DM}
    {AN IN IN IN IN IN IN IP IP IP IP IP IP}
    {IN IN IN IN IN IN IN IN IN IN IN IN IN}
    {IP IP IP IP IP IP IP IP IP IP IP IP IP}
    {IP IP IP IP IP IP IP IP IP IP IP IP IP}
    {IN IN IN IN IN IN IN IN IN IN IN IN IN}
}

# Top plate, bottom plate and group of each code
array set plates {
    IP {SUMP OUTP CIP}    IN {SUMN OUTN CIN}
    AP {TAP  BPP  CSAP}   AN {TAN  BPN  CSAN}
    BP {TBP  BPP  CSBP}   BN {TBN  BPN  CSBN}
    DM {VSS  VSS  DUM}
}
array set group_size {CIP 64 CIN 64 CSAP 11 CSAN 11 CSBP 5 CSBN 5}

# Top-plate net that each row sends up into the channel above it, - for none.
# The other top nets of the row go down.
array set row_up {
     6 SUMP    5 -       4 SUMN    3 -       2 SUMP    1 TAP    0 TBN
    -1 TAP    -2 SUMP   -3 SUMN   -4 -      -5 SUMP   -6 -
}

set pitch_x    6.86
set pitch_y    6.0
set ring       7
set stub_x     {-1.13 -0.33}
set bottom_via 1.49

# m2 line of each bottom net under its row
array set line_y {OUTN -1.6 BPN -1.6 VSS 0.0 BPP 1.6 OUTP 1.6}

# Side of each trunk, and the trunks' order outwards
array set side {
    SUMP  1   OUTP  1   BPP  1   TBP  1   TAP  1
    SUMN -1   OUTN -1   BPN -1   TBN -1   TAN -1
}
set trunk_order {VSS SUM OUT BP TB TA}
set trunk_width 1.0
set trunk_pitch 1.6

proc trunk_x {net {towards 0}} {
    global side trunk_order trunk_width trunk_pitch pitch_x ring
    set kind [expr {$net eq "VSS" ? "VSS" : [string range $net 0 end-1]}]
    set k [lsearch $trunk_order $kind]
    set direction [expr {$net eq "VSS" ? $towards : $side($net)}]
    if {$direction > 0} {
        set x1 [expr {$ring * $pitch_x + 3.4 + $k * $trunk_pitch}]
        return [list $x1 [expr {$x1 + $trunk_width}]]
    }
    set x2 [expr {-$ring * $pitch_x - 4.0 - $k * $trunk_pitch}]
    return [list [expr {$x2 - $trunk_width}] $x2]
}

proc draw_array {cap} {
    global pattern plates group_size row_up pitch_x pitch_y ring stub_x bottom_via line_y side

    # groups and centroid check
    for {set j -$ring} {$j <= $ring} {incr j} {
        for {set i -$ring} {$i <= $ring} {incr i} {
            if {abs($i) == $ring || abs($j) == $ring} {
                set code DM
            } else {
                set code [lindex $pattern [expr {$ring - 1 - $j}] [expr {$i + $ring - 1}]]
            }
            set grid($i,$j) $code
            set group [lindex $plates($code) 2]
            lappend members($group) $i $j
        }
    }
    foreach group [array names group_size] {
        set sx 0
        set sy 0
        foreach {i j} $members($group) { incr sx $i; incr sy $j }
        if {[llength $members($group)] != 2 * $group_size($group) || $sx != 0 || $sy != 0} {
            error "capacitor group $group is not centred or has the wrong size"
        }
    }

    # Cint1 plates in a run that reaches the trunk side of their row are joined
    # by m3 and leave through one m2 line. The others drop to a channel.
    foreach code {IP IN} {
        set towards $side([lindex $plates($code) 1])
        for {set j [expr {1 - $ring}]} {$j < $ring} {incr j} {
            for {set i [expr {$towards * ($ring - 1)}]} {$grid($i,$j) eq $code} {incr i [expr {-$towards}]} {
                set joined($i,$j) $towards
            }
        }
    }

    # units and stubs
    for {set j -$ring} {$j <= $ring} {incr j} {
        for {set i -$ring} {$i <= $ring} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            lassign $plates($grid($i,$j)) top bottom group
            incr number($group)
            place $cap X$group$number($group) $x $y
            if {$group eq "DUM"} {
                rect metal4 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + 2.4}] [expr {$y + 0.5}]
            } elseif {$top eq $row_up($j)} {
                set c $j
                lappend stubs($c) [list $top $x [expr {$y + 1.6}] 1]
            } else {
                set c [expr {$j - 1}]
                lappend stubs($c) [list $top $x [expr {$y - 1.6}] -1]
            }
            if {[info exists joined($i,$j)]} {
                set towards $joined($i,$j)
                if {$i == $towards * ($ring - 1)} {
                    cut via2 [expr {$x + $bottom_via}] [expr {$y + $line_y($bottom)}]
                    lappend lines($j,$bottom) [expr {$x + $bottom_via}]
                }
                if {[info exists joined([expr {$i - $towards}],$j)]} {
                    # m3 of a unit spans 2.83 um either side of its centre
                    set gap [expr {$x - $towards * $pitch_x / 2.0}]
                    set half [expr {$pitch_x / 2.0 - 2.83}]
                    rect metal3 [expr {$gap - $half}] [expr {$y - 2.1}] [expr {$gap + $half}] [expr {$y + 2.1}]
                }
            } elseif {$group in {CIP CIN}} {
                set via_y [expr {$y + ($c == $j ? 1.6 : -1.6)}]
                cut via2 [expr {$x + $bottom_via}] $via_y
                lappend drops($c,$bottom) [expr {$x + $bottom_via}] $via_y
            } else {
                cut via2 [expr {$x + $bottom_via}] [expr {$y + $line_y($bottom)}]
                lappend lines($j,$bottom) [expr {$x + $bottom_via}]
            }
        }
    }

    # Channel c lies between rows c and c+1. Its lower track takes the net that
    # row c sends up and its upper track the net that row c+1 sends down. A stub
    # may cross the other track only where that track does not reach.
    for {set c -$ring} {$c < $ring} {incr c} {
        if {![info exists stubs($c)]} { continue }
        set lower [expr {[info exists row_up($c)] ? $row_up($c) : ""}]
        set upper ""
        foreach stub $stubs($c) {
            lassign $stub net
            if {$net ne $lower} {
                if {$upper ne "" && $upper ne $net} { error "channel $c holds more than two nets" }
                set upper $net
            }
        }
        set base [expr {$c * $pitch_y + 2.1}]
        # A lone track stays narrow, clear of the plates on either side.
        if {$upper eq "" || $lower eq ""} {
            set tracks [list [expr {$lower eq "" ? $upper : $lower}] [expr {$base + 0.65}] [expr {$base + 1.15}]]
        } else {
            set tracks [list $lower [expr {$base + 0.25}] [expr {$base + 0.75}] \
                             $upper [expr {$base + 1.05}] [expr {$base + 1.55}]]
        }
        array unset reach
        foreach stub $stubs($c) {
            lassign $stub net x start direction
            foreach {name y1 y2} $tracks {
                if {$name eq $net} { set end [expr {$direction > 0 ? $y2 : $y1}] }
            }
            set x1 [expr {$x + [lindex $stub_x 0]}]
            set x2 [expr {$x + [lindex $stub_x 1]}]
            rect metal4 $x1 $start $x2 $end
            lappend reach($net) $x1 $x2
            lappend passes $net $x1 $x2 [expr {min($start, $end)}] [expr {max($start, $end)}]
        }
        foreach {net y1 y2} $tracks {
            lassign [trunk_x $net] t1 t2
            set xs [concat $reach($net) $t1 $t2]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            foreach {other s1 s2 b1 b2} $passes {
                if {$other ne $net && $s2 > $x1 - 0.3 && $s1 < $x2 + 0.3 && $b2 > $y1 - 0.3 && $b1 < $y2 + 0.3} {
                    error "a $other stub crosses the $net track of channel $c"
                }
            }
            rect metal4 $x1 $y1 $x2 $y2
            cut via3 [expr {($t1 + $t2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
            set middle($net) [expr {($y1 + $y2) / 2.0}]
        }
        unset passes

        # Cint1 bottom plates that do not reach their trunk along their row
        # drop on m2 to a line under their own side's track, away from the
        # plates of the other side.
        if {[llength [array names drops $c,*]] > 1} { error "channel $c holds both Cint1 bottom lines" }
        foreach {top bottom} {SUMP OUTP SUMN OUTN} {
            if {![info exists drops($c,$bottom)]} { continue }
            if {![info exists middle($top)]} { error "no $top track in channel $c for $bottom" }
            set y $middle($top)
            lassign [trunk_x $bottom] t1 t2
            set ends [list $t1 $t2]
            foreach {x via_y} $drops($c,$bottom) {
                rect metal2 [expr {$x - 0.2}] [expr {min($y, $via_y) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $via_y) + 0.2}]
                lappend ends $x
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$y - 0.2}] \
                        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$y + 0.2}]
            cut via2 [expr {($t1 + $t2) / 2.0}] $y
        }
        array unset middle
    }

    # bottom-plate lines
    foreach key [array names lines] {
        lassign [split $key ,] j net
        set y [expr {$j * $pitch_y + $line_y($net)}]
        if {$net eq "VSS"} {
            # Each dummy goes to the nearer VSS trunk, which keeps VSS lines
            # short and away from the Cint1 lines.
            set pieces {}
            foreach towards {-1 1} {
                set xs {}
                foreach x $lines($key) {
                    if {($x < 0) == ($towards < 0)} { lappend xs $x }
                }
                if {[llength $xs] == 0} { continue }
                lassign [trunk_x VSS $towards] t1 t2
                cut via2 [expr {($t1 + $t2) / 2.0}] $y
                lappend pieces [concat $xs $t1 $t2]
            }
        } else {
            lassign [trunk_x $net] t1 t2
            set pieces [list [concat $lines($key) $t1 $t2]]
            cut via2 [expr {($t1 + $t2) / 2.0}] $y
        }
        foreach ends $pieces {
            rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$y - 0.2}] \
                        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$y + 0.2}]
        }
    }

    # trunks
    set y1 [expr {-$ring * $pitch_y - 2.1}]
    set y2 [expr {$ring * $pitch_y + 2.1}]
    foreach net {SUMP OUTP BPP TBP TAP SUMN OUTN BPN TBN TAN} {
        lassign [trunk_x $net] x1 x2
        rect metal3 $x1 $y1 $x2 $y2
    }
    foreach towards {-1 1} {
        lassign [trunk_x VSS $towards] x1 x2
        rect metal3 $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------------------------
# Device blocks
# ------------------------------------------------------------------------------

# A block is a row of NMOS on a VSS rail, a routing channel, and a row of PMOS
# under a VDD rail. Every device is one generator cell in its own guard ring.
# Drains and sources leave sideways on m1, gates from their one poly contact,
# and each rises on m1 to its net's m2 track in the channel. The PMOS row is
# shifted by 0.6 um so that no two risers share a column.

set slot_pitch  3.6
set riser_x     1.2
set track_pitch 0.6
set rail_height 0.8

# Generator cell of each size
proc device_cell {type w l} {
    global device_cells
    set key $type,$w,$l
    if {![info exists device_cells($key)]} {
        if {$type eq "n"} {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $w l $l nf 1 topc 1 botc 0 viagb 100]
        } elseif {$type eq "l"} {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
                w $w l $l nf 1 topc 1 botc 0 viagb 100]
        } else {
            set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $w l $l nf 1 topc 0 botc 1 viagt 100]
        }
    }
    return $device_cells($key)
}

# devices: {instance type W L drain gate source}, bulk on the row's rail
# access:  {net x up|down} for each m3 column that leaves the channel
# Returns a dict of the tracks (net -> y), the access columns' ends and the
# block's extent.
proc block {x0 y0 devices access} {
    global slot_pitch riser_x track_pitch rail_height

    # columns
    set risers {}
    foreach type {n p} {
        set k 0
        set tallest($type) 0.0
        foreach device $devices {
            lassign $device instance kind w l drain gate source
            if {($kind eq "p" ? "p" : "n") ne $type} { continue }
            set xc [expr {$x0 + ($k + 0.5) * $slot_pitch + ($type eq "p" ? 0.6 : 0.0)}]
            lappend placed($type) [list $instance $w $l $xc $kind]
            lappend risers [list $drain  [expr {$xc - $riser_x}] $type $w s]
            lappend risers [list $gate   $xc $type $w g]
            lappend risers [list $source [expr {$xc + $riser_x}] $type $w s]
            set tallest($type) [expr {max($tallest($type), $w)}]
            incr k
        }
    }
    set right $x0
    foreach r $risers { set right [expr {max($right, [lindex $r 1] + 1.5)}] }
    foreach point $access { set right [expr {max($right, [lindex $point 1] + 1.0)}] }

    # left-edge track assignment
    array set span {}
    foreach r [concat $risers $access] {
        lassign $r net x
        if {$net in {VDD VSS}} { continue }
        if {[info exists span($net)]} {
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [array names span] { list $net [lindex $span($net) 0] }]]
    set ends {}
    foreach item $order {
        set net [lindex $item 0]
        lassign $span($net) a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $a - 1.1} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        set track($net) $t
    }
    set tracks [llength $ends]

    # heights
    set n_row [expr {[info exists placed(n)]}]
    set p_row [expr {[info exists placed(p)]}]
    set channel [expr {$n_row ? $y0 + 1.4 + $tallest(n) + 1.05 + 0.3 : $y0}]
    set p_base [expr {$channel + 0.6 + $tracks * $track_pitch + 0.3}]
    set vdd_rail [expr {$p_base + 1.74 + $tallest(p)}]
    foreach net [array names track] {
        set track_y($net) [expr {$channel + 0.6 + $track($net) * $track_pitch}]
        lassign $span($net) a b
        rect metal2 [expr {$a - 0.3}] [expr {$track_y($net) - 0.17}] [expr {$b + 0.3}] [expr {$track_y($net) + 0.17}]
    }

    # rails and well
    if {$n_row} {
        rect metal1 $x0 $y0 $right [expr {$y0 + $rail_height}]
    }
    if {$p_row} {
        rect metal1 $x0 $vdd_rail $right [expr {$vdd_rail + $rail_height}]
        rect nwell $x0 $p_base $right [expr {$vdd_rail + $rail_height + 0.2}]
    }

    # devices and their exits
    foreach type {n p} {
        if {![info exists placed($type)]} { continue }
        foreach item $placed($type) {
            lassign $item instance w l xc kind
            if {$type eq "n"} {
                set yc($instance) [expr {$y0 + 1.4 + $w / 2.0}]
            } else {
                set yc($instance) [expr {$vdd_rail - 0.645 - $w / 2.0}]
            }
            set y $yc($instance)
            place [device_cell $kind $w $l] $instance $xc $y
            # Exits sit at the end of the diffusion away from the gate contact, to
            # keep m1 spacing on the narrowest devices.
            if {$type eq "n"} {
                set e1 [expr {$y - $w / 2.0}]
            } else {
                set e1 [expr {$y + $w / 2.0 - 0.3}]
            }
            set e2 [expr {$e1 + 0.3}]
            rect metal1 [expr {$xc - $riser_x - 0.15}] $e1 [expr {$xc - 0.25}] $e2
            rect metal1 [expr {$xc + 0.25}] $e1 [expr {$xc + $riser_x + 0.15}] $e2
            lappend centres($type) $xc [expr {($e1 + $e2) / 2.0}] $w $y
        }
    }

    # risers
    foreach type {n p} {
        if {![info exists centres($type)]} { continue }
        foreach {xc exit w y} $centres($type) {
            foreach r $risers {
                lassign $r net x kind width role
                if {$kind ne $type || abs($x - $xc) > $riser_x + 0.01} { continue }
                if {$role eq "g"} {
                    set start [expr {$type eq "n" ? $y + $w / 2.0 + 0.2 : $y - $w / 2.0 - 0.25}]
                } else {
                    set start $exit
                }
                if {$net eq "VSS" && $type eq "n"} {
                    set end [expr {$y0 + $rail_height - 0.1}]
                } elseif {$net eq "VDD" && $type eq "p"} {
                    set end [expr {$vdd_rail + 0.1}]
                } elseif {$net in {VDD VSS}} {
                    error "$net on a device away from its rail"
                } else {
                    set end $track_y($net)
                    cut via1 $x $end
                    set end [expr {$end + ($type eq "n" ? 0.2 : -0.2)}]
                }
                rect metal1 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $end
            }
        }
    }

    # access columns
    set top [expr {$p_row ? $vdd_rail + $rail_height : $p_base}]
    set columns {}
    foreach point $access {
        lassign $point net x direction
        cut via2 $x $track_y($net)
        set end [expr {$direction eq "up" ? $top + 1.0 : $y0 - 1.0}]
        set start [expr {$track_y($net) + ($direction eq "up" ? -0.2 : 0.2)}]
        rect metal3 [expr {$x - 0.2}] $start [expr {$x + 0.2}] $end
        lappend columns $net $x $end
    }

    return [dict create tracks [array get track_y] spans [array get span] columns $columns left $x0 right $right \
                bottom $y0 top $top vss [list $y0 [expr {$y0 + $rail_height}]] \
                vdd [list $vdd_rail [expr {$vdd_rail + $rail_height}]]]
}

# ------------------------------------------------------------------------------
# Subcells drawn elsewhere
# ------------------------------------------------------------------------------

# Port labels from a .mag file
proc read_pins {name} {
    set file [open $name.mag]
    set scale 0.01
    set pins {}
    set last ""
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)\s*$} $line -> layer x1 y1 x2 y2 text]} {
            set last [list $text [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
            continue
        }
        if {[string match "port *" $line] && $last ne ""} { dict set pins {*}$last }
        set last ""
    }
    close $file
    return $pins
}

array set orientation {
    0   {1 0 0 1}    90  {0 1 -1 0}   180 {-1 0 0 -1}   270 {0 -1 1 0}
    h   {-1 0 0 1}   v   {1 0 0 -1}
}

proc turn {orient x y} {
    lassign $::orientation($orient) a b d e
    return [list [expr {$a * $x + $b * $y}] [expr {$d * $x + $e * $y}]]
}

# Instance of a drawn cell, turned, with its box's lower left corner at (x, y).
# Returns its pins in the parent: name -> {layer x1 y1 x2 y2 facing}, where
# facing is the outward direction of the edge that the pin lies on.
proc place_turned {name instance orient x y} {
    lassign [cell_box $name] llx lly urx ury
    set xs {}
    set ys {}
    foreach {cx cy} [list $llx $lly $llx $ury $urx $lly $urx $ury] {
        lassign [turn $orient $cx $cy] tx ty
        lappend xs $tx
        lappend ys $ty
    }
    set dx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "0"} { getcell $name } else { getcell $name $orient }
    identify $instance
    select clear
    set placed {}
    dict for {pin shape} [read_pins $name] {
        lassign $shape layer x1 y1 x2 y2
        set edges [list [expr {$x1 - $llx}] {-1 0} [expr {$urx - $x2}] {1 0} \
                        [expr {$y1 - $lly}] {0 -1} [expr {$ury - $y2}] {0 1}]
        set nearest [lindex [lsort -real -stride 2 -index 0 $edges] 1]
        lassign [turn $orient {*}[lrange $shape 1 2]] ax ay
        lassign [turn $orient {*}[lrange $shape 3 4]] bx by
        dict set placed $pin [list $layer [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
                                   [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}] \
                                   [turn $orient {*}$nearest]]
    }
    return [list [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
                 [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}] $placed]
}

# Orientation that turns the edge a pin lies on towards a direction
proc facing {name pin direction} {
    lassign [cell_box $name] llx lly urx ury
    lassign [dict get [read_pins $name] $pin] layer x1 y1 x2 y2
    set edges [list [expr {$x1 - $llx}] {-1 0} [expr {$urx - $x2}] {1 0} \
                    [expr {$y1 - $lly}] {0 -1} [expr {$ury - $y2}] {0 1}]
    set nearest [lindex [lsort -real -stride 2 -index 0 $edges] 1]
    foreach orient {0 h v 180 90 270} {
        if {[turn $orient {*}$nearest] eq $direction} { return $orient }
    }
}

# Stub from a pin out to a coordinate along its facing, on the pin's layer
proc stub {pin reach} {
    lassign $pin layer x1 y1 x2 y2 facing
    lassign $facing fx fy
    set width [expr {$layer in {metal3 metal4} ? 0.4 : 0.3}]
    if {$fx != 0} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set half [expr {max(($y2 - $y1) / 2.0, $width / 2.0)}]
        set from [expr {$fx > 0 ? $x1 : $x2}]
        rect $layer $from [expr {$ym - $half}] $reach [expr {$ym + $half}]
        return [list $reach $ym]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(($x2 - $x1) / 2.0, $width / 2.0)}]
    set from [expr {$fy > 0 ? $y1 : $y2}]
    rect $layer [expr {$xm - $half}] $from [expr {$xm + $half}] $reach
    return [list $xm $reach]
}

# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

# {instance type W L drain gate source}, type n (nfet_01v8), l (nfet_01v8_lvt)
# or p (pfet_01v8); NMOS bulk at VSS, PMOS bulk at VDD. Each row is placed left
# to right in the order given.

set top_devices {
    {XMRPAN  p 8    0.15 TAN   S3B   VREFP}
    {XMRNAN  n 4    0.15 TAN   S1    VREFN}
    {XMRPBN  p 4    0.15 TBN   S4B   VREFP}
    {XMRNBN  n 2    0.15 TBN   S2    VREFN}

    {XMRS1   n 1    0.15 RST   RST_N VSS}
    {XMRS2   p 2    0.15 RST   RST_N VDD}
    {XMRS3   n 2    0.15 OUTP  RST   OUTN}
    {XMRS4   p 4    0.15 OUTP  RST_N OUTN}

    {XMCL1   n 5    1    OUTP  OUTP  CLP}
    {XMCL2   n 5    1    CLP   CLP   OUTN}
    {XMCL3   n 5    1    OUTN  OUTN  CLN}
    {XMCL4   n 5    1    CLN   CLN   OUTP}

    {XMLV1   n 0.42 0.15 TLVLB TLVL  VSS}
    {XMLV2   p 0.84 0.15 TLVLB TLVL  VDD}
    {XMTH1   n 0.84 0.15 THB   TEST  THX}
    {XMTH2   n 0.84 0.15 THX   TLVL  VSS}
    {XMTH3   p 0.84 0.15 THB   TEST  VDD}
    {XMTH4   p 0.84 0.15 THB   TLVL  VDD}
    {XMTH5   n 0.42 0.15 TH    THB   VSS}
    {XMTH6   p 0.84 0.15 TH    THB   VDD}
    {XMTL1   n 0.84 0.15 TLB   TEST  TLX}
    {XMTL2   n 0.84 0.15 TLX   TLVLB VSS}
    {XMTL3   p 0.84 0.15 TLB   TEST  VDD}
    {XMTL4   p 0.84 0.15 TLB   TLVLB VDD}
    {XMTL5   n 0.42 0.15 TL    TLB   VSS}
    {XMTL6   p 0.84 0.15 TL    TLB   VDD}

    {XMS11   n 1    0.15 S1B   P2    S1X1}
    {XMS12   n 1    0.15 S1X1  V     VSS}
    {XMS13   n 1    0.15 S1B   P1    S1X2}
    {XMS14   n 1    0.15 S1X2  TH    VSS}
    {XMS15   p 2    0.15 S1Y   P2    VDD}
    {XMS16   p 2    0.15 S1Y   V     VDD}
    {XMS17   p 2    0.15 S1B   P1    S1Y}
    {XMS18   p 2    0.15 S1B   TH    S1Y}
    {XMS19   n 1    0.15 S1    S1B   VSS}
    {XMS110  p 2    0.15 S1    S1B   VDD}
    {XCS1    n 2    1.2  VSS   S1B   VSS}

    {XMS21   n 1    0.15 S2B   P2    S2X1}
    {XMS22   n 1    0.15 S2X1  V     VSS}
    {XMS23   n 1    0.15 S2B   P1    S2X2}
    {XMS24   n 1    0.15 S2X2  TL    VSS}
    {XMS25   p 2    0.15 S2Y   P2    VDD}
    {XMS26   p 2    0.15 S2Y   V     VDD}
    {XMS27   p 2    0.15 S2B   P1    S2Y}
    {XMS28   p 2    0.15 S2B   TL    S2Y}
    {XMS29   n 1    0.15 S2    S2B   VSS}
    {XMS210  p 2    0.15 S2    S2B   VDD}
    {XCS2    n 2    1.2  VSS   S2B   VSS}

    {XMS31   n 1    0.15 S3B   P2    S3X1}
    {XMS32   n 1    0.15 S3X1  VB    VSS}
    {XMS33   n 1    0.15 S3B   P1    S3X2}
    {XMS34   n 1    0.15 S3X2  TL    VSS}
    {XMS35   p 2    0.15 S3Y   P2    VDD}
    {XMS36   p 2    0.15 S3Y   VB    VDD}
    {XMS37   p 2    0.15 S3B   P1    S3Y}
    {XMS38   p 2    0.15 S3B   TL    S3Y}
    {XMS39   n 1    0.15 S3    S3B   VSS}
    {XMS310  p 2    0.15 S3    S3B   VDD}
    {XCS3    n 2    1.2  VSS   S3B   VSS}

    {XMS41   n 1    0.15 S4B   P2    S4X1}
    {XMS42   n 1    0.15 S4X1  VB    VSS}
    {XMS43   n 1    0.15 S4B   P1    S4X2}
    {XMS44   n 1    0.15 S4X2  TH    VSS}
    {XMS45   p 2    0.15 S4Y   P2    VDD}
    {XMS46   p 2    0.15 S4Y   VB    VDD}
    {XMS47   p 2    0.15 S4B   P1    S4Y}
    {XMS48   p 2    0.15 S4B   TH    S4Y}
    {XMS49   n 1    0.15 S4    S4B   VSS}
    {XMS410  p 2    0.15 S4    S4B   VDD}
    {XCS4    n 2    1.2  VSS   S4B   VSS}

    {XMCK1   n 2    0.15 CKIN  P1B   VSS}
    {XMCK2   n 2    0.15 CKIN  TEST  VSS}
    {XMCK3   p 4    0.15 CKX   TEST  VDD}
    {XMCK4   p 4    0.15 CKIN  P1B   CKX}

    {XMRPAP  p 8    0.15 TAP   S1B   VREFP}
    {XMRNAP  n 4    0.15 TAP   S3    VREFN}
    {XMRPBP  p 4    0.15 TBP   S2B   VREFP}
    {XMRNBP  n 2    0.15 TBP   S4    VREFN}
}

set bottom_p_devices {
    {XMBVP   n 10   0.15 BPP   P1E   VCMI}
    {XMBSP   n 10   0.15 BPP   P2E   SUMP}
    {XMRS5   l 2    0.15 SUMP  RST   VCMI}
}

set bottom_n_devices {
    {XMRS6   l 2    0.15 SUMN  RST   VCMI}
    {XMBSN   n 10   0.15 BPN   P2E   SUMN}
    {XMBVN   n 10   0.15 BPN   P1E   VCMI}
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Generator cells are made before the drawn subcells are read, so a device
# that both use is made once with the same parameters.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.8 l 3.8]
set drawing integrator1
cellname create $drawing
load $drawing

draw_array $cap

set array_top    [expr {$ring * $pitch_y + 2.1}]
set array_bottom [expr {-$array_top}]

proc trunk_mid {net {towards 0}} {
    lassign [trunk_x $net $towards] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc extend_trunk {net y1 y2 {towards 0}} {
    lassign [trunk_x $net $towards] x1 x2
    rect metal3 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Reference switches, select logic, clock gate and output reset
# ------------------------------------------------------------------------------

# Centre of a device's column in a block that starts at x0
proc slot_x {x0 devices instance} {
    global slot_pitch
    array set count {n 0 p 0}
    foreach device $devices {
        lassign $device name kind
        set type [expr {$kind eq "p" ? "p" : "n"}]
        if {$name eq $instance} {
            return [expr {$x0 + ($count($type) + 0.5) * $slot_pitch + ($type eq "p" ? 0.6 : 0.0)}]
        }
        incr count($type)
    }
    error "no device $instance in the block"
}

# OUTP leaves the output reset and clamps through its own column and runs to
# its trunk on m4 under the block, away from the select and test lines in the
# block's channel.
set top_left -64.0
set top_access [list [list OUTP [slot_x $top_left $top_devices XMCL2] down]]
foreach net {TAN TBN OUTN TBP TAP} {
    lappend top_access [list $net [trunk_mid $net] down]
}
set up_nets {VREFN VREFP RST_N TLVL TEST V VB P1 P2 P1B CKIN RST}
set k 0
foreach net $up_nets {
    lappend top_access [list $net [expr {-9.6 + 1.6 * $k}] up]
    incr k
}
set top [block $top_left [expr {$array_top + 3.9}] $top_devices $top_access]

foreach net {TAN TBN OUTN TBP TAP} {
    extend_trunk $net [expr {$array_top - 1.0}] [expr {[dict get $top bottom] - 0.9}]
}
set columns [dict get $top columns]
lassign [lrange $columns [expr {[lsearch -exact $columns OUTP] + 1}] end] x y
stack $x $y metal3 metal4
wire metal4 0.5 $x $y [trunk_mid OUTP] $y
stack [trunk_mid OUTP] $y metal3 metal4
extend_trunk OUTP [expr {$array_top - 1.0}] $y

# ------------------------------------------------------------------------------
# Bottom-plate switches and summing-node reset
# ------------------------------------------------------------------------------

set bottom_y -66.0
set bottom_p [block 46.6 $bottom_y $bottom_p_devices [list \
    [list SUMP [trunk_mid SUMP] up] [list BPP [trunk_mid BPP] up] \
    {P1E 48.2 down} {P2E 49.0 down} {VCMI 49.8 down} {RST 50.6 down}]]
set bottom_n [block -60.0 $bottom_y $bottom_n_devices [list \
    [list SUMN [trunk_mid SUMN] up] [list BPN [trunk_mid BPN] up] \
    {RST -50.6 down} {VCMI -49.8 down} {P2E -49.0 down} {P1E -48.2 down}]]

foreach net {SUMP BPP SUMN BPN} {
    set block_top [dict get [expr {[string index $net end] eq "P" ? $bottom_p : $bottom_n}] top]
    extend_trunk $net [expr {$block_top + 0.9}] [expr {$array_bottom + 1.0}]
}

# VSS trunks run from the bottom rails to the top rail
foreach towards {-1 1} {
    set x [trunk_mid VSS $towards]
    extend_trunk VSS [expr {$bottom_y + 0.1}] [expr {[dict get $top bottom] + 0.7}] $towards
    stack $x [expr {$bottom_y + 0.4}] metal1 metal3
    stack $x [expr {[dict get $top bottom] + 0.4}] metal1 metal3
}

# ------------------------------------------------------------------------------
# Op-amp
# ------------------------------------------------------------------------------

# The op-amp sits under the array with its inputs and outputs facing up. Four
# m4 lines between them reach the trunks. Each summing node lies next to its
# own side's output and away from the other side's nets, whose coupling would
# subtract from Cint1 or load the differential output.
set ota_orient [facing ota1 INP {0 1}]
set ota_top    [expr {$array_bottom - 6.4}]
lassign [cell_box ota1] llx lly urx ury
lassign [turn $ota_orient [expr {$urx - $llx}] [expr {$ury - $lly}]] ota_width ota_height
set ota_width [expr {abs($ota_width)}]
set ota_height [expr {abs($ota_height)}]
lassign [place_turned ota1 XOTA $ota_orient [expr {-$ota_width / 2.0}] [expr {$ota_top - $ota_height}]] \
    ota_width ota_height ota_pins
set ota_bottom [expr {$ota_top - $ota_height}]

set ota_lines {OUTN OUTN -45.8 INP SUMN -46.6 INN SUMP -47.4 OUTP OUTP -48.2}
foreach {pin net y} $ota_lines {
    set shape [dict get $ota_pins $pin]
    lassign [stub $shape $y] x
    stack $x $y [lindex $shape 0] metal4
    set xt [trunk_mid $net]
    wire metal4 0.5 $x $y $xt $y
    stack $xt $y metal3 metal4
    if {$net in {OUTP OUTN}} { extend_trunk $net [expr {$array_bottom + 1.0}] $y }
}

# ------------------------------------------------------------------------------
# Sampling switches
# ------------------------------------------------------------------------------

# One switch on each side of the array, outputs towards its trunks. Each
# output drops to a m4 wire in a row band of the array, where the trunk zone
# has no channel tracks.
set bs_gap 2.2
lassign [cell_box bootstrap_switch] llx lly urx ury
set bs_orient(P) [facing bootstrap_switch OUTA {-1 0}]
set bs_orient(N) [facing bootstrap_switch OUTA {1 0}]
lassign [turn $bs_orient(P) [expr {$urx - $llx}] [expr {$ury - $lly}]] bs_width bs_height
set bs_width  [expr {abs($bs_width)}]
set bs_height [expr {abs($bs_height)}]
set bs_left(P) [expr {[lindex [trunk_x TAP] 1] + $bs_gap}]
set bs_left(N) [expr {[lindex [trunk_x TAN] 0] - $bs_gap - $bs_width}]
foreach half {P N} {
    lassign [place_turned bootstrap_switch XBS$half $bs_orient($half) $bs_left($half) [expr {-$bs_height / 2.0}]] \
        - - bs_pins($half)
}

proc row_band {y} {
    return [expr {round($y / $::pitch_y) * $::pitch_y}]
}

foreach half {P N} {
    set used {}
    foreach {pin net column} [list OUTA TA$half 0.7 OUTB TB$half 1.4] {
        set shape [dict get $bs_pins($half) $pin]
        set x [expr {$half eq "P" ? $bs_left(P) - $column : $bs_left(N) + $bs_width + $column}]
        lassign [stub $shape $x] - y
        stack $x $y [lindex $shape 0] metal3
        set band [row_band $y]
        while {$band in $used} { set band [expr {$band + $pitch_y}] }
        lappend used $band
        wire metal3 0.4 $x $y $x $band
        stack $x $band metal3 metal4
        set xt [trunk_mid $net]
        wire metal4 0.5 $x $band $xt $band
        stack $xt $band metal3 metal4
    }
}

# ------------------------------------------------------------------------------
# Side buses
# ------------------------------------------------------------------------------

# Vertical m3 buses outside the switches: supplies, and the signals that pass
# between the logic above the array and the cells below it. RST runs between
# the two supply buses, because its weak driver let a neighbouring clock bus
# kick it 0.44 V past a rail.
set top_y    [dict get $top top]
set bus_high [expr {$top_y + 6.0}]
set bus_low  [expr {$ota_bottom - 9.0}]
set right_bus [expr {$bs_left(P) + $bs_width + 3.0}]
set left_bus  [expr {$bs_left(N) - 3.0}]
array set bus {}
foreach {net offset width} {VSS 1.0 2.0 RST 2.8 0.6 VDD 4.8 2.0 CKIN 7.3 0.6 P1 8.3 0.6 P2 9.3 0.6 P1B 10.3 0.6} {
    set bus(P,$net) [expr {$right_bus + $offset}]
    wire metal3 $width $bus(P,$net) $bus_low $bus(P,$net) $bus_high
    if {$net in {VSS VDD RST CKIN}} {
        set bus(N,$net) [expr {$left_bus - $offset}]
        wire metal3 $width $bus(N,$net) $bus_low $bus(N,$net) $bus_high
    }
}

# Wire on m4 from a point to a bus, with a via stack at each end
proc to_bus {net half x y {from metal4}} {
    stack $x $y $from metal4
    wire metal4 0.5 $x $y $::bus($half,$net) $y
    stack $::bus($half,$net) $y metal3 metal4
}

# ------------------------------------------------------------------------------
# Connections above the array
# ------------------------------------------------------------------------------

set columns [dict get $top columns]
set y $top_y
# RST is the lowest of these lines and kept 3.2 um from CKIN, to keep the
# clock's coupling off its weak driver.
foreach {net sides} {RST {P N} CKIN {P N} P1 P P2 P P1B P} {
    set y [expr {$y + ($net eq "CKIN" ? 3.2 : 0.8)}]
    set x [lindex $columns [expr {[lsearch -exact $columns $net] + 1}]]
    wire metal3 0.4 $x [expr {$top_y + 0.8}] $x $y
    foreach half $sides { to_bus $net $half $x $y metal3 }
}
set edge_y [expr {$y + 1.6}]
foreach net {VREFN VREFP RST_N TLVL TEST V VB} {
    set x [lindex $columns [expr {[lsearch -exact $columns $net] + 1}]]
    wire metal3 0.4 $x [expr {$top_y + 0.8}] $x $edge_y
    set top_port($net) [list $x [expr {$edge_y - 0.3}]]
}

# supply rails of the top block out to the buses
lassign [dict get $top vdd] r1 r2
lassign [dict get $top vss] s1 s2
foreach half {P N} {
    foreach {net y1 y2} [list VDD $r1 $r2 VSS $s1 $s2] {
        set xb $bus($half,$net)
        set xe [expr {$half eq "P" ? [dict get $top right] : [dict get $top left]}]
        rect metal1 $xe $y1 $xb $y2
        stack $xb [expr {($y1 + $y2) / 2.0}] metal1 metal3
    }
}

# ------------------------------------------------------------------------------
# Connections below the array
# ------------------------------------------------------------------------------

# Bottom-plate switch controls and VCMI cross under the op-amp; the op-amp's
# clocks and supplies run out to the buses under them.
set y [expr {$ota_bottom - 0.7}]
foreach net {P1E P2E VCMI} {
    set y [expr {$y - 0.8}]
    set xs {}
    foreach part [list $bottom_n $bottom_p] {
        set cols [dict get $part columns]
        set x [lindex $cols [expr {[lsearch -exact $cols $net] + 1}]]
        wire metal3 0.4 $x [expr {[dict get $part bottom] - 0.8}] $x $y
        stack $x $y metal3 metal4
        lappend xs $x
    }
    wire metal4 0.5 {*}[lindex $xs 0] $y [lindex $xs 1] $y
    set bottom_port($net) [list [lindex $xs 0] $y]
}
foreach {half part} [list N $bottom_n P $bottom_p] {
    set cols [dict get $part columns]
    set x [lindex $cols [expr {[lsearch -exact $cols RST] + 1}]]
    set y [expr {[dict get $part bottom] - 2.0}]
    wire metal3 0.4 $x [expr {[dict get $part bottom] - 0.8}] $x $y
    to_bus RST $half $x $y metal3
}

set edge_low [expr {$bus_low + 0.5}]
foreach pin {P1 P2 P1B VCM IB P2B VDD VSS} {
    set shape [dict get $ota_pins $pin]
    lassign [stub $shape $edge_low] x
    set ota_port($pin) [list [lindex $shape 0] $x [expr {$edge_low + 0.3}]]
}
set y [expr {$ota_bottom - 3.1}]
foreach net {P1 P2 P1B} {
    set y [expr {$y - 0.8}]
    lassign $ota_port($net) layer x
    to_bus $net P $x $y $layer
}
foreach net {VDD VSS} {
    set y [expr {$y - 1.2}]
    lassign $ota_port($net) layer x
    stack $x $y $layer metal4
    wire metal4 0.8 $bus(N,$net) $y $bus(P,$net) $y
    stack $bus(N,$net) $y metal3 metal4
    stack $bus(P,$net) $y metal3 metal4
}

# ------------------------------------------------------------------------------
# Switch supplies, clock and inputs
# ------------------------------------------------------------------------------

foreach half {P N} {
    set far [expr {$half eq "P" ? $bs_left(P) + $bs_width + 1.0 : $bs_left(N) - 1.0}]
    foreach {pin net} {VDD VDD VSS VSS CK CKIN} {
        set shape [dict get $bs_pins($half) $pin]
        lassign [lindex $shape 5] fx fy
        if {$fx == 0} {
            set reach [expr {$fy > 0 ? [lindex $shape 4] + 1.0 : [lindex $shape 2] - 1.0}]
        } else {
            set reach $far
        }
        lassign [stub $shape $reach] x y
        to_bus $net $half $x $y [lindex $shape 0]
    }
    set shape [dict get $bs_pins($half) IN]
    lassign [stub $shape $far] x y
    set input_port($half) [list [lindex $shape 0] $x $y]
}

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------

set ports {VDD VSS INP INN VREFP VREFN VCMI VCM IB P1 P1B P2 P2B P1E P1EB P2E P2EB
           V VB TEST TLVL RST_N OUTP OUTN}
proc index_of {net} { return [expr {[lsearch -exact $::ports $net] + 1}] }

foreach net {VDD VSS} {
    tag $net metal3 $bus(P,$net) [expr {$bus_high - 0.5}] [index_of $net]
}
foreach {net half} {INP P INN N} {
    lassign $input_port($half) layer x y
    tag $net $layer $x $y [index_of $net]
}
foreach net [array names top_port] {
    tag $net metal3 {*}$top_port($net) [index_of $net]
}
foreach net [array names bottom_port] {
    tag $net metal4 {*}$bottom_port($net) [index_of $net]
}
foreach net {VCM IB P1 P1B P2 P2B} {
    tag $net {*}$ota_port($net) [index_of $net]
}

# P1EB and P2EB reach no device; each has a pad of its own on the lower edge
set x [expr {$bus(P,VSS) - 3.0}]
foreach net {P1EB P2EB} {
    rect metal3 [expr {$x - 0.2}] $edge_low [expr {$x + 0.2}] [expr {$edge_low + 1.0}]
    tag $net metal3 $x [expr {$edge_low + 0.3}] [index_of $net]
    set x [expr {$x - 1.0}]
}

foreach net {OUTP OUTN} {
    tag $net metal3 [trunk_mid $net] [expr {$array_bottom + 1.0}] [index_of $net]
}

# internal nets, each named once
set named {}
foreach net {SUMP SUMN BPP BPN TAP TAN TBP TBN} {
    tag $net metal3 [trunk_mid $net] [expr {$array_bottom + 1.0}]
    lappend named $net
}
foreach part [list $top $bottom_p $bottom_n] {
    set tracks [dict get $part tracks]
    set spans [dict get $part spans]
    foreach net [lsort [dict keys $tracks]] {
        if {$net in $ports || $net in $named} { continue }
        tag $net metal2 [lindex [dict get $spans $net] 0] [dict get $tracks $net]
        lappend named $net
    }
}

# ------------------------------------------------------------------------------
# Netlist for simulation
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist_order.tcl]

# The kit's well diode model has a 1 nohm series resistance, on which ngspice
# stalls the transient, so the netlist simulated at sign-off is Magic's own
# flat extraction with rs_int set to zero on the two switches' well diodes, as
# in the schematic. Subcell nets are renamed from XBSP/gate to XBSP_gate.
# Elements are then sorted and renumbered, because ext2spice writes them in
# another order in every run.
flatten integrator1_flat
load integrator1_flat
extract all
ext2spice lvs
# fingers of one device, alike in width and length and in parallel, are
# written as one device with M, so each transient evaluates it once
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o integrator1.extracted.spice
load integrator1
cellname delete integrator1_flat
file delete integrator1_flat.ext

# Magic writes a diode's area and perimeter in square and plain microns
# times 1e12 and 1e6, so both are scaled back here.
proc simulation_netlist {text} {
    set lines {}
    set diodes 0
    foreach line [split [string map {integrator1_flat integrator1} $text] "\n"] {
        if {[string match "X*" $line] || [string match ".subckt*" $line] || [string match "C*" $line] || [string match "+*" $line]} {
            set line [join [lmap word [split $line " "] {
                expr {[string first "=" $word] < 0 && [regexp {^[A-Za-z_]} $word] ? [string map {. _ / _} $word] : $word}
            }] " "]
        }
        if {[string match "*sky130_fd_pr__diode_pw2nd_05v5*" $line]} {
            if {![regexp {perim=(\S+) area=(\S+)} $line -> perimeter area]} {
                error "diode line without its size: $line"
            }
            regsub {perim=\S+ area=\S+} $line "perim=[expr {$perimeter / 1e6}] area=[expr {$area / 1e12}] rs_int=0" line
            incr diodes
        }
        lappend lines $line
    }
    if {$diodes != 2} {
        error "expected two well diodes in the extraction, found $diodes"
    }
    return [join $lines "\n"]
}

set netlist [open integrator1.extracted.spice]
set text [canonical_extraction [simulation_netlist [read $netlist]]]
close $netlist
set netlist [open integrator1.extracted.spice w]
puts -nonewline $netlist $text
close $netlist

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

# The generator cells are written first, so a failed run leaves no integrator1.mag.
foreach name [concat $cap [lsort -unique [lmap {key name} [array get device_cells] { set name }]]] {
    load $name -silent
    save $name
}
load integrator1 -silent
save integrator1
quit -noprompt
