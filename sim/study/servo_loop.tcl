# ==============================================================================
# servo_loop.tcl   loop gain of the D1 servo, schematic
# ==============================================================================
package require Tcl 8.6

namespace eval servo {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell anode_preamp

    # The servo senses D1 at the gate of XDA. The gate is moved to a node
    # held at D1's DC level through 1 GH and driven through 1 F, so the loop
    # is open for AC only.
    variable sense XDA
    variable net   D1
}

source [file join $servo::root runner run.tcl]

# The cell's netlist with the sensing gate on node DTAP and the break cards
proc servo::broken {path} {
    variable sense
    variable net
    set lines {}
    set moved 0
    set placed 0
    foreach line [split [files::slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $sense]} {
            if {![string equal -nocase [lindex $words 2] $net]} {
                error "$path: $sense has its gate on [lindex $words 2], not $net"
            }
            set line [join [lreplace $words 2 2 DTAP]]
            incr moved
        }
        if {[string equal -nocase [lindex $words 0] .ends] && $moved == 1 && !$placed} {
            lappend lines "LBRK DTAP $net 1e9" "CBRK DTAP DINJ 1" "VINJ DINJ 0 dc 0 ac 1"
            set placed 1
        }
        lappend lines $line
    }
    if {$moved != 1} {
        error "$path: $moved cards of $sense, expected one"
    }
    join $lines \n
}

proc servo::run {corner_name anode folder {netlist netlist/anode_preamp.spice}} {
    variable root
    variable cell
    set corners [runner::corners [file join $root signoff anode_preamp.limits.toml]]
    set header [runner::header $corner_name [dict get $corners $corner_name] \
        {options {wnflag=1 klu} include {sim/nodeset.spice}}]
    set deck [file join $folder $corner_name-[expr {$anode > 0 ? "peak" : "rest"}].spice]
    files::spit $deck [join [list "* servo loop at $corner_name" $header \
        [broken [file join $root $netlist]] \
        "vdd vdd 0 {vdd}" "vg0 g0 0 {vdd}" "vg1 g1 0 {vdd}" "vg2 g2 0 {vdd}" "vg3 g3 0 {vdd}" \
        "x1 in out g0 g1 g2 g3 vdd 0 $cell" "ianode in 0 dc $anode" "cin in 0 10p" \
        "vsense out vcm 0" "vcm vcm 0 0.5" \
        ".control" "set num_threads=1" "ac dec 20 1 1e9" \
        "let t = -v(x1.d1)/v(x1.dtap)" "let mag = db(t)" "let ph = 180/pi*cph(t)" \
        "meas ac crossing when mag=0" "meas ac last when mag=0 cross=last" \
        "meas ac phase find ph when mag=0" "meas ac above max mag from=2e6 to=1e9" \
        ".endc" ".end"] \n]\n
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(crossing|last|phase|above)\s+=\s+(\S+)} $line -> key value]} {
            dict set found $key $value
        }
    }
    foreach key {crossing last phase above} {
        if {![dict exists $found $key]} {
            error "$deck: no $key in the ngspice output (status $status)"
        }
    }
    return $found
}

proc servo::main {} {
    variable root
    set folder [file join $root build servo_loop]
    file mkdir $folder
    puts [format "%-11s %-5s %13s %13s %10s %14s" corner state "crossing MHz" "last MHz" "margin deg" "above 2 MHz dB"]
    foreach corner {tt ss_lv_cold ss_lv_hot ff_hv_cold ff_hv_hot} {
        foreach anode {0 20e-6} {
            set found [run $corner $anode $folder]
            puts [format "%-11s %-5s %13.3f %13.3f %10.2f %14.2f" $corner \
                [expr {$anode > 0 ? "peak" : "rest"}] \
                [expr {[dict get $found crossing] / 1e6}] [expr {[dict get $found last] / 1e6}] \
                [expr {180 + [dict get $found phase]}] [dict get $found above]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {servo::main} message]} {
        puts stderr "servo_loop: $message"
        exit 1
    }
}
