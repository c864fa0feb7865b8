# ==============================================================================
# headroom.test   headroom probe against the tables' VDSAT
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing files.tcl]

set script [file join $root sim headroom.tcl]
set cases  [file join $here cases]
set outdir [file join $root build tests headroom]
file delete -force $outdir
file mkdir $outdir

foreach name [array names env SIGNOFF_*] {
    unset env($name)
}

set hand_netlist [file join $cases headroom_hand.spice]
set grid_netlist [file join $cases headroom_grid.spice]
set deck         [file join $cases headroom_deck.spice]
set rest         [file join $cases headroom_rest.txt]
set peak         [file join $cases headroom_peak.txt]

# Runs the probe at PATH; returns {exit-code stdout stderr}.
proc probe {path args} {
    set errors [file join $::outdir stderr.txt]
    set status [catch {exec [info nameofexecutable] $path {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    list $code $output [string trim [files::slurp $errors]]
}

# The probe on the test files at ss_lv_cold, with the given changes.
proc run_case {args} {
    set options [dict create -corner ss_lv_cold -netlist $::hand_netlist -deck $::deck \
        -rest $::rest -peak $::peak -stacks {} -bound XN1 -levels {}]
    probe $::script {*}[dict merge $options $args]
}

proc figures {text} {
    set found [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

# Rows of the ss_m40 tables of sizing/tables read for the hand case:
#   nfet_01v8_lvt line 1859  L 0.5, VGS 0.9,   VDS 0.4,  VSB 0.3  vdsat 0.2041
#   nfet_01v8_lvt line 1796  L 0.5, VGS 1.0,   VDS 0.2,  VSB 0.3  vdsat 0.25942
#   pfet_01v8_lvt line 4342  L 1,   VGS 1.0,   VDS 0.75, VSB 0.3  vdsat 0.22137
#   pfet_01v8_lvt line 4343  L 1,   VGS 1.025, VDS 0.75, VSB 0.3  vdsat 0.24044
#   pfet_01v8_lvt line 3869  L 1,   VGS 0.9,   VDS 0.4,  VSB 0    vdsat 0.1973
# P1 at rest sits half way between lines 4342 and 4343.
set hand [dict create \
    vds_n1_rest     0.4 \
    vdsat_n1_rest   0.2041 \
    margin_n1_rest  [expr {0.4 - 0.2041}] \
    vds_p1_rest     0.75 \
    vdsat_p1_rest   [expr {(0.22137 + 0.24044) / 2}] \
    margin_p1_rest  [expr {0.75 - (0.22137 + 0.24044) / 2}] \
    vds_n1_peak     0.2 \
    vdsat_n1_peak   0.25942 \
    margin_n1_peak  [expr {0.2 - 0.25942}] \
    vds_p1_peak     0.4 \
    vdsat_p1_peak   0.1973 \
    margin_p1_peak  [expr {0.4 - 0.1973}] \
    least_margin_v  [expr {0.2 - 0.25942}]]

# Figures that are missing, extra or off the hand values by more than the
# printed precision.
proc hand_misses {found} {
    set misses {}
    dict for {name value} $::hand {
        if {![dict exists $found $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $found $name] - $value) > 1e-6} {
            lappend misses "$name [dict get $found $name], expected $value"
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $::hand $name]} {
            lappend misses "$name extra"
        }
    }
    return $misses
}

# A case file with line NUMBER replaced by TEXT (a list of lines), written
# into build/tests/headroom as NAME.
proc changed {path name number text} {
    set lines [split [files::slurp $path] \n]
    set lines [lreplace $lines $number-1 $number-1 {*}$text]
    set target [file join $::outdir $name]
    files::spit $target [join $lines \n]
    return $target
}

# ==============================================================================
# hand case
# ==============================================================================

test headroom-1.1 {the hand case reads VDSAT from the table rows} -body {
    lassign [run_case] code output errors
    list $code $errors [hand_misses [figures $output]]
} -result {0 {} {}}

test headroom-1.2 {the hand case lists both devices with PMOS magnitudes} -body {
    lassign [run_case] code output
    list [regexp -line -all -inline {^(?:N1|P1) .*$} $output] \
        [regexp -line {^PMOS values are magnitudes} $output] \
        [regexp -line {^headroom of anode_preamp at ss_lv_cold \(ss, 1.35 V, -40 C\), tables ss_m40$} $output]
} -result {{{N1      nfet_01v8_lvt  0.5  0.4000    0.2041      0.1959       0.2000    0.2594      -0.0594} {P1      pfet_01v8_lvt  1    0.7500    0.2309      0.5191       0.4000    0.1973      0.2027}} 1 1}

# rest 1.35 - (0.2041 + 1.0125 + 0.1), peak 1.35 - (0.25942 + 0.9 + 0.1);
# the second stack reads VDS and the VDSAT of P1 under their PMOS names
test headroom-1.3 {stacks from VDSAT, VGS and VDS against VDD} -body {
    lassign [run_case -stacks {
        gate  {terms {{vdsat XN1} {vsg XP1}} reserve 0.1}
        drain {terms {{vds XN1} {vsd_sat XP1}} reserve 0}
    }] code output errors
    set found [figures $output]
    list $code $errors [lmap {name value} [list \
        stack_margin_gate_rest  [expr {1.35 - (0.2041 + 1.0125 + 0.1)}] \
        stack_margin_gate_peak  [expr {1.35 - (0.25942 + 0.9 + 0.1)}] \
        stack_margin_drain_rest [expr {1.35 - 0.4 - (0.22137 + 0.24044) / 2}] \
        stack_margin_drain_peak [expr {1.35 - 0.2 - 0.1973}]] {
        expr {abs([dict get $found $name] - $value) < 1e-6}
    }]
} -result {0 {} {1 1 1 1}}

test headroom-1.4 {a PMOS read as VDS in place of VSD fails the hand case} -body {
    set mutant [file join $outdir mutant]
    file mkdir [file join $mutant sim]
    file copy -force $script [file join $mutant sim headroom.tcl]
    file copy -force [file join $root sim spice.tcl] [file join $mutant sim spice.tcl]
    file link -symbolic [file join $mutant sizing] [file join $root sizing]
    exec patch -p1 -d $mutant -i [file join $cases headroom_pmos_sense.patch]
    set options [list -corner ss_lv_cold -netlist $hand_netlist -deck $deck -rest $rest -peak $peak -stacks {} \
        -bound XN1 -levels {} -limits [file join $root signoff anode_preamp.limits.toml] -tables [file join $root sizing tables]]
    lassign [probe [file join $mutant sim headroom.tcl] {*}$options] code output
    list $code [hand_misses [figures $output]]
} -result {0 {{vds_p1_rest missing} {vdsat_p1_rest missing} {margin_p1_rest missing} {vds_p1_peak missing} {vdsat_p1_peak missing} {margin_p1_peak missing}}}

# ==============================================================================
# table grid
# ==============================================================================

test headroom-2.1 {figures only for devices on the grid, just inside each edge} -body {
    lassign [run_case -netlist $grid_netlist] code output
    set names [lsearch -all -inline -regexp [dict keys [figures $output]] {^vds_}]
    list $code [lsort -unique [lmap name $names {lindex [split $name _] 1}]]
} -result {0 {edge four n1 pf}}

test headroom-2.2 {devices just past the grid, reversed or untabled are listed with the reason} -body {
    lassign [run_case -netlist $grid_netlist] code output
    lmap {device note} {
        LOW  {VDS 0.0499 V is below the grid's least 0.05 V}
        LONG {L 4.01 um is above the grid's greatest 4 um}
        REV  {rest: VDS -0.4 V is below the grid's least 0.05 V, VSB 0.7 V is above the grid's greatest 0.6 V; peak: VDS -0.2 V is below the grid's least 0.05 V}
        HV   {no table for sky130_fd_pr__pfet_01v8_hvt}
        R    {no table for sky130_fd_pr__res_xhigh_po_0p35}
    } {
        set line [lindex [regexp -line -inline "^$device .*$" $output] 0]
        expr {[string match "*  $note" $line] ? "listed" : $line}
    }
} -result {listed listed listed listed listed}

test headroom-2.3 {a stack term on a device off the grid fails} -body {
    lreplace [run_case -netlist $grid_netlist -stacks {low {terms {{vdsat XLOW}} reserve 0}}] 1 1
} -result {1 {headroom: stack low: XLOW has no vdsat at rest (VDS 0.0499 V is below the grid's least 0.05 V)}}

test headroom-2.4 {a stack on a device not in the netlist fails} -body {
    lreplace [run_case -stacks {tail {terms {{vdsat XMT}} reserve 0}}] 1 1
} -result {1 {headroom: stack tail: no device XMT in the netlist}}

test headroom-2.5 {a stack term of an unknown kind fails} -body {
    lreplace [run_case -stacks {tail {terms {{vdsatt XN1}} reserve 0}}] 1 1
} -result {1 {headroom: stack tail: unknown term "vdsatt XN1", expected {vgs|vds|vdsat|vth DEVICE}}}

# pfet_01v8_ss_m40 rows at L 0.15: VSG 1.0 and 1.025, VSD 0.75, VBS 0.3 hold
# vdsat 0.075191 and 0.088428 (PF at rest, VSG 1.0125); VSG 0.9, VSD 0.4,
# VBS 0 holds 0.049078 (PF at the peak).
test headroom-2.6 {a pfet_01v8 device reads VDSAT from its own table} -body {
    lassign [run_case -netlist $grid_netlist] code output
    set found [figures $output]
    list $code [lmap {name value} [list \
        vds_pf_rest   0.75 \
        vdsat_pf_rest [expr {(0.075191 + 0.088428) / 2}] \
        vds_pf_peak   0.4 \
        vdsat_pf_peak 0.049078] {
        expr {abs([dict get $found $name] - $value) < 1e-6}
    }]
} -result {0 {1 1 1 1}}

# ==============================================================================
# missing and garbled inputs
# ==============================================================================

test headroom-3.1 {a missing node voltage fails} -body {
    set path [changed $rest no_sp.txt 16 [list "\t8\tv(x1.spx)\tvoltage"]]
    lreplace [run_case -rest $path] 1 1
} -result [list 1 "headroom: [file join $outdir no_sp.txt]: no voltage of net SP (v(x1.sp))"]

test headroom-3.6 {a missing table fails} -body {
    set folder [file join $outdir nfet_only]
    file mkdir $folder
    file copy -force [file join $root sizing tables nfet_01v8_lvt_ss_m40.tsv] $folder
    lreplace [run_case -tables $folder] 1 1
} -result [list 1 "headroom: [file join $outdir nfet_only pfet_01v8_lvt_ss_m40.tsv]: no such table"]

test headroom-3.7 {a MOSFET card with three nodes fails} -body {
    set path [changed $hand_netlist three_nodes.spice 6 \
        [list "XP1 DP GP SP sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 m=1"]]
    lreplace [run_case -netlist $path] 1 1
} -result [list 1 "headroom: [file join $outdir three_nodes.spice] line 6: a MOSFET needs 4 nodes: XP1 DP GP SP sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 m=1"]

test headroom-3.8 {a MOSFET card with a garbled L fails} -body {
    set path [changed $hand_netlist garbled_l.spice 5 \
        [list "XN1 DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5u W=5 nf=1 m=1"]]
    lreplace [run_case -netlist $path] 1 1
} -result [list 1 "headroom: [file join $outdir garbled_l.spice] line 5: no numeric L: XN1 DN GN SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5u W=5 nf=1 m=1"]

test headroom-3.9 {a netlist without the cell fails} -body {
    set path [changed $hand_netlist other_cell.spice 4 [list ".subckt nokit IN OUT VDD VSS"]]
    lreplace [run_case -netlist $path] 1 1
} -result [list 1 "headroom: [file join $outdir other_cell.spice]: no subcircuit anode_preamp"]

test headroom-3.10 {a deck without the cell's instance fails} -body {
    set path [changed $deck no_instance.spice 4 {}]
    lreplace [run_case -deck $path] 1 1
} -result [list 1 "headroom: [file join $outdir no_instance.spice]: 0 instances of anode_preamp, expected 1"]

test headroom-3.11 {an instance with fewer nodes than the cell's ports fails} -body {
    set path [changed $deck short_instance.spice 4 [list "x1  in out vdd anode_preamp"]]
    lreplace [run_case -deck $path] 1 1
} -result [list 1 "headroom: [file join $outdir short_instance.spice]: x1 has 3 nodes, anode_preamp has 4 ports"]

# ==============================================================================
# corners
# ==============================================================================

test headroom-4.2 {limits corners map to tables by process and temperature} -body {
    lmap corner {tt ss_lv_hot ff_hv_cold ff_hv_hot} {
        lassign [run_case -corner $corner] code output
        list $code [regexp -inline -line {tables \S+$} $output]
    }
} -result {{0 {{tables tt_27}}} {0 {{tables ss_85}}} {0 {{tables ff_m40}}} {0 {{tables ff_85}}}}

test headroom-4.3 {under signoff the run folder and corner come from the environment} -setup {
    set folder [file join $outdir signoff_run]
    file mkdir $folder
    file copy -force $rest [file join $folder headroom_rest.raw]
    file copy -force $peak [file join $folder headroom_peak.raw]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_CORNER ss_lv_cold SIGNOFF_PROCESS ss \
        SIGNOFF_TEMP -40 SIGNOFF_VDD 1.35]
} -body {
    lassign [probe $script -netlist $hand_netlist -deck $deck -stacks {} -bound XN1 -levels {}] code output errors
    list $code $errors [hand_misses [figures $output]]
} -cleanup {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        unset env($name)
    }
} -result {0 {} {}}

test headroom-4.4 {a signoff corner without tables fails} -setup {
    array set env [list SIGNOFF_DIR $outdir SIGNOFF_CORNER nokit SIGNOFF_PROCESS ss \
        SIGNOFF_TEMP 0 SIGNOFF_VDD 1.35]
} -body {
    lreplace [probe $script -netlist $hand_netlist -deck $deck -stacks {}] 1 1
} -cleanup {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        unset env($name)
    }
} -result {1 {headroom: no gm/ID tables for ss at 0 C; tables exist for tt_27, ss_m40, ss_85, ff_m40, ff_85}}

test headroom-4.6 {no corner and no signoff environment is a usage error} -body {
    lindex [probe $script -netlist $hand_netlist] 0
} -result 2

test headroom-4.7 {an unknown option is a usage error} -body {
    lindex [run_case -nokit 1] 0
} -result 2

# Net levels of the hand case, read from headroom_rest.txt and
# headroom_peak.txt: IN is a port (v(in)), GN and DP inner nets, VSS ground.
test headroom-4.8 {net levels are printed for both states, ports, inner nets and ground} -body {
    lassign [run_case -levels {IN GN DP VSS}] code output
    set found [figures $output]
    list $code [lmap name {level_in_rest_v level_gn_rest_v level_dp_rest_v level_vss_rest_v
        level_in_peak_v level_gn_peak_v level_dp_peak_v level_vss_peak_v} {dict get $found $name}]
} -result {0 {0.3 1.2 0.3 0 0.28 1.3 0.95 0}}

test headroom-4.9 {a level net that the operating point lacks fails without figures} -body {
    lassign [run_case -levels {IN VG}] code output errors
    list $code [regexp -line {^least_margin_v} $output] $errors
} -match glob -result {1 0 {headroom: *headroom_rest.txt: no voltage of net VG (v(x1.vg))}}

# ==============================================================================
# stand-alone ngspice run on the schematic
# ==============================================================================

test headroom-5.1 {ss_lv_cold on the schematic: every device listed, margins add up} -body {
    lassign [probe $script -corner ss_lv_cold] code output errors
    set found [figures $output]
    set names {}
    foreach line [split [files::slurp [file join $root netlist anode_preamp.spice]] \n] {
        if {[regexp {^X(\S+) } $line -> name]} {
            lappend names $name
        }
    }
    set unlisted [lmap name $names {
        if {[regexp -line "^$name " $output]} continue
        set name
    }]
    set sums {}
    dict for {figure value} $found {
        if {[regexp {^margin_(.+)$} $figure -> rest]} {
            lappend sums [expr {abs($value - ([dict get $found vds_$rest] - [dict get $found vdsat_$rest])) < 2e-6}]
        }
    }
    set margins {}
    foreach device {m1 b l bl pi ci mb cb c0 c1 c2 c3} {
        foreach state {rest peak} {
            lappend margins [dict get $found margin_${device}_$state]
        }
    }
    set levels [lmap net {in x d1 vg vr vc} {
        expr {[dict exists $found level_${net}_rest_v] && [dict exists $found level_${net}_peak_v]}
    }]
    set least [tcl::mathfunc::min {*}$margins]
    list $code $errors $unlisted [lsort -unique $sums] [expr {[llength $sums] > 40}] \
        [dict exists $found stack_margin_booster_rest] [dict exists $found stack_margin_booster_peak] \
        [file isfile [file join $root build headroom ss_lv_cold headroom_peak.raw]] \
        [expr {[dict get $found least_margin_v] == $least}] [lsort -unique $levels]
} -result {0 {} {} 1 1 1 1 1 1 1}

# ==============================================================================
# least margin of the bound devices
# ==============================================================================

set bound_netlist [file join $cases headroom_bound.spice]
set bound_tables  [file join $cases headroom_tables]

# The test tables hold one VDSAT each, at every point of their grid.
set vdsat {nfet_01v8_lvt 0.1 pfet_01v8_lvt 0.15 nfet_01v8 0.2}

# device: model, margin at rest and at the peak (V)
set bound_devices {
    M1  {nfet_01v8_lvt 0.3   0.05}
    B   {nfet_01v8_lvt 0.4   0.35}
    L   {pfet_01v8_lvt 0.2   0.15}
    BL  {pfet_01v8_lvt 0.45  0.55}
    PI  {pfet_01v8_lvt 0.15  0.1}
    CI  {pfet_01v8_lvt 0.25  0.2}
    MB  {nfet_01v8     0.3   0.25}
    CB  {pfet_01v8_lvt 0.3   0.25}
    C0  {pfet_01v8_lvt 0.35  0.3}
    C1  {pfet_01v8_lvt 0.4   0.35}
    C2  {pfet_01v8_lvt 0.45  0.4}
    C3  {pfet_01v8_lvt 0.5   0.45}
    K1  {nfet_01v8     0.005 0.005}
}

# An operating-point raw file of the given node voltages.
proc operating_point {name voltages} {
    set lines [list "Title: * $name" "Date: none" "Plotname: Operating Point" "Flags: real" \
        "No. Variables: [dict size $voltages]" "No. Points: 1" "Variables:"]
    set index 0
    dict for {node value} $voltages {
        lappend lines "\t$index\tv($node)\tvoltage"
        incr index
    }
    lappend lines "Values:"
    set prefix " 0"
    dict for {node value} $voltages {
        lappend lines "$prefix\t$value"
        set prefix ""
    }
    set path [file join $::outdir $name]
    files::spit $path [join $lines \n]\n
    return $path
}

# Rest and peak files of the bound case, its margins changed by
# {DEVICE STATE MARGIN ..}. PMOS drains sit below VDD by VSD.
proc bound_points {changes} {
    set margins [dict create]
    dict for {device entry} $::bound_devices {
        lassign $entry model rest peak
        dict set margins $device [dict create model $model rest $rest peak $peak]
    }
    foreach {device state margin} $changes {
        dict set margins $device $state $margin
    }
    set paths {}
    foreach state {rest peak} {
        set voltages [dict create in 0.3 out 0.5 vdd 1.35 x1.gn 0.9 x1.gp 0.45 x1.dk0 0.03]
        dict for {device entry} $margins {
            set vds [expr {[dict get $::vdsat [dict get $entry model]] + [dict get $entry $state]}]
            if {[string match pfet* [dict get $entry model]]} {
                set vds [expr {1.35 - $vds}]
            }
            dict set voltages x1.d[string tolower $device] [format %.9g $vds]
        }
        lappend paths [operating_point bound_$state.txt $voltages]
    }
    return $paths
}

# The probe on the bound case with its own list of bound devices.
proc bound_case {changes args} {
    lassign [bound_points $changes] rest peak
    set options [dict create -corner ss_lv_cold -netlist $::bound_netlist -deck $::deck \
        -tables $::bound_tables -rest $rest -peak $peak -stacks {} -levels {}]
    probe $::script {*}[dict merge $options $args]
}

# exit code, least margin figure and the line naming its device and state
proc least {result} {
    lassign $result code output errors
    set found [figures $output]
    set value [expr {[dict exists $found least_margin_v] ? [dict get $found least_margin_v] : "-"}]
    list $code $errors $value [regexp -inline -line {^least margin .*$} $output]
}

test headroom-6.1 {the least margin is M1 at the peak; unbound devices neither set it nor fail} -body {
    set result [bound_case {}]
    set found [figures [lindex $result 1]]
    set margins [lmap name [dict keys $found] {
        if {![regexp {^margin_(m1|b|l|bl|pi|ci|mb|cb|c[0-3])_(rest|peak)$} $name]} continue
        dict get $found $name
    }]
    list {*}[least $result] [llength $margins] \
        [expr {[dict get $found least_margin_v] == [tcl::mathfunc::min {*}$margins]}] \
        [dict get $found margin_k1_rest] [regexp -line {^K0 .*below the grid's least} [lindex $result 1]] \
        [regexp -line {^bound devices M1, B, L, BL, PI, CI, MB, CB, C0, C1, C2, C3$} [lindex $result 1]]
} -result {0 {} 0.05 {{least margin 0.0500 V, M1 at peak}} 24 1 0.005 1 1}

test headroom-6.2 {a least margin just past 0 V is printed negative} -body {
    least [bound_case {M1 peak -0.001}]
} -result {0 {} -0.001 {{least margin -0.0010 V, M1 at peak}}}

test headroom-6.3 {a least margin just inside 0 V is printed positive} -body {
    least [bound_case {M1 peak 0.001}]
} -result {0 {} 0.001 {{least margin 0.0010 V, M1 at peak}}}

test headroom-6.4 {the device with the least margin sets it, in either order} -body {
    list [least [bound_case {C3 rest 0.01 MB rest 0.02}]] \
        [least [bound_case {C3 rest 0.02 MB rest 0.01}]]
} -result {{0 {} 0.01 {{least margin 0.0100 V, C3 at rest}}} {0 {} 0.01 {{least margin 0.0100 V, MB at rest}}}}

test headroom-6.5 {the state with the least margin sets it, in either order} -body {
    list [least [bound_case {PI rest 0.011 PI peak 0.012}]] \
        [least [bound_case {PI rest 0.012 PI peak 0.011}]]
} -result {{0 {} 0.011 {{least margin 0.0110 V, PI at rest}}} {0 {} 0.011 {{least margin 0.0110 V, PI at peak}}}}

test headroom-6.6 {a bound device missing from the netlist fails without figures} -body {
    set path [changed $bound_netlist no_c2.spice 15 {}]
    lassign [bound_case {} -netlist $path] code output errors
    list $code $errors [dict size [figures $output]]
} -result [list 1 "headroom: no least margin of the bound devices: XC2 is not in [file join $outdir no_c2.spice]" 0]

test headroom-6.7 {a bound device off the grid fails without figures} -body {
    lassign [bound_case {BL peak -0.11}] code output errors
    list $code $errors [dict size [figures $output]]
} -result {1 {headroom: no least margin of the bound devices: XBL has no VDSAT at peak (VDS 0.04 V is below the grid's least 0.05 V)} 0}

test headroom-6.8 {a bound device whose model has no table fails without figures} -body {
    set path [changed $bound_netlist untabled_ci.spice 10 \
        [list "XCI  DCI  GP VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=5 nf=1 m=1"]]
    lassign [bound_case {} -netlist $path] code output errors
    list $code $errors [dict size [figures $output]]
} -result {1 {headroom: no least margin of the bound devices: XCI has no VDSAT (no table for sky130_fd_pr__pfet_01v8_hvt)} 0}

test headroom-6.9 {a garbled operating point fails without figures} -body {
    lassign [run_case -rest [file join $cases spice_op_value.txt]] code output errors
    list $code $errors [dict size [figures $output]]
} -result {1 {headroom: tests/cases/spice_op_value.txt line 28: "1.35O" is not a value of v(x1.gp) at point 0} 0}

test headroom-6.10 {an empty list of bound devices fails without figures} -body {
    lassign [bound_case {} -bound {}] code output errors
    list $code $errors [dict size [figures $output]]
} -result {1 {headroom: no bound devices} 0}

# A file run on its own reports its failures in its exit status.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit $failed
}
