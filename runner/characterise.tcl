#!/usr/bin/env tclsh
# ==============================================================================
# characterise.tcl   CACE run of the datasheet with plain-ngspice fallback
# ==============================================================================
package require Tcl 8.6
package require yaml

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] report.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cace make_benches.tcl]

namespace eval characterise {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cace   build/venv/bin/cace
    variable sheet  cace/anode_preamp.yaml
    variable folder build/characterise
    variable report doc/characterisation.rst
    variable tail   12

    # An empty column of a result file, which CACE skips. ngspice's echo drops
    # bare quotes, so a template writes one as a quoted pair of escaped quotes.
    variable empty  {""}
    variable filler {"\"\""}
}

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# CACE parameters of the datasheet as {BENCH {PARAMETER ...}}, the bench
# being the name of the parameter's template
proc characterise::parameters {path} {
    set text [runner::slurp $path]
    if {[catch {yaml::yaml2dict $text} sheet]} {
        error "cannot parse the datasheet $path: $sheet"
    }
    if {![dict exists $sheet parameters]} {
        error "the datasheet $path has no parameters"
    }
    set found {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter tool ngspice template]} {
            error "parameter $name of $path names no ngspice template"
        }
        set bench [file rootname [dict get $parameter tool ngspice template]]
        dict lappend found $bench $name
    }
    return $found
}

# Result files of the datasheet's parameters as {PARAMETER {variables LIST
# suffix S}}
proc characterise::outputs {path} {
    set text [runner::slurp $path]
    if {[catch {yaml::yaml2dict $text} sheet]} {
        error "cannot parse the datasheet $path: $sheet"
    }
    if {![dict exists $sheet parameters]} {
        error "the datasheet $path has no parameters"
    }
    set found {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter tool ngspice]} {
            error "parameter $name of $path names no ngspice tool"
        }
        set tool [dict get $parameter tool ngspice]
        set format [expr {[dict exists $tool format] ? [dict get $tool format] : "ascii"}]
        if {$format ne "ascii"} {
            error "parameter $name of $path has the result format $format, not ascii"
        }
        if {![dict exists $tool variables] || ![llength [dict get $tool variables]]} {
            error "parameter $name of $path declares no variables"
        }
        set suffix [expr {[dict exists $tool suffix] ? [dict get $tool suffix] : ".data"}]
        dict set found $name [dict create variables [dict get $tool variables] suffix $suffix]
    }
    return $found
}

# The templates folder of a datasheet, as CACE finds it
proc characterise::templates {path} {
    set sheet [yaml::yaml2dict [runner::slurp $path]]
    foreach key {root templates} {
        if {![dict exists $sheet paths $key]} {
            error "the datasheet $path sets no paths $key"
        }
    }
    return [file normalize [file join [file dirname $path] [dict get $sheet paths root] \
        [dict get $sheet paths templates]]]
}

# ------------------------------------------------------------------------------
# Result lines of a template
# ------------------------------------------------------------------------------

