# ==============================================================================
# netlist_compare.tcl   anode_preamp netlist checked against its design intent
# ==============================================================================

namespace eval netlist_compare {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # ==========================================================================
    # design intent of revision 3
    # ==========================================================================

    variable expected_header {.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS}

    # Transistors add up W * m, resistors L * m (the 0p35 model fixes W).
    variable expected_devices {
        sky130_fd_pr__nfet_01v8          {count 36 width   115.88}
        sky130_fd_pr__nfet_01v8_lvt      {count  3 width    330.8}
        sky130_fd_pr__nfet_05v0_nvt      {count  1 width     76.1}
        sky130_fd_pr__pfet_01v8          {count 25 width    186.5}
        sky130_fd_pr__pfet_01v8_lvt      {count 18 width   478.62}
        sky130_fd_pr__res_high_po_0p35   {count  2 length   23.05}
        sky130_fd_pr__res_xhigh_po_0p35  {count  4 length     126}
    }

    variable tolerance 1e-6
}

# ==============================================================================
# netlisting
# ==============================================================================

proc netlist_compare::write_netlist {schematic outdir} {
    set name [file rootname [file tail $schematic]].spice
    set netlist [file join $outdir $name]
    set log [file join $outdir [file rootname $name].log]
    file mkdir $outdir [file join $::env(HOME) .xschem]
    file delete $netlist $log

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set command [list xschem -n -s -q -x -l $log --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set lvs_netlist 1; set undo_type memory} \
        -o $outdir -N $name $schematic]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set logged {}
        if {[file exists $log]} {
            set channel [open $log]
            set logged [read $channel]
            close $channel
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set code "exit status [lindex $code 2]"
        }
        error "xschem failed on $schematic ($code)\n$output\n$logged"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for $schematic"
    }
    return $netlist
}

# ==============================================================================
# reading
# ==============================================================================

proc netlist_compare::read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [join_lines $text]
}

# Continuation lines are joined to the line they extend.
proc netlist_compare::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc netlist_compare::subckt_header {lines} {
    foreach line $lines {
        if {[string match -nocase .subckt* [string trim $line]]} {
            return [join [regexp -all -inline {\S+} $line]]
        }
    }
    error "no .subckt line"
}

proc netlist_compare::device_summary {lines} {
    set summary [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match {[*.]*} $line]} {
            continue
        }
        if {![string match -nocase x* $line]} {
            error "line $number is not a kit device: $line"
        }

        set words [regexp -all -inline {\S+} $line]
        set position [lsearch -regexp $words {^sky130_fd_pr__}]
        if {$position < 0} {
            error "line $number has no kit model: $line"
        }
        set model [lindex $words $position]
        set parameters [dict create m 1 w {} l {}]
        foreach word [lrange $words $position+1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        set size [expr {[dict get $parameters w] ne {} ? "width" : "length"}]
        set key [string index $size 0]
        foreach value [list [dict get $parameters m] [dict get $parameters $key]] {
            if {![string is double -strict $value]} {
                error "line $number has no numeric $size or m: $line"
            }
        }

        dict update summary $model entry {
            dict incr entry count
            if {![dict exists $entry $size]} {
                dict set entry $size 0.0
            }
            dict set entry $size [expr {[dict get $entry $size] \
                + [dict get $parameters $key] * [dict get $parameters m]}]
        }
    }
    return $summary
}

# ==============================================================================
# comparison
# ==============================================================================

proc netlist_compare::differences {expected actual} {
    variable tolerance
    set found {}
    foreach model [lsort [dict keys [dict merge $expected $actual]]] {
        if {![dict exists $actual $model]} {
            lappend found "$model missing"
            continue
        }
        if {![dict exists $expected $model]} {
            lappend found "$model not expected"
            continue
        }
        dict for {field value} [dict get $expected $model] {
            set got {}
            if {[dict exists $actual $model $field]} {
                set got [dict get $actual $model $field]
            }
            if {$got eq {} || abs($got - $value) > $tolerance} {
                lappend found "$model $field $got, expected $value"
            }
        }
    }
    return $found
}
