#!/usr/bin/env tclsh
# ==============================================================================
# noise_breakdown.tcl   input-referred noise of each device
# ==============================================================================
package require Tcl 8.6

namespace eval noise_breakdown {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable bench   benches/noise.spice
    variable limits  signoff/anode_preamp.limits.toml
    variable nodeset sim/nodeset.spice
    variable netlist netlist/anode_preamp.spice
    variable cell    anode_preamp
    variable codes   16

    # sweep points per decade; empty keeps the bench's own
    variable points  {}

    # greatest gap of the device sum or the spectrum integral from inoise_total
    variable agreement_pct 2.0
}

source [file join $noise_breakdown::root sizing files.tcl]
source [file join $noise_breakdown::root sim spice.tcl]

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
proc noise_breakdown::hertz {value} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$value >= 0.999999 * $scale || $unit eq "Hz"} {
            return "[format %.6g [expr {$value / $scale}]] $unit"
        }
    }
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
proc noise_breakdown::describe {corner} {
    set text "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append text ", res [dict get $corner res], cap [dict get $corner cap]"
    } else {
        append text ", res and cap typical"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------------------

# The cards of one section of a model library, with whole paths, and the
# sections that it calls written out.
proc noise_breakdown::section {path name} {
    if {[catch {files::slurp $path} text]} {
        error "cannot read the model library $path"
    }
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {$first eq ".endl"} {
            return $cards
        }
        set target [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
        switch -- $first {
            .include - .inc {
                lappend cards ".include $target"
            }
            .lib {
                lappend cards {*}[section $target [lindex $words 2]]
            }
            default {
                if {[string index $first 0] eq "."} {
                    lappend cards [string trim $line]
                }
            }
        }
    }
    if {$inside} {
        error "section $name of $path has no .endl"
    }
    error "section $name is not in $path"
}

# The kit pairs its passive corners with typical transistors only, so the
# process section is written out with its passive files swapped.
proc noise_breakdown::models {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set cards [section $library [dict get $corner process]]

    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        set swaps [list \
            parameters_res_nom         parameters_res_$res \
            parameters_cap_nom         parameters_cap_$cap \
            res_typical__cap_typical   res_${res}__cap_${cap}]
        set text [join $cards \n]
        foreach {typical chosen} $swaps {
            if {[string first $typical $text] < 0} {
                error "section [dict get $corner process] of $library names no $typical to replace"
            }
        }
        set cards [split [string map $swaps $text] \n]
    }

    foreach card $cards {
        if {[regexp {^\.include (\S+)$} $card -> target] && ![file isfile $target]} {
            error "missing model file $target"
        }
    }
    return $cards
}

proc noise_breakdown::header {corner} {
    set lines [models $corner]
    lappend lines ".option seed=1 wnflag=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

# Continuation lines joined onto their card
proc noise_breakdown::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# "v(out) src dec 50 1k 100meg ?summary?" as a dict
proc noise_breakdown::noise_spec {text} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*,\s*} $text ,]]
    if {[llength $words] ni {6 7}} {
        error "cannot read the noise analysis '$text'"
    }
    lassign $words output source sweep points start stop
    if {![regexp -nocase {^v\(([^,()]+)(?:,([^,()]+))?\)$} $output -> node reference]} {
        error "the noise output '$output' is not a node voltage v(node) or v(node,ref)"
    }
    if {[string tolower $sweep] ni {dec oct lin}} {
        error "the noise sweep '$sweep' is not dec, oct or lin"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "the noise sweep has '$points' points"
    }
    set node [string tolower $node]
    set reference [string tolower $reference]
    set signal [expr {$reference eq "" ? "v($node)" : "(v($node)-v($reference))"}]
    return [dict create output [string tolower $output] source [string tolower $source] \
        sweep "$sweep $points $start $stop" signal $signal]
}

