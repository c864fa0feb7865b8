# ==============================================================================
# wnflag.test   model binning of multi-finger devices under the bench header
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here run_bench.tcl]

set root    $run_bench::root
set netlist [file join $root netlist anode_preamp.spice]
set option  ".option wnflag=1"

# ------------------------------------------------------------------------------
# Device card
# ------------------------------------------------------------------------------

# Model and sizes {l w nf} of one card of a netlist
proc device {path name} {
    if {[catch {open $path} channel]} {
        error "cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [lindex $words 0] $name]} {
            continue
        }
        set sizes {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "cannot read the card of $name: $line"
            }
            dict set sizes [string tolower $key] $value
        }
        foreach key {l w nf} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                error "the card of $name has no numeric $key: $line"
            }
        }
        if {![string is integer -strict [dict get $sizes nf]] || [dict get $sizes nf] < 2} {
            error "$name is not a multi-finger device: $line"
        }
        return [list [lindex $words 5] [lmap key {l w nf} {dict get $sizes $key}]]
    }
    error "no device $name in $path"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The header without the option, which must have been there
proc without_option {header} {
    set lines [split $header \n]
    set kept [lsearch -all -inline -not -exact $lines $::option]
    if {[llength $kept] == [llength $lines]} {
        error "the bench header does not set $::option"
    }
    return [join $kept \n]
}

# The device whole and as nf single fingers of W/nf, at VGS 0.7 V and VDS
# 0.8 V. Mode hsa keeps run_bench's .spiceinit; mode plain leaves ngspice in
# its own mode. Returns the two drain currents in uA.
proc pair {model sizes header mode} {
    lassign $sizes l w nf
    set folder [run_bench::folder wnflag]
    if {$mode eq "plain"} {
        run_bench::spit [file join $folder .spiceinit] "set num_threads=1\n"
    }
    set finger [format %.6g [expr {double($w) / $nf}]]
    set lines [list "* $model, W=$w nf=$nf whole and in single fingers" [string trimright $header \n] \
        "Vgate  gate  0 0.7" "Vwhole whole 0 0.8" "Vsplit split 0 0.8" \
        "Xwhole whole gate 0 0 $model L=$l W=$w nf=$nf"]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend lines "Xfinger$i split gate 0 0 $model L=$l W=$finger nf=1"
    }
    lappend lines .control op \
        "let whole_ua = -1e6 * i(vwhole)" "let split_ua = -1e6 * i(vsplit)" \
        "echo whole_ua = \$&whole_ua" "echo split_ua = \$&split_ua" .endc .end
    set deck [file join $folder run.spice]
    run_bench::spit $deck [join $lines \n]\n

    # ngspice reads the .spiceinit of its working folder first.
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice > $log 2>@1} message]
    cd $start
    set output [run_bench::slurp $log]
    foreach line [split $output \n] {
        if {[regexp $run_bench::fatal $line]} {
            error "ngspice failed: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "ngspice exited with an error ($message), see $log"
    }
    set currents {}
    foreach name {whole_ua split_ua} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name (see $log)"
        }
        lappend currents $value
    }
    return $currents
}

# Relative difference of the whole device from its fingers, in %
proc spread {currents} {
    lassign $currents whole split
    expr {100 * abs($whole - $split) / abs($split)}
}

proc within {currents limit} {
    set value [spread $currents]
    expr {$value <= $limit ? "ok" : "whole [lindex $currents 0] uA, fingers [lindex $currents 1] uA, $value %"}
}

proc beyond {currents limit} {
    set value [spread $currents]
    expr {$value > $limit ? "ok" : "whole [lindex $currents 0] uA, fingers [lindex $currents 1] uA, $value %"}
}

lassign [device $netlist XK2] model sizes
set header [run_bench::header tt {}]

# ==============================================================================
# Binning
# ==============================================================================

test wnflag-1.1 {with the bench header, XK2 whole carries the current of its fingers} -body {
    within [pair $model $sizes $header plain] 0.5
} -result ok

# This is why the header sets the option: ngspice on its own bins on the
# total width, a different bin than each finger's.
test wnflag-1.2 {without the option, XK2 whole and its fingers differ by more than 10 %} -body {
    beyond [pair $model $sizes [without_option $header] plain] 10
} -result ok

# ngbehavior=hsa, which the bench runs and signoff set, bins on the finger
# width already, so in those runs the option only makes this explicit.
test wnflag-1.3 {in the hsa mode of the bench runs, both agree with and without the option} -body {
    list [within [pair $model $sizes $header hsa] 0.5] \
         [within [pair $model $sizes [without_option $header] hsa] 0.5]
} -result {ok ok}

# ==============================================================================
# Inputs
# ==============================================================================

test wnflag-2.1 {a device missing from the netlist fails} -body {
    device $netlist XNOKIT
} -returnCodes error -match glob -result {no device XNOKIT in *anode_preamp.spice}

test wnflag-2.2 {a single-finger device is refused} -body {
    device $netlist XK0
} -returnCodes error -match glob -result {XK0 is not a multi-finger device: *}

test wnflag-2.3 {a missing netlist fails} -body {
    device [file join $root netlist nokit.spice] XK2
} -returnCodes error -match glob -result {cannot read the netlist *nokit.spice}

test wnflag-2.4 {a header without the option is caught} -body {
    without_option ".temp 27\n.param vdd=1.5"
} -returnCodes error -result {the bench header does not set .option wnflag=1}

cleanupTests
