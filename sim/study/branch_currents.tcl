# ==============================================================================
# branch_currents.tcl   drain currents of named devices at each corner
# ==============================================================================
package require Tcl 8.6

namespace eval currents {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell    anode_preamp
    variable prefix  sky130_fd_pr__
    variable devices {XB XM1 XL XLR XMB XBL XBR XPI XDT XRK XKR XMN1}
    variable states  {rest 0 peak 20e-6}
    variable out     0.35
}

source [file join $currents::root runner run.tcl]

# ==============================================================================
# Netlist
# ==============================================================================

# Kit model of each device, from its card in the cell's subcircuit, as
# {DEVICE MODEL ...} without the kit prefix
proc currents::models {path devices} {
    variable cell
    variable prefix
    if {![file isfile $path]} {
        error "missing netlist $path"
    }
    set cards [dict create]
    set inside 0
    set found 0
    foreach line [split [files::slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            dict lappend cards [string toupper [lindex $words 0]] $words
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }

    set models [dict create]
    foreach device $devices {
        set name [string toupper $device]
        if {![dict exists $cards $name]} {
            error "$path: no device $name in $cell"
        }
        set lines [dict get $cards $name]
        if {[llength $lines] != 1} {
            error "$path: [llength $lines] cards of $name, expected one"
        }
        set model [lindex $lines 0 5]
        if {![string match -nocase $prefix* $model]} {
            error "$path: $name is not a four-terminal kit device: [join [lindex $lines 0]]"
        }
        dict set models $name [string tolower [string range $model [string length $prefix] end]]
    }
    return $models
}

# ==============================================================================
# Deck and run
# ==============================================================================

# Gain pin levels of a code, G0 first
proc currents::pins {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code $code is not an integer from 0 to 15"
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vg$bit g$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    return $lines
}

# OUT is held through the 0 V source VSENSE.
proc currents::deck {corner_name anode netlist models {code 15}} {
    variable root
    variable cell
    variable prefix
    variable out
    set corners [runner::corners [file join $root signoff anode_preamp.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in signoff/anode_preamp.limits.toml"
    }
    set header [runner::header $corner_name [dict get $corners $corner_name] \
        {options {wnflag=1 klu} include {sim/nodeset.spice}}]
    set lines [list "* branch currents at $corner_name, anode $anode A" $header \
        [files::slurp $netlist] \
        "vdd vdd 0 {vdd}" {*}[pins $code] \
        "x1 in out g0 g1 g2 g3 vdd 0 $cell" "ianode in 0 dc $anode" \
        "vsense out vcm 0" "vcm vcm 0 $out" \
        ".control" "set num_threads=1" "op"]
    dict for {device model} $models {
        set vector [string tolower "@m.x1.$device.m$prefix$model\[id\]"]
        lappend lines "echo $device = \$&$vector"
    }
    lappend lines "echo idd = \$&i(vdd)" ".endc" ".end"
    return [join $lines \n]\n
}

# Currents in A from the ngspice output, as {DEVICE VALUE ... idd VALUE}.
# Every one must be printed once, as a plain number.
proc currents::parse {text devices source} {
    set failure [spice::fatal_line $text]
    if {$failure ne ""} {
        error "ngspice failed: $failure (see $source)"
    }
    set wanted [concat [lmap device $devices {string toupper $device}] idd]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) =(.*)$} $line -> name value] && $name in $wanted} {
            dict lappend found $name [string trim $value]
        }
    }
    set values [dict create]
    foreach name $wanted {
        # Read through if, not expr: expr turns a printed nan into a domain error.
        set printed {}
        if {[dict exists $found $name]} {
            set printed [dict get $found $name]
        }
        if {[llength $printed] != 1} {
            error "$name printed [llength $printed] times, not once (see $source)"
        }
        set value [lindex $printed 0]
        if {![spice::is_number $value]} {
            error "$name = '$value' is not a number (see $source)"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Currents in uA of one corner and state, as {DEVICE VALUE ... supply VALUE}
proc currents::run {corner_name state anode netlist devices folder {code 15}} {
    set models [models $netlist $devices]
    set deck [file join $folder $corner_name-$state.spice]
    set log  [file join $folder $corner_name-$state.log]
    files::spit $deck [deck $corner_name $anode $netlist $models $code]

    set status [catch {exec ngspice -b $deck 2>@1} output]
    files::spit $log $output\n
    if {$status} {
        set failure [spice::fatal_line $output]
        if {$failure eq ""} {
            set failure [lindex [split $output \n] end]
        }
        error "ngspice failed on $deck: $failure (see $log)"
    }
    set values [parse $output [dict keys $models] $log]

    # ngspice's I(VDD) flows into the source's plus node, so the block's draw is negative.
    set result [dict create]
    dict for {device model} $models {
        dict set result $device [expr {[dict get $values $device] * 1e6}]
    }
    dict set result supply [expr {-[dict get $values idd] * 1e6}]
    return $result
}

# ==============================================================================
# Table
# ==============================================================================
proc currents::columns {devices} {
    set names [lmap device $devices {string toupper $device}]
    if {"XB" in $names && "XM1" in $names} {
        lappend names XB+XM1
    }
    lappend names supply
}

proc currents::width {name} {
    expr {max(10, [string length $name] + 2)}
}

proc currents::heading {devices} {
    set line [format "%-11s %-5s" corner state]
    foreach name [columns $devices] {
        append line [format " %[width $name]s" $name]
    }
    return $line
}

proc currents::row {corner_name state values devices} {
    if {[dict exists $values XB] && [dict exists $values XM1]} {
        dict set values XB+XM1 [expr {[dict get $values XB] + [dict get $values XM1]}]
    }
    set line [format "%-11s %-5s" $corner_name $state]
    # Leakage of an off device would read 0.000, so currents under 1 nA
    # print in exponent form.
    foreach name [columns $devices] {
        set value [dict get $values $name]
        set form [expr {abs($value) < 1e-3 && $value != 0 ? "e" : "f"}]
        append line [format " %[width $name].3$form" $value]
    }
    return $line
}

# ==============================================================================
# Main
# ==============================================================================
proc currents::main {arguments} {
    variable root
    variable devices
    variable states
    set known {-netlist -corners -devices -folder -code}
    if {[llength $arguments] % 2} {
        error "usage: tclsh sim/study/branch_currents.tcl ?-netlist PATH? ?-corners LIST? ?-devices LIST? ?-folder DIR? ?-code N?"
    }
    set corners [runner::corners [file join $root signoff anode_preamp.limits.toml]]
    set options [dict create \
        -netlist [file join $root netlist anode_preamp.spice] \
        -corners [dict keys $corners] \
        -devices $devices \
        -folder  [file join $root build branch_currents] \
        -code    15]
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "unknown option $name, expected one of $known"
        }
        dict set options $name $value
    }
    set netlist [file normalize [dict get $options -netlist]]
    set folder  [file normalize [dict get $options -folder]]
    set chosen  [dict get $options -devices]
    if {![llength $chosen]} {
        error "no devices given"
    }

    # Every corner and device is looked up before the first run.
    foreach corner_name [dict get $options -corners] {
        if {![dict exists $corners $corner_name]} {
            error "no corner $corner_name in signoff/anode_preamp.limits.toml"
        }
    }
    models $netlist $chosen
    set code [dict get $options -code]
    pins $code
    file mkdir $folder

    puts "drain currents and supply current in uA, code $code, OUT at $currents::out V, peak at 20 uA anode"
    puts [heading $chosen]
    foreach corner_name [dict get $options -corners] {
        foreach {state anode} $states {
            set values [run $corner_name $state $anode $netlist $chosen $folder $code]
            puts [row $corner_name $state $values $chosen]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {currents::main $::argv} message]} {
        puts stderr "branch_currents: $message"
        exit 1
    }
}