# Instances of the subcircuits that the given files define, by scope; the top
# level is the scope "".
proc noise_breakdown::hierarchy {paths} {
    set tree [dict create "" {}]
    set seen {}
    while {[llength $paths]} {
        set paths [lassign $paths path]
        set path [file normalize $path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        if {[catch {files::slurp $path} text]} {
            error "cannot read $path"
        }
        set scopes [list ""]
        set control 0
        foreach card [cards $text] {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $card] =]]
            set first [lindex $words 0]
            set target [string trim [lindex [regexp -all -inline {\S+} $card] 1] {"'}]
            if {$first eq ".control"} {
                set control 1
            } elseif {$first eq ".endc"} {
                set control 0
            }
            if {$control || $first eq "" || [string index $first 0] eq "*"} {
                continue
            }
            switch -glob -- $first {
                .subckt {
                    lappend scopes [lindex $words 1]
                    if {![dict exists $tree [lindex $words 1]]} {
                        dict set tree [lindex $words 1] {}
                    }
                }
                .ends {
                    set scopes [lrange $scopes 0 end-1]
                }
                .include - .inc {
                    if {[info exists ::env(PDK_ROOT)] && [string first $::env(PDK_ROOT) $target] == 0} {
                        continue
                    }
                    lappend paths [file join [file dirname $path] $target]
                }
                x* {
                    set end [lsearch -exact $words params:]
                    if {$end >= 0} {
                        set words [lrange $words 0 $end-1]
                    }
                    set plain [lsearch -all -inline -not -glob $words *=*]
                    dict set tree [lindex $scopes end] $first [lindex $plain end]
                }
            }
        }
    }
    return $tree
}

# The device that a noise generator of ngspice belongs to: its instance path
# down to the first instance that is not of a subcircuit defined in the
# project's files (a kit cell or a primitive).
proc noise_breakdown::device_of {engine tree} {
    set parts [split [string tolower $engine] .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1} {
        set parts [lrange $parts 1 end]
    }
    set scope ""
    set index 0
    foreach part $parts {
        if {![dict exists $tree $scope $part]} {
            break
        }
        set cell [dict get $tree $scope $part]
        if {![dict exists $tree $cell]} {
            break
        }
        set scope $cell
        incr index
    }
    return [join [lrange $parts 0 $index] .]
}

# ------------------------------------------------------------------------------
# Run decks
# ------------------------------------------------------------------------------

# ngspice keeps the spectrum of each generator only when the noise command
# ends with a summary count, so the count 1 is added to the bench's command.
proc noise_breakdown::control {spec} {
    variable points
    set source [dict get $spec source]
    if {$points ne ""} {
        dict set spec sweep [lreplace [dict get $spec sweep] 1 1 $points]
    }
    return [join [list \
        .control \
        "set num_threads=1" \
        "set filetype=ascii" \
        "noise [dict get $spec output] $source [dict get $spec sweep] 1" \
        "setplot noise1" \
        "write spectra.raw all" \
        "setplot noise2" \
        "write totals.raw all" \
        "" \
        "* transfer at 1 kHz per unit of the source's AC magnitude" \
        "ac lin 1 1k 1k" \
        "let gain_1k = mag([dict get $spec signal])/@$source\[acmag\]" \
        "print gain_1k" \
        .endc] \n]
}

# The noise bench at one code, with the project's cell netlist and node guesses
proc noise_breakdown::block_deck {corner code netlist cell} {
    variable root
    variable bench
    variable nodeset
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "code must be a whole number from 0 to [expr {$codes - 1}], got '$code'"
    }
    set path [file join $root $bench]
    if {[catch {files::slurp $path} text]} {
        error "cannot read the noise bench $path"
    }
    if {[catch {files::slurp $netlist} cells]} {
        error "cannot read the netlist $netlist"
    }
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string tolower $cell]\\s" [string tolower $cells]]} {
        error "[spice::shown $netlist] defines no subcircuit $cell"
    }

    set body {}
    set spec {}
    set control 0
    set coded 0
    set placed 0
    foreach card [lrange [cards $text] 1 end] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
            continue
        }
        if {$first eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            if {$first eq "noise"} {
                if {$spec ne ""} {
                    error "the noise bench runs more than one noise analysis"
                }
                set spec [noise_spec [lrange $words 1 end]]
            }
            continue
        }
        if {$first eq ".end"} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+code\s*=} $card]} {
            set card ".param code = $code"
            incr coded
        }
        if {[string index $first 0] eq "x"} {
            set card [join [lreplace $words end end $cell]]
            incr placed
        }
        lappend body $card
    }
    if {$spec eq ""} {
        error "the noise bench $bench runs no noise analysis"
    }
    if {$coded != 1} {
        error "the noise bench $bench sets the parameter code $coded times, not once"
    }
    if {$placed != 1} {
        error "the noise bench $bench places $placed subcircuits, not one"
    }

    set lines [list "* noise breakdown of $cell at code $code" [header $corner] \
        ".include [file join $root $nodeset]" ".include [file normalize $netlist]" {*}$body \
        [control $spec] .end]
    return [join $lines \n]\n
}

