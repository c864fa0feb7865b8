# ==============================================================================
# noise_breakdown.test   per-device input-referred noise probe
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sim noise_breakdown.tcl]
set cases  [file join $root tests cases]
source $script

# A folder of its own for each test process, as tests/all.tcl may run
# while another copy of this file is running.
set runs [file join $root build tests noise_breakdown-[pid]]
file delete -force $runs
file mkdir $runs

# ==============================================================================
# Helpers and hand calculations
# ==============================================================================
set kt4  [expr {4 * 1.380649e-23 * 300.15}]
set band [expr {100e6 - 1e3}]

# thermal current noise of R over the band, in nA
proc resistor_na {ohms} {
    expr {sqrt($::kt4 / $ohms * $::band) * 1e9}
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected"
}

# Runs the probe in its own tclsh; returns {exit-status text}.
proc probe {name args} {
    set status [catch {
        exec [info nameofexecutable] $::script {*}$args -folder [file join $::runs $name] 2>@1
    } text]
    list $status [regsub {\nchild process exited abnormally$} $text ""]
}

# device rows as {device nA share}
proc rows {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+([0-9.]+)\s+([0-9.]+)$} $line -> device value share]} {
            lappend found [list $device $value $share]
        }
    }
    return $found
}

proc total {text label} {
    if {![regexp -line "^$label\\s+(\[0-9.\]+)" $text -> value]} {
        error "no '$label' line in:\n$text"
    }
    return $value
}

set pair    [probe pair    -corner tt -deck [file join $cases noise_breakdown_pair.spice]]
set swapped [probe swapped -corner tt -deck [file join $cases noise_breakdown_pair_swapped.spice]]

# ==============================================================================
# Two resistors at an ideal current follower
# ==============================================================================

# 1 kohm and 3 kohm at 27 C over 1 kHz to 100 MHz: 40.71 nA and 23.51 nA
test noise_breakdown-1.1 {each resistor gives its thermal current noise within 1 %} -body {
    lassign $pair status text
    set found [rows $text]
    list $status [llength $found] \
        [near [lindex $found 0 1] [resistor_na 1e3] 0.01] \
        [near [lindex $found 1 1] [resistor_na 3e3] 0.01]
} -result {0 2 ok ok}

test noise_breakdown-1.2 {the three totals give the root sum of squares} -body {
    set text [lindex $pair 1]
    set expected [expr {hypot([resistor_na 1e3], [resistor_na 3e3])}]
    list [near [total $text total] $expected 0.01] \
        [near [total $text "total inoise_total"] $expected 0.01] \
        [near [total $text "total onoise/gain"] $expected 0.01]
} -result {ok ok ok}

test noise_breakdown-1.3 {the shares are 75 % and 25 % and sum to 100 %} -body {
    set found [rows [lindex $pair 1]]
    set sum 0.0
    foreach row $found {
        set sum [expr {$sum + [lindex $row 2]}]
    }
    list [lindex $found 0 2] [lindex $found 1 2] [expr {abs($sum - 100) <= 0.02}]
} -result {75.00 25.00 1}

test noise_breakdown-1.4 {the larger contributor first in the deck is listed first} -body {
    lmap row [rows [lindex $pair 1]] {lindex $row 0}
} -result {ra rb}

test noise_breakdown-1.5 {the larger contributor last in the deck is listed first} -body {
    lassign $swapped status text
    list $status [lmap row [rows $text] {lindex $row 0}]
} -result {0 {rb ra}}

test noise_breakdown-1.6 {an AC magnitude of 2 leaves every figure referred to 1 A} -body {
    set text [lindex $swapped 1]
    set expected [expr {hypot([resistor_na 1e3], [resistor_na 3e3])}]
    list [near [lindex [rows $text] 0 1] [resistor_na 1e3] 0.01] \
        [near [total $text "total inoise_total"] $expected 0.01] \
        [near [total $text "total onoise/gain"] $expected 0.01]
} -result {ok ok ok}

test noise_breakdown-1.7 {the header names the corner, the deck and the ngspice command} -body {
    set first [lindex [split [lindex $pair 1] \n] 0]
    list [string match "corner tt (tt, 1.5 V, 27 C, *)*" $first] \
        [string match "*deck tests/cases/noise_breakdown_pair.spice*" $first] \
        [string match "*ngspice -b run.spice in build/tests/noise_breakdown-[pid]/pair" $first]
} -result {1 1 1}

