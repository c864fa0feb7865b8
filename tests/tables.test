# ==============================================================================
# tables.test   gm/ID sweep reading, rows and committed tables
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing sweep.tcl]

set root    $sweep::root
set tables  [file join $root sizing tables]
set scratch [file join $root build tests]
set pi      [expr {acos(-1)}]

set case    [files::slurp [file join $here cases tables_sweep.out]]
set deck    cases/tables_sweep.out
set spec    {type n lengths {1} device nfet_01v8_lvt name nfet_01v8_lvt_tt_27 process tt temp 27}
set grid    {vgs {0.6 0.625} vds {0.4} vsb {0}}
set model   @m.x1.msky130_fd_pr__nfet_01v8_lvt

proc case_rows {text} {
    sweep::rows [sweep::read_log $text $::deck] $::deck $::spec $::grid
}

# The case log with one line's text swapped, which must be there.
proc altered {old new} {
    if {[string first $old $::case] < 0} {
        error "the case log has no \"$old\""
    }
    string map [list $old $new] $::case
}

proc field {row column} {
    lindex $row [lsearch -exact $sweep::columns $column]
}

# A table's data as a list of column dicts.
proc table_data {path} {
    set lines [split [string trimright [files::slurp $path] \n] \n]
    set lines [lsearch -all -inline -not -glob $lines {#*}]
    set columns [split [lindex $lines 0] \t]
    set data {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach column $columns value [split $line \t] {
            dict set row $column $value
        }
        lappend data $row
    }
    return $data
}

proc table_row {path l vgs vds vsb} {
    foreach row [table_data $path] {
        if {[dict get $row l] == $l && [dict get $row vgs] == $vgs
                && [dict get $row vds] == $vds && [dict get $row vsb] == $vsb} {
            return $row
        }
    }
    error "$path has no row at l=$l vgs=$vgs vds=$vds vsb=$vsb"
}

proc within {got expected fraction} {
    expr {abs($got - $expected) <= $fraction * abs($expected)}
}

# ==============================================================================
# reading and rows
# ==============================================================================

test tables-1.1 {rows run by vgs with the grid point first} -body {
    lmap row [case_rows $::case] {lrange $row 0 3}
} -result {{1 0.6 0.4 0} {1 0.625 0.4 0}}

test tables-1.2 {a row's figures follow from the device values} -body {
    set row [lindex [case_rows $::case] 1]
    lmap column {id_w gm_id gm_gds gmb_id ft vth vdsat cgg_w cgs_w cgd_w cdd_w vn_th vn_fl} {
        field $row $column
    }
} -result [lmap value [list 1.6e-05/5 2.1e-04/1.6e-05 2.1e-04/4e-06 4e-05/1.6e-05 \
    2.1e-04/(2*$pi*(2.6e-14+1.3e-15+1.29e-15+1e-17)) 0.48 0.13 (2.6e-14+1.3e-15+1.29e-15+1e-17)/5 \
    (2.35e-14+1.3e-15)/5 (1.5e-16+1.29e-15)/5 (1.9e-16+1.29e-15)/5 \
    sqrt(6e-24)/2.1e-04 sqrt(7e-22)/2.1e-04] {format %.5g [expr $value]}]

test tables-1.3 {capacitances come out positive from the signed BSIM4 values, with the overlaps} -body {
    set row [lindex [case_rows $::case] 0]
    list [field $row cgs_w] [field $row cgd_w]
} -result {4.86e-15 2.86e-16}

test tables-1.4 {a missing device value names the deck and the point} -body {
    case_rows [altered "$model\[gds\] = (  3.000000000e-06\t4.000000000e-06\t)" ""]
} -returnCodes error -result "cases/tables_sweep.out: no $model\[gds\] in sweep dc vds=0.4 vsb=0"

test tables-1.5 {a missing noise point names the deck and the point} -body {
    case_rows [altered "sweep noise vds=0.4 vsb=0 vgs=0.625" "sweep noise vds=0.4 vsb=0 vgs=0.65"]
} -returnCodes error -result {cases/tables_sweep.out: no sweep noise vds=0.4 vsb=0 vgs=0.625}

test tables-1.6 {a garbled number fails} -body {
    case_rows [altered 1.600000000e-05 1.6000O0000e-05]
} -returnCodes error -result "cases/tables_sweep.out: line 14: garbled number \"1.6000O0000e-05\" in $model\[id\]"

test tables-1.7 {a vector one value short fails} -body {
    case_rows [altered "1.300000000e-01\t)" ")"]
} -returnCodes error -result "cases/tables_sweep.out: $model\[vdsat\] in sweep dc vds=0.4 vsb=0 has 1 values, not 2"

test tables-1.8 {an ngspice error line fails the sweep} -body {
    case_rows "$::case\nError: no such vector foo\n"
} -returnCodes error -result {cases/tables_sweep.out: ngspice failed: Error: no such vector foo}

test tables-1.9 {a value printed twice in one sweep fails} -body {
    case_rows [altered "sweep noise vds=0.4 vsb=0 vgs=0.6\n" \
        "sweep noise vds=0.4 vsb=0 vgs=0.6\nonoise.m.x1.msky130_fd_pr__nfet_01v8_lvt.id = 1e-24\n"]
} -returnCodes error -result {cases/tables_sweep.out: line 34: onoise.m.x1.msky130_fd_pr__nfet_01v8_lvt.id printed twice in sweep noise vds=0.4 vsb=0 vgs=0.6}

test tables-1.10 {the gate may miss the grid by 0.9 uV, not by 1.1 uV} -body {
    list [llength [case_rows [altered 6.250000000e-01 6.250009000e-01]]] \
        [catch {case_rows [altered 6.250000000e-01 6.250011000e-01]} message] $message
} -result {2 1 {cases/tables_sweep.out: gate at 6.250011000e-01 V in sweep dc vds=0.4 vsb=0, expected 0.625 V}}

test tables-1.11 {a ratio over zero is nan, over a tiny value a number} -body {
    list [sweep::ratio 1e-4 0] [sweep::ratio 1e-4 0.0] [sweep::ratio 1e-4 1e-300]
} -result {nan nan 1e+296}

test tables-1.12 {a zero noise PSD gives zero, a negative one fails} -body {
    set point {id 1e-5 gm 1e-4 gds 1e-6 gmbs 2e-5 vth 0.5 vdsat 0.1 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal 0 flicker 1e-22}
    list [field [sweep::row 1 0.6 0.4 0 $point] vn_th] \
        [catch {sweep::row 1 0.6 0.4 0 [dict replace $point thermal -1e-40]} message] $message
} -result {0 1 {negative thermal noise -1e-40 at l=1 vgs=0.6 vds=0.4 vsb=0}}

test tables-1.13 {a PMOS row keeps magnitudes of vth and vdsat} -body {
    set point {id 1e-5 gm 1e-4 gds 1e-6 gmbs 2e-5 vth -0.45 vdsat -0.1 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal 1e-24 flicker 1e-22}
    set row [sweep::row 1 0.6 0.4 0 $point]
    list [field $row vth] [field $row vdsat]
} -result {0.45 0.1}

test tables-1.14 {a written table holds the header and one line per row} -body {
    set path [file join $::scratch tables-writer nfet_01v8_lvt_tt_27.tsv]
    file mkdir [file dirname $path]
    sweep::write_table $path $::spec [case_rows $::case]
    set lines [split [string trimright [files::slurp $path] \n] \n]
    set body [lsearch -all -inline -not -glob $lines {#*}]
    list [lindex $lines 1] [lindex $body 0] [llength $body] [lindex [split [lindex $body 1] \t] 4]
} -result [list "# nfet_01v8_lvt_tt_27.tsv   gm/ID table, generated by sizing/sweep.tcl (make tables)" \
    [join $sweep::columns \t] 3 2e-06]

# ==============================================================================
# table against single simulations
# ==============================================================================

test tables-2.1 {an op run matches the table at l=1 vgs=0.6 vds=0.4} -body {
    set deck [join [list "* op of one nfet_01v8_lvt for tables.test" \
        ".lib [sweep::kit_library] tt" ".temp 27" ".option wnflag=1" \
        "vg g 0 0.6" "vd d 0 0.4" "x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=5 nf=1" \
        ".save all $model\[id\] $model\[gm\]" \
        ".control" "set numdgt=9" "op" "echo sweep op" "print line $model\[id\] $model\[gm\]" \
        ".endc" ".end"] \n]
    set text [sweep::simulate [file join $::scratch tables-op] $deck\n]
    set values [dict get [sweep::read_log $text tables-op] op]
    set id [dict get $values "$model\[id\]"]
    set gm [dict get $values "$model\[gm\]"]
    set row [table_row [file join $::tables nfet_01v8_lvt_tt_27.tsv] 1 0.6 0.4 0]
    set table_id   [expr {[dict get $row id_w] * 5}]
    set table_gmid [dict get $row gm_id]
    if {![within $table_id $id 0.005] || ![within $table_gmid [expr {$gm / $id}] 0.005]} {
        return "table id $table_id A gm_id $table_gmid, op id $id A gm_id [expr {$gm / $id}]"
    }
    return agree
} -result agree

# h21 = y21 / y11 with the drain shorted, the same for voltage or current drive
# at the gate, so the gate source carries the measured gate current.
test tables-2.2 {an ac run's unity current gain matches the table's ft} -body {
    set deck [join [list "* ft of one nfet_01v8_lvt for tables.test" \
        ".lib [sweep::kit_library] tt" ".temp 27" ".option wnflag=1" \
        "vg g 0 dc 0.9 ac 1" "vd d 0 0.75" "x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1" \
        ".control" "set numdgt=9" "set width=100000" "ac dec 100 1e8 1e12" \
        "let f = real(frequency)" "let h21 = mag(i(vd)) / mag(i(vg))" \
        "echo sweep ac" "print line f h21" ".endc" ".end"] \n]
    set text [sweep::simulate [file join $::scratch tables-ft] $deck\n]
    set values [dict get [sweep::read_log $text tables-ft] ac]
    set ac ""
    foreach f0 [lrange [dict get $values f] 0 end-1] f1 [lrange [dict get $values f] 1 end] \
            h0 [lrange [dict get $values h21] 0 end-1] h1 [lrange [dict get $values h21] 1 end] {
        if {$h0 >= 1 && $h1 < 1} {
            set ac [expr {exp(log($f0) + log($h0) / (log($h0) - log($h1)) * (log($f1) - log($f0)))}]
            break
        }
    }
    if {$ac eq ""} {
        error "h21 never falls through 1 between 100 MHz and 1 THz"
    }
    set table [dict get [table_row [file join $::tables nfet_01v8_lvt_tt_27.tsv] 0.5 0.9 0.75 0] ft]
    if {![within $table $ac 0.1]} {
        return [format "table ft %.4g Hz, ac run %.4g Hz" $table $ac]
    }
    return agree
} -result agree

# ==============================================================================
# names and jobs
# ==============================================================================

test tables-3.1 {a corner with process nokit fails before ngspice runs} -body {
    set out [file join $::scratch tables-nokit]
    file delete -force $out
    list [catch {sweep::main [list -out $out nfet_01v8_lvt_nokit_27]} message] \
        [string match {corner nokit_27: process nokit is not a section of *sky130.lib.spice} $message] \
        [file exists $out]
} -result {1 1 0}

test tables-3.2 {an unknown device fails} -body {
    sweep::table nokit_tt_27
} -returnCodes error -result {table nokit_tt_27: unknown device nokit (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8)}

test tables-3.3 {a name without a corner fails} -body {
    sweep::table nfet_01v8_lvt
} -returnCodes error -result {table nfet_01v8_lvt is not DEVICE_CORNER (nfet_01v8_lvt_tt_27, ...)}

test tables-3.4 {corner names give process and temperature} -body {
    list [sweep::corner ss_m40] [sweep::corner ff_85]
} -result {{process ss temp -40} {process ff temp 85}}

test tables-3.5 {JOBS takes 1, not 0 or a word} -setup {
    set saved [array get ::env JOBS]
} -body {
    set result {}
    foreach jobs {1 0 two} {
        set ::env(JOBS) $jobs
        catch {sweep::jobs} message
        lappend result $message
    }
    set result
} -cleanup {
    unset -nocomplain ::env(JOBS)
    array set ::env $saved
} -result {1 {JOBS is 0, not a positive count} {JOBS is two, not a positive count}}

test tables-3.6 {an ngspice run that stops on an error fails} -body {
    sweep::simulate [file join $::scratch tables-crash] \
        "* deck with a model outside the kit\nvd d 0 1\nx1 d d 0 0 nokit_fet l=1 w=5\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {*tables-crash/deck.spice: ngspice failed: Error: unknown subckt: x1 d d 0 0 nokit_fet*}

# ==============================================================================
# committed tables
# ==============================================================================

proc committed_problems {check} {
    set problems {}
    dict for {device about} $sweep::devices {
        foreach corner $sweep::corners {
            set path [file join $::tables ${device}_$corner.tsv]
            if {![file isfile $path]} {
                lappend problems "missing $path"
                continue
            }
            set problems [concat $problems [$check $device $corner $path $about]]
        }
    }
    return $problems
}

proc header_problems {device corner path about} {
    set spec [sweep::corner $corner]
    set lines [split [files::slurp $path] \n]
    set problems {}
    foreach expected [list "# device sky130_fd_pr__$device" \
            "# kit libs.tech/combined/sky130.lib.spice section [dict get $spec process]" \
            "# temp [dict get $spec temp]" "# width 5 um, nf 1" "# options wnflag=1"] {
        if {$expected ni $lines} {
            lappend problems "$path lacks \"$expected\""
        }
    }
    if {[lindex [lsearch -all -inline -not -glob $lines {#*}] 0] ne [join $sweep::columns \t]} {
        lappend problems "$path: the column row differs"
    }
    return $problems
}

proc grid_problems {device corner path about} {
    set body [lsearch -all -inline -not -glob [split [string trimright [files::slurp $path] \n] \n] {#*}]
    set expected [expr {[llength [dict get $about lengths]] * 3 * 6 * 67}]
    set problems {}
    if {[llength $body] - 1 != $expected} {
        lappend problems "$path has [expr {[llength $body] - 1}] rows, not $expected"
    }
    set n 0
    foreach line [lrange $body 1 end] {
        incr n
        if {[llength [split $line \t]] != 17} {
            lappend problems "$path row $n has [llength [split $line \t]] fields"
            break
        }
    }
    return $problems
}

test tables-4.1 {all 15 committed tables carry the header and the column row} -body {
    committed_problems header_problems
} -result {}

test tables-4.2 {each committed table holds the whole grid} -body {
    committed_problems grid_problems
} -result {}

# A file run on its own reports its failures in its exit status.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit $failed
}
