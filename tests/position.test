# ==============================================================================
# position.test   position bench on behavioural stand-ins and hand values
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here run_bench.tcl]

set root    $run_bench::root
set cases   [file join $root tests cases]
set chain   [file join $cases position_chain.spice]
set deck    [file join $root benches position.spice]
set derived [file join $root build tests derived]
file mkdir $derived

# The stand-in with a resistor on each net that benches/op_check.spice checks
set fake [run_bench::with_checked_nets [file join $cases position_fake.spice] \
    [run_bench::checked_nets [file join $root benches op_check.spice]] $derived]

# ==============================================================================
# Constants and hand calculations
# ==============================================================================
set rchain  6.6e3
set vout_cm 0.35
set low     0.25
set high    1.0
set peak    20e-6
set pitch   [expr {2.0 / 9}]

# fake_gain 1 with no quiescent current and no shunt
proc fake {args} {
    dict merge {fake_vin 0.3 fake_gain 1 fake_iq 0 fake_rout 1e15} $args
}

proc bench {params {path {}}} {
    if {$path eq ""} {
        set path $::deck
    }
    run_bench::run position $::fake -kit none -params $params -deck $path
}

# A copy of the deck with some of its text replaced
proc variant {name map} {
    set channel [open $::deck]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set path [file join $::derived position_$name.spice]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# The chain without its node capacitors, so that both end currents are fixed
# fractions of the one output current at every instant
set resistive [variant resistive {{.param chain_c      = 60f} {.param chain_c      = 0}}]

# Node voltages of the chain for 1 A into node k, with rshunt from every node
# to ground, by elimination of the tridiagonal nodal equations
proc ladder {rshunt node} {
    set g [expr {1.0 / $::rchain}]
    set diagonal [expr {2 * $g + 1.0 / $rshunt}]
    set upper {}
    set right {}
    for {set i 1} {$i <= 8} {incr i} {
        set source [expr {$i == $node ? 1.0 : 0.0}]
        if {$i == 1} {
            lappend upper [expr {-$g / $diagonal}]
            lappend right [expr {$source / $diagonal}]
        } else {
            set pivot [expr {$diagonal + $g * [lindex $upper end]}]
            lappend upper [expr {-$g / $pivot}]
            lappend right [expr {($source + $g * [lindex $right end]) / $pivot}]
        }
    }
    set voltages [list [lindex $right end]]
    for {set i 6} {$i >= 0} {incr i -1} {
        set voltages [linsert $voltages 0 [expr {[lindex $right $i] - [lindex $upper $i] * [lindex $voltages 0]}]]
    }
    return $voltages
}

# Ia and Ib for unit currents into the nodes with the given weights
proc end_currents {rshunt weights} {
    set ia 0.0
    set ib 0.0
    foreach node {1 2 3 4 5 6 7 8} weight $weights {
        if {$weight != 0} {
            set voltages [ladder $rshunt $node]
            set ia [expr {$ia + $weight * [lindex $voltages 0] / $::rchain}]
            set ib [expr {$ib + $weight * [lindex $voltages end] / $::rchain}]
        }
    }
    list $ia $ib
}

proc ideal {node} {
    expr {(9.0 - 2 * $node) / 9}
}

# err of each input alone, in % of pitch
proc hand_errors {rshunt} {
    set errors {}
    for {set node 1} {$node <= 8} {incr node} {
        set weights [lrepeat 8 0]
        lset weights [expr {$node - 1}] 1
        lassign [end_currents $rshunt $weights] ia ib
        lappend errors [expr {(($ia - $ib) / ($ia + $ib) - [ideal $node]) / $::pitch * 100}]
    }
    return $errors
}

# centroid error of the spread event: inputs 3, 4 and 5 at 10, 20 and 10 uA
proc hand_centroid {rshunt} {
    lassign [end_currents $rshunt {0 0 0.5 1 0.5 0 0 0}] ia ib
    set centre [expr {(0.5 * [ideal 3] + [ideal 4] + 0.5 * [ideal 5]) / 2}]
    expr {(($ia - $ib) / ($ia + $ib) - $centre) / $::pitch * 100}
}

# Shunt at which the greatest error of a single input is the given value,
# by bisection on a log scale
proc shunt_for {error} {
    set small 1e4
    set large 1e12
    for {set n 0} {$n < 100} {incr n} {
        set middle [expr {sqrt($small * $large)}]
        if {[tcl::mathfunc::max {*}[hand_errors $middle]] > $error} {
            set small $middle
        } else {
            set large $middle
        }
    }
    expr {sqrt($small * $large)}
}

# Least headroom of the spread event at code 15 with no shunt, in mV: rest
# level from the eight quiescent currents, peak from the three pulses
proc hand_headroom {gain iq} {
    set rest {}
    set lift {}
    for {set j 0} {$j < 8} {incr j} {
        lappend rest $::vout_cm
        lappend lift 0.0
    }
    foreach node {1 2 3 4 5 6 7 8} weight {0 0 0.5 1 0.5 0 0 0} {
        set voltages [ladder 1e300 $node]
        for {set j 0} {$j < 8} {incr j} {
            lset rest $j [expr {[lindex $rest $j] + $iq * [lindex $voltages $j]}]
            lset lift $j [expr {[lindex $lift $j] + $gain * 23 / 16.0 * $weight * $::peak * [lindex $voltages $j]}]
        }
    }
    set least 1e300
    foreach level $rest step $lift {
        set bottom [expr {min($level, $level + $step)}]
        set top [expr {max($level, $level + $step)}]
        set least [expr {min($least, $bottom - $::low, $::high - $top)}]
    }
    expr {$least * 1000}
}

# "ok", or what differs: each value against its expected value, within an
# absolute tolerance
proc close_to {values expected tolerance} {
    if {[llength $expected] == 1 && [llength $values] > 1} {
        set expected [lrepeat [llength $values] $expected]
    }
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]"
    }
    foreach value $values want $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return "got $values, expected $expected"
        }
    }
    return ok
}

