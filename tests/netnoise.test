# ==============================================================================
# netnoise.test   position noise of the charge-division network
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sizing netnoise.tcl]
source $script

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected"
}

# The printed example: n 8, Vchmax 2.6 V, 150 MHz
set example {8 2.6 150e6}

# ==============================================================================
# Hand calculations
# ==============================================================================

# K 1, R 1 kohm, n 8, Vchmax 1 V, 1 MHz, 300 K: the sum of currents is
# 1 V / 1 kohm = 1 mA, the horizontal chains are 9 resistors of 100 ohm and the
# vertical ones 9 of 1 kohm.
test netnoise-1.1 {sum of currents} -body {
    near [netnoise::sum_current 1 1e3 1] 1e-3 1e-12
} -result ok

test netnoise-1.2 {dX at one point} -body {
    near [netnoise::dx 1 1e3 8 1 1e6 300] \
        [expr {sqrt(8 * 4 * 1.380649e-23 * 300 * 1e6 / (9 * 100.0) / 1e-3 ** 2)}] 1e-12
} -result ok

test netnoise-1.3 {dY at the same point} -body {
    near [netnoise::dy 1 1e3 8 1 1e6 300] \
        [expr {sqrt(8 * 4 * 4 * 1.380649e-23 * 300 * 1e6 / (9 * 1000.0) / 1e-3 ** 2)}] 1e-12
} -result ok

test netnoise-1.4 {T is 300 K when not given} -body {
    expr {[netnoise::dx 1 1e3 8 1 1e6] == [netnoise::dx 1 1e3 8 1 1e6 300]}
} -result 1

test netnoise-1.5 {the X pitch is 2/(n+1)} -body {
    near [netnoise::pitch 8] [expr {2.0 / 9}] 1e-12
} -result ok

# ==============================================================================
# Back-solve
# ==============================================================================

test netnoise-2.1 {the back-solved K reproduces its target} -body {
    set K [netnoise::solve_k 2.5e-4 6.6e3 {*}$example]
    list [near [netnoise::dx $K 6.6e3 {*}$example] 2.5e-4 1e-12] [near $K 1.70 0.01]
} -result {ok ok}

test netnoise-2.2 {that K gives about 0.97E-4 at 1 kohm} -body {
    set K [netnoise::solve_k 2.5e-4 6.6e3 {*}$example]
    near [netnoise::dx $K 1e3 {*}$example] 0.97e-4 0.01
} -result ok

test netnoise-2.3 {a target of 0 fails} -body {
    netnoise::solve_k 0 6.6e3 {*}$example
} -returnCodes error -result {dX must be above 0, got 0}

# ==============================================================================
# Limits
# ==============================================================================

# Each argument at its limit fails, and just inside it gives a figure.
test netnoise-3.1 {R of 0 fails, a small R does not} -body {
    list [catch {netnoise::dx 1 0 8 1 1e6} message] $message \
        [string is double -strict [netnoise::dx 1 1e-6 8 1 1e6]]
} -result {1 {R must be above 0, got 0} 1}

test netnoise-3.2 {n of 0 fails, n of 1 does not} -body {
    list [catch {netnoise::dx 1 1e3 0 1 1e6} message] $message \
        [string is double -strict [netnoise::dx 1 1e3 1 1 1e6]]
} -result {1 {n must be at least 1, got 0} 1}

test netnoise-3.3 {Vchmax of 0 fails, a small Vchmax does not} -body {
    list [catch {netnoise::dx 1 1e3 8 0 1e6} message] $message \
        [string is double -strict [netnoise::dx 1 1e3 8 1e-6 1e6]]
} -result {1 {Vchmax must be above 0, got 0} 1}

test netnoise-3.4 {df of 0 fails, a small df does not} -body {
    list [catch {netnoise::dx 1 1e3 8 1 0} message] $message \
        [string is double -strict [netnoise::dx 1 1e3 8 1 1e-6]]
} -result {1 {df must be above 0, got 0} 1}

test netnoise-3.5 {T of 0 fails, a small T does not} -body {
    list [catch {netnoise::dx 1 1e3 8 1 1e6 0} message] $message \
        [string is double -strict [netnoise::dx 1 1e3 8 1 1e6 1e-6]]
} -result {1 {T must be above 0, got 0} 1}

test netnoise-3.6 {K of 0 fails, a small K does not} -body {
    list [catch {netnoise::dx 0 1e3 8 1 1e6} message] $message \
        [string is double -strict [netnoise::dx 1e-6 1e3 8 1 1e6]]
} -result {1 {K must be above 0, got 0} 1}

test netnoise-3.7 {dY checks its arguments too} -body {
    netnoise::dy 1 -1e3 8 1 1e6
} -returnCodes error -result {R must be above 0, got -1e3}

# ==============================================================================
# Garbled arguments
# ==============================================================================

test netnoise-4.1 {a resistance that is not a number fails} -body {
    netnoise::dx 1 6k6 8 1 1e6
} -returnCodes error -result {R must be a finite number, got '6k6'}

test netnoise-4.2 {a fractional n fails} -body {
    netnoise::dx 1 1e3 8.5 1 1e6
} -returnCodes error -result {n must be a whole number, got '8.5'}

test netnoise-4.3 {NaN fails} -body {
    netnoise::dx 1 1e3 8 NaN 1e6
} -returnCodes error -result {Vchmax must be a finite number, got 'NaN'}

# ==============================================================================
# Report
# ==============================================================================

test netnoise-5.1 {the report names K and the default temperature, and exits 0} -body {
    set text [exec [info nameofexecutable] $script]
    list [regexp {K = 1\.70\d\d} $text] [regexp {300 K \(default} $text] [regexp {pitch is one interval} $text]
} -result {1 1 1}

test netnoise-5.2 {a given temperature is reported as given} -body {
    regexp {77 K \(given\)} [exec [info nameofexecutable] $script -T 77]
} -result 1

test netnoise-5.3 {a bad argument exits non-zero with the reason} -body {
    exec [info nameofexecutable] $script -df 0
} -returnCodes error -result {netnoise: df must be above 0, got 0}

test netnoise-5.4 {an unknown option fails} -body {
    exec [info nameofexecutable] $script -R 1e3
} -returnCodes error -match glob -result {netnoise: unknown option '-R'*}

test netnoise-5.5 {an option without its value fails} -body {
    exec [info nameofexecutable] $script -T
} -returnCodes error -match glob -result {netnoise: options come in pairs*}

cleanupTests
