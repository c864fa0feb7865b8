#!/usr/bin/env tclsh
# ==============================================================================
# sweep.tcl   device sweeps into gm/ID tables
# ==============================================================================
package require Tcl 8.6

namespace eval sweep {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable library libs.tech/combined/sky130.lib.spice
    variable width   5

    # Devices and corners.  The native NMOS for the common-gate device M1
    # carries its own VGS span and VSB points, as it conducts below VGS = 0
    # at the fast hot corners and its source at IN sits up to 0.65 V above
    # the body.
    variable devices {
        nfet_01v8_lvt {type n lengths {0.35 0.5 0.75 1 2 4}}
        pfet_01v8_lvt {type p lengths {0.35 0.5 0.75 1 2 4}}
        nfet_01v8     {type n lengths {0.15 0.25 0.35 0.5 0.75 1 2 4}}
        nfet_05v0_nvt {type n lengths {0.9 1 2 4} vgs_span {-0.4 1.65} vsb {0 0.3 0.6 0.9}}
        pfet_01v8     {type p lengths {0.15 0.25 0.35 0.5 0.75 1 2 4}}
    }
    variable corners {tt_27 ss_m40 ss_85 ff_m40 ff_85}

    # default grid
    variable vgs_span {0 1.65}
    variable vgs_step 0.025
    variable vds      {0.05 0.1 0.2 0.4 0.75 1.2}
    variable vsb      {0 0.3 0.6}

    variable quantities {id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo cgbo}
    variable columns    {l vgs vds vsb id_w gm_id gm_gds gmb_id ft vth vdsat cgg_w cgs_w cgd_w cdd_w vn_th vn_fl}
    variable units      {um V V V A/um 1/V - 1/V Hz V V F/um F/um F/um F/um V/sqrt(Hz) V/sqrt(Hz)}

    # log reading; a table is voided by any warning, on top of spice::fatal
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable fatal  {\y(error|warning|fatal)\y|not available}

    # runner state
    variable queue   {}
    variable running {}
    variable failures {}
    variable output
    variable jobs
    variable done
}

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join $sweep::root sim spice.tcl]

# ------------------------------------------------------------------------------
# Table names
# ------------------------------------------------------------------------------
proc sweep::kit_library {} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A $library]
    if {![file isfile $path]} {
        error "missing model library $path"
    }
    return $path
}

proc sweep::sections {path} {
    set found {}
    foreach line [split [files::slurp $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            lappend found [string tolower $name]
        }
    }
    return $found
}

# A corner is PROCESS_TEMP, the temperature in C with m for minus: ss_m40.
proc sweep::corner {name} {
    if {![regexp {^([a-z]+)_(m?)([0-9]+)$} $name -> process minus degrees]} {
        error "corner $name is not PROCESS_TEMP (tt_27, ss_m40, ...)"
    }
    set library [kit_library]
    if {$process ni [sections $library]} {
        error "corner $name: process $process is not a section of $library"
    }
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [dict create process $process temp $temp]
}

# Splits DEVICE_CORNER and checks both halves.
proc sweep::table {name} {
    variable devices
    if {![regexp {^(.+)_([a-z]+_m?[0-9]+)$} $name -> device corner]} {
        error "table $name is not DEVICE_CORNER (nfet_01v8_lvt_tt_27, ...)"
    }
    if {![dict exists $devices $device]} {
        error "table $name: unknown device $device (known: [join [dict keys $devices] {, }])"
    }
    return [dict merge [dict get $devices $device] [corner $corner] \
        [dict create name $name device $device corner $corner]]
}

