#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl   plain-ngspice bench runs at the sign-off corners
# ==============================================================================
package require Tcl 8.6

namespace eval runner {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable config  signoff/anode_preamp.toml
    variable netlist netlist/anode_preamp.spice
    variable jobs    2

    # benches that run as commands, where the configuration gives no command
    variable commands {
        loop {benches/loop.tcl}
        mc   {benches/loop.tcl mc}
    }

    # figures each bench prints in one run, with the number of lines
    variable figures {
        zin      {zin_ohm 32}
        ac       {bw_mhz 16 peaking_db 16}
        gain     {dnl_lsb 15 lsb_ratio 1 gain_err_pct 16}
        noise    {in_rms_na 32}
        idd      {idd_ua 16 iout_q_ua 16}
        loop     {pm_deg 32}
        startup  {settled 2}
        pulse    {peak_gain_err_pct 16 delay_ns 16 delay_spread_ns 1}
        psrr     {psrr_db 16}
        mc       {ok 1 zin_worst_ohm 1 bw_least_mhz 1 dnl_worst_lsb 1 repeat_gain_diff_ppm 1 pm_deg 2}
        position {err_pct_pitch 8 centroid_err_pct_pitch 1 headroom_mv 1}
    }

    # ngspice log lines that void a run besides spice::fatal, as .noise under KLU
    variable fatal {operation not supported}

    variable models {
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors
    }
    variable processes {tt ss ff sf fs}
}

source [file join $runner::root sim spice.tcl]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
proc runner::slurp {path} {
    if {[catch {files::slurp $path} text]} {
        error "cannot read $path"
    }
    return $text
}

proc runner::spit {path text} {
    files::spit $path $text
}

proc runner::resolve {path} {
    variable root
    return [file normalize [file join $root $path]]
}

# ------------------------------------------------------------------------------
# Corners and simulator settings
# ------------------------------------------------------------------------------

# Corners of a limits file in file order, as {NAME {process P vdd V temp T res R cap C}}
# with empty res and cap where the corner leaves them typical.
proc runner::corners {path} {
    variable processes
    set corners {}
    dict for {name corner} [spice::corners $path] {
        if {[dict get $corner process] ni $processes} {
            error "$path: corner $name has the process [dict get $corner process], not one of $processes"
        }
        dict set corners $name [dict merge {process {} vdd {} temp {} res {} cap {}} $corner]
    }
    return $corners
}