# ==============================================================================
# Hand calculation
# ==============================================================================

# Transfer resistance of the chain without shunt: R i (9 - k)/9 for i <= k
test hand-1.1 {the ladder gives the transfer resistances of the chain} -body {
    set voltages [ladder 1e300 4]
    set expected {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend expected [expr {$rchain * min($i, 4) * (9 - max($i, 4)) / 9.0}]
    }
    close_to $voltages $expected 1e-6
} -result ok

test hand-1.2 {without a shunt every input sits on its ideal place} -body {
    list [close_to [hand_errors 1e300] 0 1e-9] [close_to [hand_centroid 1e300] 0 1e-9]
} -result {ok ok}

# ==============================================================================
# Ideal chain
# ==============================================================================

# Both end currents are fixed fractions of the one output current at every
# instant and the network is linear, so the ratio holds to rounding whatever
# the time step.
test position-1.1 {a resistive chain puts every input and the centroid on its place} -body {
    set figures [bench [fake] $resistive]
    list [close_to [dict get $figures err_pct_pitch] 0 1e-6] \
         [close_to [dict get $figures centroid_err_pct_pitch] 0 1e-6]
} -result {ok ok}

# The bench steps below 0.5 ns near each peak and reads it from a parabola,
# the reference steps at 10 ps and takes the greatest sample. They agree within
# 0.015 % of pitch, against a network error of up to 4.2 %.
test position-1.2 {the 60 fF chain with an ideal block against the fine-step reference} -body {
    set folder [run_bench::folder position_chain]
    set ::env(SPICE_USERINIT_DIR) $folder
    set output [exec ngspice -b $chain 2>@1]
    set reference [regexp -all -inline -line {^err_pct_pitch = (\S+)$} $output]
    set reference [lmap {- value} $reference {set value}]
    set errors [dict get [bench [fake]] err_pct_pitch]
    list [llength $reference] [expr {[lindex $reference 0] > 4}] [close_to $errors $reference 0.015]
} -result {8 1 ok}

