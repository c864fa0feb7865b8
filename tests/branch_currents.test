# ==============================================================================
# branch_currents.test   drain currents of named devices
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root sim study branch_currents.tcl]
set cases  [file join $root tests cases]
set pair   [file join $cases branch_currents_pair.spice]
source $script

# A folder of its own for each test process, as tests/all.tcl may run
# while another copy of this file is running.
set runs [file join $root build tests branch_currents-[pid]]
file delete -force $runs
file mkdir $runs

# ==============================================================================
# Helpers
# ==============================================================================

# TEXT written into the run folder as NAME; returns the path
proc written {name text} {
    set path [file join $::runs $name]
    files::spit $path $text
    return $path
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected"
}

# Runs the study in its own tclsh; returns {exit-status text}.
proc study {name args} {
    set status [catch {
        exec [info nameofexecutable] $::script {*}$args -folder [file join $::runs $name] 2>@1
    } text]
    list $status [regsub {\nchild process exited abnormally$} $text ""]
}

# Printed rows as {{CORNER STATE} {COLUMN VALUE ...} ...}
proc table {text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^corner\s+state\s}]
    if {$first < 0} {
        error "no table heading in:\n$text"
    }
    set columns [lrange [lindex $lines $first] 2 end]
    set rows [dict create]
    foreach line [lrange $lines $first+1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns] + 2} {
            error "garbled row \"$line\""
        }
        set values [dict create]
        foreach column $columns value [lrange $words 2 end] {
            dict set values $column $value
        }
        dict set rows [lrange $words 0 1] $values
    }
    return $rows
}

# The values of COLUMNS in the row of CORNER and STATE
proc columns {rows corner state args} {
    set values [dict get $rows [list $corner $state]]
    lmap column $args {dict get $values $column}
}

set hand    [study hand    -netlist $pair -corners tt -devices {XB XM1}]
set swapped [study swapped -netlist [written swapped.spice \
    [string map {"dc 10u" "dc 25u" "dc 25u" "dc 10u"} [files::slurp $pair]]] \
    -corners tt -devices {XB XM1}]
set order   [study order   -netlist $pair -corners tt -devices {XM1 XB}]

# ==============================================================================
# Two fed diodes
# ==============================================================================

# Against the stand-in's own sources, by KCL: 10 uA in XB, 25 uA in XM1 and
# both from the supply. The anode current leaves through RIN alone.
test branch_currents-1.1 {XB and XM1 carry their sources' 10 and 25 uA within 0.1 %, at rest and at peak} -body {
    lassign $hand status text
    set rows [table $text]
    set found [list $status [dict keys $rows]]
    foreach state {rest peak} {
        lassign [columns $rows tt $state XB XM1 XB+XM1 supply] xb xm1 sum supply
        lappend found [near $xb 10 0.001] [near $xm1 25 0.001] [near $sum 35 0.001] [near $supply 35 0.001]
    }
    set found
} -result {0 {{tt rest} {tt peak}} ok ok ok ok ok ok ok ok}

test branch_currents-1.2 {the columns are the devices in order, the sum and the supply} -body {
    lsearch -inline -regexp [split [lindex $hand 1] \n] {^corner}
} -match regexp -result {^corner\s+state\s+XB\s+XM1\s+XB\+XM1\s+supply$}

# ==============================================================================
# Unequal currents
# ==============================================================================

test branch_currents-2.1 {with the sources swapped, XB reads 25 uA and XM1 10 uA} -body {
    lassign $swapped status text
    lassign [columns [table $text] tt rest XB XM1] xb xm1
    list $status [near $xb 25 0.001] [near $xm1 10 0.001]
} -result {0 ok ok}

