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
    variable schematic [file join netlist anode_preamp.spice]
    variable check     [file join cace op_check.spice]
    variable crossing  [file join cace crossing.spice]
    variable tian      [file join cace tian.spice]
    variable prime     [file join cace op_prime.spice]
    variable guesses   [file join cace op_guesses.spice]
    # The benches whose operating points start from the run's own first
    # point (cace/op_prime.spice); startup starts from uic, and position
    # holds eight blocks with guesses of its own.
    variable primed    {zin ac gain noise idd loop pulse psrr mc}
    variable include   {^\s*\.include\s+CACE\{root\}/(\S+)\s*$}

    # CACE's reserved names, and the conditions that signoff sets in its own
    # header instead
    variable cace_only {
        filename simpath root templates DUT_name DUT_path include_DUT netlist_source
        jobs N PDK_ROOT PDK random corner temperature
    }
}

source [file join $make_benches::root sizing files.tcl]

# ------------------------------------------------------------------------------
# Datasheet defaults
# ------------------------------------------------------------------------------
proc make_benches::read_text {path what} {
    if {[catch {files::slurp $path} text]} {
        error "cannot read the $what $path"
    }
    return $text
}

proc make_benches::defaults {path} {
    set text [read_text $path "datasheet"]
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
    set text [read_text $path "limits file"]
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
# Operating-point check
# ------------------------------------------------------------------------------

# Inner nets of the cell in the order of their first appearance, ports left
# out. Continuation lines join the card they continue.
proc make_benches::cell_nets {path cell} {
    set text [read_text $path "netlist"]
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards $line
        }
    }

    set ports {}
    set nets {}
    set inside 0
    set found 0
    foreach card $cards {
        set words [string tolower [regexp -all -inline {\S+} $card]]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq [string tolower $cell]} {
                set ports [lrange $words 2 end]
                set inside 1
                incr found
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -- [string index $first 0] {
            x {
                set last [llength $words]
                for {set i 1} {$i < [llength $words]} {incr i} {
                    if {[string first = [lindex $words $i]] >= 0} {
                        set last $i
                        break
                    }
                }
                set terminals [lrange $words 1 $last-2]
            }
            m       {set terminals [lrange $words 1 4]}
            r - c - l - d - v - i {set terminals [lrange $words 1 2]}
            default {
                error "cannot read the card of $path: [string trim $card]"
            }
        }
        if {![llength $terminals]} {
            error "the card has no nets in $path: [string trim $card]"
        }
        foreach net $terminals {
            if {$net ni $ports && $net ni {0 gnd} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits $cell, not 1"
    }
    if {$inside} {
        error "the subcircuit $cell of $path has no .ends"
    }
    if {![llength $nets]} {
        error "the subcircuit $cell of $path has no inner nets"
    }
    return $nets
}

# The check with the cell's nets in place of @cell_nets@
proc make_benches::op_check {path nets} {
    variable schematic
    variable check
    set text [read_text $path "check"]
    set count [regsub -all {@cell_nets@} $text [join $nets] text]
    if {$count != 1} {
        error "$path holds @cell_nets@ $count times, not once"
    }
    set lines [split [string trimright $text \n] \n]
    set banner [lsearch -regexp $lines {^\*\s*=+\s*$}]
    if {$banner != 0 || [lindex $lines 2] ne [lindex $lines 0]} {
        error "$path does not begin with its ruled banner"
    }
    set header [list \
        "* Generated by cace/make_benches.tcl from $check with the inner nets of" \
        "* $schematic. Edit the source, not this file."]
    return [join [concat [lrange $lines 0 2] $header [lrange $lines 3 end]] \n]\n
}

# Each include line of a shared control file gives way to its text, without
# its leading comments, so every deck runs as written wherever it lies.
# Shared is a dict of the files by their path from the project's root. Other
# includes of CACE{root} are CACE's alone and are left in place.
proc make_benches::expand_shared {text shared} {
    set bodies {}
    dict for {path content} $shared {
        set body [split [string trimright $content \n] \n]
        while {[llength $body] && [string index [string trimleft [lindex $body 0]] 0] eq "*"} {
            set body [lrange $body 1 end]
        }
        dict set bodies $path $body
    }
    set counts [dict map {path body} $bodies {expr 0}]
    set lines [expand_lines [split $text \n] $bodies counts {}]
    return [list [join $lines \n] $counts]
}

# A shared file may include another; one that includes itself, directly or
# through others, is an error.
proc make_benches::expand_lines {lines bodies countsName within} {
    variable include
    upvar 1 $countsName counts
    set result {}
    foreach line $lines {
        if {[regexp $include $line -> path] && [dict exists $bodies $path]} {
            if {$path in $within} {
                error "the shared file $path includes itself"
            }
            lappend result "* shared control lines of $path"
            lappend result {*}[expand_lines [dict get $bodies $path] $bodies counts \
                [linsert $within end $path]]
            dict incr counts $path
        } else {
            lappend result $line
        }
    }
    return $result
}

# The blocks and ports that the check reads must be the cell's instances in
# the deck and every net on their pins.
proc make_benches::check_targets {name text} {
    variable cell
    set blocks {}
    set pins {}
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq $cell} {
            lappend blocks [lindex $words 0]
            foreach net [lrange $words 1 end-1] {
                if {$net ni {0 gnd} && $net ni $pins} {
                    lappend pins $net
                }
            }
        }
    }
    foreach {variable expected} [list op_blocks $blocks op_ports $pins] {
        set settings [regexp -all -inline -line "^\\s*set\\s+$variable\\s*=\\s*\\((\[^)\]*)\\)\\s*$" $text]
        if {[llength $settings] != 2} {
            error "the $name deck sets $variable [expr {[llength $settings] / 2}] times, not once"
        }
        set listed [string tolower [regexp -all -inline {\S+} [lindex $settings 1]]]
        if {[lsort $listed] ne [lsort -unique $listed]} {
            error "the $name deck lists a net of $variable twice: $listed"
        }
        if {[lsort $listed] ne [lsort $expected]} {
            error "the $name deck sets $variable to ($listed), not the cell's ($expected)"
        }
    }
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
proc make_benches::build {name folder defaults shared} {
    variable root
    set template [file join $root cace templates $name.sch]
    lassign [expand_shared [strip_cells [netlist $template $folder $name]] $shared] text counts
    if {![dict get $counts benches/op_check.spice]} {
        error "the $name template does not include benches/op_check.spice"
    }
    variable primed
    variable prime
    variable guesses
    set want [expr {$name in $primed}]
    foreach path [list $prime $guesses] {
        if {[dict get $counts $path] != $want} {
            error "the $name template includes $path [dict get $counts $path] times, not $want"
        }
    }
    set text [strip_cace $text]
    check_targets $name $text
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

# The nets whose guesses cace/op_prime.spice sets: IN and the cell's nets of
# its list. Each must have its parameter ns_<net> in the guesses file, and the
# file must have no other, so that no alterparam misses and no guess stays
# fixed unseen.
proc make_benches::guess_nets {prime guesses} {
    set lists [regexp -all -inline -line {^set op_guess_cell = \( ([^)]*) \)$} \
        [read_text $prime "shared control file"]]
    if {[llength $lists] != 2 || ![llength [lindex $lists 1]]} {
        error "$prime sets no single list op_guess_cell"
    }
    set nets [linsert [lindex $lists 1] 0 in]
    set params {}
    foreach line [split [read_text $guesses "guesses file"] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            foreach {- name} [regexp -all -inline {\m(ns_\w+)\s*=} $line] {
                lappend params [string range $name 3 end]
            }
        }
    }
    foreach net $nets {
        if {$net ni $params} {
            error "$guesses has no parameter ns_$net for the guess that $prime sets"
        }
    }
    foreach param $params {
        if {$param ni $nets} {
            error "$guesses has the parameter ns_$param, which $prime does not set"
        }
    }
    return $nets
}