test position-1.3 {an output that sinks the pulse reads the same places} -body {
    set figures [bench [fake fake_gain -1] $resistive]
    list [close_to [dict get $figures err_pct_pitch] 0 1e-6] \
         [close_to [dict get $figures centroid_err_pct_pitch] 0 1e-6]
} -result {ok ok}

# ==============================================================================
# Shunted chain
# ==============================================================================

# A shunt at every node takes a larger share of the current that travels
# further, so the near end gains: err is positive for inputs 1 to 4 and
# negative for 5 to 8.
test position-2.1 {1 Mohm from every output to VSS moves each input by the hand value} -body {
    set figures [bench [fake fake_rout 1e6] $resistive]
    set errors [hand_errors 1e6]
    list [expr {[lindex $errors 0] > 0.5}] \
         [close_to [dict get $figures err_pct_pitch] $errors 2e-4] \
         [close_to [dict get $figures centroid_err_pct_pitch] [hand_centroid 1e6] 2e-4]
} -result {1 ok ok}

test position-2.2 {just past 0.5 % of pitch on either side} -body {
    set shunt [shunt_for 0.51]
    set errors [dict get [bench [fake fake_rout $shunt] $resistive] err_pct_pitch]
    list [close_to $errors [hand_errors $shunt] 2e-4] \
         [expr {[tcl::mathfunc::max {*}$errors] > 0.5}] [expr {[tcl::mathfunc::min {*}$errors] < -0.5}]
} -result {ok 1 1}

test position-2.3 {just inside 0.5 % of pitch on either side} -body {
    set shunt [shunt_for 0.49]
    set errors [dict get [bench [fake fake_rout $shunt] $resistive] err_pct_pitch]
    list [close_to $errors [hand_errors $shunt] 2e-4] \
         [expr {[tcl::mathfunc::max {*}$errors] < 0.5}] [expr {[tcl::mathfunc::min {*}$errors] > -0.5}]
} -result {ok 1 1}

# tests/cases/position_swapped_ends.patch reads end B as Ia and end A as Ib.
# The case of position-2.1 must then miss its hand values.
test position-2.4 {the deck with the end currents swapped misses the hand values} -body {
    set folder [run_bench::folder position_bug]
    set copy [file join $folder position.spice]
    file copy $resistive $copy
    exec patch --batch --silent $copy [file join $cases position_swapped_ends.patch]
    set figures [bench [fake fake_rout 1e6] $copy]
    list [expr {[close_to [dict get $figures err_pct_pitch] [hand_errors 1e6] 2e-4] ne "ok"}] \
         [expr {[close_to [dict get $figures centroid_err_pct_pitch] [hand_centroid 1e6] 2e-4] ne "ok"}]
} -result {1 1}

# ==============================================================================
# Quiescent currents
# ==============================================================================

# 5 uA from each of the eight blocks lifts the centre nodes by 330 mV and
# puts 20 uA of DC in each end, more than the pulse itself at the far end.
test position-3.1 {quiescent currents in the chain leave every error unchanged} -body {
    set shunted [bench [fake fake_rout 1e6 fake_iq 5e-6] $resistive]
    set plain [dict get [bench [fake]] err_pct_pitch]
    set lifted [dict get [bench [fake fake_iq 5e-6]] err_pct_pitch]
    list [close_to [dict get $shunted err_pct_pitch] [hand_errors 1e6] 2e-4] \
         [close_to [dict get $shunted centroid_err_pct_pitch] [hand_centroid 1e6] 2e-4] \
         [close_to $lifted $plain 2e-4]
} -result {ok ok ok}