test branch_currents-2.2 {with XM1 named first, its column comes first and keeps its 25 uA} -body {
    lassign $order status text
    set rows [table $text]
    lassign [columns $rows tt rest XB XM1] xb xm1
    list $status [lrange [dict keys [dict get $rows {tt rest}]] 0 1] [near $xb 10 0.001] [near $xm1 25 0.001]
} -result {0 {XM1 XB} ok ok}

# ==============================================================================
# Devices and models from the netlist
# ==============================================================================

test branch_currents-3.1 {a device absent from the netlist fails with its name before any run} -body {
    study absent -netlist $pair -corners tt -devices {XB XQ}
} -match glob -result {1 {branch_currents: */branch_currents_pair.spice: no device XQ in anode_preamp}}

test branch_currents-3.2 {each model is the sixth word of the device's card, without the kit prefix} -body {
    currents::models $pair {xb XM1}
} -result {XB nfet_01v8 XM1 pfet_01v8_lvt}

test branch_currents-3.3 {the landed netlist gives the models of the default devices} -body {
    currents::models [file join $root netlist anode_preamp.spice] {XB XM1 XL XMB XKR}
} -result {XB nfet_01v8_lvt XM1 nfet_05v0_nvt XL pfet_01v8_lvt XMB nfet_01v8 XKR nfet_01v8}

test branch_currents-3.4 {a card that is no four-terminal kit device fails} -body {
    currents::models $pair {RIN}
} -returnCodes error -match glob -result {*/branch_currents_pair.spice: RIN is not a four-terminal kit device: RIN IN VSS 10k}

test branch_currents-3.5 {a device outside the anode_preamp subcircuit is not taken} -body {
    currents::models [written outside.spice [join {
        {.subckt other A VSS}
        {XQ A A VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1}
        {.ends}
        {.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS}
        {RIN IN VSS 10k}
        {.ends}
    } \n]] {XQ}
} -returnCodes error -match glob -result {*/outside.spice: no device XQ in anode_preamp}

# ==============================================================================
# Netlist file
# ==============================================================================

test branch_currents-4.1 {a missing netlist fails} -body {
    study missing -netlist [file join $runs absent.spice] -corners tt -devices {XB}
} -match glob -result {1 {branch_currents: missing netlist */absent.spice}}

# ==============================================================================
# Reading the ngspice output
# ==============================================================================
set good [join {
    {No. of Data Rows : 1}
    {XB = 1E-05}
    {XM1 = 2.5E-05}
    {idd = -3.5E-05}
} \n]

test branch_currents-5.1 {a whole output gives each current in A} -body {
    dict map {name value} [currents::parse $good {XB XM1} run.log] {format %g $value}
} -result {XB 1e-05 XM1 2.5e-05 idd -3.5e-05}

test branch_currents-5.2 {a current of nan fails} -body {
    currents::parse [string map {"XB = 1E-05" "XB = nan"} $good] {XB XM1} run.log
} -returnCodes error -result {XB = 'nan' is not a number (see run.log)}

# ngspice echoes an unknown vector as an empty value.
test branch_currents-5.3 {an empty current fails} -body {
    currents::parse [string map {"XM1 = 2.5E-05" "XM1 ="} $good] {XB XM1} run.log
} -returnCodes error -result {XM1 = '' is not a number (see run.log)}

test branch_currents-5.4 {a missing device line fails} -body {
    currents::parse [string map {"XM1 = 2.5E-05\n" ""} $good] {XB XM1} run.log
} -returnCodes error -result {XM1 printed 0 times, not once (see run.log)}

test branch_currents-5.5 {a missing supply line fails} -body {
    currents::parse [string map {"\nidd = -3.5E-05" ""} $good] {XB XM1} run.log
} -returnCodes error -result {idd printed 0 times, not once (see run.log)}

test branch_currents-5.6 {a device printed twice fails} -body {
    currents::parse "$good\nXB = 2E-05" {XB XM1} run.log
} -returnCodes error -result {XB printed 2 times, not once (see run.log)}