# Checks the xschem netlist of a bench template against the result file that
# its parameter declares. Each line that prints a declared figure must be
# followed by exactly one result line, which appends the same value to the
# figure's column of CACE{simpath}/CACE{filename}_CACE{N}SUFFIX, and every
# declared figure must be printed.
proc characterise::check_results {text variables suffix} {
    variable filler
    set target "CACE{simpath}/CACE{filename}_CACE{N}$suffix"
    set lines [split $text \n]
    set printed {}
    set previous ""
    set number 0
    set pending ""
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {[string first "CACE{simpath}" $trimmed] >= 0} {
            if {![regexp {^echo\s+(.*\S)\s+(>>?)\s*(\S+)$} $trimmed -> words operator file]} {
                error "line $number cannot be read as a result line: $trimmed"
            }
            if {$file ne $target} {
                error "line $number writes $file, not $target: $trimmed"
            }
            if {$operator ne ">>"} {
                error "line $number overwrites the result file instead of appending to it: $trimmed"
            }
            set tokens [regexp -all -inline {\S+} $words]
            set column 0
            while {[lindex $tokens $column] eq $filler} {
                incr column
            }
            if {[llength $tokens] != $column + 1} {
                error "line $number does not write exactly one value after its empty columns: $trimmed"
            }
            if {$column >= [llength $variables]} {
                error "line $number writes column [expr {$column + 1}], but the datasheet declares\
                    [llength $variables]: $trimmed"
            }
            set figure [lindex $variables $column]
            set value [lindex $tokens end]
            if {![regexp {^echo\s+(\w+)\s*=\s*(\S+)$} $previous -> name shown]} {
                error "line $number writes $value as $figure, but the line above prints no figure: $trimmed"
            }
            if {$name ne $figure || $shown ne $value} {
                error "line $number writes $value as $figure, but the line above prints $name = $shown"
            }
            set pending ""
        } else {
            if {$pending ne ""} {
                error "line [lindex $pending 0] prints [lindex $pending 1] with no result line after it"
            }
            if {[regexp {^echo\s+(\w+)\s*=} $trimmed -> name] && $name in $variables} {
                set pending [list $number $name]
                if {$name ni $printed} {
                    lappend printed $name
                }
            }
        }
        set previous $trimmed
    }
    if {$pending ne ""} {
        error "line [lindex $pending 0] prints [lindex $pending 1] with no result line after it"
    }
    foreach figure $variables {
        if {$figure ni $printed} {
            error "the datasheet declares $figure, which no line prints"
        }
    }
}

# Netlists a bench's template with xschem and checks its result lines against
# each of its parameters
proc characterise::check_template {bench template names outputs folder} {
    make_benches::prepare_home
    set text [make_benches::netlist $template $folder $bench]
    foreach name $names {
        if {![dict exists $outputs $name]} {
            error "parameter $name has no result file"
        }
        set output [dict get $outputs $name]
        if {[catch {check_results $text [dict get $output variables] [dict get $output suffix]} message]} {
            error "[file tail $template] for $name: $message"
        }
    }
}

# ------------------------------------------------------------------------------
# CACE run
# ------------------------------------------------------------------------------

# Runs CACE on the datasheet. Returns {ran 1 command C status N log L tail
# LINES folder RUN} or {ran 0 reason R}.
proc characterise::run_cace {executable sheet runs log} {
    variable root
    variable tail
    set program [runner::resolve $executable]
    if {![file executable $program]} {
        return [dict create ran 0 reason "$executable does not exist (make venv installs it)"]
    }
    set folder [runner::resolve $runs]
    file delete -force $folder
    file mkdir $folder [file dirname $log]

    # At most two ngspice runs at once, and no colour or progress bar in the log.
    set command [list $program [runner::resolve $sheet] -s schematic -j 2 --parallel-parameters 1 \
        --no-progress-bar --no-plot --run-path $folder]
    set saved {}
    foreach {name value} {NO_COLOR 1 COLUMNS 160 TERM dumb} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command < /dev/null >& $log} message options]
    cd $here
    foreach name {NO_COLOR COLUMNS TERM} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }

    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code "not known ($message)"
        }
    }
    # CACE's own error log holds the errors without the summary table.
    set run [lindex [lsort [glob -nocomplain -directory $folder -type d RUN_*]] end]
    set errors [file join $run error.log]
    set source $log
    if {$run ne "" && [file isfile $errors] && [file size $errors] > 0} {
        set source $errors
    }
    set text [expr {[file isfile $source] ? [runner::slurp $source] : ""}]
    regsub -all {\x1b\[[0-9;]*[A-Za-z]} $text {} text
    set text [string map [list \u200b ""] $text]
    set lines [lmap line [split [string trimright $text] \n] {string trimright $line}]
    set lines [lsearch -all -inline -not -regexp $lines {^\s*$}]
    set relative [join [lmap word $command {
        string map [list $root/ ""] $word
    }] " "]
    return [dict create ran 1 command $relative status $code log [string map [list $root/ ""] $source] \
        tail [lrange $lines end-[expr {$tail - 1}] end] summary [summary $log] folder $run]
}