# ==============================================================================
# Integration
# ==============================================================================
set decades {1e3 1e4 1e5 1e6 1e7 1e8}

test noise_breakdown-2.1 {a flat density integrates to density times band} -body {
    near [noise_breakdown::integrate {1e3 2e3 101e3} {2 2 2}] 200e3 1e-12
} -result ok

test noise_breakdown-2.2 {1/f integrates to ln(fstop/fstart)} -body {
    near [noise_breakdown::integrate $decades [lmap f $decades {expr {1.0 / $f}}]] [expr {log(1e5)}] 1e-9
} -result ok

test noise_breakdown-2.3 {1/f^2 integrates to 1/fstart - 1/fstop} -body {
    near [noise_breakdown::integrate $decades [lmap f $decades {expr {1.0 / ($f * $f)}}]] \
        [expr {1 / 1e3 - 1 / 1e8}] 1e-9
} -result ok

test noise_breakdown-2.4 {f^2 integrates to (fstop^3 - fstart^3)/3} -body {
    near [noise_breakdown::integrate {1e3 1e4 1e5} {1e6 1e8 1e10}] [expr {(1e15 - 1e9) / 3}] 1e-9
} -result ok

test noise_breakdown-2.5 {an interval with a zero end is a trapezoid} -body {
    near [noise_breakdown::integrate {1e3 3e3} {0 4}] 4e3 1e-12
} -result ok

test noise_breakdown-2.6 {falling frequencies fail} -body {
    noise_breakdown::integrate {1e4 1e3} {1 1}
} -returnCodes error -result {the frequencies do not rise at 1e3 Hz}

test noise_breakdown-2.7 {a negative density fails} -body {
    noise_breakdown::integrate {1e3 1e4} {1 -1}
} -returnCodes error -result {negative noise density -1 at 1e4 Hz}

test noise_breakdown-2.8 {unequal lengths fail} -body {
    noise_breakdown::integrate {1e3 1e4 1e5} {1 1}
} -returnCodes error -result {cannot integrate 2 densities over 3 frequencies}

# ==============================================================================
# Agreement with ngspice's inoise_total
# ==============================================================================

test noise_breakdown-3.1 {1.9 % above and below passes} -body {
    list [format %.1f [noise_breakdown::agree sum 101.9 100]] [format %.1f [noise_breakdown::agree sum 98.1 100]]
} -result {1.9 -1.9}

test noise_breakdown-3.2 {2.1 % above fails} -body {
    noise_breakdown::agree "the device sum" 102.1 100
} -returnCodes error -match glob -result {the device sum 102.1 A differs * by +2.10 %, more than 2 %}

test noise_breakdown-3.3 {2.1 % below fails} -body {
    noise_breakdown::agree "the device sum" 97.9 100
} -returnCodes error -match glob -result {* by -2.10 %, more than 2 %}

