# ==============================================================================
# size.tcl   gm/ID device sizes written into an xschem schematic
# ==============================================================================
package require Tcl 8.6

namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable grid         0.01
    variable finger_least 0.42
    variable settings     {type role corner l vds vsb gm_id id_w id gm}
    variable numbers      {l vds vsb gm_id id_w id gm}
    variable positive     {l gm_id id_w id gm}
    variable pairs        {{gm_id id_w} {id gm}}

    variable spec
}

source [file join $size::root sizing lookup.tcl]

# ------------------------------------------------------------------------------
# Widest finger of the layout generator
# ------------------------------------------------------------------------------
proc size::finger_most {} {
    variable root
    set path [file join $root layout place_route.tcl]
    if {[catch {open $path} channel]} {
        error "cannot read $path for finger_most"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*variable\s+finger_most\s+(\S+)\s*$} $text -> value]
            || ![lookup::is_number $value] || $value <= 0} {
        error "$path sets no numeric finger_most"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Spec file
# ------------------------------------------------------------------------------

# The spec runs in a safe child that knows only schematic and device.  It is
# fed one complete command at a time so that an error can name its line.
proc size::read_spec {path} {
    variable spec
    if {![file isfile $path]} {
        error "missing spec file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set spec [dict create schematic {} devices {}]
    set child [interp create -safe]
    set commands [$child eval {info commands}]
    $child eval {foreach ns [namespace children ::] {namespace delete $ns}}

    # Ensembles such as string went with ::tcl, so some hides find nothing.
    foreach command $commands {
        catch {$child hide $command}
    }
    interp alias $child schematic {} size::spec_schematic
    interp alias $child device    {} size::spec_device

    set status [catch {
        set chunk ""
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$chunk eq ""} {
                set start $number
            }
            append chunk $line \n
            if {[info complete $chunk]} {
                if {[catch {$child eval $chunk} message]} {
                    error "$path line $start: $message"
                }
                set chunk ""
            }
        }
        if {[string trim $chunk] ne ""} {
            error "$path line $start: unfinished command (an open brace, bracket or quote)"
        }
    } message]
    interp delete $child
    if {$status} {
        error $message
    }

    if {[dict get $spec schematic] eq ""} {
        error "$path names no schematic"
    }
    if {![dict size [dict get $spec devices]]} {
        error "$path names no device"
    }
    return $spec
}

proc size::spec_schematic {args} {
    variable spec
    if {[llength $args] != 1} {
        error "schematic takes one path"
    }
    if {[dict get $spec schematic] ne ""} {
        error "schematic is given twice"
    }
    dict set spec schematic [lindex $args 0]
    return
}

proc size::spec_device {args} {
    variable spec
    variable settings
    variable numbers
    variable positive
    variable pairs
    if {[llength $args] != 2} {
        error "device takes a name and a list of settings"
    }
    lassign $args name values
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "device \"$name\": a name starts with a letter and holds letters, digits and _"
    }
    if {[dict exists $spec devices $name]} {
        error "device $name is given twice"
    }
    if {[catch {llength $values} count] || $count % 2} {
        error "device $name: the settings are not key and value pairs"
    }

    set device [dict create]
    foreach {key value} $values {
        if {$key ni $settings} {
            error "device $name: unknown key $key"
        }
        if {[dict exists $device $key]} {
            error "device $name: key $key is given twice"
        }
        dict set device $key $value
    }
    foreach key {type role corner l vds vsb} {
        if {![dict exists $device $key]} {
            error "device $name: missing key $key"
        }
    }
    foreach pair $pairs {
        lassign $pair first second
        set given [lmap key $pair {dict exists $device $key}]
        if {$given eq {1 1}} {
            error "device $name: gives both $first and $second"
        }
        if {$given eq {0 0}} {
            error "device $name: gives neither $first nor $second"
        }
    }
    dict for {key value} $device {
        if {$key in $numbers && ![lookup::is_number $value]} {
            error "device $name: $key \"$value\" is not a number"
        }
        if {$key in $positive && $value <= 0} {
            error "device $name: $key $value is not positive"
        }
    }
    if {[dict get $device type] ni $lookup::devices} {
        error "device $name: type [dict get $device type] is not one of [join $lookup::devices {, }]"
    }
    if {![dict exists $lookup::signoff [dict get $device corner]]} {
        error "device $name: corner [dict get $device corner] is not one of\
            [join [dict keys $lookup::signoff] {, }]"
    }
    dict set spec devices $name $device
    return
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Least finger count for fingers of at most finger_most, then the finger on
# the 0.01 um grid.  The 1e-9 keeps a width of exactly n * finger_most at n.
proc size::fingers {width finger_most} {
    variable grid
    variable finger_least
    set nf [expr {max(1, int(ceil($width / $finger_most - 1e-9)))}]
    set finger [expr {round($width / $nf / $grid) * $grid}]
    if {$finger < $finger_least - 1e-9} {
        error "finger [format %.2f $finger] um is narrower than the least $finger_least um"
    }
    return [list $nf [format %.2f $finger] [format %.2f [expr {$nf * $finger}]]]
}

