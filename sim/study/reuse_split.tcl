# ==============================================================================
# reuse_split.tcl   noise, PSRR and zin against the FL split
# ==============================================================================
package require Tcl 8.6

namespace eval reuse {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {ss_lv_hot ss_lv_cold tt}
    variable benches {noise psrr zin}

    # FL, the load's gate filter capacitor, in the landed netlist
    variable card {XFL IN VBL IN IN sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 m=1}

    # split name, then the cards that replace FL
    variable splits {
        vdd   {{XFL VDD VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 m=1}}
        half  {{XFL IN VBL IN IN sky130_fd_pr__pfet_01v8_lvt L=10 W=5 nf=1 m=1}
               {XFL2 VDD VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=5 nf=1 m=1}}
        in    {{XFL IN VBL IN IN sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 m=1}}
    }
}

source [file join $reuse::root sizing files.tcl]

proc reuse::variant {text cards} {
    variable card
    set lines [split $text \n]
    set index [lsearch -exact $lines $card]
    if {$index < 0} {
        error "the netlist has no card \"$card\""
    }
    join [lreplace $lines $index $index {*}$cards] \n
}

# Worst figure per bench and corner from a runner figures file
proc reuse::worst {path} {
    set rows [lrange [split [string trim [files::slurp $path]] \n] 1 end]
    set found [dict create]
    set line 1
    foreach row $rows {
        incr line
        set fields [split $row ,]
        lassign $fields runner bench corner figure index value
        if {[llength $fields] != 6 || [catch {expr {double($value)}}]} {
            error "$path line $line: garbled row \"$row\""
        }
        set key [list $bench $corner]
        set worse [expr {$bench eq "psrr" ? "min" : "max"}]
        if {![dict exists $found $key]} {
            dict set found $key $value
        } else {
            dict set found $key [tcl::mathfunc::$worse [dict get $found $key] $value]
        }
    }
    return $found
}

proc reuse::main {} {
    variable root
    variable splits
    variable corners
    variable benches
    set folder [file join $root build reuse_split]
    file mkdir $folder
    set text [files::slurp [file join $root netlist anode_preamp.spice]]
    set header "split"
    foreach bench $benches {
        foreach corner $corners {
            append header [format "  %-16s" "$bench $corner"]
        }
    }
    puts $header
    dict for {name cards} $splits {
        set netlist [file join $folder $name.spice]
        files::spit $netlist [variant $text $cards]
        set figures [file join $folder $name.csv]
        exec tclsh [file join $root runner run.tcl] -netlist $netlist -benches $benches \
            -corners $corners -folder [file join $folder $name] -figures $figures
        set found [worst $figures]
        set line [format "%-5s" $name]
        foreach bench $benches {
            foreach corner $corners {
                append line [format "  %-16.4g" [dict get $found [list $bench $corner]]]
            }
        }
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {reuse::main} message]} {
        puts stderr "reuse_split: $message"
        exit 1
    }
}