test noise_breakdown-3.4 {a zero inoise_total fails} -body {
    noise_breakdown::agree sum 1 0
} -returnCodes error -result {ngspice's inoise_total is 0}

# ==============================================================================
# Order
# ==============================================================================

test noise_breakdown-4.1 {the larger one first, given first} -body {
    noise_breakdown::ranked {a 2.0 b 1.0}
} -result {{a 2.0} {b 1.0}}

test noise_breakdown-4.2 {the larger one first, given last} -body {
    noise_breakdown::ranked {a 1.0 b 2.0}
} -result {{b 2.0} {a 1.0}}

test noise_breakdown-4.3 {equal ones by name} -body {
    noise_breakdown::ranked {c 1.0 a 1.0 b 3.0}
} -result {{b 3.0} {a 1.0} {c 1.0}}

# ==============================================================================
# Generators and devices
# ==============================================================================
set tree [noise_breakdown::hierarchy [list [file join $cases noise_breakdown_tree.spice]]]

test noise_breakdown-5.1 {generators go under their device, in both name styles} -body {
    noise_breakdown::generators {frequency inoise_spectrum onoise_spectrum
        onoise_r1 onoise_r1_1overf onoise_r1_thermal
        onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8 onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf
        onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id}
} -result {r1 {onoise_r1_1overf onoise_r1_thermal} m.x1.xm1.msky130_fd_pr__nfet_01v8 {onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id}}

test noise_breakdown-5.2 {a device without generators keeps its own vector} -body {
    noise_breakdown::generators {onoise_spectrum onoise_rfree}
} -result {rfree onoise_rfree}

test noise_breakdown-5.3 {kit cells end the path, own subcircuits do not} -body {
    lmap engine {
        m.x1.xm1.msky130_fd_pr__nfet_01v8
        r.x1.xr.x0.rend1
        m.x1.xinner.mload
        r9
        m.x7.m1
    } {noise_breakdown::device_of $engine $tree}
} -result {x1.xm1 x1.xr x1.xinner.mload r9 x7}

test noise_breakdown-5.4 {the tree holds the continued instance line} -body {
    dict get $tree amp
} -result {xm1 sky130_fd_pr__nfet_01v8 xr sky130_fd_pr__res_xhigh_po_0p35 xinner buf}

# ==============================================================================
# ngspice output
# ==============================================================================

# gain 2 V/A over 1 kHz to 100 kHz: 12e-24 and 4e-24 V^2/Hz at the output are
# 3e-24 and 1e-24 A^2/Hz at the input, over 99 kHz
test noise_breakdown-6.1 {a written raw file refers each device by |H|^2} -body {
    set devices [noise_breakdown::breakdown [spice::read_raw [file join $cases noise_breakdown_good.out]] {}]
    list [near [dict get $devices ra] 2.97e-19 1e-9] [near [dict get $devices rb] 9.9e-20 1e-9]
} -result {ok ok}

test noise_breakdown-6.6 {a voltage input fails} -body {
    set raw [spice::read_raw [file join $cases noise_breakdown_good.out]]
    dict set raw types [lreplace [dict get $raw types] 1 1 voltage-density]
    noise_breakdown::breakdown $raw {}
} -returnCodes error -match glob -result {inoise_spectrum is voltage-density, not current-density*}

test noise_breakdown-6.7 {a plot without per-device vectors fails} -body {
    set raw [spice::read_raw [file join $cases noise_breakdown_good.out]]
    dict set raw names {frequency inoise_spectrum onoise_spectrum}
    noise_breakdown::breakdown $raw {}
} -returnCodes error -result {the plot 'Noise Spectral Density Curves' holds no per-device noise vector}

test noise_breakdown-6.8 {the gain line printed twice fails} -body {
    noise_breakdown::gain "gain_1k = 1.0\ngain_1k = 1.0\n" run.log
} -returnCodes error -result {ngspice printed gain_1k 2 times, not once (see run.log)}

test noise_breakdown-6.9 {a garbled gain fails} -body {
    noise_breakdown::gain "gain_1k = nan\n" run.log
} -returnCodes error -result {the gain at 1 kHz is 'nan' (see run.log)}

# ==============================================================================
# Corners and models
# ==============================================================================
set limits [file join $root signoff anode_preamp.limits.toml]

test noise_breakdown-7.2 {a corner not in the limits file fails} -body {
    probe nocorner -corner nocorner -code 0
} -match glob -result {1 {noise_breakdown: corner nocorner is not in signoff/anode_preamp.limits.toml (known: tt, ss_lv_cold, *)}}

test noise_breakdown-7.5 {high passives replace every typical file} -body {
    set text [join [noise_breakdown::models [spice::corner $limits ss_lv_hot]] \n]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {parameters_cap_high\.spice} $text] [regexp {rescap/res_high__cap_high\.spice} $text] \
        [regexp {_nom|typical} $text]
} -result {1 1 1 1 0}

test noise_breakdown-7.6 {low passives at ff} -body {
    set text [join [noise_breakdown::models [spice::corner $limits ff_hv_cold]] \n]
    list [regexp {parameters_fet_ff\.spice} $text] [regexp {res_low__cap_low\.spice} $text] [regexp {_nom|typical} $text]
} -result {1 1 0}

test noise_breakdown-7.7 {tt keeps typical passives} -body {
    regexp {rescap/res_typical__cap_typical\.spice} [join [noise_breakdown::models [spice::corner $limits tt]] \n]
} -result 1

test noise_breakdown-7.8 {a process that the kit lacks fails} -body {
    noise_breakdown::models {name x process nokit vdd 1.5 temp 27}
} -returnCodes error -match glob -result {section nokit is not in */sky130.lib.spice}

test noise_breakdown-7.9 {no PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {noise_breakdown::models {name tt process tt vdd 1.5 temp 27}} message
    set ::env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set}

# ==============================================================================
# Decks and options
# ==============================================================================
set tt      [spice::corner $limits tt]
set netlist [file join $root netlist anode_preamp.spice]

