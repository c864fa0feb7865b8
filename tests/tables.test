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

test tables-1.12 {a zero noise PSD gives zero, a negative flicker PSD fails} -body {
    set point {id 1e-5 gm 1e-4 gds 1e-6 gmbs 2e-5 vth 0.5 vdsat 0.1 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal 0 flicker 1e-22}
    list [field [sweep::row 1 0.6 0.4 0 $point] vn_th] \
        [catch {sweep::row 1 0.6 0.4 0 [dict replace $point flicker -1e-40]} message] $message
} -result {0 1 {negative flicker noise -1e-40 at l=1 vgs=0.6 vds=0.4 vsb=0}}

test tables-1.13 {vth keeps the sign ngspice gives it, vdsat is a magnitude} -body {
    set point {id 1e-5 gm 1e-4 gds 1e-6 gmbs 2e-5 vth 0.45 vdsat -0.1 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal 1e-24 flicker 1e-22}
    set native [sweep::row 1 -0.1 0.4 0 [dict replace $point vth -0.091]]
    list [field [sweep::row 1 0.6 0.4 0 $point] vth] [field $native vth] [field $native vdsat]
} -result {0.45 -0.091 0.1}

test tables-1.14 {a written table holds the header and one line per row} -body {
    set path [file join $::scratch tables-writer nfet_01v8_lvt_tt_27.tsv]
    file mkdir [file dirname $path]
    sweep::write_table $path $::spec [case_rows $::case]
    set lines [split [string trimright [files::slurp $path] \n] \n]
    set body [lsearch -all -inline -not -glob $lines {#*}]
    list [lindex $lines 1] [lindex $body 0] [llength $body] [lindex [split [lindex $body 1] \t] 4]
} -result [list "# nfet_01v8_lvt_tt_27.tsv   gm/ID table, generated by sizing/sweep.tcl (make tables)" \
    [join $sweep::columns \t] 3 2e-06]

test tables-1.15 {a thermal PSD just below zero gives nan in vn_th alone} -body {
    set point {id 1e-5 gm 1e-4 gds 1e-6 gmbs 2e-5 vth 0.5 vdsat 0.1 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal -1e-40 flicker 1e-22}
    set row [sweep::row 1 1.5 0.05 0 $point]
    list [field $row vn_th] [field $row vn_fl] [field $row gm_id]
} -result [list nan [format %.5g [expr {sqrt(1e-22) / 1e-4}]] 10]

test tables-1.16 {the native device's grid runs from VGS -0.4 V and to VSB 0.9 V, the others keep theirs} -body {
    set native [sweep::grid [sweep::table nfet_05v0_nvt_ff_85]]
    set plain  [sweep::grid [sweep::table pfet_01v8_tt_27]]
    list [llength [dict get $native vgs]] [lrange [dict get $native vgs] 0 1] [lindex [dict get $native vgs] 16] \
        [lindex [dict get $native vgs] end] [dict get $native vsb] \
        [llength [dict get $plain vgs]] [lindex [dict get $plain vgs] 0] [dict get $plain vsb] [dict get $plain vds]
} -result {83 {-0.4 -0.375} 0 1.65 {0 0.3 0.6 0.9} 67 0 {0 0.3 0.6} {0.05 0.1 0.2 0.4 0.75 1.2}}

test tables-1.17 {a VGS span off the 25 mV steps or falling fails} -body {
    list [catch {sweep::grid {vgs_span {-0.41 1.65}}} off] $off \
        [catch {sweep::grid {vgs_span {1.65 -0.4}}} falling] $falling
} -result {1 {VGS span -0.41 1.65 is not a rising span in 0.025 V steps} 1 {VGS span 1.65 -0.4 is not a rising span in 0.025 V steps}}

test tables-1.18 {the native device's deck sweeps the gate from -0.4 V and the body to -0.9 V} -body {
    set spec [sweep::table nfet_05v0_nvt_ff_85]
    set lines [split [sweep::deck $spec [sweep::grid $spec]] \n]
    list [llength [lsearch -all -exact $lines "dc vg -0.4 1.65 0.025"]] \
        [llength [lsearch -all -exact $lines "alter vb dc=-0.9"]] \
        [llength [lsearch -all -glob $lines "noise v(nout) vg *"]] \
        [lsearch -inline -glob $lines "x1 *"]
} -result {24 6 1992 {x1 d g 0 b sky130_fd_pr__nfet_05v0_nvt l=0.9 w=5 nf=1}}

test tables-1.19 {a table of the native grid says so in its header and counts its nan rows} -body {
    set spec [sweep::table nfet_05v0_nvt_ff_85]
    set path [file join $::scratch tables-writer nfet_05v0_nvt_ff_85.tsv]
    file mkdir [file dirname $path]
    set point {id 1e-8 gm 2e-7 gds 1e-9 gmbs 4e-8 vth -0.09 vdsat 0.06 cgg 1e-14 cgs -8e-15 cgd -1e-16
        cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0 thermal 1e-26 flicker 1e-22}
    sweep::write_table $path $spec [list [sweep::row 0.9 -0.4 0.05 0 $point] \
        [sweep::row 0.9 1.65 0.05 0 [dict replace $point thermal -1e-25]] \
        [sweep::row 0.9 1.625 0.05 0 [dict replace $point thermal -2e-25]]]
    lsearch -all -inline -regexp [split [files::slurp $path] \n] {^# (vgs and vth|vn_th is nan)}
} -result {{# vgs and vth keep their sign: the VGS grid of this native device starts at -0.4 V} {# vn_th is nan in 2 rows, where the model's thermal noise comes out negative (strong inversion at low VDS)}}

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

# ID and gm of one device from an op run with the given sources, at the
# section and temperature of a table corner.
proc op_values {name corner sources instance model} {
    set spec [sweep::corner $corner]
    set deck [join [list "* op of one device for tables.test" \
        ".lib [sweep::kit_library] [dict get $spec process]" ".temp [dict get $spec temp]" ".option wnflag=1" \
        {*}$sources $instance ".save all $model\[id\] $model\[gm\]" \
        ".control" "set numdgt=9" "op" "echo sweep op" "print line $model\[id\] $model\[gm\]" \
        ".endc" ".end"] \n]
    set text [sweep::simulate [file join $::scratch $name] $deck\n]
    set values [dict get [sweep::read_log $text $name] op]
    list [expr {abs([dict get $values "$model\[id\]"])}] [dict get $values "$model\[gm\]"]
}

proc op_against_table {table values l vgs vds vsb} {
    lassign $values id gm
    set row [table_row [file join $::tables $table.tsv] $l $vgs $vds $vsb]
    set table_id   [expr {[dict get $row id_w] * 5}]
    set table_gmid [dict get $row gm_id]
    if {![within $table_id $id 0.01] || ![within $table_gmid [expr {$gm / $id}] 0.01]} {
        return "table id $table_id A gm_id $table_gmid, op id $id A gm_id [expr {$gm / $id}]"
    }
    return agree
}

# The source sits at IN above a grounded body, as M1's does, so the op run
# places the device apart from the sweep's grounded source.
test tables-2.3 {an op run of nfet_05v0_nvt matches the ff_85 table at l=0.9 vgs=-0.1 vds=0.4 vsb=0.3} -body {
    set model @m.x1.msky130_fd_pr__nfet_05v0_nvt
    set values [op_values tables-op-nvt ff_85 {"vs s 0 0.3" "vg g 0 0.2" "vd d 0 0.7"} \
        "x1 d g s 0 sky130_fd_pr__nfet_05v0_nvt l=0.9 w=5 nf=1" $model]
    op_against_table nfet_05v0_nvt_ff_85 $values 0.9 -0.1 0.4 0.3
} -result agree

test tables-2.4 {an op run of pfet_01v8 matches the ss_m40 table at l=0.5 vsg=1.2 vsd=0.4 vbs=0.3} -body {
    set model @m.x1.msky130_fd_pr__pfet_01v8
    set values [op_values tables-op-pfet ss_m40 {"vs s 0 1.5" "vg g 0 0.3" "vd d 0 1.1" "vb b 0 1.8"} \
        "x1 d g s b sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=1" $model]
    op_against_table pfet_01v8_ss_m40 $values 0.5 1.2 0.4 0.3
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
} -returnCodes error -result {table nokit_tt_27: unknown device nokit (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, nfet_05v0_nvt, pfet_01v8)}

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
    set grid [sweep::grid $about]
    set expected 1
    foreach axis {vgs vds vsb} {
        set expected [expr {$expected * [llength [dict get $grid $axis]]}]
    }
    set expected [expr {$expected * [llength [dict get $about lengths]]}]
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
    set first [split [lindex $body 1] \t]
    set last  [split [lindex $body end] \t]
    if {[lindex $first 1] != [lindex [dict get $grid vgs] 0] || [lindex $last 3] != [lindex [dict get $grid vsb] end]} {
        lappend problems "$path starts at VGS [lindex $first 1] and ends at VSB [lindex $last 3]"
    }
    return $problems
}

# nan in vn_th is the native device's alone, at VGS from 1.2 V and VDS up
# to 0.2 V, and the header counts it.
proc nan_problems {device corner path about} {
    set lines [split [string trimright [files::slurp $path] \n] \n]
    set count 0
    set problems {}
    foreach line [lsearch -all -inline -not -glob $lines {#*}] {
        lassign [split $line \t] l vgs vds vsb - - - - - - - - - - - vn_th
        if {$vn_th ne "nan"} {
            continue
        }
        incr count
        if {$device ne "nfet_05v0_nvt" || $vgs < 1.2 || $vds > 0.2} {
            lappend problems "$path: vn_th nan at l=$l vgs=$vgs vds=$vds vsb=$vsb"
        }
    }
    set noted 0
    foreach line $lines {
        regexp {^# vn_th is nan in ([0-9]+) rows?,} $line -> noted
    }
    if {$noted != $count} {
        lappend problems "$path: header counts $noted nan rows in vn_th, the data hold $count"
    }
    return $problems
}

test tables-4.1 {all 25 committed tables carry the header and the column row} -body {
    list [expr {[dict size $sweep::devices] * [llength $sweep::corners]}] [committed_problems header_problems]
} -result {25 {}}

test tables-4.2 {each committed table holds the whole grid of its device} -body {
    committed_problems grid_problems
} -result {}

test tables-4.3 {vn_th is nan only where the native device's thermal noise turns negative} -body {
    committed_problems nan_problems
} -result {}

# A file run on its own reports its failures in its exit status.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit $failed
}
