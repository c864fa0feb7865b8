#!/usr/bin/env tclsh
# ==============================================================================
# make_benches.tcl   ngspice decks from the xschem bench templates
# ==============================================================================
package require Tcl 8.6
package require yaml

namespace eval make_benches {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable benches   {zin ac gain noise idd loop startup pulse psrr mc position}
    variable cell      anode_preamp
    variable ports     8
    variable instances {position 8}
    variable limits    [file join signoff anode_preamp.limits.toml]

    # CACE's reserved names, and the conditions that signoff sets in its own
    # header instead
    variable cace_only {
        filename simpath root templates DUT_name DUT_path include_DUT netlist_source
        jobs N PDK_ROOT PDK random corner temperature
    }
}

# ------------------------------------------------------------------------------
# Datasheet defaults
# ------------------------------------------------------------------------------
proc make_benches::defaults {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the datasheet $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {yaml::yaml2dict $text} sheet]} {
        error "cannot parse the datasheet $path: $sheet"
    }
    if {![dict exists $sheet default_conditions]} {
        error "the datasheet $path has no default_conditions"
    }
    set found {}
    dict for {name condition} [dict get $sheet default_conditions] {
        if {[dict exists $condition typical] && [string trim [dict get $condition typical]] ne ""} {
            dict set found $name [string trim [dict get $condition typical]]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Limits of the specification
# ------------------------------------------------------------------------------

# Each min and max of a [[spec]] row becomes the default limit_ROW_min or
# limit_ROW_max, so a bench that judges a row reads the locked figure.
proc make_benches::limits {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the limits file $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    set table ""
    set row ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {![regexp {^\s*\[\[?\s*(\w+)\s*\]\]?\s*(#.*)?$} $line -> table]} {
                error "unparsed line $number of $path: [string trim $line]"
            }
            set row ""
            continue
        }
        set value {"[^"]*"|\[[^\]]*\]|[-+.\w]+}
        if {![regexp "^\\s*(\\w+)\\s*=\\s*($value)\\s*(#.*)?\$" $line -> key word]} {
            error "unparsed line $number of $path: [string trim $line]"
        }
        if {$table ne "spec"} {
            continue
        }
        if {$key eq "name"} {
            set row [string trim $word \"]
        } elseif {$key in {min max}} {
            if {$row eq ""} {
                error "line $number of $path sets $key ahead of the row's name"
            }
            if {![string is double -strict $word]} {
                error "line $number of $path: $key = $word is not a number"
            }
            dict set found limit_${row}_$key $word
        }
    }
    if {![dict size $found]} {
        error "the limits file $path sets no min or max"
    }
    return $found
}

# ------------------------------------------------------------------------------
# xschem netlisting
# ------------------------------------------------------------------------------
proc make_benches::prepare_home {} {
    variable root
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        set ::env(HOME) [file join $root build home]
    }
    file mkdir [file join $::env(HOME) .xschem]
}

proc make_benches::netlist {template folder name} {
    variable root
    if {![file isfile $template]} {
        error "missing template $template"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    file mkdir $folder
    set output [file join $folder $name.spice]
    set log    [file join $folder $name.log]
    file delete $output $log

    # The symbol lives in the project, so its folder joins the kit's library path.
    set setup "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl $setup -o $folder -N $name.spice -l $log $template \
            >@ stdout 2>@ stderr
    } message]
    if {$status} {
        error "xschem failed on $template ($message), see $log"
    }
    if {![file isfile $output]} {
        error "xschem wrote no netlist for $template, see $log"
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\*.*IS MISSING.*$} $text missing]} {
        error "xschem could not place a symbol in $template: [string trim $missing]"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Deck editing
# ------------------------------------------------------------------------------

# Drops the subcircuits that xschem expands below the bench, since signoff
# supplies the cell, and the comment lines that carry absolute paths.
proc make_benches::strip_cells {text} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".subckt"} {
            incr inside
            continue
        }
        if {$inside} {
            if {$word eq ".ends"} {
                incr inside -1
            }
            continue
        }
        if {[regexp {^\*\* s(ch|ym)_path:} $line] || [regexp {^\* expanding\s+symbol:} $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Drops every line that holds a placeholder that CACE alone fills. xschem
# writes a code block as a blank line, its text and a blank line, so a run of
# such lines with a blank line on each side was a block of its own and takes
# one blank line on each side with it.
proc make_benches::strip_cace {text} {
    variable cace_only
    set pattern "CACE\\{([join $cace_only |])\\}"
    set lines [split $text \n]
    set count [llength $lines]
    set kept {}
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp $pattern [lindex $lines $index]]} {
            lappend kept [lindex $lines $index]
            continue
        }
        set last $index
        while {$last + 1 < $count && [regexp $pattern [lindex $lines $last+1]]} {
            incr last
        }
        if {[llength $kept] && [string trim [lindex $kept end]] eq ""
                && $last + 1 < $count && [string trim [lindex $lines $last+1]] eq ""} {
            set kept [lrange $kept 0 end-1]
            incr last
        }
        set index $last
    }
    return [join $kept \n]
}