proc size::dimension {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

proc size::sizes {spec tables finger_most} {
    set found {}
    dict for {name device} [dict get $spec devices] {
        if {[catch {
            set table [lookup::table [dict get $device type] [dict get $device corner] $tables]
            if {[dict exists $device gm_id]} {
                set by [list gm_id [dict get $device gm_id]]
            } else {
                set by [list id_w [dict get $device id_w]]
            }
            set point [lookup::at $table -l [dict get $device l] -vds [dict get $device vds] \
                -vsb [dict get $device vsb] -by {*}$by]
            set gm_id [dict get $point gm_id]
            if {[dict exists $device id]} {
                set id [dict get $device id]
            } else {
                set id [expr {[dict get $device gm] / $gm_id}]
            }
            set width [expr {$id / [dict get $point id_w]}]
            lassign [fingers $width $finger_most] nf finger total
        } message]} {
            error "device $name: $message"
        }
        dict set found $name [dict create type [dict get $device type] l [dimension [dict get $device l]] \
            gm_id $gm_id id $id w [dimension $total] nf $nf finger $finger]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# Instances of a schematic by name: symbol and the lines of the property
# block, found by counting braces that carry no backslash.
proc size::instances {lines path} {
    set found [dict create]
    set depth 0
    set index 0
    foreach line $lines {
        if {$depth == 0 && [regexp {^C \{([^\}]*)\}} $line -> symbol]} {
            set first $index
            set block ""
        }
        if {[info exists first]} {
            append block $line \n
        }
        set bare [regsub -all {\\.} $line {}]
        incr depth [expr {[regexp -all {\{} $bare] - [regexp -all {\}} $bare]}]
        if {$depth == 0 && [info exists first]} {
            if {[regexp {name=([^\s\}]+)} $block -> name]} {
                if {[dict exists $found $name]} {
                    error "$path holds instance $name twice"
                }
                dict set found $name [dict create symbol $symbol first $first last $index]
            }
            unset first
        }
        incr index
    }
    return $found
}

# Line index of each property the sizing writes, which must stand alone on
# its line so that setprop changes that line and no other.
proc size::property_lines {lines path name block} {
    set found [dict create]
    for {set i [dict get $block first]} {$i <= [dict get $block last]} {incr i} {
        foreach key {W L nf} {
            if {[regexp "^$key=\\S+\$" [lindex $lines $i]]} {
                dict set found $key $i
            }
        }
    }
    foreach key {W L nf} {
        if {![dict exists $found $key]} {
            error "instance $name of $path has no line of its own for $key"
        }
    }
    return $found
}

proc size::read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc size::xschem_edit {copy sizes work library} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "missing $rcfile"
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "HOME is not set"
    }
    file mkdir [file join $::env(HOME) .xschem]

    set values [dict create]
    dict for {name size} $sizes {
        dict set values $name [dict create W [dict get $size w] L [dict get $size l] nf [dict get $size nf]]
    }
    set report [file join $work report.txt]
    set script [file join $work edit.tcl]
    set log    [file join $work xschem.log]

    # xschem ignores an error in a --script and exits 0, so the script
    # reports its own status.  setprop leaves the modified flag clear in
    # batch mode and save then writes nothing, hence the set_modify.  No -n:
    # with it xschem netlists first and skips the script when that fails.
    set channel [open $script w]
    puts $channel "# generated by sizing/size.tcl, sets W, L and nf with xschem setprop"
    puts $channel [list set values $values]
    puts $channel [list set report $report]
    puts $channel [list set schematic $copy]
    puts $channel {
set status [catch {
    xschem load $schematic
    foreach name [dict keys $values] {
        xschem getprop instance $name name
    }
    dict for {name properties} $values {
        dict for {key value} $properties {
            xschem setprop instance $name $key $value fast
        }
    }
    xschem set_modify 1
    xschem save
} message]
set channel [open $report w]
puts $channel [list $status $message]
close $channel
exit $status}
    close $channel

    set setup "set undo_type memory; append XSCHEM_LIBRARY_PATH :$library"
    set command [list xschem -x -q -l $log --rcfile $rcfile --tcl $setup --script $script]
    if {[catch {exec {*}$command 2>@1} output]} {
        set detail ""
        if {[file isfile $report]} {
            set detail [lindex [read_lines $report] 0 1]
        }
        error "xschem failed on $copy: [string trim "$detail $output"] (see $log)"
    }
    if {![file isfile $report]} {
        error "xschem ran no edit script on $copy (see $log)"
    }
    return $values
}

