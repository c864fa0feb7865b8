# ==============================================================================
# report.tcl   characterisation report from the figures file
# ==============================================================================
package require Tcl 8.6

namespace eval report {
    variable columns {runner bench corner figure index value}
    variable typical tt

    # unit of a figure from the end of its name
    variable units {
        _pct_pitch {% of pitch}
        _ohm       Ohm
        _mhz       MHz
        _db        dB
        _lsb       LSB
        _pct       %
        _na        nA
        _ua        uA
        _mv        mV
        _deg       deg
        _ns        ns
        _ppm       ppm
    }
}

# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------

# Rows of runner,bench,corner,figure,index,value as dicts, in file order
proc report::read_figures {path} {
    variable columns
    if {[catch {open $path} channel]} {
        error "cannot read the figures file $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path does not begin with the line [join $columns ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]: $line"
        }
        set row {}
        foreach name $columns field $fields {
            if {$field eq ""} {
                error "line $number of $path has an empty $name: $line"
            }
            dict set row $name $field
        }
        if {![string is integer -strict [dict get $row index]] || [dict get $row index] < 0} {
            error "line $number of $path has the index [dict get $row index]: $line"
        }
        set value [dict get $row value]
        if {$value ne "failed" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
            error "line $number of $path has the value $value: $line"
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
proc report::unit {figure} {
    variable units
    foreach {suffix name} $units {
        if {[string match *$suffix $figure]} {
            return $name
        }
    }
    return ""
}

proc report::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        return ""
    }
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

proc report::number {value} {
    if {$value eq ""} {
        return -
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

# One summary per bench and figure, in the order of first appearance:
# {bench B figure F runner R values N failed N min V min_at W typ V max V max_at W}.
# A tie keeps the first value in file order.
proc report::summarise {rows} {
    variable typical
    set found {}
    foreach row $rows {
        set key [list [dict get $row bench] [dict get $row figure]]
        if {![dict exists $found $key]} {
            dict set found $key [dict create bench [lindex $key 0] figure [lindex $key 1] \
                runners {} values 0 failed 0 min "" min_at "" max "" max_at "" typicals {}]
        }
        set entry [dict get $found $key]
        if {[dict get $row runner] ni [dict get $entry runners]} {
            dict lappend entry runners [dict get $row runner]
        }
        dict incr entry values
        set value [dict get $row value]
        set where "[dict get $row corner] #[dict get $row index]"
        if {$value eq "failed"} {
            dict incr entry failed
        } else {
            if {[dict get $entry min] eq "" || $value < [dict get $entry min]} {
                dict set entry min $value
                dict set entry min_at $where
            }
            if {[dict get $entry max] eq "" || $value > [dict get $entry max]} {
                dict set entry max $value
                dict set entry max_at $where
            }
            if {[dict get $row corner] eq $typical} {
                dict lappend entry typicals $value
            }
        }
        dict set found $key $entry
    }
    set result {}
    dict for {key entry} $found {
        dict set entry typ [median [dict get $entry typicals]]
        dict unset entry typicals
        lappend result $entry
    }
    return $result
}

# ------------------------------------------------------------------------------
# RST
# ------------------------------------------------------------------------------

# A simple table, every column as wide as its widest cell
proc report::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [line $header $widths] $rule]
    foreach row $rows {
        lappend lines [line $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc report::line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format %-*s $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

proc report::heading {number title} {
    set text "$number $title"
    return "$text\n[string repeat = [string length $text]]"
}

# a, b and c
proc report::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc report::quoted {lines} {
    if {![llength $lines]} {
        return "   (the log is empty)"
    }
    return [join [lmap line $lines {string cat "   " $line}] \n]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# meta holds commit, changed (0 or 1), command, netlist, cace_netlist, cace
# {ran 1 command C status N log L tail LINES summary LINES} or {ran 0 reason R},
# benches {BENCH {runner R corners LIST note N}},
# corners (as runner::corners gives them), samples {BENCH {corners LIST seeds N}},
# missing {BENCH REASON} and failures {{BENCH CORNER SEED MESSAGE} ...}.
proc report::render {rows meta} {
    set changed [expr {[dict get $meta changed] ? "with local changes" : "without local changes"}]
    set out {}
    lappend out ".. Generated by runner/characterise.tcl (runner/report.tcl). Do not edit."
    lappend out ".. Commit [dict get $meta commit], $changed."
    lappend out ""
    set title "anode_preamp characterisation"
    lappend out [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    # runs
    set byCace [lmap {bench entry} [dict get $meta benches] {
        expr {[dict get $entry runner] eq "cace" ? $bench : [continue]}
    }]
    lappend out [heading 1 Runs] ""
    lappend out "These figures were made by ``[dict get $meta command]`` at commit\
        [dict get $meta commit] ($changed). CACE is run first on the parameters of the datasheet\
        ``cace/anode_preamp.yaml``, and the figures of a CACE bench are read from CACE's result\
        files, each of which must hold exactly the values that its run printed. Every bench that\
        CACE gave no figures for is run by ``runner/run.tcl``, which runs the same generated decks,\
        or the bench's command, with plain ngspice at the corners of the limits file on the netlist\
        ``[dict get $meta netlist]``. Pass or fail against the specification is judged by\
        ``signoff run``, not here."
    if {[llength $byCace] && [dict get $meta cace_netlist] ne ""} {
        lappend out "" "CACE netlists the schematic itself, to\
            ``[dict get $meta cace_netlist]``, with the device lines of a simulation netlist, so its\
            figures need not match those of ``runner/run.tcl`` on the same corner."
    }
    lappend out "" "The runner of each bench is listed in the following table."
    lappend out ""
    set body {}
    dict for {bench entry} [dict get $meta benches] {
        set note [dict get $entry note]
        lappend body [list $bench [dict get $entry runner] [join [dict get $entry corners] " "] \
            [expr {$note eq "" ? "-" : $note}]]
    }
    dict for {bench reason} [dict get $meta missing] {
        lappend body [list $bench "not run" - $reason]
    }
    lappend out [table {Bench Runner Corners Note} $body] ""

    # CACE
    lappend out [heading 2 CACE] ""
    set cace [dict get $meta cace]
    if {[dict get $cace ran]} {
        lappend out "CACE was started with the following command and exited with status\
            [dict get $cace status]." "" "::" "" [quoted [list [dict get $cace command]]] ""
        if {[dict get $cace status] eq "0" && [dict exists $cace summary] && [llength [dict get $cace summary]]} {
            lappend out "CACE's own summary table is quoted below. Every limit in the datasheet is\
                any, so each of its rows passes once its runs give figures." "" "::" ""
            lappend out [quoted [dict get $cace summary]] ""
        } else {
            lappend out "The last lines of its log (``[dict get $cace log]``) are quoted below." "" "::" ""
            lappend out [quoted [dict get $cace tail]] ""
        }
    } else {
        lappend out "CACE was not run: [dict get $cace reason]." ""
    }

    # corners
    lappend out [heading 3 Corners] ""
    lappend out "Every run of ``runner/run.tcl`` takes the models of its corner from the continuous\
        models of the kit's combined library, with the corner's process, resistor and capacitor\
        parameters, as the library's own sections do. The corners are listed in the following table."
    lappend out ""
    set body {}
    dict for {name corner} [dict get $meta corners] {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        lappend body [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            [expr {$res eq "" ? "nominal" : $res}] [expr {$cap eq "" ? "nominal" : $cap}]]
    }
    lappend out [table {Corner Process {VDD (V)} {Temperature (C)} Resistors Capacitors} $body] ""
    if {[llength $byCace]} {
        lappend out "CACE runs the [series $byCace] [expr {[llength $byCace] == 1 ? "bench" : "benches"}]\
            with the kit's own process sections ``tt``, ``ss`` and ``ff``, which it selects by\
            ``CACE\{corner\}``, at the supply and temperature of each corner. The resistors and capacitors\
            of these sections are nominal, so CACE's ss and ff rows differ from the limits file's\
            corners of the same name, which take high or low resistors and capacitors." ""
    }
    dict for {bench sampled} [dict get $meta samples] {
        lappend out "The $bench bench runs [dict get $sampled seeds] mismatch samples (seeds 1 to\
            [dict get $sampled seeds], MC_MM_SWITCH = 1) at [join [dict get $sampled corners] { and }],\
            the corners of its rows." ""
    }

    # figures
    lappend out [heading 4 Figures] ""
    lappend out "Min and max are the least and greatest value of a figure over every corner and every\
        line that its bench prints, and the columns beside them give the corner and the line index\
        (from 0, in print order) where each was found. Typ is the median of the tt lines. A failed\
        measure is counted and left out of min, typ and max. The figures are listed in the following\
        table."
    lappend out ""
    set body {}
    foreach entry [summarise $rows] {
        lappend body [list [dict get $entry bench] [dict get $entry figure] \
            [expr {[unit [dict get $entry figure]] eq "" ? "-" : [unit [dict get $entry figure]]}] \
            [dict get $entry values] [number [dict get $entry min]] [number [dict get $entry typ]] \
            [number [dict get $entry max]] [expr {[dict get $entry min_at] eq "" ? "-" : [dict get $entry min_at]}] \
            [expr {[dict get $entry max_at] eq "" ? "-" : [dict get $entry max_at]}] [dict get $entry failed]]
    }
    if {[llength $body]} {
        lappend out [table {Bench Figure Unit Values Min Typ Max {Min at} {Max at} Failed} $body] ""
    } else {
        lappend out "No run gave figures." ""
    }

    # gaps
    lappend out [heading 5 {Failed runs}] ""
    set failures [dict get $meta failures]
    if {[llength $failures]} {
        lappend out "The following runs failed, so their figures are missing from the table above."
        lappend out ""
        set body {}
        foreach failure $failures {
            lassign $failure bench corner seed message
            lappend body [list $bench [expr {$seed > 0 ? "$corner sample $seed" : $corner}] $message]
        }
        lappend out [table {Bench Run Error} $body] ""
    } else {
        lappend out "Every run gave its figures." ""
    }
    return [join $out \n]
}
