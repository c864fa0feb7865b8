#!/usr/bin/env tclsh
# ==============================================================================
# loop.tcl   loop and mismatch benches with the Tian probe
# ==============================================================================
package require Tcl 8.6

namespace eval loop {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cell   anode_preamp
    variable codes  16
    variable levels {"at rest" "at the anode peak"}

    # break point of each loop
    variable rules {
        regulation {
            label   M1
            model   {^(sky130_fd_pr__)?nfet_05v0_nvt$}
            kind    nfet_05v0_nvt
            on      {drain source}
            pattern {^in(__.*)?$}
            place   IN
            channel any
        }
        servo {
            label   "the servo's sensing device"
            model   {^(sky130_fd_pr__)?nfet_01v8_lvt$}
            kind    nfet_01v8_lvt
            on      {gate}
            pattern {^d1(__.*)?$}
            place   D1
            channel one
        }
    }
}

source [file join $loop::root sim spice.tcl]

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
proc loop::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc loop::slurp {path} {
    if {![file isfile $path]} {
        error "cannot read $path"
    }
    return [files::slurp $path]
}

# Continuation lines are joined to the card they continue.
proc loop::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim $rest]"
        } else {
            lappend cards [string trimright $line]
        }
    }
    return $cards
}

# Nets and model of an X card: the model is the last word before the first
# name=value.
proc loop::device {card} {
    set words [regexp -all -inline {\S+} $card]
    set last [expr {[llength $words] - 1}]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} {
            set last [expr {$i - 1}]
            break
        }
    }
    return [list [lrange $words 1 $last-1] [lindex $words $last]]
}

# ------------------------------------------------------------------------------
# Probe insertion
# ------------------------------------------------------------------------------

# A rule picks every device of its model in the cell with one of its named
# terminals on the rule's net, or on a piece NET__* of it in an RC
# extraction, which writes one device per finger: M1 by its drain or source
# on IN, the servo's sensing device by its gate on D1. The fingers must share
# one gate net (pieces NET__* count as NET), and that net must appear by its
# own name on a card other than the fingers. The servo's fingers must also
# share one channel, drain and source in either order, since any two devices
# gated on D1 share their gate net. All finger gates move to the new node
# tian_y, and the probe sits between tian_y and the gate net. No such device,
# or fingers that differ, stops the run, since the break would be a guess.
proc loop::with_probe {cards rule} {
    variable cell
    dict with rule {}

    set start -1
    set finish -1
    set depth 0
    for {set i 0} {$i < [llength $cards]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $cards $i]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$start < 0 && [string tolower [lindex $words 1]] eq $cell} {
                set start $i
                set depth 0
            }
            incr depth
        } elseif {$first eq ".ends" && $start >= 0 && $finish < 0} {
            incr depth -1
            if {$depth == 0} {
                set finish $i
            }
        }
    }
    if {$start < 0} {
        error "the netlist holds no .subckt $cell"
    }
    if {$finish < 0} {
        error "the .subckt $cell of the netlist has no .ends"
    }

    set found {}
    for {set i [expr {$start + 1}]} {$i < $finish} {incr i} {
        set card [lindex $cards $i]
        if {[regexp -nocase {\ytian_[xy]\y|^\s*[vi]tian} $card]} {
            error "the cell already uses a name of the probe: $card"
        }
        if {![regexp -nocase {^\s*x} $card]} {
            continue
        }
        lassign [device $card] nets name
        if {![regexp -nocase $model $name]} {
            continue
        }
        if {[llength $nets] != 4} {
            error "cannot read the device card: $card"
        }
        foreach terminal $on {
            set index [lsearch {drain gate source} $terminal]
            if {[regexp -nocase $pattern [lindex $nets $index]]} {
                lappend found $i
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "$label must be the $kind with [join $on { or }] on $place, found 0"
    }

    # one gate net, and one channel where the rule asks, for all fingers
    set names {}
    set bases {}
    set channels {}
    foreach index $found {
        set words [regexp -all -inline {\S+} [lindex $cards $index]]
        lappend names [lindex $words 0]
        set pieces [lmap word [lrange $words 1 3] {regsub {__.*$} $word {}}]
        lappend bases [lindex $pieces 1]
        lappend channels [lsort [string tolower [lreplace $pieces 1 1]]]
    }
    set gate [lindex $bases 0]
    foreach base $bases {
        if {![string equal -nocase $base $gate]} {
            error "the $kind devices on $place have different gate nets ([lsort -unique $bases]): $names"
        }
    }
    if {$channel eq "one" && [llength [lsort -unique $channels]] > 1} {
        set differ [join [lsort -unique $channels] ", "]
        error "$label is not one device: the $kind devices on $place have different channels ($differ): $names"
    }

    # the net must reach the rest of the loop by some card other than the fingers
    set named 0
    for {set i [expr {$start + 1}]} {$i < $finish} {incr i} {
        if {$i in $found} {
            continue
        }
        set words [regexp -all -inline {\S+} [lindex $cards $i]]
        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $gate]} {
                set gate $word
                set named 1
            }
        }
    }
    if {!$named} {
        error "the gate net $gate of $label does not appear by its own name on a card other than $label"
    }

    foreach index $found {
        set words [regexp -all -inline {\S+} [lindex $cards $index]]
        lset words 2 tian_y
        set cards [lreplace $cards $index $index [join $words]]
    }
    set probe [list \
        "* Tian probe at the gate of $label, old gate net $gate" \
        "Vtianlink $gate tian_x 0" \
        "Vtian tian_y tian_x dc 0 ac {tian_v}" \
        "Itian 0 tian_x dc 0 ac {tian_i}"]
    return [list [linsert $cards $finish {*}$probe] [join $names] $gate]
}

