# ==============================================================================
# spice.tcl   limits corners, ngspice raw files and logs
# ==============================================================================
package require Tcl 8.6

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corner_keys {name process vdd temp res cap}

    # ngspice log lines that void a run
    variable fatal {(?i)^\s*(error|fatal)\y|\yerror:|simulation\(s\) aborted|timestep too small|no such command|is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters for subcircuit|no such vector|cannot compute}
}

source [file join $spice::root sizing files.tcl]

# ------------------------------------------------------------------------------
# Names and numbers
# ------------------------------------------------------------------------------
proc spice::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Plain finite decimals only: string is double would also take nan, inf and
# hex, and expr reads an integer with a leading zero as octal.
proc spice::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && ![regexp {^[-+]?0[0-9]+$} $text] && abs(double($text)) <= 1.7976931348623157e308}
}

# ------------------------------------------------------------------------------
# TOML files
# ------------------------------------------------------------------------------

# The subset of TOML that the sign-off files use: [table], [[array]] and
# KEY = VALUE lines with strings, numbers, booleans and one-line arrays.
# Returns {NAME KEYS ...} in file order, the top level under the name "".
proc spice::toml {path} {
    if {![file isfile $path]} {
        error "cannot read [shown $path]"
    }
    set name [shown $path]
    set tables [list "" {}]
    set word {"[^"]*"|\[[^\]]*\]|[-+.\w]+}
    set number 0
    foreach line [split [files::slurp $path] \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {![regexp {^\s*(\[\[?)\s*(\w+)\s*(\]\]?)\s*(#.*)?$} $line -> open table close]
                    || [string length $open] != [string length $close]} {
                error "unparsed line $number of $name: [string trim $line]"
            }
            lappend tables $table {}
            continue
        }
        if {![regexp "^\\s*(\\w+)\\s*=\\s*($word)\\s*(#.*)?\$" $line -> key value]} {
            error "unparsed line $number of $name: [string trim $line]"
        }
        set keys [lindex $tables end]
        if {[dict exists $keys $key]} {
            error "line $number of $name sets $key twice"
        }
        dict set keys $key [toml_value $value $name $number]
        lset tables end $keys
    }
    return $tables
}

proc spice::toml_value {text name number} {
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend items [toml_value $item $name $number]
            }
        }
        return $items
    }
    if {$text in {true false} || [is_number $text]} {
        return $text
    }
    error "line $number of $name holds a value that cannot be read: $text"
}

# ------------------------------------------------------------------------------
# Corners of a limits file
# ------------------------------------------------------------------------------

# [[corner]] entries in file order, as {NAME {process P vdd V temp T}} with
# res and cap where the corner sets them.
proc spice::corners {path} {
    variable corner_keys
    set name [shown $path]
    set corners {}
    foreach {table keys} [toml $path] {
        if {$table ne "corner"} {
            continue
        }
        foreach key [dict keys $keys] {
            if {$key ni $corner_keys} {
                error "$name: a corner sets $key, which is none of [join $corner_keys {, }]"
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $keys $key] || [dict get $keys $key] eq ""} {
                error "$name: a corner has no $key"
            }
        }
        set corner [dict get $keys name]
        if {[dict exists $corners $corner]} {
            error "$name: corner $corner is given twice"
        }
        if {![regexp {^[a-z]+$} [dict get $keys process]]} {
            error "$name: corner $corner has the process '[dict get $keys process]', not a section name"
        }
        foreach key {vdd temp} {
            if {![is_number [dict get $keys $key]]} {
                error "$name: corner $corner has $key = [dict get $keys $key], not a number"
            }
        }

        # The kit holds its passive corners only as pairs of high or low.
        set given [expr {[dict exists $keys res] + [dict exists $keys cap]}]
        if {$given == 1} {
            error "$name: corner $corner sets only one of res and cap"
        }
        if {$given == 2} {
            foreach key {res cap} {
                if {[dict get $keys $key] ni {high low}} {
                    error "$name: corner $corner has $key = '[dict get $keys $key]', not high or low"
                }
            }
        }
        dict set corners $corner [dict remove $keys name]
    }
    if {![dict size $corners]} {
        error "$name holds no \[\[corner\]\]"
    }
    return $corners
}