# CACE's summary table from its log, up to the next logged line
proc characterise::summary {log} {
    if {![file isfile $log]} {
        return {}
    }
    set text [runner::slurp $log]
    regsub -all {\x1b\[[0-9;]*[A-Za-z]} $text {} text
    set lines [lmap line [split $text \n] {string trimright $line}]
    set lines [lsearch -all -inline -not -regexp $lines {^\s*$}]
    set first [lsearch -regexp $lines {CACE Summary for }]
    if {$first < 0} {
        return {}
    }
    set table [list [string trim [lindex $lines $first]]]
    foreach line [lrange $lines $first+1 end] {
        if {[regexp {^\[\d\d:\d\d:\d\d\]} $line]} {
            break
        }
        lappend table $line
    }
    return $table
}

# The cell netlist that CACE made from the schematic, from a run's conditions
proc characterise::cace_netlist {folder} {
    variable root
    foreach conditions [lsort [glob -nocomplain -directory $folder parameters/*/run_*/conditions.yaml]] {
        set values [yaml::yaml2dict [runner::slurp $conditions]]
        if {[dict exists $values DUT_path]} {
            return [string map [list $root/ ""] [dict get $values DUT_path]]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# CACE results
# ------------------------------------------------------------------------------

# The limits corner of a CACE run, from the conditions it was run with
proc characterise::corner_of {conditions corners} {
    foreach key {corner temperature vdd} {
        if {![dict exists $conditions $key]} {
            error "its conditions set no $key, so the template does not take CACE\{$key\}"
        }
    }
    regsub {_mm$} [dict get $conditions corner] {} process
    dict for {name corner} $corners {
        if {[dict get $corner process] eq $process
                && [dict get $corner vdd] == [dict get $conditions vdd]
                && [dict get $corner temp] == [dict get $conditions temperature]} {
            return $name
        }
    }
    error "no corner of the limits file has $process, [dict get $conditions vdd] V, [dict get $conditions temperature] C"
}

# Figures of a CACE result file as {FIGURE {VALUE ...}}, in file order. A
# token is a number, the bench's word failed or an empty column.
proc characterise::result_file {path variables} {
    variable empty
    if {![file isfile $path]} {
        error "there is no result file [file tail $path]"
    }
    set found {}
    set number 0
    foreach line [split [runner::slurp $path] \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} {
            continue
        }
        set values 0
        set column 0
        foreach token $tokens {
            if {$token ne $empty} {
                if {$column >= [llength $variables]} {
                    error "line $number of [file tail $path] has more columns than the\
                        [llength $variables] declared: $line"
                }
                if {$token ne "failed" && ![runner::number $token]} {
                    error "line $number of [file tail $path] holds '$token', not a number: $line"
                }
                dict lappend found [lindex $variables $column] $token
                incr values
            }
            incr column
        }
        if {!$values} {
            error "line $number of [file tail $path] holds no value: $line"
        }
    }
    return $found
}

# Figures of one bench from CACE's run folder, as runner::characterise gives
# them: {{BENCH CORNER 0} {status ok figures ...}} for each corner of places.
# The figures are read from CACE's result files, and each must hold exactly
# the values that its run printed. Fails with the reason when any run of any
# of its parameters gave no figures or one of places is missing.
proc characterise::cace_figures {bench names folder corners places outputs} {
    set runs {}
    foreach name $names {
        set place [file join $folder parameters $name]
        set found [lsort -dictionary [glob -nocomplain -directory $place -type d run_*]]
        if {![llength $found]} {
            error "parameter $name made no run"
        }
        if {![dict exists $outputs $name]} {
            error "parameter $name has no result file"
        }
        set variables [dict get $outputs $name variables]
        set suffix [dict get $outputs $name suffix]
        foreach run $found {
            set where "$name/[file tail $run]"
            set conditions [file join $run conditions.yaml]
            if {![file isfile $conditions]} {
                error "$where has no conditions.yaml"
            }
            set text ""
            foreach file {ngspice_stdout.out ngspice_stderr.out} {
                if {[file isfile [file join $run $file]]} {
                    append text [runner::slurp [file join $run $file]] \n
                }
            }
            if {[catch {runner::values $bench $text $where} printed]} {
                error [string map [list "$bench: " ""] $printed]
            }

            # CACE names the result file by the run's index
            if {![regexp {^run_0*([0-9]+)$} [file tail $run] -> index]} {
                error "$where is not a run folder that CACE names"
            }
            set data [file join $run ${bench}_$index$suffix]
            if {[catch {result_file $data $variables} figures]} {
                error "$where: $figures"
            }
            dict for {figure values} $printed {
                if {![dict exists $figures $figure]} {
                    error "$where: the result file holds no $figure, though the run prints it"
                }
                if {[dict get $figures $figure] ne $values} {
                    error "$where: the result file's $figure values differ from the printed ones"
                }
            }
            dict for {figure values} $figures {
                if {![dict exists $printed $figure]} {
                    error "$where: the result file holds $figure, which the $bench bench does not print"
                }
            }
            set figures [dict map {figure values} $printed {dict get $figures $figure}]
            if {[catch {corner_of [yaml::yaml2dict [runner::slurp $conditions]] $corners} corner]} {
                error "$where: $corner"
            }
            if {[dict exists $runs [list $bench $corner 0]]} {
                error "$where repeats the corner $corner"
            }
            dict set runs [list $bench $corner 0] [dict create status ok figures $figures]
        }
    }
    set ordered {}
    foreach corner $places {
        set key [list $bench $corner 0]
        if {![dict exists $runs $key]} {
            error "no CACE run at the corner $corner"
        }
        dict set ordered $key [dict get $runs $key]
    }
    return $ordered
}

# Why a bench that runs as a command has no CACE template, or ""
proc characterise::scripted {bench} {
    if {![dict exists $runner::commands $bench]} {
        return ""
    }
    return "[lindex [dict get $runner::commands $bench] 0] places the Tian probe inside the cell,\
        which a CACE template cannot do"
}

# ------------------------------------------------------------------------------
# Git
# ------------------------------------------------------------------------------
proc characterise::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the tree's state: $changes"
    }
    return [list $commit [expr {[string trim $changes] ne ""}]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc characterise::main {arguments} {
    variable cace
    variable sheet

    variable folder
    variable report
    set options [dict create -config $runner::config -netlist "" -benches {} -corners {} -samples "" \
        -kit sky130A -decks benches -cace $cace -sheet $sheet -folder $folder -report $report \
        -command "make characterise"]
    if {[llength $arguments] % 2} {
        error "usage: tclsh runner/characterise.tcl ?-netlist PATH? ?-benches LIST? ?-corners LIST? ?-samples N?"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name, expected one of [dict keys $options]"
        }
        dict set options $name $value
    }
    set work [runner::resolve [dict get $options -folder]]
    file mkdir $work

    set settings [runner::settings [runner::resolve [dict get $options -config]]]
    set limits [runner::resolve [dict get $settings limits]]
    set all [runner::corners $limits]
    set corners $all
    if {[llength [dict get $options -corners]]} {
        set corners [dict filter $all script {name corner} {
            expr {$name in [dict get $options -corners]}
        }]
    }
    set benches [dict get $options -benches]
    if {![llength $benches]} {
        set benches [dict keys $runner::figures]
    }
    set sheetPath [runner::resolve [dict get $options -sheet]]
    set parameters [parameters $sheetPath]
    set outputs [outputs $sheetPath]

    # CACE takes its own schematic netlist, so it runs only on the schematic.
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist $runner::netlist
        set cace [run_cace [dict get $options -cace] [dict get $options -sheet] \
            [file join [dict get $options -folder] cace/runs] [file join $work cace.log]]
    } else {
        set cace [dict create ran 0 reason "CACE netlists the schematic itself and cannot take the netlist $netlist"]
    }

    # benches with CACE figures at every corner, the rest for the fallback
    set chosen {}
    set notes {}
    set caceRuns {}
    foreach bench $benches {
        if {[scripted $bench] ne ""} {
            dict set notes $bench [scripted $bench]
            lappend chosen $bench
            continue
        }
        if {![dict get $cace ran]} {
            dict set notes $bench "CACE not run"
            lappend chosen $bench
            continue
        }
        if {![dict exists $parameters $bench]} {
            dict set notes $bench "no CACE parameter"
            lappend chosen $bench
            continue
        }
        if {[dict get $cace folder] eq ""} {
            dict set notes $bench "CACE left no run folder"
            lappend chosen $bench
            continue
        }
        if {[catch {
            set template [file join [templates $sheetPath] $bench.sch]
            check_template $bench $template [dict get $parameters $bench] $outputs [file join $work templates]
        } message]} {
            dict set notes $bench "template: $message"
            lappend chosen $bench
            continue
        }
        lassign [runner::plan $bench $limits $all [dict get $options -samples]] places seeds
        set places [lmap name $places {expr {[dict exists $corners $name] ? $name : [continue]}}]
        if {[catch {cace_figures $bench [dict get $parameters $bench] [dict get $cace folder] \
                $all $places $outputs} found]} {
            dict set notes $bench "CACE: $found"
            lappend chosen $bench
            continue
        }
        if {$seeds ne "0"} {
            dict set notes $bench "CACE runs no mismatch samples"
            lappend chosen $bench
            continue
        }
        set caceRuns [dict merge $caceRuns $found]
    }

    set fallback [dict create runs {} missing {}]
    if {[llength $chosen]} {
        set fallback [runner::characterise -config [dict get $options -config] -netlist $netlist -benches $chosen \
            -corners [dict keys $corners] -samples [dict get $options -samples] \
            -kit [dict get $options -kit] -decks [dict get $options -decks] \
            -folder [file join [dict get $options -folder] runs]]
    }
    set rows [concat [runner::figure_rows cace $caceRuns] [runner::figure_rows ngspice [dict get $fallback runs]]]
    set figures [file join $work figures.csv]
    runner::write_figures $figures $rows

    # what ran where
    set table {}
    set failures {}
    set samples {}
    set allRuns [dict merge $caceRuns [dict get $fallback runs]]
    foreach bench $benches {
        if {[dict exists $fallback missing $bench]} {
            continue
        }
        set places {}
        set seeds 0
        dict for {key result} $allRuns {
            lassign $key name corner seed
            if {$name ne $bench} {
                continue
            }
            if {$corner ni $places} {
                lappend places $corner
            }
            set seeds [expr {max($seeds, $seed)}]
            if {[dict get $result status] ne "ok"} {
                lappend failures [list $bench $corner $seed [dict get $result message]]
            }
        }
        if {$seeds > 0} {
            dict set samples $bench [dict create corners $places seeds $seeds]
        }
        set used [expr {$bench in $chosen ? "ngspice" : "cace"}]
        set note [expr {[dict exists $notes $bench] ? [dict get $notes $bench] : ""}]
        dict set table $bench [dict create runner $used corners $places note $note]
    }

    lassign [commit] hash changed
    set made ""
    if {[dict get $cace ran] && [dict get $cace folder] ne ""} {
        set made [cace_netlist [dict get $cace folder]]
    }
    set meta [dict create commit $hash changed $changed command [dict get $options -command] \
        netlist $netlist cace_netlist $made cace $cace benches $table corners $corners samples $samples \
        missing [dict get $fallback missing] failures $failures]
    set text [report::render [report::read_figures $figures] $meta]
    set path [runner::resolve [dict get $options -report]]
    file mkdir [file dirname $path]
    runner::spit $path $text\n

    foreach failure $failures {
        puts stderr "characterise: [lindex $failure 3]"
    }
    dict for {bench reason} [dict get $fallback missing] {
        puts stderr "characterise: $bench not run, $reason"
    }
    puts "wrote [dict get $options -report] and [file join [dict get $options -folder] figures.csv]"
    return [llength $failures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $::argv} failures]} {
        puts stderr "characterise.tcl: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