# ------------------------------------------------------------------------------
# Figures of the mc bench
# ------------------------------------------------------------------------------

# The limit_* parameters that the bench generator wrote from the limits file
proc loop::deck_limits {text names} {
    set limits {}
    foreach name $names {
        if {![regexp -line "^\\.param\\s+limit_$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
            error "the mc deck sets no number for limit_$name"
        }
        dict set limits $name $value
    }
    return $limits
}

# Lines NAME = VALUE of a log, counted against what the bench must print
proc loop::printed {text counts source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    dict for {name count} $counts {
        set values [expr {[dict exists $found $name] ? [dict get $found $name] : {}}]
        if {[llength $values] != $count} {
            error "ngspice printed $name [llength $values] times, not $count (see $source)"
        }
    }
    return $found
}

# A number that comparisons can judge: nan and inf are not.
proc loop::finite {value} {
    expr {[string is double -strict $value] && $value == $value && $value > -Inf && $value < Inf}
}

# ok is 1 only when every value is a number within its row's limits. A failed
# measure counts as a miss, never as a pass.
proc loop::mc_ok {values limits} {
    set rules {
        zin_ohm {zin_max {} }
        bw_mhz  {{} bw_min}
        dnl_lsb {dnl_max dnl_min}
    }
    foreach {name rule} $rules {
        lassign $rule upper lower
        if {![dict exists $values $name] || ![llength [dict get $values $name]]} {
            error "no $name values to judge"
        }
        foreach value [dict get $values $name] {
            if {![finite $value]} {
                return 0
            }
            if {$upper ne "" && $value > [dict get $limits $upper]} {
                return 0
            }
            if {$lower ne "" && $value < [dict get $limits $lower]} {
                return 0
            }
        }
    }
    return 1
}

# Greatest zin, least bw and the dnl farthest from 0, for the report
proc loop::mc_extremes {values} {
    set result {}
    foreach {name figure pick} {zin_ohm zin_worst_ohm greatest bw_mhz bw_least_mhz least dnl_lsb dnl_worst_lsb farthest} {
        set best failed
        foreach value [dict get $values $name] {
            if {![finite $value]} {
                set best failed
                break
            }
            if {$best eq "failed"
                    || ($pick eq "greatest" && $value > $best)
                    || ($pick eq "least" && $value < $best)
                    || ($pick eq "farthest" && abs($value) > abs($best))} {
                set best $value
            }
        }
        lappend result $figure $best
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Line buffering keeps ngspice's notes on stderr out of the printed figures.
# ngspice writes its model check files into the folder it runs in.
proc loop::simulate {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec stdbuf -oL ngspice -b $deck > $log 2>@1} message]
    cd $here
    set text [spice::check_log [slurp $log] $log]
    if {$status} {
        error "ngspice exited with an error ($message), see $log"
    }
    return $text
}

# signoff starts this from the project root once per corner and sample, with
# the bench's name as the argument (loop when there is none). loop servo
# breaks the D1 servo as well, in a deck of its own, and prints its margins
# after the regulation loop's.
proc loop::main {arguments} {
    variable root
    variable codes
    variable levels
    variable rules

    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : "loop"}]
    set loops regulation
    if {$bench eq "loop" && [lrange $arguments 1 end] eq "servo"} {
        lappend loops servo
    } elseif {[llength $arguments] > 1 || $bench ni {loop mc}} {
        error "usage: loop.tcl ?loop ?servo?|mc?"
    }
    set header  [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder  [setting SIGNOFF_DIR]
    if {![file isfile $header]} {
        error "missing header $header"
    }
    set cards [cards [slurp $netlist]]

    # The bench's title and .end give way to this deck's.
    set source [slurp [file join $root benches $bench.spice]]
    set body [lrange [split $source \n] 1 end]
    set body [lsearch -all -inline -not -regexp $body {(?i)^\s*\.end\s*$}]

    # every deck first, so that a loop without its break point runs nothing
    set decks {}
    foreach loop $loops {
        lassign [with_probe $cards [dict get $rules $loop]] cells device gate
        if {$loop eq "servo"} {
            set deck [file join $folder servo_tian.spice]
            set title "* $bench bench, servo loop, Tian probe between $gate and the gate of $device"
        } else {
            set deck [file join $folder ${bench}_tian.spice]
            set title "* $bench bench, Tian probe between $gate and the gate of $device"
        }
        set channel [open $deck w]
        puts $channel $title
        puts $channel ".include \"$header\""
        puts $channel ".option wnflag=1"
        puts $channel [join $cells \n]
        puts $channel [join $body \n]
        puts $channel ".end"
        close $channel
        lappend decks $loop [file normalize $deck]
    }

    if {$bench eq "loop"} {
        set counts [list pm_deg [expr {$codes * [llength $levels]}]]
    } else {
        set counts [list zin_ohm $codes bw_mhz $codes dnl_lsb [expr {$codes - 1}] pm_deg 2 repeat_gain_diff_ppm 1]
    }
    set margins {}
    foreach {loop deck} $decks {
        set log [file rootname $deck].log
        set text [simulate $deck $log]
        set values [printed $text $counts $log]
        set where [expr {$loop eq "servo" ? "servo loop, " : ""}]
        set index 0
        foreach value [dict get $values pm_deg] {
            if {![string is double -strict $value]} {
                if {$bench eq "loop"} {
                    set code [expr {$index % $codes}]
                    set pass [expr {$index / $codes}]
                } else {
                    set code [lindex {0 15} $index]
                    set pass 0
                }
                set level [lindex $levels $pass]
                # the deck names a point that benches/op_check.spice found off the rails
                if {[regexp -line "^no operating point within the rails: code $code pass $pass\$" $text]} {
                    error "${where}code $code $level: no operating point within the rails (see $log)"
                }
                error "${where}code $code $level: the loop gain does not fall through 0 dB between 10 kHz and 2 GHz, or its phase there is above 0 deg (see $log)"
            }
            incr index
        }
        lappend margins {*}[dict get $values pm_deg]
    }

    # mc has the regulation deck only
    if {$bench eq "mc"} {
        set limits [deck_limits $source {zin_max bw_min dnl_min dnl_max}]
        puts "ok = [mc_ok $values $limits]"
        foreach {name value} [mc_extremes $values] {
            puts "$name = $value"
        }
        set drift [lindex [dict get $values repeat_gain_diff_ppm] 0]
        if {![string is double -strict $drift]} {
            error "the repeated code gave no gain (see $log)"
        }
        puts "repeat_gain_diff_ppm = $drift"
    }
    foreach value $margins {
        puts "pm_deg = $value"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {loop::main $::argv} message]} {
        puts stderr "loop.tcl: $message"
        exit 1
    }
}
