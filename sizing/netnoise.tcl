#!/usr/bin/env tclsh
# ==============================================================================
# netnoise.tcl   thermal position noise of the charge-division network
# ==============================================================================
package require Tcl 8.6

namespace eval netnoise {
    variable boltzmann 1.380649e-23
    variable document  {"ASIC front-end for Position Sensitive SiPM and Vacuum PMT with gain adjustment and depth of interaction measurement", slides "Impact Position Calculation"}

    # conditions of the printed examples, and the examples themselves
    variable defaults {n 8 vchmax 2.6 df 150e6 T 300}
    variable fit      {R 6.6e3 dx 2.5e-4 pitch_pct 0.12}
    variable check    {R 1e3   dx 1e-4   pitch_pct 0.04}
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
proc netnoise::positive {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name must be a finite number, got '$value'"
    }
    if {!($value > 0)} {
        error "$name must be above 0, got $value"
    }
    return $value
}

proc netnoise::chains {n} {
    if {![string is integer -strict $n]} {
        error "n must be a whole number, got '$n'"
    }
    if {$n < 1} {
        error "n must be at least 1, got $n"
    }
    return $n
}

# ------------------------------------------------------------------------------
# Formulas
# ------------------------------------------------------------------------------

# Ia + Ib + Ic + Id = Vchmax / (K R)
proc netnoise::sum_current {K R vchmax} {
    positive K $K
    positive R $R
    positive Vchmax $vchmax
    expr {double($vchmax) / ($K * $R)}
}

# i_n^2 of one chain of n+1 resistors of value R
proc netnoise::chain_noise {R n df T} {
    variable boltzmann
    positive R $R
    chains $n
    positive df $df
    positive T $T
    expr {4 * $boltzmann * $T * $df / (($n + 1) * double($R))}
}

proc netnoise::vertical_noise {R n df {T 300}} {
    chain_noise $R $n $df $T
}

# The horizontal chains are built of R/10.
proc netnoise::horizontal_noise {R n df {T 300}} {
    positive R $R
    chain_noise [expr {$R / 10.0}] $n $df $T
}

# dX^2 = 8 i_nH^2 / (sum I)^2
proc netnoise::dx {K R n vchmax df {T 300}} {
    set sum [sum_current $K $R $vchmax]
    expr {sqrt(8 * [horizontal_noise $R $n $df $T] / ($sum * $sum))}
}

# dY^2 = 4 n i_nV^2 / (sum I)^2
proc netnoise::dy {K R n vchmax df {T 300}} {
    set sum [sum_current $K $R $vchmax]
    expr {sqrt(4 * $n * [vertical_noise $R $n $df $T] / ($sum * $sum))}
}

# dX grows linearly with K, so one evaluation at K = 1 gives the K of a target.
proc netnoise::solve_k {target R n vchmax df {T 300}} {
    positive dX $target
    expr {$target / [dx 1.0 $R $n $vchmax $df $T]}
}

# X runs from -1 to +1 over the n+1 resistor intervals of a chain.
proc netnoise::pitch {n} {
    chains $n
    expr {2.0 / ($n + 1)}
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc netnoise::options {arguments} {
    variable defaults
    set settings $defaults
    set given {}
    if {[llength $arguments] % 2} {
        error "options come in pairs: -n, -vchmax, -df and -T, each with a value"
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $name]} {
            error "unknown option '$option' (known: -n -vchmax -df -T)"
        }
        dict set settings $name $value
        lappend given $name
    }
    chains [dict get $settings n]
    foreach {name label} {vchmax Vchmax df df T T} {
        positive $label [dict get $settings $name]
    }
    return [list $settings $given]
}

proc netnoise::report {arguments} {
    variable document
    variable fit
    variable check
    lassign [options $arguments] settings given
    dict with settings {}
    set K     [solve_k [dict get $fit dx] [dict get $fit R] $n $vchmax $df $T]
    set width [pitch $n]
    set origin [expr {"T" in $given ? "given" : "default, -T sets it"}]

    puts "Charge-division network thermal noise"
    puts "Formulas from $document."
    puts ""
    puts [format "  %-22s %s" "chains n" $n]
    puts [format "  %-22s %s V" "Vchmax" $vchmax]
    puts [format "  %-22s %s MHz" "bandwidth df" [expr {$df / 1e6}]]
    puts [format "  %-22s %s K (%s)" "temperature T" $T $origin]
    puts [format "  %-22s 2/(n+1) = %.4f" "pitch in X" $width]
    puts "  X runs from -1 to +1 over the n+1 resistor intervals of a chain, so the pitch is one interval."
    puts ""
    puts [format "K back-solved from the printed dX = %.2E at R = %.1f kohm: K = %.4f" \
        [dict get $fit dx] [expr {[dict get $fit R] / 1e3}] $K]
    puts ""

    set rule [string repeat - 96]
    puts [format "%-8s %-10s %-10s %-10s %-8s %-8s %-10s %-10s %s" \
        "R kohm" "sum I uA" "dX" "printed" "ratio" "diff %" "dX/pitch%" "printed %" "dY"]
    puts $rule
    foreach example [list $fit $check] {
        set R       [dict get $example R]
        set printed [dict get $example dx]
        set value   [dx $K $R $n $vchmax $df $T]
        puts [format "%-8.1f %-10.1f %-10.3E %-10.2E %-8.4f %-8.2f %-10.4f %-10.2f %.3E" \
            [expr {$R / 1e3}] [expr {[sum_current $K $R $vchmax] * 1e6}] $value $printed \
            [expr {$value / $printed}] [expr {100 * ($value / $printed - 1)}] \
            [expr {100 * $value / $width}] [dict get $example pitch_pct] \
            [dy $K $R $n $vchmax $df $T]]
    }
    puts $rule
    puts "The 6.6 kohm row reproduces its printed dX by construction; the 1 kohm row is the check."
    puts "dX and dY are in the normalized coordinates of the document; dY/dX = sqrt(n/20) at any K and R."
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {netnoise::report $::argv} message]} {
        puts stderr "netnoise: $message"
        exit 1
    }
}