# VGS points are whole multiples of the step, so that 0 prints as 0 and every
# device shares the points its span covers.
proc sweep::grid {spec} {
    variable vgs_span
    variable vgs_step
    variable vds
    variable vsb
    set span   [expr {[dict exists $spec vgs_span] ? [dict get $spec vgs_span] : $vgs_span}]
    set points [expr {[dict exists $spec vsb] ? [dict get $spec vsb] : $vsb}]
    lassign $span start stop
    set first [expr {round($start / $vgs_step)}]
    set last  [expr {round($stop / $vgs_step)}]
    if {abs($first * $vgs_step - $start) > 1e-9 || abs($last * $vgs_step - $stop) > 1e-9 || $last <= $first} {
        error "VGS span $span is not a rising span in $vgs_step V steps"
    }
    set vgs {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend vgs [format %.5g [expr {$i * $vgs_step}]]
    }
    return [dict create vgs $vgs vds $vds vsb $points]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
proc sweep::model {device k} {
    return "m.x$k.msky130_fd_pr__$device"
}

proc sweep::deck {spec grid} {
    variable quantities
    variable width
    set device  [dict get $spec device]
    set lengths [dict get $spec lengths]
    set vgs     [dict get $grid vgs]
    set sign    [expr {[dict get $spec type] eq "p" ? -1 : 1}]

    set lines [list "* gm/ID sweep of sky130_fd_pr__$device at [dict get $spec corner], generated by sizing/sweep.tcl"]
    lappend lines ".lib [kit_library] [dict get $spec process]" \
        ".temp [dict get $spec temp]" ".option wnflag=1" ""

    # PMOS sits mirrored: source at 0, gate at -VSG, drain at -VSD, body at +VBS.
    lappend lines "vg g 0 dc 0 ac 1" "vd d 0 dc 0" "vb b 0 dc 0" "hsense nout 0 vd 1"
    set k 0
    foreach l $lengths {
        incr k
        lappend lines "x$k d g 0 b sky130_fd_pr__$device l=$l w=$width nf=1"
    }
    lappend lines "" ".save all"
    for {set k 1} {$k <= [llength $lengths]} {incr k} {
        set saved {}
        foreach quantity $quantities {
            lappend saved "@[model $device $k]\[$quantity\]"
        }
        lappend lines ".save [join $saved]"
    }

    set start [lindex $vgs 0]
    set stop  [lindex $vgs end]
    set step  [expr {[llength $vgs] > 1 ? ($stop - $start) / ([llength $vgs] - 1) : 0.025}]
    lappend lines "" ".control" "set width=100000" "set numdgt=9" "set sqrnoise"
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            lappend lines "" "alter vb dc=[volts [expr {-$sign * $vsb}]]" \
                "alter vd dc=[volts [expr {$sign * $vds}]]" \
                "dc vg [volts [expr {$sign * $start}]] [volts [expr {$sign * $stop}]] [volts [expr {$sign * $step}]]" \
                "echo sweep dc vds=$vds vsb=$vsb"
            set printed {v(g)}
            for {set k 1} {$k <= [llength $lengths]} {incr k} {
                foreach quantity $quantities {
                    lappend printed "@[model $device $k]\[$quantity\]"
                }
            }
            lappend lines "print line [join $printed]" "destroy all"

            foreach v $vgs {
                set printed {}
                for {set k 1} {$k <= [llength $lengths]} {incr k} {
                    lappend printed onoise.[model $device $k].id onoise.[model $device $k].1overf
                }
                lappend lines "alter vg dc=[volts [expr {$sign * $v}]]" \
                    "noise v(nout) vg lin 1 1k 1k 1" \
                    "echo sweep noise vds=$vds vsb=$vsb vgs=$v" \
                    "print line [join $printed]" "destroy all"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc sweep::volts {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.5g $value]
}

# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

# Returns a dict from each "sweep ..." marker to the vectors printed under it.
proc sweep::read_log {text deck} {
    variable number
    variable fatal
    set failure [spice::fatal_line $text $fatal]
    if {$failure ne ""} {
        error "$deck: ngspice failed: $failure"
    }

    set blocks {}
    set block  ""
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^sweep (.+?)\s*$} $line -> marker]} {
            if {[dict exists $blocks $marker]} {
                error "$deck: line $n: sweep $marker printed twice"
            }
            set block $marker
            dict set blocks $block {}
            continue
        }
        if {![regexp {^(\S+) = (.*)$} $line -> name values]} {
            continue
        }
        if {$block eq ""} {
            error "$deck: line $n: $name printed before any sweep"
        }
        regexp {^\((.*)\)\s*$} [string trim $values] -> values
        set values [regexp -all -inline {\S+} $values]
        if {![llength $values]} {
            error "$deck: line $n: $name has no value"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "$deck: line $n: garbled number \"$value\" in $name"
            }
        }
        if {[dict exists $blocks $block $name]} {
            error "$deck: line $n: $name printed twice in sweep $block"
        }
        dict set blocks $block $name $values
    }
    return $blocks
}