test branch_currents-5.7 {an ngspice error line fails though every value is there} -body {
    currents::parse "Error: no such device or model name m.x1.xq\n$good" {XB XM1} run.log
} -returnCodes error -result {ngspice failed: Error: no such device or model name m.x1.xq (see run.log)}

# ==============================================================================
# ngspice failing
# ==============================================================================

test branch_currents-6.1 {a model the kit lacks makes ngspice fail, and the study with it} -body {
    study bogus -netlist [written bogus.spice [string map {nfet_01v8 nfet_bogus} [files::slurp $pair]]] \
        -corners tt -devices {XB XM1}
} -match glob -result {1 {*branch_currents: ngspice failed on */tt-rest.spice: Error: unknown subckt: *nfet_bogus* (see */tt-rest.log)}}

# ==============================================================================
# Gain code
# ==============================================================================
test branch_currents-8.1 {code 0 puts every gain pin at 0 V} -body {
    currents::pins 0
} -result {{vg0 g0 0 0} {vg1 g1 0 0} {vg2 g2 0 0} {vg3 g3 0 0}}

test branch_currents-8.2 {code 5 puts G0 and G2 at VDD, G1 and G3 at 0 V} -body {
    currents::pins 5
} -result {{vg0 g0 0 {vdd}} {vg1 g1 0 0} {vg2 g2 0 {vdd}} {vg3 g3 0 0}}

test branch_currents-8.3 {code 10 puts G1 and G3 at VDD, G0 and G2 at 0 V} -body {
    currents::pins 10
} -result {{vg0 g0 0 0} {vg1 g1 0 {vdd}} {vg2 g2 0 0} {vg3 g3 0 {vdd}}}

test branch_currents-8.4 {the deck keeps code 15 unless told} -body {
    set deck [currents::deck tt 0 $pair {XB nfet_01v8}]
    list [string match "*vg0 g0 0 {vdd}*vg3 g3 0 {vdd}*" $deck] [string match "*vg0 g0 0 0*" $deck]
} -result {1 0}

test branch_currents-8.7 {a current under 1 nA prints in exponent form, one over it in uA} -body {
    currents::row ff_hv_hot rest {XC0 2.68e-6 XC1 0.0011 supply 280.2} {XC0 XC1}
} -result {ff_hv_hot   rest   2.680e-06      0.001    280.200}

test branch_currents-8.5 {code 16 fails before any run} -body {
    study code16 -netlist $pair -corners tt -devices {XB XM1} -code 16
} -match glob -result {1 {*code 16 is not an integer from 0 to 15*}}

test branch_currents-8.6 {a code that is not a number fails} -body {
    study codex -netlist $pair -corners tt -devices {XB XM1} -code x3
} -match glob -result {1 {*code x3 is not an integer from 0 to 15*}}

# ==============================================================================
# Landed netlist at tt
# ==============================================================================
file mkdir [file join $runs landed]
set landed [currents::row tt rest \
    [currents::run tt rest 0 [file join $root netlist anode_preamp.spice] $currents::devices [file join $runs landed]] \
    $currents::devices]
set landed [table "[currents::heading $currents::devices]\n$landed"]

# The columns are rounded to 1 nA each, so the printed sum may differ from
# the sum of the printed columns by 1 nA.
test branch_currents-7.1 {the XB+XM1 column is the sum of the XB and XM1 columns} -body {
    lassign [columns $landed tt rest XB XM1 XB+XM1] xb xm1 sum
    expr {abs($sum - $xb - $xm1) <= 0.0011 && $xb > 0 && $xm1 > 0}
} -result 1

test branch_currents-7.2 {the supply gives more than XB and XM1 together} -body {
    lassign [columns $landed tt rest XB+XM1 supply] sum supply
    expr {$supply > $sum}
} -result 1

# The runs stay for reading when a test failed.
if {!$::tcltest::numTests(Failed)} {
    file delete -force $runs
}
cleanupTests
