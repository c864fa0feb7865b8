# ==============================================================================
# run_bench.tcl   stand-alone runs of the generated bench decks
# ==============================================================================
package require Tcl 8.6

# sizing/predict.tcl sources this file inside a proc, and the library belongs
# in the global namespace.
uplevel #0 [list source [file join [file dirname [file dirname [file normalize [info script]]]] sim spice.tcl]]

namespace eval run_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0

    # figures each bench prints, with the number of lines
    variable figures {
        zin     {zin_ohm 32}
        ac      {bw_mhz 16 peaking_db 16}
        gain    {dnl_lsb 15 lsb_ratio 1 gain_err_pct 16}
        noise   {in_rms_na 32}
        idd     {idd_ua 16 iout_q_ua 16}
        startup {settled 2}
        loop    {pm_deg 32}
        pulse   {peak_gain_err_pct 16 delay_ns 16 delay_spread_ns 1}
        psrr    {psrr_db 16}
        mc      {ok 1 pm_deg 2 zin_worst_ohm 1 bw_least_mhz 1 dnl_worst_lsb 1 repeat_gain_diff_ppm 1}
        position {err_pct_pitch 8 centroid_err_pct_pitch 1 headroom_mv 1}
    }

    # views/datasheet.tcl and tests/benches.test check their own logs by it
    variable fatal $spice::fatal
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
proc run_bench::slurp {path} {
    files::slurp $path
}

proc run_bench::spit {path text} {
    files::spit $path $text
}

# ------------------------------------------------------------------------------
# Stand-ins with the nets that every bench checks
# ------------------------------------------------------------------------------
# The inner nets that benches/op_check.spice checks, from its one list
proc run_bench::checked_nets {path} {
    set lists [regexp -all -inline -line {^set op_cell_nets = \( ([^)]*) \)$} [slurp $path]]
    if {[llength $lists] != 2} {
        error "$path sets op_cell_nets [expr {[llength $lists] / 2}] times, not once"
    }
    set nets [lindex $lists 1]
    if {![llength $nets]} {
        error "$path checks no nets"
    }
    return $nets
}

# A copy of a stand-in in the folder derived with a 1 kohm resistor to VSS
# ahead of the .ends of anode_preamp for each checked net that none of its
# cards names, so every net that a bench reads is there.
proc run_bench::with_checked_nets {source nets derived} {
    set lines [split [slurp $source] \n]
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+anode_preamp\s}]
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {(?i)^\.ends}]
    if {$start < 0 || $end < 0} {
        error "$source holds no subcircuit anode_preamp with its .ends"
    }
    set named {}
    foreach line [lrange $lines $start+1 $end-1] {
        if {![regexp {^\s*[*+]} $line]} {
            lappend named {*}[string tolower [regexp -all -inline {[^\s=(),]+} $line]]
        }
    }
    set added {}
    foreach net $nets {
        if {$net ni $named} {
            lappend added [format "R%-6s %-5s VSS   1k noisy=0" $net $net]
        }
    }
    set path [file join $derived [file tail $source]]
    spit $path [join [concat [lrange $lines 0 $end-1] $added [lrange $lines $end end]] \n]
    return $path
}

