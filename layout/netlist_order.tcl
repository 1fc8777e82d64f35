# ------------------------------------------------------------------------------
# netlist_order.tcl    Canonical order of Magic's flat extractions
# ------------------------------------------------------------------------------

# ext2spice writes elements in the order of its hash tables and numbers them
# as it goes, so each run of the same layout gives another file. Devices and
# then capacitors are sorted here on everything after their names, and are
# renumbered in that order. Only a flat netlist with one subcircuit is taken.
proc canonical_extraction {text} {
    set head {}
    set tail {}
    set elements [dict create X {} C {}]
    set part head
    set current {}

    foreach line [split $text "\n"] {
        switch -- $part {
            head {
                lappend head $line
                if {[string match ".subckt *" $line]} {
                    set part ports
                }
            }
            ports {
                if {[string match "+*" $line]} {
                    lappend head $line
                    continue
                }
                set part body
            }
        }
        if {$part eq "tail"} {
            if {[string match ".subckt*" $line]} {
                error "more than one subcircuit in the extraction"
            }
            lappend tail $line
        } elseif {$part eq "body"} {
            if {[string match ".ends*" $line]} {
                if {$current ne ""} {
                    dict lappend elements $kind $current
                }
                set current {}
                lappend tail $line
                set part tail
            } elseif {[regexp {^([XC])\S*( .+)$} $line -> next rest]} {
                if {$current ne ""} {
                    dict lappend elements $kind $current
                }
                set kind $next
                set current [list $rest]
            } elseif {$current ne "" && ([string match "+*" $line] || [string match "\\*\\**" $line])} {
                lappend current $line
            } elseif {$line eq ""} {
                error "blank line before the end of the subcircuit in the extraction"
            } else {
                error "unexpected line in the extraction: '$line'"
            }
        }
    }
    if {$part ne "tail"} {
        error "no complete subcircuit in the extraction"
    }

    # Sort keys hold the attached lines too, so elements that differ only in
    # a devattr comment still sort the same way every time.
    set lines $head
    foreach kind {X C} {
        set index 0
        foreach element [lsort [lmap element [dict get $elements $kind] { join $element "\n" }]] {
            lappend lines "$kind$index$element"
            incr index
        }
    }
    return [join [concat $lines $tail] "\n"]
}
