# ==============================================================================
# study.test   servo loop and FL split studies
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sim study servo_loop.tcl]
source [file join $root sim study reuse_split.tcl]

# A folder of its own for each test process, as tests/all.tcl may run
# while another copy of this file is running.
set runs [file join $root build tests study-[pid]]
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

# A case file with FROM replaced by TO, written into the run folder as NAME
proc derived {path name from to} {
    set text [files::slurp $path]
    if {[string first $from $text] < 0} {
        error "$path has no \"$from\""
    }
    written $name [string map [list $from $to] $text]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected"
}

set break_cards {{LBRK DTAP D1 1e9} {CBRK DTAP DINJ 1} {VINJ DINJ 0 dc 0 ac 1}}

# ==============================================================================
# Break in the servo loop
# ==============================================================================

test study-1.1 {the gate of XDA moves to DTAP and the break cards go before .ends} -body {
    servo::broken [written one.spice [join {
        {.subckt cell IN D1 VSS}
        {XDB VG VR DT VSS nfet L=1 W=8}
        {XDA   DL  D1  DT  VSS  nfet L=1 W=8}
        {RD1 D1 VSS 1k}
        {.ends}
    } \n]]
} -result [join [list {.subckt cell IN D1 VSS} {XDB VG VR DT VSS nfet L=1 W=8} \
    {XDA DL DTAP DT VSS nfet L=1 W=8} {RD1 D1 VSS 1k} {*}$break_cards .ends] \n]

test study-1.2 {the landed netlist breaks at its one XDA card} -body {
    set lines [split [servo::broken [file join $root netlist anode_preamp.spice]] \n]
    set cards [lsearch -all -inline -nocase -regexp $lines {^XDA }]
    set ends  [lsearch -nocase -regexp $lines {^\.ends}]
    list $cards [lrange $lines $ends-3 $ends-1] [llength [lsearch -all -nocase -regexp $lines {^(LBRK|CBRK|VINJ) }]]
} -match glob -result [list {{XDA DL DTAP DT VSS *}} $break_cards 3]

test study-1.3 {a netlist without XDA fails} -body {
    servo::broken [written none.spice ".subckt cell D1 VSS\nRD1 D1 VSS 1k\n.ends\n"]
} -returnCodes error -match glob -result {*/none.spice: 0 cards of XDA, expected one}

test study-1.4 {two XDA cards fail} -body {
    servo::broken [written two.spice ".subckt cell D1 VSS\nXDA DL D1 DT VSS nfet\nxda DM D1 DT VSS nfet\n.ends\n"]
} -returnCodes error -match glob -result {*/two.spice: 2 cards of XDA, expected one}

test study-1.5 {XDA with its gate off D1 fails} -body {
    servo::broken [written gate.spice ".subckt cell D1 VSS\nXDA DL VR DT VSS nfet\n.ends\n"]
} -returnCodes error -match glob -result {*/gate.spice: XDA has its gate on VR, not D1}