# A whole deck of a candidate stage with its own .noise card
proc noise_breakdown::candidate_deck {corner path} {
    if {[catch {files::slurp $path} text]} {
        error "cannot read the deck $path"
    }
    set folder [file dirname [file normalize $path]]
    set cards [cards $text]
    set body {}
    set spec {}
    foreach card [lrange $cards 1 end] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        switch -- $first {
            .control {
                error "the deck $path has a .control block; give its analysis as one .noise card"
            }
            .lib {
                error "the deck $path loads a model library; the probe loads the kit at the corner"
            }
            .temp {
                error "the deck $path sets .temp; the temperature is the corner's"
            }
            .noise {
                if {$spec ne ""} {
                    error "the deck $path has more than one .noise card"
                }
                set spec [noise_spec [lrange $words 1 end]]
                continue
            }
            .end {
                continue
            }
            .include - .inc {
                set target [string trim [lindex $words 1] {"'}]
                set card ".include [file join $folder $target]"
            }
        }
        lappend body $card
    }
    if {$spec eq ""} {
        error "the deck $path has no .noise card"
    }
    set lines [list [lindex $cards 0] [header $corner] {*}$body [control $spec] .end]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
proc noise_breakdown::simulate {folder text} {
    # Only the probe's own files are cleared, as -folder may name any folder.
    file mkdir $folder
    foreach name {.spiceinit run.spice run.log spectra.raw totals.raw} {
        file delete [file join $folder $name]
    }
    files::spit [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    files::spit [file join $folder run.spice] $text

    # Line buffering keeps ngspice's notes on stderr in order with its output.
    set log [file join $folder run.log]
    set status [catch {
        exec env SPICE_USERINIT_DIR=$folder sh -c {cd "$1" && exec stdbuf -oL ngspice -b run.spice} sh $folder \
            > $log 2>@1
    } message]
    return [spice::check_run $log $status $message]
}

proc noise_breakdown::gain {output log} {
    set found [regexp -all -inline -line {^gain_1k\s*=\s*(\S+)\s*$} $output]
    if {[llength $found] != 2} {
        error "ngspice printed gain_1k [expr {[llength $found] / 2}] times, not once (see $log)"
    }
    set value [lindex $found 1]
    if {![spice::is_number $value] || !($value > 0)} {
        error "the gain at 1 kHz is '$value' (see $log)"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

# Each interval between sweep points is integrated as a power law, a straight
# line on log-log axes, which is the rule ngspice uses for its totals. An
# interval with a zero end is integrated as a trapezoid.
#
# ngspice refers a whole interval to the input by the gain at its upper end,
# where these densities are referred point by point, so the two totals part by
# a few tenths of a percent where the gain moves within the band.
proc noise_breakdown::interval {f1 s1 f2 s2} {
    if {$s1 <= 0 || $s2 <= 0 || $s1 == $s2} {
        return [expr {($s1 + $s2) / 2.0 * ($f2 - $f1)}]
    }
    set ratio [expr {double($f2) / $f1}]
    set slope [expr {log(double($s2) / $s1) / log($ratio)}]
    if {abs($slope + 1) < 1e-9} {
        return [expr {$s1 * $f1 * log($ratio)}]
    }
    expr {$s1 * $f1 / ($slope + 1) * (pow($ratio, $slope + 1) - 1)}
}

proc noise_breakdown::integrate {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "cannot integrate [llength $densities] densities over [llength $frequencies] frequencies"
    }
    set sum 0.0
    set last ""
    foreach f $frequencies s $densities {
        if {$s < 0} {
            error "negative noise density $s at $f Hz"
        }
        if {$last ne ""} {
            lassign $last f0 s0
            if {!($f > $f0)} {
                error "the frequencies do not rise at $f Hz"
            }
            set sum [expr {$sum + [interval $f0 $s0 $f $s]}]
        }
        set last [list $f $s]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

# Per-device vectors of ngspice are onoise_NAME or onoise.NAME, and those of
# one generator add _GENERATOR or .GENERATOR to the name of their device.
# Returns each device of ngspice with the vectors to integrate: its
# generators, or its own vector where it has none.
proc noise_breakdown::generators {names} {
    set engines {}
    foreach name $names {
        if {$name ne "onoise_spectrum" && [regexp {^onoise[._](.+)$} $name -> engine]} {
            dict set engines $engine $name
        }
    }
    set found {}
    set parts {}
    dict for {engine name} $engines {
        if {[regexp {^(.+)[._][^._]+$} $engine -> owner] && [dict exists $engines $owner]} {
            dict lappend parts $owner $name
        } else {
            dict set found $engine [list $name]
        }
    }
    dict for {engine names} $parts {
        dict set found $engine $names
    }
    return $found
}

# Input-referred noise power of each device, in A^2, from the spectra of the
# noise1 plot. The transfer is the one of ngspice's inoise, |H|^2 =
# onoise^2 / inoise^2 at each frequency. Each generator is integrated on its
# own, as ngspice does for inoise_total.
proc noise_breakdown::breakdown {spectra tree} {
    set frequencies [spice::vector $spectra frequency]
    set input  [spice::vector $spectra inoise_spectrum]
    set output [spice::vector $spectra onoise_spectrum]
    set type [lindex [dict get $spectra types] [lsearch -exact [dict get $spectra names] inoise_spectrum]]
    if {$type ne "current-density"} {
        error "inoise_spectrum is $type, not current-density; the source of the noise analysis must be a current source"
    }
    set transfer {}
    foreach f $frequencies in $input out $output {
        if {!($in > 0) || !($out > 0)} {
            error "zero noise at $f Hz (inoise $in, onoise $out), so the transfer is unknown there"
        }
        lappend transfer [expr {double($out) * $out / ($in * $in)}]
    }

    set engines [generators [dict get $spectra names]]
    if {![dict size $engines]} {
        error "the plot '[dict get $spectra plot]' holds no per-device noise vector"
    }
    set devices {}
    dict for {engine names} $engines {
        set device [device_of $engine $tree]
        if {![dict exists $devices $device]} {
            dict set devices $device 0.0
        }
        foreach name $names {
            set densities {}
            foreach density [spice::vector $spectra $name] gain $transfer {
                lappend densities [expr {double($density) * $density / $gain}]
            }
            dict set devices $device [expr {[dict get $devices $device] + [integrate $frequencies $densities]}]
        }
    }
    return $devices
}

# Largest first, then by name
proc noise_breakdown::ranked {devices} {
    set rows {}
    dict for {device power} $devices {
        lappend rows [list $device $power]
    }
    lsort -index 1 -real -decreasing [lsort -index 0 $rows]
}

proc noise_breakdown::agree {what value reference} {
    variable agreement_pct
    if {!($reference > 0)} {
        error "ngspice's inoise_total is $reference"
    }
    set gap [expr {100.0 * ($value / $reference - 1)}]
    if {abs($gap) > $agreement_pct} {
        error [format "%s %.4g A differs from ngspice's inoise_total %.4g A by %+.2f %%, more than %g %%" \
            $what $value $reference $gap $agreement_pct]
    }
    return $gap
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc noise_breakdown::options {arguments} {
    variable root
    variable limits
    variable netlist
    variable cell
    set known {-corner -code -netlist -cell -deck -limits -folder -points}
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join $known {, }], each with a value"
    }
    set settings [dict create -netlist [file join $root $netlist] -cell $cell -limits [file join $root $limits]]
    set given {}
    foreach {option value} $arguments {
        if {$option ni $known} {
            error "unknown option '$option' (known: $known)"
        }
        if {$option in {-netlist -deck -limits -folder}} {
            set value [file normalize $value]
        }
        dict set settings $option $value
        lappend given $option
    }
    if {"-corner" ni $given} {
        error "-corner is required"
    }
    if {"-deck" in $given} {
        foreach option {-code -netlist -cell} {
            if {$option in $given} {
                error "$option does not apply to a whole deck given with -deck"
            }
        }
    } elseif {"-code" ni $given} {
        error "-code is required unless -deck is given"
    }
    return $settings
}

proc noise_breakdown::measure {folder deck} {
    set output  [simulate $folder $deck]
    set spectra [spice::read_raw [file join $folder spectra.raw]]
    set totals  [spice::read_raw [file join $folder totals.raw]]
    set gain    [gain $output [spice::shown [file join $folder run.log]]]
    set devices [breakdown $spectra [hierarchy [list [file join $folder run.spice]]]]

    set power 0.0
    dict for {device value} $devices {
        set power [expr {$power + $value}]
    }
    set frequencies [spice::vector $spectra frequency]
    set spectrum {}
    foreach density [spice::vector $spectra inoise_spectrum] {
        lappend spectrum [expr {double($density) * $density}]
    }
    set reference [lindex [spice::vector $totals inoise_total] 0]
    agree "the integral of inoise_spectrum" [expr {sqrt([integrate $frequencies $spectrum])}] $reference
    set gap [agree "the device sum" [expr {sqrt($power)}] $reference]

    return [dict create devices $devices power $power inoise $reference gap $gap \
        onoise [lindex [spice::vector $totals onoise_total] 0] gain $gain \
        points [llength $frequencies] start [lindex $frequencies 0] stop [lindex $frequencies end]]
}

proc noise_breakdown::report {title result} {
    dict with result {}
    set lines [list $title [format "%-28s %16s %9s" device contribution_nA share_%]]
    foreach row [ranked $devices] {
        lassign $row device value
        lappend lines [format "%-28s %16.3f %9.2f" $device [expr {sqrt($value) * 1e9}] \
            [expr {$power > 0 ? 100.0 * $value / $power : 0.0}]]
    }
    lappend lines \
        [format "%-28s %16.3f %9.2f   sum of the devices, power law between %d points, %s to %s" \
            total [expr {sqrt($power) * 1e9}] 100.0 $points [hertz $start] [hertz $stop]] \
        [format "%-28s %16.3f %9s   ngspice inoise_total, the sum is %+.3f %% off" \
            "total inoise_total" [expr {$inoise * 1e9}] "" $gap] \
        [format "%-28s %16.3f %9s   onoise_total over the gain at 1 kHz, %.6g V/A" \
            "total onoise/gain" [expr {$onoise / $gain * 1e9}] "" $gain]
    return [join $lines \n]
}

proc noise_breakdown::run {arguments} {
    variable root
    variable points
    set settings [options $arguments]
    set name [dict get $settings -corner]

    # A peaked response needs a denser sweep than the bench's for the two
    # integrals to agree.
    if {[dict exists $settings -points]} {
        set points [dict get $settings -points]
        if {![string is integer -strict $points] || $points < 1} {
            error "-points must be a whole number of at least 1, got '$points'"
        }
    }
    set corner [spice::corner [dict get $settings -limits] $name]

    if {[dict exists $settings -deck]} {
        set path [dict get $settings -deck]
        set deck [candidate_deck $corner $path]
        set subject "deck [spice::shown $path]"
        set tag "$name-[file rootname [file tail $path]]"
    } else {
        set code [dict get $settings -code]
        set path [dict get $settings -netlist]
        set deck [block_deck $corner $code $path [dict get $settings -cell]]
        set subject "code $code, netlist [spice::shown $path]"
        set tag "$name-$code"
    }
    set folder [file join $root build noise_breakdown $tag]
    if {[dict exists $settings -folder]} {
        set folder [dict get $settings -folder]
    }

    set result [measure $folder $deck]
    report "corner $name ([describe $corner]), $subject, ngspice -b run.spice in [spice::shown $folder]" $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise_breakdown::run $::argv} message]} {
        puts stderr "noise_breakdown: $message"
        exit 1
    }
    puts $message
}
