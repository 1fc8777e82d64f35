# ------------------------------------------------------------------------------
# bootstrap_switch.tcl    Layout of the bootstrapped sampling switch
# ------------------------------------------------------------------------------

# Coordinates are in um, origin at the lower-left corner of the cell.

file delete -force bootstrap_switch.mag bootstrap_switch.extracted.spice
drc off
load bootstrap_switch
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect metal4 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect via3   [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
}

# Tap strip: diffusion, contacts, local interconnect and first metal
proc tap {kind x1 x2 y} {
    rect ${kind}diff     $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}diffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali          $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect viali           [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect metal1          $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc label_at {name layer x y {index 0}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

# Each device cell gets a fixed name, so that a rebuild overwrites its own
# files and never shares a hashed name with another layout in build/layout.
proc adopt {name} {
    set generated [instance list celldef $name]
    set fixed bootstrap_switch_$name
    cellname rename $generated $fixed
    return $fixed
}

proc instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Place a one-finger MOSFET with its channel centre at (x, y). The generator
# shifts the channel when a gate pad is left off, so the centre is read back
# from the device cell. Pin centres go to the array pin: NAME,left and
# NAME,right are the contact strips, NAME,gt and NAME,gb the gate pads.
proc mos {name model w l x y args} {
    global pin
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name \
        w $w l $l nf 1 guard 0 {*}$args
    set cell [adopt $name]

    load $cell
    select top cell
    lassign [box values] cell_x1 cell_y1
    select area [expr {$model eq "pfet" ? "pmos" : "nmos"}]
    lassign [select bbox] gate_x1 gate_y1 gate_x2 gate_y2
    select clear
    load bootstrap_switch

    lassign [instance_box $name] inst_x1 inst_y1
    set centre_x [expr {$inst_x1 - $cell_x1 + ($gate_x1 + $gate_x2) / 2.0}]
    set centre_y [expr {$inst_y1 - $cell_y1 + ($gate_y1 + $gate_y2) / 2.0}]
    set target_x [expr {round($x / 0.005)}]
    set target_y [expr {round($y / 0.005)}]
    if {$centre_x != round($centre_x) || $centre_y != round($centre_y)} {
        error "$name: channel centre off the grid"
    }
    select cell $name
    move e [grid [expr {($target_x - $centre_x) * 0.005}]]um
    move n [grid [expr {($target_y - $centre_y) * 0.005}]]um
    select clear

    lassign [instance_box $name] check_x1 check_y1
    if {$check_x1 - $inst_x1 != $target_x - $centre_x ||
        $check_y1 - $inst_y1 != $target_y - $centre_y} {
        error "$name: placed off target"
    }

    set strip [expr {$l / 2.0 + 0.145}]
    set pad   [expr {$w / 2.0 + ($model eq "pfet" ? 0.32 : 0.275)}]
    set pin($name,left)  [list [expr {$x - $strip}] $y]
    set pin($name,right) [list [expr {$x + $strip}] $y]
    set pin($name,gt)    [list $x [expr {$y + $pad}]]
    set pin($name,gb)    [list $x [expr {$y - $pad}]]
    set pin($name,w)     $w
}

# Symmetric generators (diode, MIM) are centred on their bounding box
proc centred {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    adopt $name
    lassign [instance_box $name] x1 y1 x2 y2
    select cell $name
    move e [grid [expr {$x - ($x1 + $x2) * 0.0025}]]um
    move n [grid [expr {$y - ($y1 + $y2) * 0.0025}]]um
    select clear
}

proc px {name term} { global pin; return [lindex $pin($name,$term) 0] }
proc py {name term} { global pin; return [lindex $pin($name,$term) 1] }

# Contact strip of a device run on to y, on the side without a gate pad
proc extend {name term y} {
    global pin
    set half [expr {$pin($name,w) / 2.0}]
    set x [px $name $term]
    set centre [py $name $term]
    if {$y > $centre} {
        rect metal1 [expr {$x - 0.115}] [expr {$centre + $half - 0.1}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$centre - $half + 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set width   24.2
set height  14.4

# Isolated p-well: n-well ring, deep n-well, and the p-well inside the ring
set ring    {11.0  0.0  23.93 14.4}
set deep    {11.4  0.4  23.53 14.0}
set hole    {12.43 1.43 22.5  12.97}

# Horizontal metal2 tracks
set track_ck          11.25
set track_ckb         10.35
set track_ckbd        10.8
set track_ckd         11.25
set track_pgate       11.7
set track_pgate_well  7.43
set track_in          9.63
set track_gate        8.33
set track_bot         1.75
set track_outa        11.73
set track_outb        8.73

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 0.48
rect metal1 0 13.6 $width $height

tap psub 0.6 10.6 0.24
tap nsub 0.7 6.3 13.95
tap nsub 11.4 23.5 13.95

# ------------------------------------------------------------------------------
# Phase buffers (CK to ckb, ckd, ckbd) and the pgate pull-up
# ------------------------------------------------------------------------------

rect nwell 0.3 11.6 6.75 $height

mos XM1  pfet 1    0.15 1.2 12.7  topc 0
mos XM3  pfet 0.42 0.15 2.8 12.99 topc 0
mos XM5  pfet 0.42 0.15 4.4 12.99 topc 0
mos XM13 pfet 0.42 0.15 6.0 12.99 topc 0

mos XM2  nfet 0.5  0.15 1.2 9.55  botc 0
mos XM4  nfet 0.42 0.15 2.8 9.59  botc 0
mos XM6  nfet 0.42 0.5  4.4 9.59  botc 0

# Sources to the rails
foreach device {XM1 XM3 XM5 XM13} {
    extend $device left 13.7
}
foreach device {XM2 XM4 XM6} {
    extend $device left 8.6
}
rect metal1 0.2 8.6 4.3 8.9
rect metal1 0.2 0.4 0.5 8.9

# Drain stubs and the output column of each stage
foreach {column device} {1.2 XM1 1.2 XM2 2.8 XM3 2.8 XM4 4.4 XM5 4.4 XM6 6.0 XM13} {
    hwire metal1 [py $device right] [px $device right] [expr {$column + 0.8}]
}
vwire metal1 2.0 [py XM2 right] [py XM1 right]
vwire metal1 3.6 [py XM4 right] [py XM3 right]
vwire metal1 5.2 [py XM5 right] [py XM6 right]
vwire metal1 6.8 [py XM13 right] 5.2

# Gate links
foreach {upper lower} {XM1 XM2 XM3 XM4 XM5 XM6} {
    vwire metal1 [px $upper gb] [py $lower gt] [py $upper gb]
}
vwire metal1 [px XM13 gb] $track_ckd [py XM13 gb]
hwire metal1 10.9 2.0 2.8
hwire metal1 10.9 3.6 4.4

# Phase tracks towards the pull-down devices
hwire metal2 $track_ck    0.13 1.2
hwire metal2 $track_ckb   2.0 8.81
hwire metal2 $track_ckbd  5.2 7.76
hwire metal2 $track_ckd   3.6 10.5
hwire metal2 $track_pgate 6.8 10.9
foreach {x y} [list 1.2 $track_ck 2.0 $track_ckb 5.2 $track_ckbd 3.6 $track_ckd \
                    6.0 $track_ckd 6.8 $track_pgate] {
    via1 $x $y
}

# ------------------------------------------------------------------------------
# Boost devices in the floating n-well (net top)
# ------------------------------------------------------------------------------

rect nwell 0.7 0.7 3.5 7.7

mos XM8  pfet 4 0.35 1.6  4.3 botc 0
mos XM12 pfet 1 0.15 2.95 5.0 topc 0

# Well tap and sources on top
tap nsub 1.7 2.5 1.25
extend XM8 right 1.25
hwire metal1 5.0 [px XM8 right] [px XM12 left]

# gate: XM12 drain over to the XM8 gate pad, then up to its track
vwire metal1 [px XM12 right] 5.0 6.95
hwire metal1 6.95 [px XM8 gt] [px XM12 right]
vwire metal1 [px XM8 gt] [py XM8 gt] 6.95 0.31
via1 [px XM12 right] 6.95
vwire metal2 [px XM12 right] 6.95 $track_gate 0.26
hwire metal2 $track_gate [px XM12 right] 18.91 0.26

# pgate into the XM12 gate pad
hwire metal1 [py XM12 gb] [px XM12 gb] 3.8
vwire metal1 3.8 [py XM12 gb] 5.2
via1 3.8 5.2
via1 6.8 5.2
hwire metal2 5.2 3.8 6.8 0.26

# XM8 drain to VDD through metal3 along the left edge
via1 [px XM8 left] 5.8
via2 [px XM8 left] 5.8
vwire metal3 [px XM8 left] 5.8 14.0 0.3
via2 [px XM8 left] 14.0
via1 [px XM8 left] 14.0

# top up to metal4, then over to the boost capacitor
via1 [px XM8 right] 2.8
via2 [px XM8 right] 2.8
via3 [px XM8 right] 2.8
hwire metal4 2.8 [px XM8 right] 11.8 0.4
vwire metal4 11.8 2.8 5.0 0.4
hwire metal4 5.0 11.8 13.0 0.4

# ------------------------------------------------------------------------------
# Pull-down devices in the substrate
# ------------------------------------------------------------------------------

mos XM7  nfet 3    1    4.75  2.4  botc 0
mos XM9  nfet 0.42 1    6.6   3.69 botc 0
mos XM11 nfet 3    0.15 8.05  2.4  botc 0
mos XM10 nfet 3    0.15 9.08  2.4  botc 0
mos XM14 nfet 0.42 0.15 10.11 3.69 botc 0
mos XM16 nfet 1    1    6.8   6.5  topc 0
mos XM19 nfet 1    0.15 7.76  9.4  botc 0
mos XM18 nfet 1    0.15 8.81  9.4  botc 0
mos XM17 nfet 1    0.15 9.86  9.4  botc 0

# VSS: XM7 on both sides, XM9 and XM11 through one plate, XM19 down to it,
# and both sides of XM16 joined over its gate line in metal2
extend XM7 left 0.4
extend XM7 right 0.4
rect metal1 7.13 0.4 7.945 3.9
vwire metal1 7.54 3.8 [expr {[py XM19 left] - 0.4}] 0.23
rect metal1 7.33 6.0 7.655 7.0
via1 [px XM16 left] [py XM16 left]
via1 [px XM16 right] [py XM16 right]
hwire metal2 [py XM16 left] [px XM16 left] [px XM16 right] 0.26

# ckbd to XM7, XM9, XM11 and XM19
vwire metal1 5.2 [py XM6 right] [py XM7 gt]
hwire metal1 4.6 5.2 6.6
vwire metal1 6.6 [py XM9 gt] 4.6
via1 6.6 4.6
hwire metal2 4.6 6.6 8.05 0.26
via1 8.05 4.6
vwire metal1 8.05 [py XM11 gt] 4.6
via1 [px XM19 gt] $track_ckbd
vwire metal1 [px XM19 gt] [py XM19 gt] $track_ckbd

# ckb to XM18
via1 [px XM18 gt] $track_ckb

# ckd to XM10 and XM14
vwire metal1 10.5 [py XM10 gt] $track_ckd
hwire metal1 [py XM10 gt] [px XM10 gt] 10.5
via1 10.5 $track_ckd

# XM17 gate to VDD
vwire metal1 [px XM17 gt] [py XM17 gt] 13.7

# hold, disc, casc
hwire metal1 [py XM11 right] [px XM11 right] [px XM10 left]
hwire metal1 [py XM19 right] [px XM19 right] [px XM18 left]
hwire metal1 [py XM18 right] [px XM18 right] [px XM17 left]

# gate from the XM17 drain
vwire metal1 [px XM17 right] $track_gate [py XM17 right]
via1 [px XM17 right] $track_gate

# bot from XM9, XM10 and XM14 onto its track
vwire metal1 [px XM9 left] $track_bot [py XM9 left]
via1 [px XM9 left] $track_bot
hwire metal1 [py XM14 left] [px XM10 right] [px XM14 left] 0.32
via1 9.6 [py XM14 left]
vwire metal2 9.6 $track_bot [py XM14 left] 0.26
hwire metal2 $track_bot [px XM9 left] 20.42 0.26

# pgate from XM14 into the column beside the well ring
hwire metal1 [py XM14 right] [px XM14 right] 10.9
vwire metal1 10.9 [py XM14 right] $track_pgate
via1 10.9 $track_pgate
via1 10.9 $track_pgate_well
hwire metal2 $track_pgate_well 10.9 22.005 0.26

# ------------------------------------------------------------------------------
# Isolated p-well with the switches and the well diode (net bot)
# ------------------------------------------------------------------------------

lassign $ring  ring_x1 ring_y1 ring_x2 ring_y2
lassign $hole  hole_x1 hole_y1 hole_x2 hole_y2
rect nwell $ring_x1 $ring_y1 $ring_x2 $ring_y2
box [grid $hole_x1]um [grid $hole_y1]um [grid $hole_x2]um [grid $hole_y2]um
erase nwell
paint pwell
rect dnwell {*}$deep

centred XD1 sky130_fd_pr__diode_pw2nd_05v5 15.62 7.2 w 5 l 10

mos XM21 nfet 5.5  0.15 19.58 9.63 botc 0
mos XM22 nfet 2.5  0.15 20.63 9.63 botc 0
mos XM20 nfet 0.42 0.5  19.73 6.19 topc 0
mos XM15 nfet 0.42 1    21.36 6.19 topc 0

# gate: spine beside the diode with buses to the upper and lower pads
rect metal1 18.81 [expr {[py XM20 gb] - 0.115}] 19.01 [expr {[py XM21 gt] + 0.115}]
hwire metal1 [py XM21 gt] 18.91 [px XM22 gt]
vwire metal1 [px XM22 gt] [py XM22 gt] [py XM21 gt]
hwire metal1 [py XM20 gb] 18.91 [px XM15 gb]
via1 18.91 $track_gate

# IN: XM20 source up to the XM21 source, both wide sources on the track
rect metal1 19.22 [py XM20 left] 19.475 7.0
hwire metal2 $track_in 0.13 [px XM22 left] 0.26
via1 [px XM21 left] $track_in
via1 [px XM22 left] $track_in

# Outputs to the right edge
via1 [px XM21 right] $track_outa
hwire metal2 $track_outa [px XM21 right] [expr {$width - 0.13}] 0.26
via1 [px XM22 right] $track_outb
hwire metal2 $track_outb [px XM22 right] [expr {$width - 0.13}] 0.26

# pgate into the XM15 drain
vwire metal1 [px XM15 right] [py XM15 right] $track_pgate_well
via1 [px XM15 right] $track_pgate_well

# bot: XM20 drain and XM15 source, the diode ring, the capacitor plate
hwire metal1 [py XM20 right] [px XM20 right] [px XM15 left] 0.32
via1 20.42 [py XM20 right]
vwire metal2 20.42 $track_bot [py XM20 right] 0.26
rect viali  16.4 1.69 17.1 1.86
rect metal1 16.35 1.62 17.15 1.92
via1 16.75 $track_bot
via2 20.42 3.2
rect metal3 20.1 2.9 20.8 3.8

# Diode cathode to VDD
rect metal1 15.0 12.1 16.2 13.7

# ------------------------------------------------------------------------------
# Boost capacitor over the isolated p-well
# ------------------------------------------------------------------------------

centred XC1 sky130_fd_pr__cap_mim_m3_1 17.41 8.28 w 8.7 l 8.7

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label_at VDD  metal1 0.3  14.0 1
label_at VSS  metal1 0.3  0.24 2
label_at CK   metal2 0.1  $track_ck 3
label_at IN   metal2 0.1  $track_in 4
label_at OUTA metal2 [expr {$width - 0.1}] $track_outa 5
label_at OUTB metal2 [expr {$width - 0.1}] $track_outb 6

label_at gate  metal1 18.91 7.0
label_at top   metal1 2.33  5.0
label_at bot   metal1 9.6   [py XM14 left]
label_at ckb   metal1 2.0   10.0
label_at ckd   metal1 3.6   10.0
label_at ckbd  metal1 5.2   8.0
label_at pgate metal1 6.8   8.0
label_at casc  metal1 [expr {([px XM18 right] + [px XM17 left]) / 2.0}] [py XM18 right]
label_at disc  metal1 [expr {([px XM19 right] + [px XM18 left]) / 2.0}] [py XM19 right]
label_at hold  metal1 [expr {([px XM11 right] + [px XM10 left]) / 2.0}] [py XM11 right]

# ------------------------------------------------------------------------------
# Netlist for simulation
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist_order.tcl]

# The kit's well diode model has a 1 nohm series resistance, on which ngspice
# stalls the ron transient from IN = 1.1 V at ss_cold. The netlist simulated
# at sign-off is therefore Magic's own extraction with rs_int set to zero on
# that diode, as in the schematic. The extraction runs on a flat copy, since
# the device cells alone would each see their own body in the isolated well.
# Elements are then sorted and renumbered, because ext2spice writes them in
# another order in every run.
flatten bootstrap_switch_flat
load bootstrap_switch_flat
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o bootstrap_switch.extracted.spice
load bootstrap_switch
cellname delete bootstrap_switch_flat
file delete bootstrap_switch_flat.ext

set netlist [open bootstrap_switch.extracted.spice]
set text [string map {bootstrap_switch_flat bootstrap_switch} [read $netlist]]
close $netlist
# Magic writes the diode's area and perimeter in square and plain microns
# times 1e12 and 1e6, so both are scaled back here.
if {![regexp -line {^X\S+ .* sky130_fd_pr__diode_pw2nd_05v5 perim=(\S+) area=(\S+)$} $text line perimeter area]} {
    error "no well diode with its size in the extraction"
}
set diodes [regsub -all -line {^(X\S+ .* sky130_fd_pr__diode_pw2nd_05v5) perim=\S+ area=\S+$} $text \
    "\\1 perim=[expr {$perimeter / 1e6}] area=[expr {$area / 1e12}] rs_int=0" text]
if {$diodes != 1} {
    error "expected one well diode in the extraction, found $diodes"
}
set netlist [open bootstrap_switch.extracted.spice w]
puts -nonewline $netlist [canonical_extraction $text]
close $netlist

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

# Device cells first, so that a failure above leaves no bootstrap_switch.mag
writeall force {*}[cellname list children bootstrap_switch]
save bootstrap_switch
quit -noprompt
