# ==============================================================================
# size.test   sizing specs, finger split and schematic writing
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing size.tcl]

set root      $size::root
set cases     [file join $here cases]
set tables    [file join $cases tables]
set spec      [file join $cases size_trio.tcl]
set outdir    [file join $root build tests size]
set schematic [file join $outdir size_trio.sch]
set work      [file join $outdir work]
set pristine  [file join $cases size_trio.sch]

file delete -force $outdir
file mkdir $outdir [file join $::env(HOME) .xschem]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A fresh copy of the drawn schematic, and no work folder from an earlier run.
proc fresh {} {
    file copy -force $::pristine $::schematic
    file delete -force $::work
}

# The spec of tests/cases with the device line of NAME replaced by LINE
# (empty to drop it), written into build/tests/size.
proc variant {file name line} {
    set lines [lmap old [split [slurp $::spec] \n] {
        if {[string match "device $name *" $old]} {
            if {$line eq ""} {
                continue
            }
            set line
        } else {
            set old
        }
    }]
    set path [file join $::outdir $file.tcl]
    spit $path [join $lines \n]
    return $path
}

# Runs size.tcl as make size does; returns exit status and output.
proc run_size {path args} {
    set command [list [info nameofexecutable] [file join $::root sizing size.tcl] \
        -tables $::tables -work $::work {*}$args $path]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# Lines of the schematic that differ from the drawn one, as NUMBER TEXT.
proc changed_lines {} {
    set found {}
    set number 0
    foreach old [split [slurp $::pristine] \n] new [split [slurp $::schematic] \n] {
        incr number
        if {$old ne $new} {
            lappend found $number $new
        }
    }
    return $found
}

proc unchanged {} {
    expr {[slurp $::schematic] eq [slurp $::pristine]}
}

# ==============================================================================
# finger split
# ==============================================================================

test size-1.1 {the widest finger comes from the layout generator} -body {
    size::finger_most
} -result 8.0

test size-1.2 {one finger up to 8.0 um, two just past it} -body {
    lmap width {7.99 8.0 8.02 16.0 16.02} {
        size::fingers $width 8.0
    }
} -result {{1 7.99 7.99} {1 8.00 8.00} {2 4.01 8.02} {2 8.00 16.00} {3 5.34 16.02}}

test size-1.3 {a finger of 0.42 um passes, 0.41 um fails} -body {
    list [size::fingers 0.42 8.0] [catch {size::fingers 0.41 8.0} message] $message
} -result {{1 0.42 0.42} 1 {finger 0.41 um is narrower than the least 0.42 um}}

test size-1.4 {an instance block ends at its closing brace} -body {
    size::instances [split [slurp $pristine] \n] $pristine
} -result {M1 {symbol sky130_fd_pr/nfet_01v8_lvt.sym first 10 last 23} l1 {symbol devices/lab_pin.sym first 24 last 24} l2 {symbol devices/lab_pin.sym first 25 last 25} l3 {symbol devices/lab_pin.sym first 26 last 26} l4 {symbol devices/lab_pin.sym first 27 last 27} M2 {symbol sky130_fd_pr/pfet_01v8_lvt.sym first 28 last 41} l5 {symbol devices/lab_pin.sym first 42 last 42} l6 {symbol devices/lab_pin.sym first 43 last 43} l7 {symbol devices/lab_pin.sym first 44 last 44} l8 {symbol devices/lab_pin.sym first 45 last 45} M3 {symbol sky130_fd_pr/nfet_01v8.sym first 46 last 59} l9 {symbol devices/lab_pin.sym first 60 last 60} l10 {symbol devices/lab_pin.sym first 61 last 61} l11 {symbol devices/lab_pin.sym first 62 last 62} l12 {symbol devices/lab_pin.sym first 63 last 63}}

# ==============================================================================
# spec reading
# ==============================================================================

test size-2.1 {the spec gives its schematic and devices} -body {
    set read [size::read_spec $spec]
    list [dict get $read schematic] [dict keys [dict get $read devices]] [dict get $read devices M3]
} -result {build/tests/size/size_trio.sch {M1 M2 M3} {type nfet_01v8 role sink corner tt l 0.75 gm_id 14 gm 0.5e-3 vds 0.3 vsb 0.15}}

test size-2.2 {a missing spec file fails} -body {
    size::read_spec [file join $outdir nokit.tcl]
} -returnCodes error -match glob -result {missing spec file */nokit.tcl}

test size-2.3 {an open brace fails at the line of its command} -body {
    size::read_spec [variant open_brace M2 "device M2 \{type pfet_01v8_lvt role mirror corner tt"]
} -returnCodes error -match glob -result {*/open_brace.tcl line 7: unfinished command (an open brace, bracket or quote)}

test size-2.4 {characters after a close brace fail at their line} -body {
    size::read_spec [variant after_brace M2 {device M2 {type pfet_01v8_lvt role mirror}x}]
} -returnCodes error -match glob -result {*/after_brace.tcl line 7: extra characters after close-brace}

test size-2.5 {an unknown key fails} -body {
    size::read_spec [variant unknown_key M2 {device M2 {type pfet_01v8_lvt role mirror corner tt l 1 id_w 5e-6 id 40e-6 vds 0.4 vsb 0 mult 2}}]
} -returnCodes error -match glob -result {*/unknown_key.tcl line 7: device M2: unknown key mult}

test size-2.6 {a value that is not a number fails} -body {
    size::read_spec [variant not_number M3 {device M3 {type nfet_01v8 role sink corner tt l 0.75 gm_id 14 gm 0.5m vds 0.3 vsb 0.15}}]
} -returnCodes error -match glob -result {*/not_number.tcl line 8: device M3: gm "0.5m" is not a number}

test size-2.7 {a missing key fails} -body {
    size::read_spec [variant missing_key M1 {device M1 {type nfet_01v8_lvt role "common gate" corner tt gm_id 15 id 60e-6 vds 0.2 vsb 0}}]
} -returnCodes error -match glob -result {*/missing_key.tcl line 6: device M1: missing key l}

test size-2.8 {both gm_id and id_w fail} -body {
    size::read_spec [variant both M1 {device M1 {type nfet_01v8_lvt role "common gate" corner tt l 0.5 gm_id 15 id_w 5e-6 id 60e-6 vds 0.2 vsb 0}}]
} -returnCodes error -match glob -result {*/both.tcl line 6: device M1: gives both gm_id and id_w}

test size-2.9 {neither id nor gm fails} -body {
    size::read_spec [variant neither M1 {device M1 {type nfet_01v8_lvt role "common gate" corner tt l 0.5 gm_id 15 vds 0.2 vsb 0}}]
} -returnCodes error -match glob -result {*/neither.tcl line 6: device M1: gives neither id nor gm}

test size-2.10 {a command other than schematic and device fails} -body {
    size::read_spec [variant command M2 {set l 1}]
} -returnCodes error -match glob -result {*/command.tcl line 7: invalid command name "set"}

test size-2.11 {a device of an unknown type fails} -body {
    size::read_spec [variant nokit_type M3 {device M3 {type nokit role sink corner tt l 0.75 gm_id 14 gm 0.5e-3 vds 0.3 vsb 0.15}}]
} -returnCodes error -match glob -result {*/nokit_type.tcl line 8: device M3: type nokit is not one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, nfet_05v0_nvt, pfet_01v8}

test size-2.12 {a table corner in place of a signoff corner fails} -body {
    size::read_spec [variant table_corner M3 {device M3 {type nfet_01v8 role sink corner tt_27 l 0.75 gm_id 14 gm 0.5e-3 vds 0.3 vsb 0.15}}]
} -returnCodes error -match glob -result {*/table_corner.tcl line 8: device M3: corner tt_27 is not one of tt, ss_lv_cold, ss_lv_hot, ff_hv_cold, ff_hv_hot}

test size-2.13 {a device given twice fails} -body {
    size::read_spec [variant twice M3 {device M1 {type nfet_01v8 role sink corner tt l 0.75 gm_id 14 gm 0.5e-3 vds 0.3 vsb 0.15}}]
} -returnCodes error -match glob -result {*/twice.tcl line 8: device M1 is given twice}

test size-2.14 {a spec without a schematic fails} -body {
    set path [file join $outdir no_schematic.tcl]
    spit $path [string map {schematic {#}} [slurp $spec]]
    size::read_spec $path
} -returnCodes error -match glob -result {*/no_schematic.tcl names no schematic}

test size-2.15 {a negative current fails} -body {
    size::read_spec [variant negative M1 {device M1 {type nfet_01v8_lvt role "common gate" corner tt l 0.5 gm_id 15 id -60e-6 vds 0.2 vsb 0}}]
} -returnCodes error -match glob -result {*/negative.tcl line 6: device M1: id -60e-6 is not positive}

# ==============================================================================
# sizing into the schematic
# ==============================================================================

proc trimmed {width} {
    string trimright [string trimright [format %.2f $width] 0] .
}

# M3 worked out: on each of the eight curves gm_id falls from 15 + offset to
# 10 + offset between VGS 0.9 and 1.2 V, so 14 lies at t = (1 + offset) / 5,
# where id_w = 0.8 uA/um (9 + 7 t) (1 + 2 VDS) (1 - VSB) / L.
proc m3_width {} {
    set sum 0.0
    foreach l {0.5 1} {
        foreach vds {0.2 0.4} {
            foreach vsb {0 0.3} {
                set offset [expr {2 * ($l - 0.5) + 5 * ($vds - 0.2) - 3 * $vsb}]
                set t [expr {(1 + $offset) / 5.0}]
                set sum [expr {$sum + 0.8e-6 * (9 + 7 * $t) * (1 + 2 * $vds) * (1 - $vsb) / $l}]
            }
        }
    }
    expr {0.5e-3 / 14 / ($sum / 8)}
}

test size-3.1 {the spec sizes a copy of the drawn schematic} -setup fresh -body {
    lassign [run_size $spec] status output
    set m1 [expr {60e-6 / (0.7 * 9e-6 * 1.4 / 0.5)}]
    set expected [list 12 L=0.5 13 W=[trimmed $m1] 30 L=1 31 W=8.02 32 nf=2 48 L=0.75 49 W=[trimmed [m3_width]]]
    list $status [expr {[changed_lines] eq $expected}] [changed_lines]
} -result {0 1 {12 L=0.5 13 W=3.4 30 L=1 31 W=8.02 32 nf=2 48 L=0.75 49 W=1.97}}

test size-3.2 {the report prints one line per device} -setup fresh -body {
    lassign [run_size $spec] status output
    lrange [split $output \n] 1 end
} -result {{M1       nfet_01v8_lvt     0.5     15.00     60.00     3.40   1      3.40} {M2       pfet_01v8_lvt       1     19.06     40.10     8.02   2      4.01} {M3       nfet_01v8        0.75     14.00     35.71     1.97   1      1.97}}

test size-3.3 {a width just under 8.0 um stays one finger} -setup fresh -body {
    set path [variant one_finger M2 {device M2 {type pfet_01v8_lvt role mirror corner tt l 1 id_w 5e-6 id 39.95e-6 vds 0.4 vsb 0}}]
    lassign [run_size $path] status output
    list $status [dict get [changed_lines] 31] [dict exists [changed_lines] 32]
} -result {0 W=7.99 0}

test size-3.4 {a device missing from the schematic fails before writing} -setup fresh -body {
    set path [file join $outdir missing_instance.tcl]
    spit $path "[slurp $spec]\ndevice M4 {type nfet_01v8 role sink corner tt l 1 id_w 5e-6 id 10e-6 vds 0.2 vsb 0}\n"
    lassign [run_size $path] status output
    list $status $output [unchanged] [file exists $work]
} -match glob -result {1 {size: */size_trio.sch has no instance M4} 1 0}

test size-3.5 {a device on a symbol of another type fails} -setup fresh -body {
    set path [variant other_type M1 {device M1 {type pfet_01v8_lvt role "common gate" corner tt l 0.5 gm_id 15 id 60e-6 vds 0.2 vsb 0}}]
    lassign [run_size $path] status output
    list $status $output [unchanged]
} -match glob -result {1 {size: instance M1 of */size_trio.sch is a sky130_fd_pr/nfet_01v8_lvt.sym, the spec says pfet_01v8_lvt} 1}

test size-3.6 {a missing table folder fails} -setup fresh -body {
    lassign [run_size $spec -tables [file join $outdir nokit]] status output
    list $status $output [unchanged]
} -match glob -result {1 {size: missing table folder */nokit} 1}

test size-3.7 {a missing table fails and names the device} -setup fresh -body {
    set path [variant no_table M1 {device M1 {type nfet_01v8_lvt role "common gate" corner ss_lv_hot l 0.5 gm_id 15 id 60e-6 vds 0.2 vsb 0}}]
    lassign [run_size $path] status output
    list $status $output [unchanged]
} -match glob -result {1 {size: */no_table.tcl: device M1: */nfet_01v8_lvt_ss_85.tsv: no such table} 1}

test size-3.8 {a point off the table fails and names the device} -setup fresh -body {
    set path [variant off_table M1 {device M1 {type nfet_01v8_lvt role "common gate" corner tt l 0.5 gm_id 31 id 60e-6 vds 0.2 vsb 0}}]
    lassign [run_size $path] status output
    list $status $output [unchanged]
} -match glob -result {1 {size: */off_table.tcl: device M1: gm_id 31 1/V is above the greatest 20 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0 V} 1}

test size-3.9 {a missing spec file fails} -setup fresh -body {
    run_size [file join $outdir nokit.tcl]
} -match glob -result {1 {size: missing spec file */nokit.tcl}}

test size-3.10 {a finger under 0.42 um fails and names the device} -setup fresh -body {
    set path [variant narrow M2 {device M2 {type pfet_01v8_lvt role mirror corner tt l 1 id_w 5e-6 id 2e-6 vds 0.4 vsb 0}}]
    lassign [run_size $path] status output
    list $status $output [unchanged]
} -match glob -result {1 {size: */narrow.tcl: device M2: finger 0.40 um is narrower than the least 0.42 um} 1}

test size-3.11 {a missing schematic fails} -setup fresh -body {
    file delete $schematic
    run_size $spec
} -match glob -result {1 {size: missing schematic */build/tests/size/size_trio.sch}}

test size-3.12 {a W that shares its line with L fails before writing} -setup fresh -body {
    set text [regsub {L=0.15\nW=1\n} [slurp $pristine] "L=0.15 W=1\n"]
    spit $schematic $text
    lassign [run_size $spec] status output
    list $status $output [expr {[slurp $schematic] eq $text}] [file exists $work]
} -match glob -result {1 {size: instance M1 of */size_trio.sch has no line of its own for W} 1 0}

test size-3.13 {xschem missing from PATH fails and leaves the file} -setup fresh -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $outdir nokit]
    try {
        list {*}[run_size $spec] [unchanged]
    } finally {
        set ::env(PATH) $path
    }
} -match glob -result {1 {size: xschem failed on */work/size_trio.sch: couldn't execute "xschem"*} 1}

test size-3.14 {an unset PDK_ROOT fails and leaves the file} -setup fresh -body {
    set kit $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        list {*}[run_size $spec] [unchanged]
    } finally {
        set ::env(PDK_ROOT) $kit
    }
} -result {1 {size: PDK_ROOT is not set} 1}

# A file run on its own reports its failures in its exit status.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit $failed
}