# The shared control files by their path from the project's root: the
# operating-point check with the cell's nets, as benches/op_check.spice, the
# crossing, Tian's loop probe, and the guesses with the run's first operating
# point that replaces them
proc make_benches::shared {} {
    variable root
    variable cell
    variable schematic
    variable check
    variable crossing
    variable tian
    variable prime
    variable guesses
    set nets [cell_nets [file join $root $schematic] $cell]
    guess_nets [file join $root $prime] [file join $root $guesses]
    dict create \
        benches/op_check.spice [op_check [file join $root $check] $nets] \
        $crossing [read_text [file join $root $crossing] "shared control file"] \
        $tian [read_text [file join $root $tian] "shared control file"] \
        $prime [read_text [file join $root $prime] "shared control file"] \
        $guesses [read_text [file join $root $guesses] "shared guesses file"]
}

proc make_benches::main {names} {
    variable root
    variable benches
    if {![llength $names]} {
        set names $benches
    }
    foreach name $names {
        set template [file join $root cace templates $name.sch]
        if {![file isfile $template]} {
            error "missing template $template"
        }
    }
    prepare_home
    set defaults [conditions]
    set folder [file join $root build benches]
    file mkdir $folder [file join $root benches]

    set shared [shared]
    set channel [open [file join $root benches op_check.spice] w]
    puts -nonewline $channel [dict get $shared benches/op_check.spice]
    close $channel
    puts "wrote benches/op_check.spice"

    foreach name $names {
        set text [build $name $folder $defaults $shared]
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