test study-1.6 {a missing netlist fails} -body {
    servo::broken [file join $runs absent.spice]
} -returnCodes error -match glob -result {couldn't open "*/absent.spice": no such file or directory}

# A device model written as a subcircuit after the cell ends with .ends too.
# Break cards there leave DTAP and D1 of the model floating, and every
# measure of the run fails.
test study-1.7 {a subcircuit after the cell gets no break cards} -body {
    set lines [split [servo::broken [written after.spice [join {
        {.subckt cell D1 VSS}
        {XDA DL D1 VSS VSS device}
        {.ends}
        {.subckt device d g s b}
        {Gm d s g s 1m}
        {.ends}
    } \n]]] \n]
    llength [lsearch -all -regexp $lines {^(LBRK|CBRK|VINJ) }]
} -result 3

# ==============================================================================
# FL split variants
# ==============================================================================
set landed [join [list {.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS} \
    {XL X VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=70.47 nf=9 m=1} \
    $reuse::card \
    {XB X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=314.8 nf=40 m=1} .ends] \n]

test study-2.1 {one card replaces FL in place} -body {
    split [reuse::variant $landed [dict get $reuse::splits vdd]] \n
} -result {{.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS} {XL X VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=70.47 nf=9 m=1} {XFL VDD VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 m=1} {XB X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=314.8 nf=40 m=1} .ends}

test study-2.2 {two cards replace FL in place and in order} -body {
    split [reuse::variant $landed [dict get $reuse::splits half]] \n
} -result {{.subckt anode_preamp IN OUT G0 G1 G2 G3 VDD VSS} {XL X VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=70.47 nf=9 m=1} {XFL IN VBL IN IN sky130_fd_pr__pfet_01v8_lvt L=10 W=5 nf=1 m=1} {XFL2 VDD VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=5 nf=1 m=1} {XB X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=314.8 nf=40 m=1} .ends}

test study-2.3 {the landed netlist holds the FL card} -body {
    expr {[lsearch -exact [split [files::slurp [file join $root netlist anode_preamp.spice]] \n] $reuse::card] >= 0}
} -result 1

test study-2.4 {a netlist without the FL card fails} -body {
    reuse::variant [string map [list $reuse::card {}] $landed] [dict get $reuse::splits vdd]
} -returnCodes error -result "the netlist has no card \"$reuse::card\""

# ==============================================================================
# Worst figure per bench and corner
# ==============================================================================
set header runner,bench,corner,figure,index,value

# Each bench has the worse value first at tt and last at ss_lv_hot.
set figures [written figures.csv [join [list $header \
    ngspice,noise,tt,in_rms_na,0,3.20 \
    ngspice,noise,tt,in_rms_na,1,1.10 \
    ngspice,noise,ss_lv_hot,in_rms_na,0,1.10 \
    ngspice,noise,ss_lv_hot,in_rms_na,1,3.20 \
    ngspice,zin,tt,zin_ohm,0,44 \
    ngspice,zin,tt,zin_ohm,1,40 \
    ngspice,zin,ss_lv_hot,zin_ohm,0,40 \
    ngspice,zin,ss_lv_hot,zin_ohm,1,44 \
    ngspice,psrr,tt,psrr_db,0,40.5 \
    ngspice,psrr,tt,psrr_db,1,52.0 \
    ngspice,psrr,ss_lv_hot,psrr_db,0,52.0 \
    ngspice,psrr,ss_lv_hot,psrr_db,1,40.5] \n]\n]

test study-3.1 {noise keeps the larger value in both orders} -body {
    set found [reuse::worst $figures]
    list [dict get $found {noise tt}] [dict get $found {noise ss_lv_hot}]
} -result {3.20 3.20}

test study-3.2 {zin keeps the larger value in both orders} -body {
    set found [reuse::worst $figures]
    list [dict get $found {zin tt}] [dict get $found {zin ss_lv_hot}]
} -result {44 44}

test study-3.3 {psrr keeps the smaller value in both orders} -body {
    set found [reuse::worst $figures]
    list [dict get $found {psrr tt}] [dict get $found {psrr ss_lv_hot}]
} -result {40.5 40.5}

test study-3.4 {a missing figures file fails} -body {
    reuse::worst [file join $runs absent.csv]
} -returnCodes error -match glob -result {couldn't open "*/absent.csv": no such file or directory}

# Each garbled row is the only one of its bench and corner, so that no
# comparison trips over it.
test study-3.5 {a value that is not a number fails with its file and line} -body {
    reuse::worst [written letters.csv "$header\nngspice,zin,tt,zin_ohm,0,4O\nngspice,zin,ss_lv_hot,zin_ohm,0,40\n"]
} -returnCodes error -match glob -result {*/letters.csv line 2: garbled row "ngspice,zin,tt,zin_ohm,0,4O"}

test study-3.6 {a row with too few fields fails with its file and line} -body {
    reuse::worst [written short.csv "$header\nngspice,zin,tt,zin_ohm,0,40\nngspice,noise,tt,in_rms_na,0\n"]
} -returnCodes error -match glob -result {*/short.csv line 3: garbled row "ngspice,noise,tt,in_rms_na,0"}

test study-3.7 {a value of nan fails with its file and line} -body {
    reuse::worst [written nan.csv "$header\nngspice,psrr,tt,psrr_db,0,nan\n"]
} -returnCodes error -match glob -result {*/nan.csv line 2: garbled row "ngspice,psrr,tt,psrr_db,0,nan"}

# ==============================================================================
# Servo loop on the two-pole stand-in
# ==============================================================================

# Against the stand-in's own loop T = A0 / ((1 + jf/p1)(1 + jf/p2)): |T| = 1
# is a quadratic in f^2, and the margin is 180 deg less both pole phases.
set pi [expr {acos(-1)}]
set a0 [expr {1e-3 * 100e3}]
set p1 [expr {1 / (2 * $pi * 100e3 * 159.155e-12)}]
set p2 [expr {1 / (2 * $pi * 1e3 * 159.155e-12)}]
set a  [expr {1 / ($p1 ** 2 * $p2 ** 2)}]
set b  [expr {1 / $p1 ** 2 + 1 / $p2 ** 2}]
set c  [expr {1 - $a0 ** 2}]
set fc [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}]
set pm [expr {180 - (atan($fc / $p1) + atan($fc / $p2)) * 180 / $pi}]

# loop gain in dB at F
proc loop_db {f} {
    expr {20 * log10($::a0 / sqrt((1 + ($f / $::p1) ** 2) * (1 + ($f / $::p2) ** 2)))}
}

file mkdir [file join $runs two_pole] [file join $runs low_gain]
set two_pole [servo::run tt 0 [file join $runs two_pole] [file join $cases servo_two_pole.spice]]

test study-4.1 {the crossing is within 2 % of the two-pole loop's} -body {
    near [dict get $two_pole crossing] $fc [expr {0.02 * $fc}]
} -result ok

test study-4.2 {the phase margin is within 1 deg of the two-pole loop's} -body {
    near [expr {180 + [dict get $two_pole phase]}] $pm 1
} -result ok

test study-4.3 {one crossing, so the last is the first} -body {
    expr {[dict get $two_pole last] == [dict get $two_pole crossing]}
} -result 1

# The sweep has 20 points a decade from 1 Hz, so the first point at or
# above 2 MHz is 10^(127/20) Hz, 2.239 MHz.
test study-4.4 {the gain above 2 MHz is the two-pole gain at the first point past 2 MHz} -body {
    near [dict get $two_pole above] [loop_db [expr {10 ** (127 / 20.0)}]] 0.1
} -result ok

test study-4.5 {the default netlist is the landed one} -body {
    info default servo::run netlist value
    set value
} -result netlist/anode_preamp.spice

# ==============================================================================
# Servo loop without a crossing
# ==============================================================================

test study-5.1 {a loop gain of 0.5 never crosses 0 dB and fails} -body {
    servo::run tt 0 [file join $runs low_gain] \
        [derived [file join $cases servo_two_pole.spice] low_gain.spice "s     1m" "s     5u"]
} -returnCodes error -match glob -result {*/low_gain/tt-rest.spice: no crossing in the ngspice output (status 0)}

# The runs stay for reading when a test failed.
if {!$::tcltest::numTests(Failed)} {
    file delete -force $runs
}
cleanupTests
