#!/usr/bin/env tclsh
# ==============================================================================
# datasheet.tcl   anode_preamp datasheet from the last sign-off run
# ==============================================================================
package require Tcl 8.6
package require json
package require yaml

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # plot decks, the codes each one writes and the columns of its files
    variable decks {
        ac    {codes {0 8 15} columns {frequency gain_db}}
        noise {codes {0 8 15} columns {frequency density}}
        pulse {codes {0 15}   columns {time input output}}
    }

    # greatest relative difference of a plot deck from the sign-off run. ngspice
    # refers each noise source to the input with the slope of its output
    # density between points, so its integrated input noise reads a few percent
    # above the integral of the plotted density where the gain falls.
    variable tolerances {bandwidth 0.01 noise 0.05 pulse 0.01}

    # rest point of the pulse, where the input is below 1e-9 of its peak
    variable rest_time 10e-9

    variable ports {
        IN   {anode input, sinks the anode current, held at the booster's VGS}
        OUT  {output, sources G x Iin into a node held at Vout (section 3); on a node of the network the\
            gain, bandwidth and pulse figures do not hold (section 1)}
        G0   {gain code, bit 0, driven to VDD or VSS}
        G1   {gain code, bit 1}
        G2   {gain code, bit 2}
        G3   {gain code, bit 3 (MSB)}
        VDD  {supply, 1.5 V nominal, 1.35 V and 1.65 V extremes}
        VSS  {ground and substrate}
    }

    variable plots {
        gain_code      {title {Gain against code}}
        ac_response    {title {AC response}}
        noise_density  {title {Input noise density}}
        pulse_response {title {Pulse response}}
    }

    variable largest_png 100000
}

source [file join $datasheet::root sizing files.tcl]
source [file join $datasheet::root tests run_bench.tcl]

# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------
proc datasheet::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc datasheet::figure {value} {
    if {$value eq ""} {
        return ""
    }
    format %.5g $value
}

# A signed percentage to two places, with no sign on a rounded zero
proc datasheet::percent {value} {
    set text [format %+.2f $value]
    if {$text in {+0.00 -0.00}} {
        set text 0.00
    }
    return "$text %"
}

proc datasheet::near {a b relative} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b)) + 1e-30}
}

proc datasheet::law {code} {
    expr {(8.0 + $code) / 16.0}
}

# Fields of one CSV line, with double quotes around a field that holds a comma.
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

proc datasheet::lines {path what hint} {
    if {![file isfile $path]} {
        error "missing $what $path: $hint"
    }
    set text [string trimright [files::slurp $path] \n]
    if {$text eq ""} {
        error "$path is empty"
    }
    split $text \n
}

# ------------------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------------------

# values.csv as {row {{where W value V unit U netlist N} ...} ...}, in the
# order printed
proc datasheet::read_values {path} {
    set lines [lines $path "sign-off values" "run signoff run signoff/anode_preamp.toml first"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "$path:$number: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![number $value]} {
            error "$path:$number: unparsed line '$line'"
        }
        dict lappend rows $row [dict create where $where value $value unit $unit netlist $netlist]
    }
    return $rows
}

# table.md as a list of {about limit worst unit where least greatest status}
proc datasheet::read_table {path} {
    set lines [lines $path "sign-off table" "run signoff run signoff/anode_preamp.toml first"]
    set heading "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if {[lindex $lines 0] ne $heading} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    if {![regexp {^\|(-+\|){8}$} [lindex $lines 1]]} {
        error "$path: unexpected rule '[lindex $lines 1]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {![regexp {^\|.*\|$} $line] || [llength $cells] != 10} {
            error "$path:$number: unparsed line '$line'"
        }
        set row {}
        foreach key {about limit worst unit where least greatest status} cell [lrange $cells 1 8] {
            dict set row $key $cell
        }
        if {[dict get $row about] eq "" || [dict get $row status] eq ""} {
            error "$path:$number: unparsed line '$line'"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no row"
    }
    return $rows
}

proc datasheet::read_report {path} {
    if {![file isfile $path]} {
        error "missing sign-off report $path: run signoff run signoff/anode_preamp.toml first"
    }
    if {[catch {json::json2dict [files::slurp $path]} report]} {
        error "$path: cannot parse: $report"
    }
    foreach key {name version verdict} {
        if {![dict exists $report $key]} {
            error "$path: no $key"
        }
    }
    return $report
}