# CACE{name} becomes {name} in a plain field and name inside a brace expression,
# so that {CACE{vdd}*2} reads {vdd*2}.
proc make_benches::placeholders {text defaultsVar usedVar} {
    upvar 1 $defaultsVar defaults $usedVar used
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string first "CACE\[" $line] >= 0} {
            error "line $number uses a CACE\[...\] expression, which has no ngspice form: $line"
        }
        set result ""
        set depth 0
        set at 0
        set length [string length $line]
        while {$at < $length} {
            if {[regexp -start $at {\ACACE\{([A-Za-z_]\w*)\}} $line whole name]} {
                if {![dict exists $defaults $name]} {
                    error "placeholder CACE{$name} has no default in the datasheet"
                }
                if {$name ni $used} {
                    lappend used $name
                }
                append result [expr {$depth > 0 ? $name : "{$name}"}]
                incr at [string length $whole]
                continue
            }
            if {[string range $line $at [expr {$at + 4}]] eq "CACE\{"} {
                error "line $number holds a placeholder that cannot be read: $line"
            }
            set char [string index $line $at]
            if {$char eq "\{"} {
                incr depth
            } elseif {$char eq "\}"} {
                incr depth -1
            }
            append result $char
            incr at
        }
        lappend lines $result
    }
    return [join $lines \n]
}

proc make_benches::check_deck {name text} {
    variable cell
    variable ports
    variable instances
    set expected [expr {[dict exists $instances $name] ? [dict get $instances $name] : 1}]
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.lib .include .inc .subckt}} {
            error "the $name deck still holds '$line'"
        }
        if {[string index $first 0] eq "x" && [string tolower [lindex $words end]] eq $cell} {
            if {[llength $words] != $ports + 2} {
                error "the $name deck connects $cell with [expr {[llength $words] - 2}] nodes, not $ports: $line"
            }
            incr count
        }
    }
    if {$count != $expected} {
        error "the $name deck holds $count instances of $cell, not $expected"
    }
}

proc make_benches::deck {name text defaults used} {
    set body [split $text \n]
    while {[llength $body] && [string trim [lindex $body end]] eq ""} {
        set body [lrange $body 0 end-1]
    }
    set lines [list \
        "* $name testbench of anode_preamp" \
        "* Generated by cace/make_benches.tcl from cace/templates/$name.sch. Edit the template, not this file." \
        "* Placeholder defaults from cace/anode_preamp.yaml. vdd comes from the corner."]
    if {[llength [lsearch -all -glob $used limit_*]]} {
        lappend lines "* The limit_* values are the rows' limits in signoff/anode_preamp.limits.toml."
    }
    foreach placeholder $used {
        if {$placeholder ne "vdd"} {
            lappend lines [format ".param %-12s = %s" $placeholder [dict get $defaults $placeholder]]
        }
    }
    return [join [concat $lines $body] \n]\n
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc make_benches::build {name folder defaults} {
    variable root
    set template [file join $root cace templates $name.sch]
    set text [strip_cace [strip_cells [netlist $template $folder $name]]]
    set used {}
    set text [placeholders $text defaults used]
    check_deck $name $text
    return [deck $name $text $defaults $used]
}

# Datasheet defaults and the limits of the specification
proc make_benches::conditions {} {
    variable root
    variable limits
    set defaults [defaults [file join $root cace anode_preamp.yaml]]
    return [dict merge [limits [file join $root $limits]] $defaults]
}

proc make_benches::main {names} {
    variable root
    variable benches
    if {![llength $names]} {
        set names $benches
    }
    prepare_home
    set defaults [conditions]
    set folder [file join $root build benches]
    file mkdir $folder [file join $root benches]

    foreach name $names {
        set text [build $name $folder $defaults]
        set channel [open [file join $root benches $name.spice] w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote benches/$name.spice"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {make_benches::main $::argv} message]} {
        puts stderr "make_benches: $message"
        exit 1
    }
}