proc sweep::vector {blocks deck marker name count} {
    if {![dict exists $blocks $marker]} {
        error "$deck: no sweep $marker"
    }
    if {![dict exists $blocks $marker $name]} {
        error "$deck: no $name in sweep $marker"
    }
    set values [dict get $blocks $marker $name]
    if {[llength $values] != $count} {
        error "$deck: $name in sweep $marker has [llength $values] values, not $count"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
proc sweep::ratio {numerator denominator} {
    if {$denominator == 0} {
        return nan
    }
    return [format %.5g [expr {double($numerator) / $denominator}]]
}

# One table row from the device's values at a grid point; the noise figures
# come in as drain-current PSDs.
proc sweep::row {l vgs vds vsb point} {
    variable width
    variable quantities
    foreach quantity [concat $quantities thermal flicker] {
        if {![dict exists $point $quantity]} {
            error "no $quantity at l=$l vgs=$vgs vds=$vds vsb=$vsb"
        }
        set $quantity [dict get $point $quantity]
    }
    set pi [expr {acos(-1)}]
    if {$flicker < 0} {
        error "negative flicker noise $flicker at l=$l vgs=$vgs vds=$vds vsb=$vsb"
    }

    # BSIM4's thermal noise (tnoimod 1) of nfet_05v0_nvt falls through zero in
    # strong inversion at low VDS (VGS above 1.2 V, VDS up to 0.2 V, mostly at
    # -40 C).  vn_th is nan there, and the header counts those rows.
    set thermal_noise nan
    if {$thermal >= 0} {
        set thermal_noise [ratio [expr {sqrt($thermal)}] $gm]
    }

    # BSIM4 reports the intrinsic capacitances alone; the overlaps add to
    # the gate and to the drain, or fT reads about 10 % high.
    set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]

    # ngspice gives VTH in the device's own sense (positive for an enhancement
    # PMOS), so it is written as it comes.  A magnitude would hide the native
    # device's negative VTH.
    return [list $l $vgs $vds $vsb \
        [format %.5g [expr {$id / $width}]] \
        [ratio $gm $id] \
        [ratio $gm $gds] \
        [ratio $gmbs $id] \
        [ratio $gm [expr {2 * $pi * $gate}]] \
        [format %.5g $vth] \
        [format %.5g [expr {abs($vdsat)}]] \
        [format %.5g [expr {$gate / $width}]] \
        [format %.5g [expr {($cgso - $cgs) / $width}]] \
        [format %.5g [expr {($cgdo - $cgd) / $width}]] \
        [format %.5g [expr {($cdd + $cgdo) / $width}]] \
        $thermal_noise \
        [ratio [expr {sqrt($flicker)}] $gm]]
}

# All rows of a table, ordered by l, vsb, vds, vgs.
proc sweep::rows {blocks deck spec grid} {
    variable quantities
    set device  [dict get $spec device]
    set vgs     [dict get $grid vgs]
    set count   [llength $vgs]
    set sign    [expr {[dict get $spec type] eq "p" ? -1 : 1}]
    set rows {}
    set k 0
    foreach l [dict get $spec lengths] {
        incr k
        set model [model $device $k]
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                set marker "dc vds=$vds vsb=$vsb"

                # The swept gate must land on the grid, or every row is misplaced.
                set gate [vector $blocks $deck $marker v(g) $count]
                foreach expected $vgs got $gate {
                    if {abs($sign * $expected - $got) > 1e-6} {
                        error "$deck: gate at $got V in sweep $marker, expected [expr {$sign * $expected}] V"
                    }
                }
                set values {}
                foreach quantity $quantities {
                    dict set values $quantity [vector $blocks $deck $marker "@$model\[$quantity\]" $count]
                }

                set i 0
                foreach v $vgs {
                    set point {}
                    foreach quantity $quantities {
                        dict set point $quantity [lindex [dict get $values $quantity] $i]
                    }
                    set noise "noise vds=$vds vsb=$vsb vgs=$v"
                    dict set point thermal [vector $blocks $deck $noise onoise.$model.id 1]
                    dict set point flicker [vector $blocks $deck $noise onoise.$model.1overf 1]
                    lappend rows [row $l $v $vds $vsb $point]
                    incr i
                }
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------
proc sweep::header {spec {negative 0}} {
    variable library
    variable width
    variable columns
    variable units
    set rule [string repeat = 78]
    set lines [list "# $rule" \
        "# [dict get $spec name].tsv   gm/ID table, generated by sizing/sweep.tcl (make tables)" \
        "# $rule" \
        "# device sky130_fd_pr__[dict get $spec device]" \
        "# kit $library section [dict get $spec process]" \
        "# temp [dict get $spec temp]" \
        "# width $width um, nf 1" \
        "# options wnflag=1"]
    lappend lines "# vgs, vds, vsb, vth and vdsat are magnitudes (VSG, VSD, VBS for PMOS); the noise columns\
        belong to the $width um table device and scale with sqrt($width um / W) at the same current density"
    set least [lindex [dict get [grid $spec] vgs] 0]
    if {$least < 0} {
        lappend lines "# vgs and vth keep their sign: the VGS grid of this native device starts at $least V"
    }
    lappend lines "# vn_th is the thermal drain-current noise over gm, vn_fl the flicker noise at 1 kHz over gm;\
        a ratio over zero prints as nan"
    if {$negative} {
        lappend lines "# vn_th is nan in $negative [expr {$negative == 1 ? "row" : "rows"}], where the model's\
            thermal noise comes out negative (strong inversion at low VDS)"
    }
    lappend lines "# ft is gm / (2 pi cgg); cgg_w, cgs_w, cgd_w and cdd_w hold BSIM4's intrinsic capacitances plus the\
        overlaps cgso, cgdo and cgbo, and no junction capacitance (ad = as = 0)"
    set pairs {}
    foreach column $columns unit $units {
        lappend pairs "$column $unit"
    }
    lappend lines "# units: [join $pairs {, }]"
    lappend lines [join $columns \t]
    return $lines
}

proc sweep::write_table {path spec rows} {
    variable columns
    set column [lsearch -exact $columns vn_th]
    set lines [header $spec [llength [lsearch -all -exact -index $column $rows nan]]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    files::spit $path.part [join $lines \n]\n
    file rename -force $path.part $path
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
proc sweep::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    files::spit [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    files::spit [file join $folder deck.spice] $deck
}

# Stdout goes through a pipe and stderr to a file of its own, so that notes
# on stderr never split a printed line.
proc sweep::launch {folder} {
    set ::env(SPICE_USERINIT_DIR) $folder
    set command [list | ngspice -b [file join $folder deck.spice] 2> [file join $folder stderr.log]]
    return [open $command r]
}

# Ends an ngspice run: the log is kept, and a failed exit or a fatal line on
# stderr is an error.
proc sweep::finish {channel folder text} {
    variable fatal
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    files::spit [file join $folder run.log] $text
    if {[catch {spice::check_run [file join $folder stderr.log] $status $message $fatal} failure]} {
        error "[file join $folder deck.spice]: $failure"
    }
    return $text
}

# A single run to the end, for short decks.
proc sweep::simulate {folder deck} {
    prepare $folder $deck
    set channel [launch $folder]
    set text [read $channel]
    return [finish $channel $folder $text]
}

# ------------------------------------------------------------------------------
# Parallel runner
# ------------------------------------------------------------------------------
proc sweep::jobs {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "JOBS is $jobs, not a positive count"
        }
        return $jobs
    }
    return [exec nproc]
}

proc sweep::start {job} {
    variable running
    set folder [dict get $job folder]
    prepare $folder [dict get $job deck]
    set channel [launch $folder]
    fconfigure $channel -blocking 0 -translation lf
    variable output
    set output($channel) ""
    dict set job clock [clock milliseconds]
    dict set running $channel $job
    fileevent $channel readable [list sweep::collect $channel]
}

proc sweep::collect {channel} {
    variable running
    variable failures
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set job [dict get $running $channel]
    set text $output($channel)
    unset output($channel)
    dict unset running $channel
    set spec [dict get $job spec]
    set name [dict get $spec name]
    set deck [file join [dict get $job folder] deck.spice]
    if {[catch {
        set text [finish $channel [dict get $job folder] $text]
        set rows [rows [read_log $text $deck] $deck $spec [dict get $job grid]]
        write_table [dict get $job table] $spec $rows
    } message]} {
        lappend failures "$name: $message"
        puts [format "%-24s failed" $name]
    } else {
        set seconds [expr {([clock milliseconds] - [dict get $job clock]) / 1000.0}]
        puts [format "%-24s %6.1f s  %d rows" $name $seconds [llength $rows]]
    }
    advance
}

proc sweep::advance {} {
    variable queue
    variable running
    variable failures
    variable jobs
    while {[dict size $running] < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        if {[catch {start $job} message]} {
            set name [dict get $job spec name]
            lappend failures "$name: $message"
            puts [format "%-24s failed" $name]
        }
    }
    if {![dict size $running] && ![llength $queue]} {
        set ::sweep::done 1
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc sweep::usage {} {
    return "usage: tclsh sizing/sweep.tcl ?-out DIR? ?DEVICE_CORNER ...?"
}

# main ?-out DIR? ?TABLE ...?; every table when none is named.
proc sweep::main {arguments} {
    variable root
    variable devices
    variable corners
    variable queue
    variable running
    variable failures
    variable jobs
    variable done

    set out [file join $root build tables]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -out {
                if {![llength $arguments]} {
                    error [usage]
                }
                set arguments [lassign $arguments out]
            }
            -* {
                error "unknown option $argument; [usage]"
            }
            default {
                lappend names $argument
            }
        }
    }
    if {![llength $names]} {
        foreach device [dict keys $devices] {
            foreach corner $corners {
                lappend names ${device}_$corner
            }
        }
    }

    # Every name is checked before the first run starts.
    set specs {}
    foreach name $names {
        lappend specs [table $name]
    }
    set jobs [jobs]
    set out [file normalize $out]
    file mkdir $out

    set queue {}
    foreach spec $specs {
        set name [dict get $spec name]
        set table [file join $out $name.tsv]
        file delete $table
        set grid [grid $spec]
        lappend queue [dict create spec $spec grid $grid table $table \
            folder [file join $out run $name] deck [deck $spec $grid]]
    }
    set running  {}
    set failures {}
    set done 0
    set begin [clock milliseconds]
    advance
    if {!$done} {
        vwait ::sweep::done
    }

    puts [format "%-24s %6.1f s  %d tables, %d jobs" total \
        [expr {([clock milliseconds] - $begin) / 1000.0}] [llength $specs] $jobs]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