# Input files of the run that are missing here or hash differently.
proc datasheet::changed_inputs {report} {
    variable root
    if {![dict exists $report inputs]} {
        return ""
    }
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file isfile $file]} {
            lappend changed $path
            continue
        }
        if {[lindex [exec sha256sum $file] 0] ne $hash} {
            lappend changed $path
        }
    }
    return $changed
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> flag]} {
        return [expr {$flag eq "true"}]
    }
    if {[regexp {^([-+0-9.eE_]+)\s*(#.*)?$} $text -> value] && [number [string map {_ ""} $value]]} {
        return [string map {_ ""} $value]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> items]} {
        return [lmap item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $items] {
            toml_value $item
        }]
    }
    if {[regexp {^\{.*\}\s*(#.*)?$} $text]} {
        return $text
    }
    error "value not understood: $text"
}

# A TOML file as a list of {section fields}, top-level keys under section "".
proc datasheet::read_toml {path} {
    if {![file isfile $path]} {
        error "missing configuration $path"
    }
    set sections {}
    set section ""
    set fields {}
    set number 0
    foreach line [split [files::slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]?\]$} $text -> name]} {
            lappend sections [list $section $fields]
            set section $name
            set fields {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $text -> key value]
                || [catch {toml_value $value} parsed]} {
            error "$path:$number: unparsed line '$line'"
        }
        dict set fields $key $parsed
    }
    lappend sections [list $section $fields]
    return $sections
}

# Corners and spec rows of a sign-off configuration and the files it includes,
# the included rows first as signoff's table lists them.
proc datasheet::read_config {path} {
    variable root
    set corners {}
    set specs {}
    set own {}
    foreach item [read_toml $path] {
        lassign $item section fields
        if {$section eq "" && [dict exists $fields include]} {
            foreach included [dict get $fields include] {
                set inner [read_config [file join $root $included]]
                lappend corners {*}[dict get $inner corners]
                lappend specs {*}[dict get $inner specs]
            }
        }
        switch -- $section {
            corner {
                foreach key {name process vdd temp} {
                    if {![dict exists $fields $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                lappend corners $fields
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $fields $key]} {
                        error "$path: a spec row has no $key"
                    }
                }
                lappend own $fields
            }
        }
    }
    lappend specs {*}$own
    return [dict create corners $corners specs $specs]
}

proc datasheet::typical_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} {
            return [dict get $corner name]
        }
    }
    error "no corner of process tt"
}

# Pins of an xschem symbol in their order, with the fixed descriptions.
proc datasheet::read_ports {path} {
    variable ports
    if {![file isfile $path]} {
        error "missing symbol $path"
    }
    set found {}
    foreach line [split [files::slurp $path] \n] {
        if {[regexp {^B 5 .*\{(.*)\}\s*$} $line -> attributes]} {
            if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]
                    || ![regexp {(?:^|\s)dir=(\S+)} $attributes -> dir]} {
                error "$path: pin not understood: $line"
            }
            if {![dict exists $ports $name]} {
                error "$path: pin $name has no description"
            }
            lappend found [dict create name $name dir $dir description [dict get $ports $name]]
        }
    }
    if {![llength $found]} {
        error "$path: no pins"
    }
    set names [lmap port $found {dict get $port name}]
    foreach name [dict keys $ports] {
        if {$name ni $names} {
            error "$path: no pin $name"
        }
    }
    return $found
}

# Bench conditions of the CACE datasheet, as {name {display D description T unit U typical V}}.
proc datasheet::read_conditions {path} {
    if {![file isfile $path]} {
        error "missing CACE datasheet $path"
    }
    if {[catch {yaml::yaml2dict [files::slurp $path]} sheet]} {
        error "cannot parse $path: $sheet"
    }
    if {![dict exists $sheet default_conditions]} {
        error "$path has no default_conditions"
    }
    set found {}
    dict for {name condition} [dict get $sheet default_conditions] {
        foreach key {display description unit typical} {
            if {![dict exists $condition $key]} {
                error "$path: condition $name has no $key"
            }
        }
        dict set found $name $condition
    }
    return $found
}

# 10p and F as 10 pF, 6.6k and Ohm as 6.6 kOhm
proc datasheet::quantity {typical unit} {
    if {[regexp {^([-+0-9.eE]+)([fpnumkMG]?)$} $typical -> value prefix]} {
        return "$value $prefix$unit"
    }
    error "value not understood: $typical"
}

# ------------------------------------------------------------------------------
# Characterisation report
# ------------------------------------------------------------------------------
proc datasheet::read_figures {path} {
    set lines [lines $path "characterisation report" \
        "run make characterise first, or build with -no-characterisation"]
    if {[lindex $lines 0] ne "runner,bench,corner,figure,index,value"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 6} {
            error "$path:$number: unparsed line '$line'"
        }
        lassign $fields runner bench corner name index value
        if {"" in [list $runner $bench $corner $name]
                || ![string is integer -strict $index] || !([number $value] || $value eq "failed")} {
            error "$path:$number: unparsed line '$line'"
        }
        lappend found [dict create runner $runner bench $bench corner $corner \
            figure $name index $index value $value]
    }
    if {![llength $found]} {
        error "$path holds no figure"
    }
    return $found
}