test noise_breakdown-8.1 {code 15 builds the bench with a summary count} -body {
    set text [noise_breakdown::block_deck $tt 15 $netlist anode_preamp]
    list [regexp -line {^\.param code = 15$} $text] [regexp -line {^noise v\(nout\) iin dec 50 1k 100meg 1$} $text] \
        [regexp -line {^x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp$} $text] [regexp -line {^\.temp 27$} $text]
} -result {1 1 1 1}

test noise_breakdown-8.2 {code 16 fails} -body {
    noise_breakdown::block_deck $tt 16 $netlist anode_preamp
} -returnCodes error -result {code must be a whole number from 0 to 15, got '16'}

test noise_breakdown-8.3 {code -1 fails} -body {
    noise_breakdown::block_deck $tt -1 $netlist anode_preamp
} -returnCodes error -result {code must be a whole number from 0 to 15, got '-1'}

test noise_breakdown-8.4 {a code that is not a number fails} -body {
    noise_breakdown::block_deck $tt 1x $netlist anode_preamp
} -returnCodes error -result {code must be a whole number from 0 to 15, got '1x'}

test noise_breakdown-8.5 {a cell that the netlist lacks fails} -body {
    noise_breakdown::block_deck $tt 0 $netlist nokit_preamp
} -returnCodes error -result {netlist/anode_preamp.spice defines no subcircuit nokit_preamp}

test noise_breakdown-8.6 {a deck with a control block fails} -body {
    noise_breakdown::candidate_deck $tt [file join $cases noise_breakdown_control.spice]
} -returnCodes error -match glob -result {the deck *noise_breakdown_control.spice has a .control block*}

test noise_breakdown-8.7 {a deck without .noise fails} -body {
    noise_breakdown::candidate_deck $tt [file join $cases noise_breakdown_nonoise.spice]
} -returnCodes error -match glob -result {the deck *noise_breakdown_nonoise.spice has no .noise card}

test noise_breakdown-8.8 {a noise output that is not a node voltage fails} -body {
    noise_breakdown::noise_spec {i(vsense) iin dec 50 1k 100meg}
} -returnCodes error -result {the noise output 'i(vsense)' is not a node voltage v(node) or v(node,ref)}

test noise_breakdown-8.9 {a differential output is measured as a difference} -body {
    dict get [noise_breakdown::noise_spec {v(outp, outn) iin dec 50 1k 100meg}] signal
} -result {(v(outp)-v(outn))}

test noise_breakdown-8.10 {-code with -deck fails} -body {
    probe both -corner tt -code 0 -deck [file join $cases noise_breakdown_pair.spice]
} -result {1 {noise_breakdown: -code does not apply to a whole deck given with -deck}}

test noise_breakdown-8.11 {no -corner fails} -body {
    probe nocorner -code 0
} -result {1 {noise_breakdown: -corner is required}}

# ==============================================================================
# Failed runs
# ==============================================================================

test noise_breakdown-9.1 {an ngspice error fails the probe} -body {
    probe badsource -corner tt -deck [file join $cases noise_breakdown_badsource.spice]
} -match glob -result {1 {noise_breakdown: ngspice failed: * (see build/tests/noise_breakdown-*/badsource/run.log)}}

# Only env, sh and stdbuf are on the path, so ngspice is not found.
test noise_breakdown-9.2 {a missing ngspice fails the probe} -body {
    set bin [file join $runs bin]
    file mkdir $bin
    foreach tool {env sh stdbuf} {
        file delete [file join $bin $tool]
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    set saved $::env(PATH)
    set ::env(PATH) $bin
    set result [probe nongspice -corner tt -deck [file join $cases noise_breakdown_pair.spice]]
    set ::env(PATH) $saved
    list [lindex $result 0] [string match {noise_breakdown: ngspice exited with an error*} [lindex $result 1]]
} -result {1 1}

# ==============================================================================
# The block
# ==============================================================================

test noise_breakdown-10.1 {at tt code 0 the squared contributions add up to inoise_total within 2 %} -body {
    lassign [probe block -corner tt -code 0] status text
    set power 0.0
    foreach row [rows $text] {
        set power [expr {$power + [lindex $row 1] ** 2}]
    }
    list $status [expr {[llength [rows $text]] > 1}] [near [expr {sqrt($power)}] [total $text "total inoise_total"] 0.02]
} -result {0 1 ok}

# The runs stay for reading when a test failed.
if {!$::tcltest::numTests(Failed)} {
    file delete -force $runs
}
cleanupTests