# ------------------------------------------------------------------------------
# Run folders and headers
# ------------------------------------------------------------------------------
# A fresh folder under build/tests for every run.
proc run_bench::folder {bench} {
    variable root
    variable count
    incr count
    set path [file join $root build tests [format %s-%03d $bench $count]]
    file delete -force $path
    file mkdir $path
    spit [file join $path .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    return $path
}

# Models, finger binning, temperature, supply and the caller's parameters, as
# signoff's header.
proc run_bench::header {kit params {seed {}}} {
    set lines {}
    if {$kit ne "none"} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        if {![file isfile $library]} {
            error "missing model library $library"
        }
        lappend lines ".lib $library $kit"
    }
    lappend lines ".option wnflag=1" ".temp 27" ".param vdd=1.5"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
# COUNTS, where given, stands in for the bench's line of figures.
proc run_bench::values {bench text source {counts {}}} {
    variable figures
    if {![llength $counts]} {
        set counts [dict get $figures $bench]
    }
    set failure [spice::fatal_line $text]
    if {$failure ne ""} {
        error "$bench: ngspice failed: $failure (see $source)"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*) = (\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result {}
    dict for {name lines} $counts {
        set got [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$got != $lines} {
            error "$bench: $name printed $got times, not $lines (see $source)"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# run BENCH DUT ?-kit tt|ss_mm|none? ?-params {name value ...}? ?-seed N? ?-deck PATH? ?-servo 0|1?
# Returns {figure {value ...}}; a failed measure stays in as the word failed.
# -servo 1 runs the loop bench as loop servo, which breaks the D1 servo too.
proc run_bench::run {bench dut args} {
    variable root
    variable figures
    set options [dict merge [list -kit tt -params {} -seed {} -deck [file join $root benches $bench.spice] \
        -servo 0] $args]
    if {![dict exists $figures $bench]} {
        error "unknown bench $bench"
    }
    if {[dict get $options -servo] && $bench ne "loop"} {
        error "only the loop bench breaks the servo"
    }
    if {![file isfile $dut]} {
        error "missing DUT netlist $dut"
    }
    set deck [dict get $options -deck]
    if {$bench in {loop mc} && [dict exists $args -deck]} {
        error "the $bench bench reads benches/$bench.spice itself, so it takes no -deck"
    }
    if {![file isfile $deck]} {
        error "missing deck $deck"
    }
    set folder [folder $bench]
    set header [header [dict get $options -kit] [dict get $options -params] [dict get $options -seed]]
    if {$bench in {loop mc}} {
        return [run_loop $bench $folder $header $dut [dict get $options -servo]]
    }

    # The deck's title and .end give way to the stand-alone ones.
    set body [lrange [split [slurp $deck] \n] 1 end]
    set body [lsearch -all -inline -not -regexp $body {(?i)^\s*\.end\s*$}]
    set text "* stand-alone $bench run\n$header[slurp $dut]\n[join $body \n]\n.end\n"
    spit [file join $folder run.spice] $text

    # Line buffering keeps ngspice's notes on stderr out of the printed figures.
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec stdbuf -oL ngspice -b [file join $folder run.spice] > $log 2>@1} message]
    set output [slurp $log]
    if {$status} {
        error "$bench: ngspice exited with an error ($message), see $log"
    }
    return [values $bench $output $log]
}

# The loop and mc benches are commands, so they run as signoff runs them,
# with the header and the cell netlist named in the environment. loop servo
# prints the servo's 32 margins after the regulation loop's.
proc run_bench::run_loop {bench folder header dut servo} {
    variable root
    variable figures
    spit [file join $folder header.spice] $header
    file copy -force $dut [file join $folder cells.spice]
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR)     $folder
    set ::env(SIGNOFF_VDD)     1.5
    set ::env(SIGNOFF_TEMP)    27
    set ::env(SPICE_USERINIT_DIR) $folder
    set arguments $bench
    set counts [dict get $figures $bench]
    if {$servo} {
        lappend arguments servo
        dict set counts pm_deg [expr {2 * [dict get $counts pm_deg]}]
    }
    set log [file join $folder command.log]
    set status [catch {
        exec [info nameofexecutable] [file join $root benches loop.tcl] {*}$arguments > $log 2>@1
    } message]
    set output [slurp $log]
    if {$status} {
        error "$bench: benches/loop.tcl failed: [string trim $output]"
    }
    return [values $bench $output $log $counts]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh tests/run_bench.tcl BENCH DUT ?-kit tt|none? ?-params {name value ...}? ?-deck PATH? ?-servo 0|1?"
        exit 2
    }
    if {[catch {run_bench::run {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name lines} $result {
        foreach value $lines {
            puts "$name = $value"
        }
    }
}