# ==============================================================================
# Headroom
# ==============================================================================

# At half the gain the spread event lifts node 4 by 0.374 V above its rest
# level, and each block's quiescent current lifts nodes 4 and 5 by 66 kohm
# times the current. From 3 uA on, node 4's peak is nearest its limit, so the
# hand headroom is linear in the current there.
proc iq_for {gain headroom} {
    set from [hand_headroom $gain 3e-6]
    set slope [expr {[hand_headroom $gain 4e-6] - $from}]
    expr {3e-6 + ($headroom - $from) / $slope * 1e-6}
}

test headroom-1.1 {node 4 just past out_high gives the negative hand value} -body {
    set iq [iq_for 0.5 -5]
    set figure [dict get [bench [fake fake_gain 0.5 fake_iq $iq] $resistive] headroom_mv]
    list [format %.2f [hand_headroom 0.5 $iq]] [close_to $figure -5 0.05]
} -result {-5.00 ok}

test headroom-1.2 {node 4 just inside out_high gives the positive hand value} -body {
    set iq [iq_for 0.5 5]
    set figure [dict get [bench [fake fake_gain 0.5 fake_iq $iq] $resistive] headroom_mv]
    list [format %.2f [hand_headroom 0.5 $iq]] [close_to $figure 5 0.05]
} -result {5.00 ok}

# A sinking quiescent current puts nodes 4 and 5 at vout_cm - 66 kohm x iq at
# rest, the lowest level of the run.
test headroom-1.3 {nodes 4 and 5 at rest just below out_low} -body {
    set iq [expr {(-0.005 - ($vout_cm - $low)) / 66e3}]
    set figure [dict get [bench [fake fake_gain 0.5 fake_iq $iq] $resistive] headroom_mv]
    list [format %.2f [hand_headroom 0.5 $iq]] [close_to $figure -5 0.05]
} -result {-5.00 ok}

# The ideal block at code 15 lifts node 4 by 1.4375 x 0.521 V.
test headroom-1.4 {the spread event with an ideal block leaves out_high} -body {
    set figure [dict get [bench [fake] $resistive] headroom_mv]
    list [format %.1f [hand_headroom 1 0]] [close_to $figure [hand_headroom 1 0] 0.05]
} -result {-98.5 ok}

# An output that sinks the pulse takes node 4 down by a tenth of 0.748 V, the
# lowest level of the run.
test headroom-1.5 {the dip of a sinking output counts against out_low} -body {
    set figure [dict get [bench [fake fake_gain -0.1] $resistive] headroom_mv]
    list [format %.2f [hand_headroom -0.1 0]] [close_to $figure [hand_headroom -0.1 0] 0.05]
} -result {25.15 ok}

# ==============================================================================
# Failed runs and measures
# ==============================================================================

test fail-1.1 {an ngspice error fails the run} -body {
    bench [dict remove [fake] fake_rout]
} -returnCodes error -match glob -result {position: ngspice*}

test fail-1.2 {a missing figure fails the run} -body {
    run_bench::values position "[string repeat "err_pct_pitch = 0.1\n" 8]centroid_err_pct_pitch = 0.2\n" run.log
} -returnCodes error -result {position: headroom_mv printed 0 times, not 1 (see run.log)}

test fail-1.3 {an eighth input that prints nothing fails the run} -body {
    run_bench::values position "[string repeat "err_pct_pitch = 0.1\n" 7]centroid_err_pct_pitch = 0.2\nheadroom_mv = 3\n" run.log
} -returnCodes error -result {position: err_pct_pitch printed 7 times, not 8 (see run.log)}

test fail-1.4 {no output current is a failed measure, never a number} -body {
    set figures [bench [fake fake_gain 0] $resistive]
    list [lsort -unique [dict get $figures err_pct_pitch]] [dict get $figures centroid_err_pct_pitch]
} -result {failed failed}

cleanupTests