# The limits file that a sign-off configuration includes, its [spice] table
# and the commands of its [[bench]] entries, each as the words after tclsh
proc runner::settings {path} {
    variable commands
    set found [dict create limits "" options "" include {} init {} commands $commands]
    foreach {table keys} [spice::toml $path] {
        if {$table eq "" && [dict exists $keys include]} {
            dict set found limits [dict get $keys include]
        }
        if {$table eq "bench" && [dict exists $keys command]} {
            set words [regexp -all -inline {\S+} [dict get $keys command]]
            if {[lindex $words 0] ne "tclsh" || [llength $words] < 2} {
                error "[spice::shown $path]: the command of bench [dict get $keys name] is not tclsh SCRIPT ?ARGUMENTS?"
            }
            dict set found commands [dict get $keys name] [lrange $words 1 end]
        }
        if {$table eq "spice"} {
            foreach key {options include init} {
                if {[dict exists $keys $key]} {
                    dict set found $key [dict get $keys $key]
                }
            }
        }
    }
    if {[dict get $found limits] eq ""} {
        error "$path includes no limits file"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

# Models of the corner from the kit's combined library, as its .lib sections
# list them, then the options, temperature and supply. mismatch 1 turns on the
# kit's device mismatch, as its *_mm sections do.
proc runner::header {name corner settings args} {
    variable models
    variable root
    set options [dict merge {-kit sky130A -seed 1 -mismatch 0} $args]
    dict with corner {}
    set lines {}
    set label "* corner $name: $process, $vdd V, $temp C"
    if {$res ne ""} {
        append label ", res $res, cap $cap"
    }
    lappend lines $label

    if {[dict get $options -kit] ne "none"} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set kit [file join $::env(PDK_ROOT) [dict get $options -kit] libs.tech combined]
        set resistors  [expr {$res eq "" ? "nom" : $res}]
        set capacitors [expr {$cap eq "" ? "nom" : $cap}]
        set rescap "res_[expr {$res eq "" ? "typical" : $res}]__cap_[expr {$cap eq "" ? "typical" : $cap}]"
        set files [list \
            continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$resistors.spice \
            continuous/parameters_cap_$capacitors.spice]
        foreach model $models {
            lappend files continuous/$model.spice
        }
        lappend files corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice
        lappend lines \
            ".param MC_MM_SWITCH=[dict get $options -mismatch]" \
            ".param MC_PR_SWITCH=0" \
            ".param corner_factor=1" \
            ".param process_mc_factor=1" \
            ".param mismatch_factor=1"
        foreach file $files {
            set path [file join $kit $file]
            if {![file isfile $path]} {
                error "missing model file $path"
            }
            lappend lines ".include $path"
        }
    }

    lappend lines [string trim ".option seed=[dict get $options -seed] [dict get $settings options]"]
    lappend lines ".temp $temp" ".param vdd=$vdd"
    foreach include [dict get $settings include] {
        set path [file join $root $include]
        if {![file isfile $path]} {
            error "missing include $path"
        }
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

# Tcl reads nan and inf as doubles, though no bench prints them for a figure.
proc runner::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Figures of one run as {NAME {VALUE ...}}. Any fatal line, a figure printed
# more or fewer times than the bench prints it, or a value that is neither a
# number nor the bench's word failed voids the run. EXPECTED, where given,
# stands in for the bench's line of figures.
proc runner::values {bench text source {expected {}}} {
    variable figures
    variable fatal
    if {![dict exists $figures $bench]} {
        error "unknown bench $bench"
    }
    set failure [spice::fatal_line $text $fatal]
    if {$failure ne ""} {
        error "$bench: ngspice failed: $failure (see $source)"
    }
    if {![llength $expected]} {
        set expected [dict get $figures $bench]
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name value]
                && [dict exists $expected $name]} {
            set value [string trim $value]
            if {$value ne "failed" && ![number $value]} {
                error "$bench: $name = '$value' is not a number (see $source)"
            }
            dict lappend found $name $value
        }
    }
    set result {}
    dict for {name count} $expected {
        set lines [expr {[dict exists $found $name] ? [dict get $found $name] : {}}]
        if {[llength $lines] != $count} {
            error "$bench: $name printed [llength $lines] times, not $count (see $source)"
        }
        dict set result $name $lines
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run preparation
# ------------------------------------------------------------------------------

# Folder, deck and command of one run. Returns {folder F command C cwd D log L
# environment E}.
proc runner::prepare {bench corner name netlist settings folder args} {
    variable root
    variable figures
    set options [dict merge {-kit sky130A -seed 1 -mismatch 0 -decks benches} $args]
    set deck [file join [resolve [dict get $options -decks]] $bench.spice]
    if {![file isfile $deck]} {
        error "missing deck $deck"
    }
    if {![file isfile $netlist]} {
        error "missing netlist $netlist"
    }
    file delete -force $folder
    file mkdir $folder

    set init [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" "set norefvalue"]
    spit [file join $folder .spiceinit] [join [concat $init [dict get $settings init]] \n]\n

    set header [header $name $corner $settings -kit [dict get $options -kit] \
        -seed [dict get $options -seed] -mismatch [dict get $options -mismatch]]
    spit [file join $folder header.spice] $header
    file copy -force $netlist [file join $folder cells.spice]
    set log [file join $folder run.log]

    set commands [dict get $settings commands]
    if {[dict exists $commands $bench]} {
        set words [dict get $commands $bench]
        set script [file join $root [lindex $words 0]]
        if {![file isfile $script]} {
            error "missing bench script $script"
        }
        set command [list [info nameofexecutable] $script {*}[lrange $words 1 end]]
        set environment [dict create \
            SIGNOFF_HEADER  [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $folder cells.spice] \
            SIGNOFF_DIR     $folder \
            SIGNOFF_CORNER  $name \
            SIGNOFF_PROCESS [dict get $corner process] \
            SIGNOFF_VDD     [dict get $corner vdd] \
            SIGNOFF_TEMP    [dict get $corner temp] \
            SIGNOFF_SEED    [dict get $options -seed]]

        # loop servo prints the servo's 32 margins after the regulation loop's
        set expected [dict get $figures $bench]
        if {$bench eq "loop" && "servo" in [lrange $words 1 end]} {
            dict set expected pm_deg [expr {2 * [dict get $expected pm_deg]}]
        }
        return [dict create folder $folder command $command cwd $root log $log environment $environment \
            expected $expected]
    }

    # The deck's title and .end give way to the run's own.
    set body [lrange [split [slurp $deck] \n] 1 end]
    set body [lsearch -all -inline -not -regexp $body {(?i)^\s*\.end\s*$}]
    set text "* $bench at $name\n$header.include \"[file join $folder cells.spice]\"\n[join $body \n]\n.end\n"
    set run [file join $folder run.sp]
    spit $run $text
    return [dict create folder $folder command [list stdbuf -oL ngspice -b $run] cwd $folder log $log \
        environment {}]
}

# ------------------------------------------------------------------------------
# Scheduler
# ------------------------------------------------------------------------------

# Runs every job {KEY {bench B folder F command C cwd D log L environment E}},
# at most jobs at once. Returns {KEY {status ok figures {...}}} or
# {KEY {status error message M}} for each job.
proc runner::schedule {jobs} {
    variable pending $jobs
    variable running {}
    variable results {}
    variable buffers
    array unset buffers
    start_jobs
    if {[dict size $running]} {
        vwait [namespace current]::finished
    }
    return $results
}

proc runner::start_jobs {} {
    variable pending
    variable running
    variable jobs
    variable buffers
    while {[dict size $running] < $jobs && [llength $pending]} {
        set pending [lassign $pending key job]
        # Unsetting the whole env array would cut it off from the process
        # environment, so each variable is put back one by one.
        set environment [dict merge [dict get $job environment] \
            [list SPICE_USERINIT_DIR [dict get $job folder]]]
        set saved {}
        dict for {name value} $environment {
            if {[info exists ::env($name)]} {
                dict set saved $name $::env($name)
            }
            set ::env($name) $value
        }
        set here [pwd]
        cd [dict get $job cwd]
        set status [catch {open |[list {*}[dict get $job command] 2>@1] r} channel]
        cd $here
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
        if {$status} {
            finish $key $job "" "cannot start [lindex [dict get $job command] 0]: $channel"
            continue
        }
        fconfigure $channel -blocking 0 -translation auto
        set buffers($channel) ""
        dict set running $channel [list $key $job]
        fileevent $channel readable [list [namespace current]::collect $channel]
    }
    if {![dict size $running] && ![llength $pending]} {
        set [namespace current]::finished 1
    }
}

proc runner::collect {channel} {
    variable running
    variable buffers
    append buffers($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failure ""
    if {[catch {close $channel} message]} {
        set failure "exited with an error: [lindex [split [string trim $message] \n] end]"
    }
    lassign [dict get $running $channel] key job
    dict unset running $channel
    set text $buffers($channel)
    unset buffers($channel)
    finish $key $job $text $failure
    start_jobs
}

proc runner::finish {key job text failure} {
    variable results
    variable fatal
    set log [dict get $job log]
    spit $log $text
    set bench [dict get $job bench]
    if {$failure ne ""} {
        set first [spice::fatal_line $text "$fatal|^\\S+\\.tcl: "]
        set detail [expr {$first ne "" ? "$first (see $log)" : "$failure (see $log)"}]
        dict set results $key [dict create status error message "$bench: $detail"]
        return
    }
    set expected [expr {[dict exists $job expected] ? [dict get $job expected] : {}}]
    if {[catch {values $bench $text $log $expected} figures]} {
        dict set results $key [dict create status error message $figures]
        return
    }
    dict set results $key [dict create status ok figures $figures]
}

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# Corners and mismatch samples of a bench. A bench whose [[spec]] rows ask for
# samples runs them with mismatch at the rows' corners, seeds 1 to N.
proc runner::plan {bench limits corners samples} {
    set rows {}
    foreach {table keys} [spice::toml $limits] {
        if {$table eq "spec" && [dict exists $keys figure]
                && [lindex [split [dict get $keys figure] .] 0] eq $bench
                && [dict exists $keys samples]} {
            lappend rows $keys
        }
    }
    if {![llength $rows]} {
        return [list [dict keys $corners] {0}]
    }
    set names {}
    set count 0
    foreach row $rows {
        set count [expr {max($count, [dict get $row samples])}]
        set named [expr {[dict exists $row corners] ? [dict get $row corners] : [dict keys $corners]}]
        foreach name $named {
            if {![dict exists $corners $name]} {
                error "a $bench row names the corner $name, which the limits file lacks"
            }
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    if {$samples ne ""} {
        set count $samples
    }
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return [list $names $seeds]
}

# Runs the benches at the corners. Returns a dict with corners, runs
# {{BENCH CORNER SEED} RESULT}, missing {BENCH REASON} and netlist.
proc runner::characterise {args} {
    variable config
    variable netlist
    variable figures
    set options [dict merge [list -config $config -netlist $netlist -benches {} -corners {} \
        -samples "" -kit sky130A -decks benches -folder build/characterise/runs] $args]

    set settings [settings [resolve [dict get $options -config]]]
    set limits [resolve [dict get $settings limits]]
    set all [corners $limits]
    set corners $all
    if {[llength [dict get $options -corners]]} {
        set corners {}
        foreach name [dict get $options -corners] {
            if {![dict exists $all $name]} {
                error "no corner $name in $limits"
            }
            dict set corners $name [dict get $all $name]
        }
    }
    set cells [resolve [dict get $options -netlist]]
    if {![file isfile $cells]} {
        error "missing netlist $cells"
    }
    set benches [dict get $options -benches]
    if {![llength $benches]} {
        set benches [dict keys $figures]
    }

    set jobs {}
    set missing {}
    set folder [resolve [dict get $options -folder]]
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            error "unknown bench $bench"
        }
        set deck [file join [resolve [dict get $options -decks]] $bench.spice]
        if {![file isfile $deck]} {
            dict set missing $bench "[file join [dict get $options -decks] $bench.spice] does not exist"
            continue
        }
        set commands [dict get $settings commands]
        if {[dict exists $commands $bench]
                && ![file isfile [resolve [lindex [dict get $commands $bench] 0]]]} {
            dict set missing $bench "[lindex [dict get $commands $bench] 0] does not exist"
            continue
        }
        lassign [plan $bench $limits $all [dict get $options -samples]] names seeds
        if {![llength $seeds]} {
            dict set missing $bench "no mismatch samples were asked for"
            continue
        }
        set names [lmap name $names {expr {[dict exists $corners $name] ? $name : [continue]}}]
        if {![llength $names]} {
            dict set missing $bench "none of its corners was chosen"
            continue
        }
        foreach name $names {
            foreach seed $seeds {
                set place [file join $folder $bench $name]
                if {$seed > 0} {
                    set place [file join $place sample_$seed]
                }
                set key [list $bench $name $seed]
                if {[catch {
                    prepare $bench [dict get $corners $name] $name $cells $settings $place \
                        -kit [dict get $options -kit] -seed [expr {max($seed, 1)}] \
                        -mismatch [expr {$seed > 0}] -decks [dict get $options -decks]
                } job]} {
                    lappend jobs $key [dict create bench $bench folder $place command {} cwd $folder \
                        log [file join $place run.log] environment {} error $job]
                    continue
                }
                dict set job bench $bench
                lappend jobs $key $job
            }
        }
    }

    # jobs that could not be prepared fail here, the rest run
    set runnable {}
    set failed {}
    foreach {key job} $jobs {
        if {[dict exists $job error]} {
            dict set failed $key [dict create status error message "[lindex $key 0]: [dict get $job error]"]
        } else {
            lappend runnable $key $job
        }
    }
    set runs [dict merge $failed [schedule $runnable]]
    set ordered {}
    foreach {key job} $jobs {
        dict set ordered $key [dict get $runs $key]
    }
    return [dict create corners $corners runs $ordered missing $missing netlist $cells]
}

# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------

# Rows runner,bench,corner,figure,index,value. index counts the lines of one
# figure at one corner in print order, over the samples in seed order.
proc runner::figure_rows {name runs} {
    set rows {}
    set counters {}
    dict for {key result} $runs {
        if {[dict get $result status] ne "ok"} {
            continue
        }
        lassign $key bench corner
        dict for {figure values} [dict get $result figures] {
            set counter [list $bench $corner $figure]
            set index [expr {[dict exists $counters $counter] ? [dict get $counters $counter] : 0}]
            foreach value $values {
                lappend rows [join [list $name $bench $corner $figure $index $value] ,]
                incr index
            }
            dict set counters $counter $index
        }
    }
    return $rows
}

proc runner::write_figures {path rows} {
    file mkdir [file dirname $path]
    spit $path "runner,bench,corner,figure,index,value\n[join $rows \n][expr {[llength $rows] ? "\n" : ""}]"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc runner::main {arguments} {
    set options [dict create]
    set known {-config -netlist -benches -corners -samples -kit -decks -folder -figures}
    if {[llength $arguments] % 2} {
        error "usage: tclsh runner/run.tcl ?-netlist PATH? ?-benches LIST? ?-corners LIST? ?-samples N? ?-kit sky130A|none? ?-decks DIR? ?-folder DIR? ?-figures PATH?"
    }
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "unknown option $name, expected one of $known"
        }
        dict set options $name $value
    }
    set figures [expr {[dict exists $options -figures] ? [dict get $options -figures] : "build/characterise/figures.csv"}]
    dict unset options -figures
    set result [characterise {*}$options]
    write_figures [resolve $figures] [figure_rows ngspice [dict get $result runs]]

    set errors 0
    dict for {key run} [dict get $result runs] {
        lassign $key bench corner seed
        set where [expr {$seed > 0 ? "$corner sample $seed" : $corner}]
        if {[dict get $run status] eq "ok"} {
            puts "$bench $where: ok"
        } else {
            puts "$bench $where: [dict get $run message]"
            incr errors
        }
    }
    dict for {bench reason} [dict get $result missing] {
        puts "$bench: not run, $reason"
    }
    puts "wrote $figures"
    return $errors
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {runner::main $::argv} errors]} {
        puts stderr "run.tcl: $errors"
        exit 1
    }
    exit [expr {$errors > 0}]
}