# One line for each bench figure: runners, corners, count, failed measures,
# least and greatest.
proc datasheet::figure_summary {figures} {
    set groups {}
    foreach entry $figures {
        dict lappend groups "[dict get $entry bench].[dict get $entry figure]" $entry
    }
    set result {}
    dict for {name entries} $groups {
        set runners {}
        set corners {}
        set values {}
        set failed 0
        foreach entry $entries {
            if {[dict get $entry runner] ni $runners} {
                lappend runners [dict get $entry runner]
            }
            if {[dict get $entry corner] ni $corners} {
                lappend corners [dict get $entry corner]
            }
            if {[dict get $entry value] eq "failed"} {
                incr failed
            } else {
                lappend values [dict get $entry value]
            }
        }
        set least [expr {[llength $values] ? [tcl::mathfunc::min {*}$values] : ""}]
        set greatest [expr {[llength $values] ? [tcl::mathfunc::max {*}$values] : ""}]
        lappend result [dict create figure $name runners $runners corners $corners \
            count [llength $entries] failed $failed least $least greatest $greatest]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# "at least A", "at most B" or both, as {low high} with "" for no bound
proc datasheet::limit_bounds {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [number $value]} {
            set low $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [number $value]} {
            set high $value
        } else {
            error "limit not understood: '$text'"
        }
    }
    if {$low eq "" && $high eq ""} {
        error "limit not understood: '$text'"
    }
    list $low $high
}

# Distance inside the nearer bound, negative outside.
proc datasheet::margin {value bounds} {
    lassign $bounds low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

proc datasheet::worst {values bounds} {
    if {![llength $values]} {
        error "no value to judge"
    }
    set worst [lindex $values 0]
    set least [margin $worst $bounds]
    foreach value [lrange $values 1 end] {
        set distance [margin $value $bounds]
        if {$distance < $least} {
            set least $distance
            set worst $value
        }
    }
    return $worst
}

# Least and greatest over every corner and code, and the typical corner's
# value nearest the limit. A row measured at no corner (the layout's area)
# takes every value as typical.
proc datasheet::summarise {entries bounds corners typical} {
    if {![llength $entries]} {
        return [dict create count 0 min "" typ "" max "" netlists {}]
    }
    set all {}
    set at_typical {}
    set at_corners 0
    set netlists {}
    foreach entry $entries {
        set value [dict get $entry value]
        lappend all $value
        if {[dict get $entry where] in $corners} {
            incr at_corners
        }
        if {[dict get $entry where] eq $typical} {
            lappend at_typical $value
        }
        if {[dict get $entry netlist] ni $netlists} {
            lappend netlists [dict get $entry netlist]
        }
    }
    if {!$at_corners} {
        set at_typical $all
    }
    set typ [expr {[llength $at_typical] ? [worst $at_typical $bounds] : ""}]
    dict create count [llength $all] min [tcl::mathfunc::min {*}$all] typ $typ \
        max [tcl::mathfunc::max {*}$all] netlists $netlists
}

proc datasheet::spec_for {specs about} {
    set found [lsearch -all -inline -exact -index 1 [lmap spec $specs {
        list $spec [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $spec name]}]
    }] $about]
    if {[llength $found] != 1} {
        error "[llength $found] spec rows of the configuration read '$about'"
    }
    lindex $found 0 0
}