proc spice::corner {path name} {
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        error "corner $name is not in [shown $path] (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

# One real plot as {plot NAME names {..} types {..} points N vectors {NAME
# {VALUE ..}}}, the names in lower case as ngspice wrote them (v(x1.d1),
# frequency).
proc spice::read_raw {path} {
    if {![file isfile $path]} {
        error "missing ngspice output [shown $path]"
    }
    set name [shown $path]
    set header [dict create]
    set names {}
    set types {}
    set state header
    set number 0
    foreach line [split [files::slurp $path] \n] {
        incr number
        switch $state {
            header {
                if {[regexp {^Variables:\s*$} $line]} {
                    lassign [raw_header $header $name $number] plot count points
                    set columns [lrepeat $count {}]
                    set read 0
                    set state variables
                } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                    dict set header $key [string trim $value]
                } else {
                    error "$name line $number: unreadable header line \"$line\""
                }
            }
            variables {
                if {[regexp {^Values:\s*$} $line]} {
                    if {[llength $names] != $count} {
                        error "$name line $number: [llength $names] variables listed, not $count"
                    }
                    set state values
                    continue
                }
                if {[llength $names] == $count} {
                    error "$name line $number: \"$line\" where \"Values:\" was expected"
                }
                if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)(\s+\w+=\S*)*\s*$} $line -> index variable type]
                        || $index ne [llength $names]} {
                    error "$name line $number: unreadable variable line \"$line\""
                }
                set variable [string tolower $variable]
                if {$variable in $names} {
                    error "$name line $number: the variable $variable appears twice"
                }
                lappend names $variable
                lappend types $type
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                if {![llength $words]} {
                    continue
                }
                if {$read == $points * $count} {
                    error "$name line $number: more values than the $points points of $count variables"
                }
                set point  [expr {$read / $count}]
                set column [expr {$read % $count}]

                # Each point begins with its index on the line of its first value.
                if {$column == 0} {
                    if {[llength $words] != 2 || [lindex $words 0] ne $point} {
                        error "$name line $number: \"[string trim $line]\" does not begin point $point"
                    }
                    set words [lrange $words 1 end]
                }
                if {[llength $words] != 1 || ![is_number [lindex $words 0]]} {
                    error "$name line $number: \"[string trim $line]\" is not a value\
                        of [lindex $names $column] at point $point"
                }
                lset columns $column end+1 [lindex $words 0]
                incr read
            }
        }
    }
    if {$state ne "values"} {
        error "$name ends before its values"
    }
    if {$read != $points * $count} {
        error "$name holds $read values where its header calls for [expr {$points * $count}]"
    }
    set vectors {}
    foreach variable $names column $columns {
        dict set vectors $variable $column
    }
    return [dict create plot $plot names $names types $types points $points vectors $vectors]
}

# Plot name, variable count and point count of a raw file's header lines
proc spice::raw_header {header name number} {
    foreach key {{No. Variables} {No. Points} Flags} {
        if {![dict exists $header $key]} {
            error "$name line $number: no \"$key:\" line before the variables"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        error "$name holds '[dict get $header Flags]' data, not real"
    }
    set counts {}
    foreach key {{No. Variables} {No. Points}} {
        set count [dict get $header $key]
        if {![string is digit -strict $count] || [scan $count %d] == 0} {
            error "$name: \"$key: $count\" is not a count"
        }
        lappend counts [scan $count %d]
    }
    set plot [expr {[dict exists $header Plotname] ? [dict get $header Plotname] : ""}]
    return [list $plot {*}$counts]
}

# ngspice writes some vectors inside v() or i(), the noise totals among them,
# so a bare name also finds the one vector that wraps it.
proc spice::vector {raw name} {
    set vectors [dict get $raw vectors]
    if {[dict exists $vectors $name]} {
        return [dict get $vectors $name]
    }
    set found [lmap wrapped [list v($name) i($name)] {
        expr {[dict exists $vectors $wrapped] ? $wrapped : [continue]}
    }]
    if {[llength $found] == 2} {
        error "the plot '[dict get $raw plot]' has both v($name) and i($name)"
    }
    if {![llength $found]} {
        error "the plot '[dict get $raw plot]' has no vector $name"
    }
    return [dict get $vectors [lindex $found 0]]
}

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

# First line of TEXT that voids the run, trimmed, or "". EXTRA is a pattern
# that a caller adds to the shared one.
proc spice::fatal_line {text {extra ""}} {
    variable fatal
    set pattern [expr {$extra eq "" ? $fatal : "$fatal|$extra"}]
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc spice::check_log {text source {extra ""}} {
    set line [fatal_line $text $extra]
    if {$line ne ""} {
        error "ngspice failed: $line (see $source)"
    }
    return $text
}

# The log of a finished run, with the status and message of its catch.
# Returns the log's text.
proc spice::check_run {log status message {extra ""}} {
    if {![file isfile $log]} {
        error "ngspice left no log [shown $log][expr {$status ? " ($message)" : ""}]"
    }
    set text [check_log [files::slurp $log] [shown $log] $extra]
    if {$status} {
        error "ngspice exited with an error ($message), see [shown $log]"
    }
    return $text
}