# Writes the sizes through xschem into a copy in WORK, checks that only the
# W, L and nf lines of the sized instances changed, then replaces the file.
proc size::write_schematic {schematic sizes work} {
    if {![file isfile $schematic]} {
        error "missing schematic $schematic"
    }
    set before [read_lines $schematic]
    set blocks [instances $before $schematic]

    set expected [dict create]
    dict for {name size} $sizes {
        if {![dict exists $blocks $name]} {
            error "$schematic has no instance $name"
        }
        set symbol [dict get $blocks $name symbol]
        if {[file rootname [file tail $symbol]] ne [dict get $size type]} {
            error "instance $name of $schematic is a $symbol, the spec says [dict get $size type]"
        }
        set lines [property_lines $before $schematic $name [dict get $blocks $name]]
        foreach {key field} {W w L l nf nf} {
            dict set expected [dict get $lines $key] "$key=[dict get $size $field]"
        }
    }

    file delete -force $work
    file mkdir $work
    set copy [file join $work [file tail $schematic]]
    file copy $schematic $copy
    set library [file dirname [file normalize $schematic]]
    xschem_edit $copy $sizes $work $library

    set after [read_lines $copy]
    if {[llength $after] != [llength $before]} {
        error "xschem wrote [llength $after] lines for the [llength $before] of $schematic\
            (see $copy); $schematic is left as it was"
    }
    set index 0
    foreach old $before new $after {
        if {[dict exists $expected $index]} {
            if {$new ne [dict get $expected $index]} {
                error "line [expr {$index + 1}] of $copy reads \"$new\", expected\
                    \"[dict get $expected $index]\"; $schematic is left as it was"
            }
        } elseif {$new ne $old} {
            error "xschem changed line [expr {$index + 1}] of $schematic to \"$new\" (see $copy);\
                $schematic is left as it was"
        }
        incr index
    }
    file copy -force $copy $schematic
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc size::report {sizes} {
    set lines [list [format "%-8s %-14s %6s %9s %9s %8s %3s %9s" \
        device type "L um" "gm/ID 1/V" "ID uA" "W um" nf "finger um"]]
    dict for {name size} $sizes {
        lappend lines [format "%-8s %-14s %6s %9.2f %9.2f %8.2f %3d %9s" $name \
            [dict get $size type] [dict get $size l] [dict get $size gm_id] \
            [expr {[dict get $size id] * 1e6}] [dict get $size w] [dict get $size nf] \
            [dict get $size finger]]
    }
    return [join $lines \n]
}

proc size::main {arguments} {
    variable root
    set usage "usage: tclsh sizing/size.tcl ?-tables FOLDER? ?-work FOLDER? SPEC"
    set tables [file join $root sizing tables]
    set work   {}
    set path   {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -tables - -work {
                if {![llength $arguments]} {
                    error "$argument needs a folder; $usage"
                }
                set arguments [lassign $arguments value]
                set [string range $argument 1 end] $value
            }
            -* {
                error "unknown option $argument; $usage"
            }
            default {
                if {$path ne ""} {
                    error "one spec only; $usage"
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        error $usage
    }
    if {![file isdirectory $tables]} {
        error "missing table folder $tables"
    }
    if {$work eq ""} {
        set work [file join $root build size [file rootname [file tail $path]]]
    }

    set spec [read_spec $path]
    set schematic [file join $root [dict get $spec schematic]]
    if {[catch {sizes $spec $tables [finger_most]} message]} {
        error "$path: $message"
    }
    set sizes $message
    write_schematic $schematic $sizes $work
    return [report $sizes]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $::argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
    puts $message
}