# The table's rows with their values, checked against the table's own
# least and greatest. signoff prints five significant digits.
proc datasheet::spec_rows {values table specs corners} {
    set names [lmap corner $corners {dict get $corner name}]
    set typical [typical_corner $corners]
    set used {}
    set rows {}
    foreach entry $table {
        set spec [spec_for $specs [dict get $entry about]]
        set name [dict get $spec name]
        lappend used $name
        set bounds [limit_bounds [dict get $entry limit]]
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set row [summarise $found $bounds $names $typical]
        set status [dict get $entry status]
        set unmeasured [string match "not measured*" $status]
        if {$unmeasured != ([dict get $row count] == 0)} {
            error "row $name: [dict get $row count] values, but the table says '$status'"
        }
        foreach key {min max} column {least greatest} {
            set printed [dict get $entry $column]
            if {[dict get $row count] && !([number $printed] && [near $printed [dict get $row $key] 1e-4])} {
                error "row $name: $key [dict get $row $key] of values.csv, but the table's $column is '$printed'"
            }
        }
        set unit [dict get $entry unit]
        if {$unit eq "" && [dict exists $spec unit]} {
            set unit [dict get $spec unit]
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        lappend rows [dict merge $row [dict create name $name about [dict get $entry about] \
            limit [dict get $entry limit] unit $unit status $status stretch $stretch]]
    }
    foreach name [dict keys $values] {
        if {$name ni $used} {
            error "row $name of values.csv is not in the table"
        }
    }
    return $rows
}

proc datasheet::gains_from_errors {errors} {
    if {[llength $errors] != 16} {
        error "gain_err_pct has [llength $errors] values, not 16"
    }
    set gains {}
    set code 0
    foreach error $errors {
        lappend gains [expr {[law $code] * (1.0 + $error / 100.0)}]
        incr code
    }
    return $gains
}

# Gain per code at each corner from the gain_error row, code 0 first.
proc datasheet::gain_curves {values corners} {
    if {![dict exists $values gain_error]} {
        error "values.csv has no gain_error row"
    }
    set curves {}
    foreach corner $corners {
        set name [dict get $corner name]
        set errors {}
        foreach entry [dict get $values gain_error] {
            if {[dict get $entry where] eq $name} {
                lappend errors [dict get $entry value]
            }
        }
        if {[catch {gains_from_errors $errors} gains]} {
            error "gain_error at $name: $gains"
        }
        dict set curves $name $gains
    }
    return $curves
}

# Values of a row at one corner, in the order printed.
proc datasheet::corner_values {values row corner} {
    if {![dict exists $values $row]} {
        error "values.csv has no $row row"
    }
    set found {}
    foreach entry [dict get $values $row] {
        if {[dict get $entry where] eq $corner} {
            lappend found [dict get $entry value]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

# A wrdata file written with wr_singlescale and wr_vecnames, as {column {...}}
proc datasheet::read_wrdata {path columns} {
    if {![file isfile $path]} {
        error "missing plot data $path"
    }
    set lines [lsearch -all -inline -not -regexp [split [files::slurp $path] \n] {^\s*$}]
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$heading ne $columns} {
        error "$path: columns '$heading', expected '$columns'"
    }
    set data {}
    foreach column $columns {
        dict set data $column {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: unparsed line '$line'"
        }
        foreach column $columns field $fields {
            if {![number $field]} {
                error "$path:$number: unparsed line '$line'"
            }
            dict lappend data $column $field
        }
    }
    if {[llength [dict get $data [lindex $columns 0]]] < 2} {
        error "$path: fewer than two points"
    }
    return $data
}

# First fall 3 dB below the first point, interpolated in log frequency (Hz).
proc datasheet::bandwidth {frequencies levels} {
    set reference [lindex $levels 0]
    for {set j 1} {$j < [llength $levels]} {incr j} {
        set level [expr {[lindex $levels $j] - $reference}]
        if {$level <= -3} {
            set previous [expr {[lindex $levels $j-1] - $reference}]
            set part [expr {(-3 - $previous) / ($level - $previous)}]
            set low [expr {log10([lindex $frequencies $j-1])}]
            set high [expr {log10([lindex $frequencies $j])}]
            return [expr {10 ** ($low + $part * ($high - $low))}]
        }
    }
    error "the response never falls 3 dB below its first point"
}

# Root of the integrated density squared, trapezoids on the given points.
proc datasheet::rms_noise {frequencies density} {
    set sum 0.0
    for {set j 1} {$j < [llength $frequencies]} {incr j} {
        set step [expr {[lindex $frequencies $j] - [lindex $frequencies $j-1]}]
        set sum [expr {$sum + 0.5 * $step * ([lindex $density $j] ** 2 + [lindex $density $j-1] ** 2)}]
    }
    expr {sqrt($sum)}
}

# Index of the first sample at or after the rest time.
proc datasheet::rest_index {times} {
    variable rest_time
    set index 0
    foreach time $times {
        if {$time >= $rest_time} {
            return $index
        }
        incr index
    }
    error "no sample after [expr {$rest_time * 1e9}] ns"
}

# Peak output over peak input, each above its rest value.
proc datasheet::peak_ratio {times input output} {
    set rest [rest_index $times]
    set peaks {}
    foreach wave [list $input $output] {
        set base [lindex $wave $rest]
        set peak 0.0
        foreach value [lrange $wave $rest end] {
            set peak [expr {max($peak, $value - $base)}]
        }
        lappend peaks $peak
    }
    lassign $peaks in out
    if {!($in > 0)} {
        error "the input pulse has no peak above its rest value"
    }
    expr {$out / $in}
}

# A plot's figure against the sign-off run's.
proc datasheet::agreement {kind name code plot signoff} {
    variable tolerances
    set tolerance [dict get $tolerances $kind]
    set ok [expr {abs($plot - $signoff) <= $tolerance * abs($signoff)}]
    dict create name $name code $code plot $plot signoff $signoff tolerance $tolerance ok $ok
}

# ------------------------------------------------------------------------------
# Plot decks
# ------------------------------------------------------------------------------
proc datasheet::deck_text {deck header conditions cells} {
    variable root
    set lines [split [files::slurp [file join $root views plot_$deck.spice]] \n]
    set params {}
    foreach name {cin vout_cm anode_peak pulse_rise pulse_decay} {
        lappend params ".param $name=[dict get $conditions $name typical]"
    }
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {(?i)^\s*\.end\s*$}]
    join [list "* datasheet $deck plot at tt" [string trimright $header \n] \
        ".include [file join $root sim nodeset.spice]" {*}$params ".include $cells" \
        {*}$body .end] \n
}

# Start one deck in its own folder and return the channel of its run.
proc datasheet::start_deck {deck folder text} {
    file delete -force $folder
    file mkdir $folder
    files::spit [file join $folder run.spice] $text\n
    files::spit [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    set command [list | sh -c {cd "$1" && exec ngspice -b run.spice > run.log 2>&1} sh $folder]
    open $command r
}

proc datasheet::finish_deck {deck folder channel} {
    variable decks
    set status [catch {close $channel} message]
    set log [file join $folder run.log]
    if {$status} {
        error "plot deck $deck failed ($message), see $log"
    }
    foreach line [split [files::slurp $log] \n] {
        if {[regexp $run_bench::fatal $line]} {
            error "plot deck $deck: ngspice failed: [string trim $line] (see $log)"
        }
    }
    set data {}
    foreach code [dict get $decks $deck codes] {
        dict set data $code [read_wrdata [file join $folder ${deck}_$code.txt] \
            [dict get $decks $deck columns]]
    }
    return $data
}

# The three decks at tt on the extracted netlist, two at a time.
proc datasheet::run_decks {work extracted conditions} {
    variable decks
    if {![file isfile $extracted]} {
        error "missing extracted netlist $extracted: run signoff run signoff/anode_preamp.toml first"
    }
    file mkdir $work
    set cells [file join $work cells.spice]
    file copy -force $extracted $cells
    set header [run_bench::header tt {}]
    set waiting [dict keys $decks]
    set running {}
    set data {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < 2 && [llength $waiting]} {
            set waiting [lassign $waiting deck]
            set folder [file join $work $deck]
            lappend running [list $deck $folder \
                [start_deck $deck $folder [deck_text $deck $header $conditions $cells]]]
        }
        set running [lassign $running first]
        lassign $first deck folder channel
        dict set data $deck [finish_deck $deck $folder $channel]
    }
    return $data
}

# Figures read from the plot data against the sign-off run at tt.
proc datasheet::plot_checks {data values typical} {
    set checks {}
    set bw [corner_values $values bw $typical]
    set noise [corner_values $values noise $typical]
    set pulse [corner_values $values pulse_gain $typical]
    if {[llength $bw] != 16 || [llength $noise] != 32 || [llength $pulse] != 16} {
        error "values.csv at $typical: bw, noise and pulse_gain hold [llength $bw], [llength $noise] and [llength $pulse] values, not 16, 32 and 16"
    }
    dict for {code curve} [dict get $data ac] {
        set edge [bandwidth [dict get $curve frequency] [dict get $curve gain_db]]
        lappend checks [agreement bandwidth "bandwidth (MHz)" $code [expr {$edge / 1e6}] [lindex $bw $code]]
    }

    # The noise bench prints ngspice's total first for each code, then the
    # output noise over the 1 kHz gain.
    dict for {code curve} [dict get $data noise] {
        set total [rms_noise [dict get $curve frequency] [dict get $curve density]]
        lappend checks [agreement noise "input noise, 1 kHz to 100 MHz (nA)" $code \
            [expr {$total * 1e9}] [lindex $noise [expr {2 * $code}]]]
    }

    dict for {code curve} [dict get $data pulse] {
        set ratio [peak_ratio [dict get $curve time] [dict get $curve input] [dict get $curve output]]
        set expected [expr {[law $code] * (1 + [lindex $pulse $code] / 100.0)}]
        lappend checks [agreement pulse "peak output over peak input (A/A)" $code $ratio $expected]
    }
    return $checks
}

# ------------------------------------------------------------------------------
# Plot files
# ------------------------------------------------------------------------------
proc datasheet::write_csv {path heading rows} {
    set text [join $heading ,]\n
    foreach row $rows {
        append text [join $row ,]\n
    }
    files::spit $path $text
}

proc datasheet::write_plot_data {work curves data} {
    set rows {}
    dict for {corner gains} $curves {
        set code 0
        foreach gain $gains {
            lappend rows [list $corner $code $gain]
            incr code
        }
    }
    write_csv [file join $work gain_code.csv] {corner code gain} $rows
    foreach {deck file heading} {
        ac    ac_response.csv    {code frequency gain_db}
        noise noise_density.csv  {code frequency density}
        pulse pulse_response.csv {code time input output}
    } {
        set rows {}
        dict for {code curve} [dict get $data $deck] {
            set columns [lrange $heading 1 end]
            set count [llength [dict get $curve [lindex $columns 0]]]
            for {set j 0} {$j < $count} {incr j} {
                set row [list $code]
                foreach column $columns {
                    lappend row [lindex [dict get $curve $column] $j]
                }
                lappend rows $row
            }
        }
        write_csv [file join $work $file] $heading $rows
    }
}

proc datasheet::draw {work out notes} {
    variable root
    variable plots
    variable largest_png
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        error "missing $python: run make venv"
    }
    file mkdir $out
    foreach name [dict keys $plots] {
        file delete [file join $out $name.png]
    }
    set status [catch {
        exec $python [file join $root views plot_datasheet.py] --data $work --out $out \
            --signoff-note [dict get $notes signoff] --deck-note [dict get $notes decks] 2>@1
    } message]
    if {$status} {
        error "views/plot_datasheet.py failed: $message"
    }
    foreach name [dict keys $plots] {
        set path [file join $out $name.png]
        if {![file isfile $path]} {
            error "views/plot_datasheet.py wrote no $path"
        }
        if {[file size $path] > $largest_png} {
            error "$path is [file size $path] bytes, above $largest_png"
        }
    }
}

# ------------------------------------------------------------------------------
# Provenance
# ------------------------------------------------------------------------------
proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "git rev-parse failed: $head"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "git status failed: $changes"
    }
    set state [expr {$changes eq "" ? "no local changes" : "local changes"}]
    return "commit $head with $state"
}

