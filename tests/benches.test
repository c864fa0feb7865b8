# ==============================================================================
# benches.test   bench decks and their formulas on behavioural stand-ins
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here run_bench.tcl]
source [file join [file dirname $here] cace make_benches.tcl]

set root      $run_bench::root
set cases     [file join $root tests cases]
set fake      [file join $cases fake_preamp.spice]
set fake_loop [file join $cases fake_preamp_loop.spice]
set derived   [file join $root build tests derived]
file mkdir $derived

# ==============================================================================
# Constants and hand calculations
# ==============================================================================
set pi    3.14159265358979
set kt4   [expr {4 * 1.380649e-23 * 300.15}]
set band  [expr {100e6 - 1e3}]
set cin   10e-12
set peak  20e-6
set quick 1e-13

proc law {code} {
    expr {(8.0 + $code) / 16}
}

# f where (1 + f^2/p1^2)(1 + f^2/p2^2) = a^2, from the quadratic in f^2
proc crossing {a p1 p2} {
    set qa [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set qb [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set qc [expr {1.0 - $a * $a}]
    expr {sqrt((-$qb + sqrt($qb * $qb - 4 * $qa * $qc)) / (2 * $qa))}
}

# Lower edge of a dip 1 + k/(1 + jQ(f/f0 - f0/f)) at the level r in power
proc dip_edge {k q f0 r} {
    set x [expr {-sqrt(($r - (1 + $k) ** 2) / ($q * $q * (1 - $r)))}]
    expr {$f0 * ($x + sqrt($x * $x + 4)) / 2}
}

# ==============================================================================
# Stand-in parameters and runs
# ==============================================================================

# fake_preamp.spice with an ideal input (1 ohm) that the DC current leaves
# alone, no pole below 1 THz, no resonance, 200 uA of supply current and the
# designed gain law
proc fake {args} {
    set params {
        fake_lin 1e-15  fake_rin 1      fake_vin 0.3   fake_rnoise 1e15
        fake_pole 1e12  fake_q 10       fake_f1 10e6   fake_k1 0
        fake_f2 100e6   fake_k2 0       fake_rsupply 7500
        fake_iq 0       fake_rslope 0
    }
    for {set code 0} {$code < 16} {incr code} {
        dict set params fake_g$code [law $code]
        dict set params fake_lag$code $::quick
    }
    foreach {name value} $args {
        if {$name in {gains lags}} {
            set prefix [dict get {gains fake_g lags fake_lag} $name]
            for {set code 0} {$code < 16} {incr code} {
                dict set params $prefix$code [lindex $value $code]
            }
        } else {
            dict set params $name $value
        }
    }
    return $params
}

# fake_preamp_loop.spice with gain 100, poles at 1 MHz and 300 MHz, no
# resonance, no delay and no square-law channel
proc fake_loop {args} {
    set params [dict create fake_a0 100 fake_p1 1e6 fake_k 0 fake_f0 1e6 fake_q 1 \
        fake_delay 1e-15 fake_ro 1000 fake_cg [expr {1 / (2 * $::pi * 1000 * 300e6)}] fake_gm 100 \
        fake_beta 0]
    return [dict merge $params $args]
}

proc bench {name params} {
    run_bench::run $name $::fake -kit none -params $params
}

proc loop_run {params {netlist {}}} {
    if {$netlist eq ""} {
        set netlist $::fake_loop
    }
    dict get [run_bench::run loop $netlist -kit none -params $params] pm_deg
}

# A copy of fake_preamp_loop.spice with some of its text replaced
proc variant {name map} {
    set channel [open $::fake_loop]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set path [file join $::derived $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# "ok", or what differs: each value against its expected value, within a
# relative tolerance
proc near {values expected tolerance} {
    if {[llength $expected] == 1 && [llength $values] > 1} {
        set expected [lrepeat [llength $values] $expected]
    }
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]"
    }
    foreach value $values want $expected {
        if {![string is double -strict $value]
                || abs($value - $want) > $tolerance * max(abs($want), 1e-300)} {
            return "got $values, expected $expected"
        }
    }
    return ok
}

# As near, with an absolute tolerance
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
# Reference loop gain for the resonant cases
# ==============================================================================

# Loop gain of fake_preamp_loop.spice as the product of its stages:
# A0, 1 + k/(1 + jx), 1/(1 + jf/p1), 1/(1 + jf/p2), exp(-jwt) and the input
# node gm/(gm + 1/Rleak + jw cin) with Rleak = 1 Mohm
proc loop_gain {params f} {
    dict with params {}
    set w [expr {2 * $::pi * $f}]
    set p2 [expr {1 / (2 * $::pi * $fake_ro * $fake_cg)}]
    set x [expr {$fake_q * ($f / $fake_f0 - $fake_f0 / $f)}]
    set magnitude [expr {$fake_a0 * hypot(1 + $fake_k + $x * $x, $fake_k * -$x) / (1 + $x * $x)
        / hypot(1, $f / $fake_p1) / hypot(1, $f / $p2)
        * $fake_gm / hypot($fake_gm + 1e-6, $w * $::cin)}]
    set phase [expr {atan2(-$fake_k * $x, 1 + $fake_k + $x * $x) - atan($f / $fake_p1) - atan($f / $p2)
        - $w * $fake_delay - atan2($w * $::cin, $fake_gm + 1e-6)}]
    return [list $magnitude [expr {$phase * 180 / $::pi}]]
}

# Phase margin at each fall through unity, from a fine scan and a bisection,
# with the phase unwrapped from 1 Hz
proc reference_margins {params} {
    set margins {}
    set steps 2000
    lassign [loop_gain $params 1.0] before last
    for {set i 1} {$i <= 10 * $steps} {incr i} {
        set f [expr {10 ** (double($i) / $steps)}]
        lassign [loop_gain $params $f] magnitude phase
        set phase [expr {$phase - 360 * round(($phase - $last) / 360)}]
        if {$before > 1 && $magnitude <= 1} {
            set low [expr {10 ** (double($i - 1) / $steps)}]
            set high $f
            for {set n 0} {$n < 40} {incr n} {
                set middle [expr {sqrt($low * $high)}]
                if {[lindex [loop_gain $params $middle] 0] > 1} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set at [lindex [loop_gain $params $high] 1]
            lappend margins [expr {180 + $at - 360 * round(($at - $phase) / 360)}]
        }
        set before $magnitude
        set last $phase
    }
    return $margins
}

# ==============================================================================
# Generator
# ==============================================================================
make_benches::prepare_home
set defaults [make_benches::defaults [file join $root cace anode_preamp.yaml]]

test gen-1.1 {a placeholder in a plain field becomes a parameter} -body {
    set used {}
    list [make_benches::placeholders {Cin IN GND CACE{cin} m=1} defaults used] $used
} -result {{Cin IN GND {cin} m=1} cin}

test gen-1.2 {a placeholder inside a brace expression loses its braces} -body {
    set used {}
    make_benches::placeholders {Vg3 G3 GND {CACE{vdd}*(floor(code/8) - 2*floor(code/16))}} defaults used
} -result {Vg3 G3 GND {vdd*(floor(code/8) - 2*floor(code/16))}}

test gen-1.3 {a placeholder without a default fails} -body {
    set used {}
    make_benches::placeholders {Vcm CM GND CACE{nokit}} defaults used
} -returnCodes error -result {placeholder CACE{nokit} has no default in the datasheet}

test gen-1.4 {a placeholder that cannot be read fails} -body {
    set used {}
    make_benches::placeholders {Vcm CM GND CACE{1v}} defaults used
} -returnCodes error -match glob -result {line 1 holds a placeholder that cannot be read*}

test gen-1.5 {a CACE expression fails} -body {
    set used {}
    make_benches::placeholders {Vcm CM GND CACE[CACE{vdd}/2]} defaults used
} -returnCodes error -match glob -result {line 1 uses a CACE*expression*}

test gen-1.6 {the datasheet gives every default the decks use} -body {
    dict get $defaults idd_floor_ua
} -result 40

test gen-1.8 {every template takes the output level and the anode peak from the datasheet} -body {
    set found {}
    foreach name $make_benches::benches {
        set channel [open [file join $root cace templates $name.sch]]
        set text [read $channel]
        close $channel
        lappend found [regexp -all -inline {name=Vcm value="[^"]*"} $text]
        if {[regexp {\m(20u|20e-6|2e-5)\M} $text literal]} {
            lappend found "$name holds $literal"
        }
        if {$name in {zin loop pulse} && [string first "CACE\\{anode_peak\\}" $text] < 0} {
            lappend found "$name does not use anode_peak"
        }
    }
    lsort -unique $found
} -result {{{name=Vcm value="CACE\{vout_cm\}"}}}

test gen-1.7 {a missing datasheet fails} -body {
    make_benches::defaults [file join $cases nokit.yaml]
} -returnCodes error -match glob -result {cannot read the datasheet *nokit.yaml}

test gen-2.1 {the cell's subcircuit and path comments are dropped} -body {
    make_benches::strip_cells [join {
        {** sch_path: /somewhere/zin.sch}
        {x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp}
        {* expanding   symbol:  anode_preamp.sym # of pins=8}
        {** sym_path: /somewhere/anode_preamp.sym}
        {.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS}
        {XM1 D1 GM1 IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4}
        {.ends}
        {.end}} \n]
} -result "x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp\n.end"

test gen-2.2 {a deck with a model library fails} -body {
    make_benches::check_deck zin ".lib /nokit/sky130.lib.spice tt\nx1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp"
} -returnCodes error -match glob -result {the zin deck still holds '.lib*}

test gen-2.3 {a deck without the cell fails} -body {
    make_benches::check_deck zin "Vdd VDD GND {vdd}"
} -returnCodes error -result {the zin deck holds 0 instances of anode_preamp, not 1}

test gen-2.4 {a cell instance with a port missing fails} -body {
    make_benches::check_deck zin "x1 IN OUT G0 G1 G2 G3 VDD anode_preamp"
} -returnCodes error -result {the zin deck connects anode_preamp with 7 nodes, not 8: x1 IN OUT G0 G1 G2 G3 VDD anode_preamp}

test gen-3.1 {a missing template fails with a message and exit code} -body {
    exec [info nameofexecutable] [file join $root cace make_benches.tcl] nokit
} -returnCodes error -match glob -result {make_benches: missing template *nokit.sch*}

test gen-3.2 {a symbol that xschem cannot find fails} -body {
    make_benches::netlist [file join $cases bench_missing_symbol.sch] [file join $derived xschem] missing
} -returnCodes error -match glob -result {xschem*}

test gen-3.3 {every committed deck is what the generator writes} -body {
    set stale {}
    foreach name $make_benches::benches {
        set fresh [make_benches::build $name [file join $derived xschem] $defaults]
        set channel [open [file join $root benches $name.spice]]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test gen-3.4 {each deck holds the cell once, in the symbol's port order} -body {
    set found {}
    foreach name $make_benches::benches {
        set channel [open [file join $root benches $name.spice]]
        lappend found [regexp -all -line -inline {^x\S* .* anode_preamp$} [read $channel]]
        close $channel
    }
    lsort -unique $found
} -result {{{x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp}}}

# ==============================================================================
# Stand-alone runner
# ==============================================================================

test run-1.1 {an ngspice error fails the run} -body {
    run_bench::values idd "idd_ua = 1\nError: no such vector i(vdd)" run.log
} -returnCodes error -match glob -result {idd: ngspice failed: Error: no such vector*}

test run-1.2 {a missing figure fails the run} -body {
    run_bench::values ac [string repeat "bw_mhz = 61\n" 16] run.log
} -returnCodes error -result {ac: peaking_db printed 0 times, not 16 (see run.log)}

test run-1.5 {a pulse run without the spread fails} -body {
    run_bench::values pulse [string repeat "peak_gain_err_pct = 1\ndelay_ns = 2\n" 16] run.log
} -returnCodes error -result {pulse: delay_spread_ns printed 0 times, not 1 (see run.log)}

test run-1.6 {an ngspice error in the pulse bench fails the run} -body {
    bench pulse [dict remove [fake] fake_lag5]
} -returnCodes error -match glob -result {pulse: ngspice*}

test run-1.7 {the loop bench takes no other deck} -body {
    run_bench::run loop $fake_loop -kit none -params [fake_loop] -deck [file join $cases nokit.spice]
} -returnCodes error -result {the loop bench reads benches/loop.spice itself, so it takes no -deck}

test run-1.3 {a missing DUT netlist fails the run} -body {
    run_bench::run zin [file join $cases nokit.spice] -kit none
} -returnCodes error -match glob -result {missing DUT netlist *nokit.spice}

test run-1.4 {a DUT that defines no anode_preamp fails in ngspice} -body {
    set path [file join $derived nocell.spice]
    set channel [open $path w]
    puts $channel ".subckt nokit_preamp IN OUT G0 G1 G2 G3 VDD VSS\nR1 IN VSS 1\n.ends"
    close $channel
    run_bench::run zin $path -kit none -params [fake]
} -returnCodes error -match glob -result {zin: ngspice*}

# ==============================================================================
# zin
# ==============================================================================

test zin-1.1 {|R + j 2 pi f L| at 10 MHz, every code, at rest and at the peak} -body {
    set expected [expr {hypot(40, 2 * $pi * 10e6 * 0.5e-6)}]
    near [dict get [bench zin [fake fake_rin 40 fake_lin 0.5e-6]] zin_ohm] $expected 1e-4
} -result ok

test zin-1.2 {just past the 50 ohm limit on either side} -body {
    list [near [dict get [bench zin [fake fake_rin 50.5]] zin_ohm] 50.5 1e-4] \
         [near [dict get [bench zin [fake fake_rin 49.5]] zin_ohm] 49.5 1e-4]
} -result {ok ok}

# 45 ohm at rest, 45 + 275 kohm/A x 20 uA = 50.5 ohm with the peak current
test zin-1.3 {the second 16 values carry the anode's 20 uA DC current} -body {
    set values [dict get [bench zin [fake fake_rin 45 fake_rslope 275e3]] zin_ohm]
    list [near [lrange $values 0 15] 45 1e-4] [near [lrange $values 16 end] 50.5 1e-4]
} -result {ok ok}

# ==============================================================================
# ac
# ==============================================================================

# The input pole of fake_rin with the 10 pF source sits at 15.9 GHz.
set input_pole [expr {1 / (2 * $pi * 1 * $cin)}]
set minus3 [expr {10 ** (3.0 / 20)}]

test ac-1.1 {bw of two poles, just above 60 MHz, and peaking floored at 0} -body {
    set pole [expr {60.6e6 / sqrt($minus3 ** 2 - 1)}]
    set figures [bench ac [fake fake_pole $pole]]
    list [near [dict get $figures bw_mhz] [expr {[crossing $minus3 $pole $input_pole] / 1e6}] 1e-3] \
         [close_to [dict get $figures peaking_db] 0 1e-9]
} -result {ok ok}

test ac-1.2 {bw just below 60 MHz} -body {
    set pole [expr {59.4e6 / sqrt($minus3 ** 2 - 1)}]
    near [dict get [bench ac [fake fake_pole $pole]] bw_mhz] [expr {[crossing $minus3 $pole $input_pole] / 1e6}] 1e-3
} -result ok

test ac-1.3 {bw is the first fall: a dip at 20 MHz ahead of a pole at 300 MHz} -body {
    set figures [bench ac [fake fake_pole 300e6 fake_k1 -0.5 fake_f1 20e6 fake_q 10]]
    near [dict get $figures bw_mhz] [expr {[dip_edge -0.5 10 20e6 [expr {10 ** -0.3}]] / 1e6}] 5e-3
} -result ok

test ac-1.4 {bw is the first fall: a pole at 80 MHz ahead of a dip at 500 MHz} -body {
    set figures [bench ac [fake fake_pole 80e6 fake_k1 -0.5 fake_f1 500e6 fake_q 10]]
    near [dict get $figures bw_mhz] [expr {[crossing $minus3 80e6 $input_pole] / 1e6}] 5e-3
} -result ok

test ac-1.5 {no fall of 3 dB below 1 GHz is a failed measure} -body {
    lsort -unique [dict get [bench ac [fake fake_pole 2e9]] bw_mhz]
} -result failed

test ac-1.6 {peaking is the greatest of two peaks, the higher one second} -body {
    set figures [bench ac [fake fake_k1 0.3 fake_f1 10e6 fake_k2 0.5 fake_f2 100e6]]
    near [dict get $figures peaking_db] [expr {20 * log10(1.5)}] 1e-3
} -result ok

test ac-1.7 {peaking is the greatest of two peaks, the higher one first} -body {
    set figures [bench ac [fake fake_k1 0.5 fake_f1 10e6 fake_k2 0.3 fake_f2 100e6]]
    near [dict get $figures peaking_db] [expr {20 * log10(1.5)}] 1e-3
} -result ok

test ac-1.8 {peaking just past 3 dB on either side} -body {
    set above [expr {10 ** (3.05 / 20) - 1}]
    set below [expr {10 ** (2.95 / 20) - 1}]
    list [near [dict get [bench ac [fake fake_k1 $above fake_f1 10e6]] peaking_db] 3.05 1e-3] \
         [near [dict get [bench ac [fake fake_k1 $below fake_f1 10e6]] peaking_db] 2.95 1e-3]
} -result {ok ok}

# ==============================================================================
# gain
# ==============================================================================

# The law gains, with the gain at code 8 raised by a share of the LSB.
proc raised {share} {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        lappend gains [expr {[law $code] + ($code == 8 ? $share * 0.0625 : 0)}]
    }
    return $gains
}

proc zeros_but {count at value} {
    set list [lrepeat $count 0]
    lset list $at $value
    return $list
}

test gain-1.1 {the designed law: no dnl, ratio 1, no error} -body {
    set figures [bench gain [fake]]
    list [close_to [dict get $figures dnl_lsb] 0 1e-6] \
         [near [dict get $figures lsb_ratio] 1 1e-6] \
         [close_to [dict get $figures gain_err_pct] 0 1e-6]
} -result {ok ok ok}

test gain-1.2 {a step of 1.51 LSB then 0.49 LSB: dnl +0.51 and -0.51} -body {
    set figures [bench gain [fake gains [raised 0.51]]]
    set dnl [zeros_but 15 7 0.51]
    lset dnl 8 -0.51
    list [close_to [dict get $figures dnl_lsb] $dnl 1e-5] \
         [close_to [dict get $figures gain_err_pct] [zeros_but 16 8 [expr {100 * 0.51 * 0.0625}]] 1e-5]
} -result {ok ok}

test gain-1.3 {a step of 1.49 LSB then 0.51 LSB: dnl +0.49 and -0.49} -body {
    set dnl [zeros_but 15 7 0.49]
    lset dnl 8 -0.49
    close_to [dict get [bench gain [fake gains [raised 0.49]]] dnl_lsb] $dnl 1e-5
} -result ok

test gain-1.4 {steps of 1.21 and 0.79 of the designed LSB} -body {
    set result {}
    foreach ratio {1.21 0.79} {
        set gains {}
        set errors {}
        for {set code 0} {$code < 16} {incr code} {
            lappend gains [expr {0.5 + $code * 0.0625 * $ratio}]
            lappend errors [expr {100 * ((0.5 + $code * 0.0625 * $ratio) / [law $code] - 1)}]
        }
        set figures [bench gain [fake gains $gains]]
        lappend result [near [dict get $figures lsb_ratio] $ratio 1e-5] \
            [close_to [dict get $figures dnl_lsb] 0 1e-5] \
            [close_to [dict get $figures gain_err_pct] $errors 1e-4]
    }
    set result
} -result {ok ok ok ok ok ok}

test gain-1.5 {a gain error of +10.1 % and -10.1 % at every code} -body {
    set result {}
    foreach scale {1.101 0.899} {
        set gains {}
        for {set code 0} {$code < 16} {incr code} {
            lappend gains [expr {$scale * [law $code]}]
        }
        lappend result [close_to [dict get [bench gain [fake gains $gains]] gain_err_pct] \
            [expr {100 * ($scale - 1)}] 1e-4]
    }
    set result
} -result {ok ok}

test gain-1.6 {the same gain at every code gives no LSB, so dnl fails} -body {
    set figures [bench gain [fake gains [lrepeat 16 1.0]]]
    list [lsort -unique [dict get $figures dnl_lsb]] [dict get $figures lsb_ratio]
} -result {failed 0}

# ==============================================================================
# noise
# ==============================================================================

# Resistance whose thermal noise current over the band is the given rms value
proc noisy_resistor {rms} {
    expr {$::kt4 * $::band / ($rms * $rms)}
}

test noise-1.1 {flat noise just past 100 nA on either side, both lines} -body {
    list [near [dict get [bench noise [fake fake_rnoise [noisy_resistor 101e-9]]] in_rms_na] 101 1e-3] \
         [near [dict get [bench noise [fake fake_rnoise [noisy_resistor 99e-9]]] in_rms_na] 99 1e-3]
} -result {ok ok}

# Output noise behind a pole fp over the gain at 1 kHz:
# i_n sqrt(fp (atan(f2/fp) - atan(f1/fp)) / band)
test noise-1.2 {a pole at 100 MHz lowers the second line only} -body {
    set rms 100e-9
    set pole 100e6
    set values [dict get [bench noise [fake fake_rnoise [noisy_resistor $rms] fake_pole $pole]] in_rms_na]
    set output [expr {$rms * 1e9 * sqrt($pole * (atan(100e6 / $pole) - atan(1e3 / $pole)) / $band)}]
    set first  [lmap {one two} $values {set one}]
    set second [lmap {one two} $values {set two}]
    # ngspice's inoise_total reads high where the gain falls: 0.25 % at 100
    # points a decade, 0.49 % at the bench's 50 points.
    list [near $first 100 6e-3] [near $second $output 1e-3]
} -result {ok ok}

# ==============================================================================
# idd
# ==============================================================================

test idd-1.1 {1.5 V over the supply load, just past 300 uA on either side} -body {
    list [near [dict get [bench idd [fake fake_rsupply [expr {1.5 / 301e-6}]]] idd_ua] 301 1e-5] \
         [near [dict get [bench idd [fake fake_rsupply [expr {1.5 / 299e-6}]]] idd_ua] 299 1e-5]
} -result {ok ok}

# The block sources fake_iq into OUT, so the sense source reads it positive.
test idd-2.1 {quiescent output current just inside and just past 1 uA, both signs} -body {
    lmap current {0.9e-6 1.1e-6 -0.9e-6 -1.1e-6} {
        lindex [dict get [bench idd [fake fake_iq $current]] iout_q_ua] 0
    }
} -result {0.9 1.1 -0.9 -1.1}

test idd-1.2 {the same with the kit's models loaded} -body {
    set params [fake fake_rsupply [expr {1.5 / 250e-6}]]
    near [dict get [run_bench::run idd $fake -kit tt -params $params] idd_ua] 250 1e-5
} -result ok

# ==============================================================================
# startup
# ==============================================================================

test startup-1.1 {IN at 0.3 V with 200 uA settles in both ramps} -body {
    dict get [bench startup [fake]] settled
} -result {1 1}

test startup-1.2 {IN just outside the window on either side} -body {
    list [dict get [bench startup [fake fake_vin 0.19]] settled] \
         [dict get [bench startup [fake fake_vin 0.71]] settled]
} -result {{0 0} {0 0}}

test startup-1.3 {IN just inside the window on either side} -body {
    list [dict get [bench startup [fake fake_vin 0.21]] settled] \
         [dict get [bench startup [fake fake_vin 0.69]] settled]
} -result {{1 1} {1 1}}

test startup-1.4 {supply current just under and just over the 40 uA floor} -body {
    list [dict get [bench startup [fake fake_rsupply [expr {1.5 / 39.9e-6}]]] settled] \
         [dict get [bench startup [fake fake_rsupply [expr {1.5 / 40.1e-6}]]] settled]
} -result {{0 0} {1 1}}

# 5 Mohm with 10 pF: 0.3 (1 - exp(-20.5/50)) = 0.10 V after the 1 us ramp,
# near 0.29 V 20 us after the 1 ms ramp
test startup-1.5 {a slow input settles only in the second, slower run} -body {
    dict get [bench startup [fake fake_rin 5e6]] settled
} -result {0 1}

# ==============================================================================
# pulse
# ==============================================================================

# The anode current of the plan: 20 uA peak at 50 ns, a Gaussian rise of 10 ns
# from 10 to 90 % and an exponential decay of 50 ns
proc anode {time} {
    set sigma [expr {10e-9 / (sqrt(2 * log(10)) - sqrt(2 * log(10 / 9.0)))}]
    if {$time < 50e-9} {
        return [expr {$::peak * exp(-0.5 * (($time - 50e-9) / $sigma) ** 2)}]
    }
    expr {$::peak * exp(-($time - 50e-9) / 50e-9)}
}

# Peak of a sampled wave and the time of its first rise through half of it
proc rise_of {times wave} {
    set top [tcl::mathfunc::max {*}$wave]
    set half [expr {$top / 2}]
    set before 0.0
    set then 0.0
    foreach time $times value $wave {
        if {$value >= $half} {
            return [list $top [expr {$then + ($half - $before) / ($value - $before) * ($time - $then)}]]
        }
        set before $value
        set then $time
    }
    error "the wave never reaches half its peak"
}

# The anode current through single poles of the given time constants, in 2 ps
# steps with the input linear over each step. Returns the output's peak over
# the input's and the delay of its 50 % point in ns.
proc through_poles {taus} {
    set step 2e-12
    set states [lrepeat [llength $taus] 0.0]
    set factors [lmap tau $taus {expr {exp(-$step / $tau)}}]
    set times {}
    set inputs {}
    set outputs {}
    set previous [anode 0.0]
    for {set i 1} {$i <= 100000} {incr i} {
        set time [expr {$i * $step}]
        set from $previous
        set to [anode $time]
        set previous $to
        set next {}
        foreach state $states tau $taus factor $factors {
            set slope [expr {($to - $from) / $step}]
            set value [expr {$to - $slope * $tau + ($state - $from + $slope * $tau) * $factor}]
            lappend next $value
            set from $state
            set to $value
        }
        set states $next
        lappend times $time
        lappend inputs $previous
        lappend outputs $to
    }
    lassign [rise_of $times $inputs] top_in edge_in
    lassign [rise_of $times $outputs] top_out edge_out
    list [expr {$top_out / $top_in}] [expr {($edge_out - $edge_in) * 1e9}]
}

# Poles of the stand-in: 1 ohm with the 10 pF source, fake_pole at 1 THz
# and the code's lag
set input_tau [expr {1 * $cin}]
set pole_tau  [expr {1 / (2 * $pi * 1e12)}]

proc delay_of {lag} {
    lindex [through_poles [list $::input_tau $::pole_tau $lag]] 1
}

# Lag of 0.5 ns at every code but codes 2 and 13
proc spread_lags {low high} {
    set lags [lrepeat 16 0.5e-9]
    lset lags 2 $low
    lset lags 13 $high
    return $lags
}

set delay_quick [delay_of $quick]
set delay_mid   [delay_of 0.5e-9]
set delay_past  [delay_of 1.22e-9]
set delay_under [delay_of 1.11e-9]

# The deck's own source card and parameters, on their own
proc pulse_wave {} {
    set channel [open [file join $::root benches pulse.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend kept $line
            set inside 0
        } elseif {[regexp -nocase {^bpulse\s} $line]} {
            lappend kept $line
            set inside 1
        } elseif {$inside && [string match +* $line]} {
            lappend kept $line
        } else {
            set inside 0
        }
    }
    if {![llength [lsearch -all -regexp $kept {(?i)^bpulse\s}]]} {
        error "benches/pulse.spice holds no Bpulse card"
    }

    set folder [run_bench::folder pulse_shape]
    set data [file join $folder wave.txt]
    set deck [file join $folder wave.spice]
    run_bench::spit $deck [join [concat {{* anode pulse of benches/pulse.spice}} {{.option wnflag=1}} \
        $kept [list "Vmeter GND SRC 0" ".control" "set num_threads=1" "tran 0.05n 300n" \
        "wrdata $data i(vmeter)" ".endc" ".end"]] \n]\n
    set log [file join $folder wave.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on the pulse source: $message"
    }
    foreach line [split [run_bench::slurp $log] \n] {
        if {[regexp $run_bench::fatal $line]} {
            error "ngspice failed on the pulse source: $line"
        }
    }
    set times {}
    set values {}
    foreach line [split [string trim [run_bench::slurp $data]] \n] {
        lassign [regexp -all -inline {\S+} $line] time value
        lappend times $time
        lappend values $value
    }
    list $times $values
}

# First time the wave rises through level, interpolated
proc crossing_at {times wave level} {
    set before 0.0
    set then 0.0
    foreach time $times value $wave {
        if {$value >= $level} {
            return [expr {$then + ($level - $before) / ($value - $before) * ($time - $then)}]
        }
        set before $value
        set then $time
    }
    error "the wave never reaches $level"
}

# Value of the wave at a time, interpolated
proc value_at {times wave at} {
    set before 0.0
    set then 0.0
    foreach time $times value $wave {
        if {$time >= $at} {
            return [expr {$before + ($at - $then) / ($time - $then) * ($value - $before)}]
        }
        set before $value
        set then $time
    }
    error "the wave ends before $at"
}

test pulse-1.1 {the deck's pulse: 20 uA peak, 10 ns rise and 50 ns decay within 2 %} -body {
    lassign [pulse_wave] times wave
    set top [tcl::mathfunc::max {*}$wave]
    set rise [expr {[crossing_at $times $wave [expr {0.9 * $top}]] - [crossing_at $times $wave [expr {0.1 * $top}]]}]
    set decay [expr {150e-9 / log([value_at $times $wave 100e-9] / [value_at $times $wave 250e-9])}]
    list [near $top 20e-6 0.02] [near $rise 10e-9 0.02] [near $decay 50e-9 0.02]
} -result {ok ok ok}

# The bench's 0.5 ns step reads the 5 ns pole's peak 0.1 % high and its delay
# 7 ps late, so the figures are held to 0.15 points and 0.015 ns.
test pulse-2.1 {a 5 ns pole and gains 1 % apart per code, every code} -body {
    set tau 5e-9
    lassign [through_poles [list $input_tau $tau $quick]] ratio delay
    set gains {}
    set errors {}
    for {set code 0} {$code < 16} {incr code} {
        set scale [expr {1 + 0.01 * $code}]
        lappend gains [expr {$scale * [law $code]}]
        lappend errors [expr {100 * ($scale * $ratio - 1)}]
    }
    set figures [bench pulse [fake fake_pole [expr {1 / (2 * $pi * $tau)}] gains $gains]]
    list [close_to [dict get $figures peak_gain_err_pct] $errors 0.15] \
         [close_to [dict get $figures delay_ns] $delay 0.015] \
         [close_to [dict get $figures delay_spread_ns] 0 1e-6]
} -result {ok ok ok}

test pulse-2.2 {a peak gain error of +10.1 % and -10.1 % at every code} -body {
    set result {}
    foreach scale {1.101 0.899} {
        set gains {}
        for {set code 0} {$code < 16} {incr code} {
            lappend gains [expr {$scale * [law $code]}]
        }
        lappend result [close_to [dict get [bench pulse [fake gains $gains]] peak_gain_err_pct] \
            [expr {100 * ($scale - 1)}] 0.01]
    }
    set result
} -result {ok ok}

test pulse-2.3 {an output that never moves is a failed measure} -body {
    set figures [bench pulse [fake gains [lrepeat 16 0]]]
    list [lsort -unique [dict get $figures peak_gain_err_pct]] [lsort -unique [dict get $figures delay_ns]] \
         [dict get $figures delay_spread_ns]
} -result {failed failed failed}

test pulse-3.1 {a spread just past 1 ns, greatest delay at a low code} -body {
    set expected [expr {$delay_past - $delay_quick}]
    set delays [lrepeat 16 $delay_mid]
    lset delays 2 $delay_past
    lset delays 13 $delay_quick
    set figures [bench pulse [fake lags [spread_lags 1.22e-9 $quick]]]
    set spread [dict get $figures delay_spread_ns]
    list [expr {$expected > 1.0 && $expected < 1.05}] [expr {$spread > 1.0}] \
         [close_to $spread $expected 0.015] [close_to [dict get $figures delay_ns] $delays 0.015]
} -result {1 1 ok ok}

test pulse-3.2 {a spread just past 1 ns, greatest delay at a high code} -body {
    set expected [expr {$delay_past - $delay_quick}]
    set delays [lrepeat 16 $delay_mid]
    lset delays 2 $delay_quick
    lset delays 13 $delay_past
    set figures [bench pulse [fake lags [spread_lags $quick 1.22e-9]]]
    set spread [dict get $figures delay_spread_ns]
    list [expr {$spread > 1.0}] [close_to $spread $expected 0.015] \
         [close_to [dict get $figures delay_ns] $delays 0.015]
} -result {1 ok ok}

test pulse-3.3 {a spread just under 1 ns} -body {
    set expected [expr {$delay_under - $delay_quick}]
    set spread [dict get [bench pulse [fake lags [spread_lags 1.11e-9 $quick]]] delay_spread_ns]
    list [expr {$expected < 1.0 && $expected > 0.95}] [expr {$spread < 1.0}] [close_to $spread $expected 0.015]
} -result {1 1 ok}

# tests/cases/pulse_falling_edge.patch takes the output's 50 % point on its
# falling edge. The case of pulse-2.1 must then read a wrong delay.
test pulse-4.1 {the deck with the falling output edge misses the hand-calculated delay} -body {
    set folder [run_bench::folder pulse_bug]
    set copy [file join $folder pulse.spice]
    file copy [file join $root benches pulse.spice] $copy
    exec patch --batch --silent $copy [file join $cases pulse_falling_edge.patch]
    set tau 5e-9
    set delay [lindex [through_poles [list $input_tau $tau $quick]] 1]
    set figures [run_bench::run pulse $fake -kit none -deck $copy \
        -params [fake fake_pole [expr {1 / (2 * $pi * $tau)}]]]
    set delays [dict get $figures delay_ns]
    list [expr {[close_to $delays $delay 0.015] ne "ok"}] [expr {[tcl::mathfunc::min {*}$delays] > 30}]
} -result {1 1}

# ==============================================================================
# loop
# ==============================================================================

# Two poles and a delay: 180 - atan(fc/p1) - atan(fc/p2) - 360 fc delay
proc delay_for {margin} {
    set fc [crossing 100 1e6 300e6]
    expr {(180 - atan($fc / 1e6) * 180 / $::pi - atan($fc / 300e6) * 180 / $::pi - $margin) / (360 * $fc)}
}

test loop-1.1 {two poles and a delay, 46 deg, every code} -body {
    close_to [loop_run [fake_loop fake_delay [delay_for 46]]] 46 0.05
} -result ok

test loop-1.2 {two poles and a delay, 44 deg} -body {
    close_to [loop_run [fake_loop fake_delay [delay_for 44]]] 44 0.05
} -result ok

# The bench sweeps 40 points a decade to keep the sign-off run short. Near the
# resonance the linear interpolation of the crossing then reads 0.53 deg high
# (0.1 deg at 100 points), so these two cases allow 0.6 deg. They still tell
# the first crossing from the later one, which lies 3 and 10 deg away.
set notch_tolerance 0.6

test loop-1.3 {the first unity crossing counts, here the higher margin} -body {
    set params [fake_loop fake_a0 2 fake_p1 100e6 fake_ro 1 fake_cg 1e-18 \
        fake_k -0.99 fake_f0 10e6 fake_q 2 fake_delay 0.5e-9]
    lassign [reference_margins $params] first later
    list [expr {$first > $later + 10}] [close_to [loop_run $params] $first $::notch_tolerance]
} -result {1 ok}

test loop-1.4 {the first unity crossing counts, here the lower margin} -body {
    set params [fake_loop fake_a0 2 fake_p1 100e6 fake_ro 1 fake_cg 1e-18 \
        fake_k -0.99 fake_f0 10e6 fake_q 2 fake_delay 1e-15]
    lassign [reference_margins $params] first later
    list [expr {$first < $later - 3}] [close_to [loop_run $params] $first $::notch_tolerance]
} -result {1 ok}

test loop-1.5 {M1 on a piece of IN, as an RC extraction splits it} -body {
    set netlist [variant split_in {
        {XM1      VDD   GM1   IN    VSS} {XM1      VDD   GM1   IN__1 VSS}
        {Rleak    IN    VSS   1e6 noisy=0} "Rleak    IN    VSS   1e6 noisy=0\nRpiece   IN    IN__1 0.01 noisy=0"}]
    close_to [loop_run [fake_loop fake_delay [delay_for 46]] $netlist] 46 0.05
} -result ok

test loop-1.6 {a loop gain below unity at 1 Hz is a failed measure} -body {
    loop_run [fake_loop fake_a0 0.5]
} -returnCodes error -match glob -result {*code 0 at rest: the loop gain does not fall through 0 dB*}

test loop-1.7 {positive feedback at the crossing is a failed measure} -body {
    loop_run [fake_loop fake_a0 -100]
} -returnCodes error -match glob -result {*code 0 at rest: the loop gain does not fall through 0 dB*}

# Square-law M1 on the 1 Mohm leak. The booster of gain 100 and the 0.3 V
# offset of the gate drive give VGS = 101 (0.3 - V(IN)), and beta VGS^2 must
# carry V(IN)/1 Mohm plus the anode current, so gm = 2 beta VGS.
proc square_law_gm {beta anode} {
    set a [expr {$beta * 101 ** 2}]
    set b 1e-6
    set c [expr {0.3e-6 + $anode}]
    set drop [expr {(-$b + sqrt($b * $b + 4 * $a * $c)) / (2 * $a)}]
    expr {2 * $beta * 101 * $drop}
}

test loop-1.9 {a square-law M1: the second 16 margins carry the 20 uA DC current} -body {
    set beta 0.2
    set rest [lindex [reference_margins [fake_loop fake_gm [square_law_gm $beta 0]]] 0]
    set high [lindex [reference_margins [fake_loop fake_gm [square_law_gm $beta $peak]]] 0]
    set margins [loop_run [fake_loop fake_gm 0 fake_beta $beta]]
    list [expr {$high > $rest + 10}] [close_to [lrange $margins 0 15] $rest 0.05] \
         [close_to [lrange $margins 16 end] $high 0.05]
} -result {1 ok ok}

test loop-2.1 {no nfet_01v8_lvt on IN fails} -body {
    loop_run [fake_loop] [variant no_lvt {
        {IN    VSS  sky130_fd_pr__nfet_01v8_lvt} {IN    VSS  sky130_fd_pr__nfet_01v8}}]
} -returnCodes error -match glob -result {*M1 must be the nfet_01v8_lvt with drain or source on IN, found 0*}

test loop-2.2 {two nfet_01v8_lvt on IN with different gate nets fail} -body {
    loop_run [fake_loop] [variant two_lvt {
        {Rleak    IN    VSS   1e6 noisy=0} "Rleak    IN    VSS   1e6 noisy=0\nXM2      IN    VSS   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt L=1 W=1"}]
} -returnCodes error -match glob -result {*different gate nets*XM1 XM2*}

test loop-2.8 {fingers on IN whose gate net appears only in pieces fail} -body {
    loop_run [fake_loop] [variant pieces_only {
        {XM1      VDD   GM1   IN    VSS} {XM1      VDD   GM1__1 IN    VSS}
        {Rdrive   gatedrive GM1} {Rdrive   gatedrive GM1__2}
        {Rleak    IN    VSS   1e6 noisy=0} "Rleak    IN    VSS   1e6 noisy=0\nRpiece   GM1__1 GM1__2 0.01 noisy=0"}]
} -returnCodes error -match glob -result {*gate net GM1 of M1 does not appear by its own name*}

test loop-2.9 {a gate net named only on M1 itself fails} -body {
    loop_run [fake_loop] [variant named_on_m1 {{Rdrive   gatedrive GM1} {Rdrive   gatedrive GM1__2}}]
} -returnCodes error -match glob -result {*gate net GM1 of M1 does not appear by its own name on a card other than M1*}

# Two fingers of half the transconductance each, on pieces of IN and of the
# gate net, as Magic's extraction writes them, give the margin of one device.
test loop-1.8 {M1 split into two fingers on pieces of IN and GM1} -body {
    set netlist [variant fingers {
        {XM1      VDD   GM1   IN    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4} "XM1a     VDD   GM1__1 IN__1 VSS  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2\nXM1b     VDD   GM1   IN__2 VSS  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2"
        {Rleak    IN    VSS   1e6 noisy=0} "Rleak    IN    VSS   1e6 noisy=0\nRpiece1  IN    IN__1 0.01 noisy=0\nRpiece2  IN    IN__2 0.01 noisy=0\nRgate1   GM1   GM1__1 0.01 noisy=0"}]
    close_to [loop_run [fake_loop fake_delay [delay_for 46]] $netlist] 46 0.05
} -result ok

test loop-2.3 {a device card that cannot be read fails} -body {
    loop_run [fake_loop] [variant short_card {
        {XM1      VDD   GM1   IN    VSS  sky130_fd_pr__nfet_01v8_lvt} {XM1      VDD   GM1   IN  sky130_fd_pr__nfet_01v8_lvt}}]
} -returnCodes error -match glob -result {*cannot read the device card: XM1*}

test loop-2.4 {a netlist without anode_preamp fails} -body {
    loop_run [fake_loop] [variant no_cell {{.subckt anode_preamp} {.subckt nokit_preamp}}]
} -returnCodes error -match glob -result {*the netlist holds no .subckt anode_preamp*}

test loop-2.5 {a cell that already has a probe name fails} -body {
    loop_run [fake_loop] [variant taken {{Rleak    IN    VSS} {Rleak    IN    tian_x}}]
} -returnCodes error -match glob -result {*already uses a name of the probe*}

test loop-2.6 {an ngspice error fails the bench} -body {
    loop_run [dict remove [fake_loop] fake_a0]
} -returnCodes error -match glob -result {*ngspice*}

test loop-2.7 {a missing header fails the bench} -body {
    set env(SIGNOFF_NETLIST) $fake_loop
    set env(SIGNOFF_DIR)     $derived
    set env(SIGNOFF_HEADER)  [file join $derived nokit.spice]
    exec [info nameofexecutable] [file join $root benches loop.tcl]
} -returnCodes error -match glob -result {loop.tcl: missing header *nokit.spice}

cleanupTests