# ------------------------------------------------------------------------------
# RST
# ------------------------------------------------------------------------------
proc datasheet::rst_text {text} {
    regsub -all {([*`|\\])} $text {\\\1} text
    regsub -all {_(\s|$)} $text {\\_\1} text
    return $text
}

proc datasheet::rst_table {headings rows} {
    set widths [lmap heading $headings {string length $heading}]
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $headings {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines \n
}

# Codes of a plot deck as "0, 8 and 15"
proc datasheet::codes {deck} {
    variable decks
    set codes [dict get $decks $deck codes]
    if {[llength $codes] == 1} {
        return $codes
    }
    return "[join [lrange $codes 0 end-1] ", "] and [lindex $codes end]"
}

proc datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc datasheet::count_states {rows} {
    set counts {met 0 missed 0 {not measured} 0}
    foreach row $rows {
        if {[dict get $row stretch]} {
            continue
        }
        set status [dict get $row status]
        if {![dict exists $counts $status]} {
            error "row [dict get $row name]: state '$status' not understood"
        }
        dict incr counts $status
    }
    return $counts
}

# The datasheet text from the inputs, the provenance lines and the plot
# captions (a list of name and caption).
proc datasheet::render {data} {
    variable plots
    set runs [dict get $data runs]
    set out {}

    lappend out ".. Generated by views/datasheet.tcl (make datasheet) from the last sign-off run and the"
    lappend out "   characterisation report. Do not edit: run make datasheet."
    lappend out ""
    set title "anode_preamp datasheet"
    lappend out [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    # Description
    set counts [count_states [dict get $data rows]]
    set binding [expr {[dict get $counts met] + [dict get $counts missed] + [dict get $counts {not measured}]}]
    lappend out [heading "1 Description" =] ""
    set vout [quantity [dict get $data conditions vout_cm typical] [dict get $data conditions vout_cm unit]]
    lappend out "anode_preamp is a regulated common-gate current preamplifier for one PMT or SiPM anode on SKY130.\
        The anode sinks its current out of IN, and OUT sources G x Iin into a node held at $vout. On a node of\
        the network, the block's output conductance and capacitance, which are not specified, take part of\
        the current, most at ff_hv_hot and code 15 and more below $vout, so the gain, bandwidth and pulse\
        figures do not hold there. The gain is set by the 4-bit code on G3 to G0 as G = (8 + code)/16, from\
        [format %g [law 0]] to [format %g [law 15]] A/A. The block runs from 1.5 V, with 1.35 V as the\
        low-voltage case." ""
    lappend out "In the last sign-off run (verdict [dict get $data report verdict]),\
        [dict get $counts met] of the $binding binding rows are met, [dict get $counts missed] are missed\
        and [dict get $counts {not measured}] are not measured yet." ""

    # Ports
    lappend out [heading "2 Ports" =] ""
    lappend out "The ports are listed in the following table, in the order of the symbol\
        (read from xschem/anode_preamp.sym by [dict get $runs generator])." ""
    lappend out [rst_table {Port Direction Function} [lmap port [dict get $data ports] {
        list [dict get $port name] [dict get $port dir] [rst_text [dict get $port description]]
    }]] ""

    # Operating conditions
    lappend out [heading "3 Operating conditions" =] ""
    lappend out "The block is specified at the corners of the following table\
        (read from signoff/anode_preamp.limits.toml by [dict get $runs generator])." ""
    lappend out [rst_table {Corner Process "VDD (V)" "Temperature (C)" Resistors Capacitors} [lmap corner [dict get $data corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}] \
            [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nominal"}]
    }]] ""
    lappend out "Every bench drives the block under the conditions of the following table\
        (read from cace/anode_preamp.yaml by [dict get $runs generator]). The supply is the corner's." ""
    set conditions {}
    dict for {name condition} [dict get $data conditions] {
        if {$name eq "vdd"} {
            continue
        }
        lappend conditions [list [rst_text [dict get $condition display]] \
            [quantity [dict get $condition typical] [dict get $condition unit]] \
            [rst_text [dict get $condition description]]]
    }
    lappend out [rst_table {Condition Value Description} $conditions] ""

    # Specification
    lappend out [heading "4 Specification" =] ""
    set netlists {}
    foreach row [dict get $data rows] {
        foreach netlist [dict get $row netlists] {
            if {$netlist ni $netlists} {
                lappend netlists $netlist
            }
        }
    }
    if {$netlists eq "layout"} {
        set measured "Every value was measured on the RC-extracted layout netlist."
    } else {
        set measured "The netlist column of values.csv reads [join $netlists " and "]."
    }
    lappend out "The rows of the specification are listed in the following table, from the sign-off run\
        [dict get $runs signoff]. Min and max are the least and greatest value over every corner and code,\
        and typ is the value at tt nearest the limit, over every code. The state is the one that signoff's\
        table gives, and a stretch row gates nothing. $measured" ""
    lappend out [rst_table {Row Min Typ Max Unit Limit State Definition} [lmap row [dict get $data rows] {
        list "``[dict get $row name]``" [figure [dict get $row min]] [figure [dict get $row typ]] \
            [figure [dict get $row max]] [rst_text [dict get $row unit]] [dict get $row limit] \
            [dict get $row status] [rst_text [dict get $row about]]
    }]] ""
    set changed [dict get $data changed]
    if {[llength $changed]} {
        lappend out "These input files of the sign-off run differ from the files of this tree:\
            [join $changed ", "]." ""
    } elseif {[dict exists $data report inputs]} {
        lappend out "Each of the [dict size [dict get $data report inputs]] input files recorded in the run's\
            report.json equals the file of this tree." ""
    }

    # Characterisation
    lappend out [heading "5 Characterisation" =] ""
    if {[dict get $data figures] eq "none"} {
        lappend out "This datasheet was built without the characterisation report (views/datasheet.tcl\
            -no-characterisation), so it holds no characterisation figure." ""
    } else {
        set summary [figure_summary [dict get $data figures]]
        set runners {}
        foreach line $summary {
            foreach runner [dict get $line runners] {
                if {$runner ni $runners} {
                    lappend runners $runner
                }
            }
        }
        lappend out "The figures of the characterisation report are listed in the following table\
            (read from [dict get $runs figures] by [dict get $runs generator]). The report records no\
            command or commit of its own, and names the runner[expr {[llength $runners] == 1 ? "" : "s"}]\
            [join $runners " and "]." ""
        lappend out [rst_table {Figure Runner Corners Values Failed Least Greatest} [lmap line $summary {
            list "``[dict get $line figure]``" [join [dict get $line runners] ", "] \
                [join [dict get $line corners] ", "] [dict get $line count] [dict get $line failed] \
                [figure [dict get $line least]] [figure [dict get $line greatest]]
        }]] ""
    }

    # Plots
    lappend out [heading "6 Plots" =] ""
    lappend out "The gain plot is drawn from the sign-off run [dict get $runs signoff]. The other plots come\
        from the plot decks in views/, run by [dict get $runs decks] at tt on the extracted netlist of that\
        sign-off run, under the bench conditions of section 3." ""
    set number 0
    foreach {name caption} [dict get $data plots] {
        incr number
        lappend out [heading "6.$number [dict get $plots $name title]" -] ""
        lappend out ".. figure:: plots/$name.png" "" "   $caption" ""
    }
    incr number
    lappend out [heading "6.$number Plot decks against the sign-off run" -] ""
    lappend out "The figures read from the plot data are compared with the sign-off run at tt in the\
        following table, and the generator fails when one differs by more than its tolerance. The noise\
        is the integral of the plotted density. ngspice refers each noise source to the input with the\
        slope of its output density between points, so its own total, which the noise row judges, reads\
        higher where the gain falls." ""
    lappend out [rst_table {Figure Code Plot Sign-off Difference Tolerance} [lmap check [dict get $data checks] {
        list [dict get $check name] [dict get $check code] [figure [dict get $check plot]] \
            [figure [dict get $check signoff]] \
            [percent [expr {100 * ([dict get $check plot] / [dict get $check signoff] - 1)}]] \
            [format "%g %%" [expr {100 * [dict get $check tolerance]}]]
    }]] ""
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc datasheet::main {arguments} {
    variable root
    set options [dict create \
        -run     [file join $root build signoff anode_preamp] \
        -config  [file join $root signoff anode_preamp.toml] \
        -figures [file join $root build characterise figures.csv] \
        -work    [file join $root build datasheet] \
        -out     [file join $root doc anode_preamp_datasheet.rst] \
        -plots   [file join $root doc plots]]
    set command [join [list tclsh views/datasheet.tcl {*}$arguments]]
    set characterise 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "-no-characterisation"} {
            set characterise 0
        } elseif {[dict exists $options $option] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $option [file normalize $value]
        } else {
            error "usage: tclsh views/datasheet.tcl ?-run DIR? ?-config FILE? ?-figures FILE | -no-characterisation? ?-work DIR? ?-out FILE? ?-plots DIR?"
        }
    }
    set run [dict get $options -run]
    set work [dict get $options -work]

    # Inputs
    set config [read_config [dict get $options -config]]
    set corners [dict get $config corners]
    set values [read_values [file join $run spec values.csv]]
    set table [read_table [file join $run spec table.md]]
    set report [read_report [file join $run report.json]]
    set figures none
    if {$characterise} {
        set figures [read_figures [dict get $options -figures]]
    }
    set typical [typical_corner $corners]
    set rows [spec_rows $values $table [dict get $config specs] $corners]
    set curves [gain_curves $values $corners]
    set conditions [read_conditions [file join $root cace anode_preamp.yaml]]
    set ports [read_ports [file join $root xschem anode_preamp.sym]]
    set changed [changed_inputs $report]

    # Provenance
    set here [commit]
    set recorded [expr {[dict exists $report commit] ? "commit [dict get $report commit]" \
        : "commit not recorded in its report.json"}]
    set runs [dict create \
        generator "``$command`` at $here" \
        signoff "``signoff run signoff/[dict get $report name].toml`` (signoff [dict get $report version],\
            $recorded)" \
        decks "``$command`` at $here" \
        figures [string map [list $root/ ""] [dict get $options -figures]]]

    # Plot decks and plots
    set data [run_decks $work [file join $run netlists anode_preamp.spice] $conditions]
    set checks [plot_checks $data $values $typical]
    set failed {}
    foreach check $checks {
        if {![dict get $check ok]} {
            lappend failed "[dict get $check name] at code [dict get $check code]:\
                [figure [dict get $check plot]] against [figure [dict get $check signoff]]"
        }
    }
    if {[llength $failed]} {
        error "the plot decks differ from the sign-off run: [join $failed {; }]"
    }
    write_plot_data $work $curves $data
    draw $work [dict get $options -plots] [dict create \
        signoff "signoff values.csv, [string map {`` ""} $recorded]; views/datasheet.tcl at $here" \
        decks "plot decks at tt on the extracted netlist; views/datasheet.tcl at $here"]

    set cin [quantity [dict get $conditions cin typical] [dict get $conditions cin unit]]
    set peak [quantity [dict get $conditions anode_peak typical] [dict get $conditions anode_peak unit]]
    set captions [list \
        gain_code "Current gain G = (8 + code)/16 x (1 + gain_err_pct/100) at each corner, from the\
            gain_error row of the sign-off run [dict get $runs signoff]. The dashed line is the designed law." \
        ac_response "Current gain I(OUT)/I(IN) with $cin at IN at codes [codes ac], tt, from\
            views/plot_ac.spice run by [dict get $runs decks]." \
        noise_density "Input-referred noise current density with $cin at IN at codes [codes noise], tt,\
            from views/plot_noise.spice run by [dict get $runs decks]." \
        pulse_response "Input and output current of the $peak anode pulse above their rest values at codes\
            [codes pulse], tt, from views/plot_pulse.spice run by [dict get $runs decks]."]

    set text [render [dict create runs $runs report $report rows $rows ports $ports \
        corners $corners conditions $conditions figures $figures changed $changed \
        plots $captions checks $checks]]
    file mkdir [file dirname [dict get $options -out]]
    files::spit [dict get $options -out] $text\n
    puts "datasheet: wrote [string map [list $root/ ""] [dict get $options -out]] and\
        [expr {[llength $captions] / 2}] plots"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
