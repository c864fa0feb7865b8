# ==============================================================================
# lookup.test   gm/ID table loading, lookup and interpolation
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing lookup.tcl]
source [file join $here cases lookup_tables.tcl]

set cases  [file join $here cases]
set tables [file join $cases tables]
set outdir [file join $lookup::root build tests lookup]
file delete -force $outdir
file mkdir $outdir

set table [lookup::table nfet_01v8_lvt tt_27 $tables]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The good table with line NUMBER replaced by TEXT (a list of lines, empty
# to drop it), written into build/tests/lookup as NAME.
proc garbled {name number text} {
    set lines [split [slurp [file join $::tables nfet_01v8_lvt_tt_27.tsv]] \n]
    set lines [lreplace $lines $number-1 $number-1 {*}$text]
    set path [file join $::outdir $name.tsv]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Keys whose values differ from EXPECTED by more than a part in 1e9.
proc differences {point expected} {
    set found {}
    dict for {key value} $expected {
        set got [dict get $point $key]
        if {$value eq "nan" ? $got ne "nan" : abs($got - $value) > 1e-9 * abs($value)} {
            lappend found "$key $got, expected $value"
        }
    }
    return $found
}

proc at {args} {
    lookup::at $::table {*}$args
}

# ==============================================================================
# loading
# ==============================================================================

test lookup-1.1 {the committed test tables match their generator} -body {
    set folder [lookup_tables::write [file join $outdir regenerated]]
    lmap path [lsort [glob -directory $tables *.tsv]] {
        expr {[slurp $path] eq [slurp [file join $folder [file tail $path]]]}
    }
} -result {1 1 1 1}

test lookup-1.2 {a table holds its header, grid and curves} -body {
    list [dict get $table device] [dict get $table section] [dict get $table temp] \
        [dict get $table grid] [dict size [dict get $table curves]] \
        [llength [dict get $table curves {0.5 0.2 0}]]
} -result {sky130_fd_pr__nfet_01v8_lvt tt 27 {l {0.5 1} vds {0.2 0.4} vsb {0 0.3} vgs {0 0.3 0.6 0.9 1.2 1.5}} 8 6}

test lookup-1.3 {a value written two ways fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 10]
    lookup::load [garbled two_ways 11 [list [regsub {^0.5\t} $line "0.50\t"]]]
} -returnCodes error -match glob -result {*/two_ways.tsv: 9 curves do not make a grid of 2 x 2 x 2; is a value written two ways?}

test lookup-1.4 {a missing file fails} -body {
    lookup::load [file join $outdir nokit.tsv]
} -returnCodes error -match glob -result {*/nokit.tsv: no such table}

test lookup-1.5 {a missing device line fails at the column row} -body {
    lookup::load [garbled no_device 4 {}]
} -returnCodes error -match glob -result {*/no_device.tsv line 9: no "# device" line before the column row}

test lookup-1.6 {a missing temp line fails} -body {
    lookup::load [garbled no_temp 6 {}]
} -returnCodes error -match glob -result {*/no_temp.tsv line 9: no "# temp" line before the column row}

test lookup-1.7 {a missing column row fails at the first data row} -body {
    lookup::load [garbled no_columns 10 {}]
} -returnCodes error -match glob -result {*/no_columns.tsv line 10: data before the column row}

test lookup-1.8 {a wrong column row fails} -body {
    lookup::load [garbled wrong_columns 10 [list [join {l vgs vds vsb gm_id id_w gm_gds gmb_id ft vth vdsat
        cgg_w cgs_w cgd_w cdd_w vn_th vn_fl} \t]]]
} -returnCodes error -match glob -result {*/wrong_columns.tsv line 10: the column row reads "l vgs vds vsb gm_id id_w *", expected "l vgs vds vsb id_w gm_id *"}

test lookup-1.9 {a row one field short fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 11]
    lookup::load [garbled short_row 12 [list [join [lrange [split $line \t] 0 end-1] \t]]]
} -returnCodes error -match glob -result {*/short_row.tsv line 12: 16 fields, expected 17}

test lookup-1.10 {a field that is not a number fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 12]
    lookup::load [garbled not_number 13 [list [join [lreplace [split $line \t] 8 8 2.4e+O9] \t]]]
} -returnCodes error -match glob -result {*/not_number.tsv line 13: ft "2.4e+O9" is not a number}

test lookup-1.11 {an integer with a leading zero fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 12]
    lookup::load [garbled octal 13 [list [join [lreplace [split $line \t] 6 6 021] \t]]]
} -returnCodes error -match glob -result {*/octal.tsv line 13: gm_gds "021" is not a number}

test lookup-1.12 {a number too large for a double fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 12]
    lookup::load [garbled overflow 13 [list [join [lreplace [split $line \t] 8 8 1e999] \t]]]
} -returnCodes error -match glob -result {*/overflow.tsv line 13: ft "1e999" is not a number}

test lookup-1.13 {nan in a grid column fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 10]
    lookup::load [garbled nan_grid 11 [list [join [lreplace [split $line \t] 2 2 nan] \t]]]
} -returnCodes error -match glob -result {*/nan_grid.tsv line 11: vds "nan" is not a number}

test lookup-1.14 {a repeated point fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 10]
    lookup::load [garbled repeated 11 [list $line $line]]
} -returnCodes error -match glob -result {*/repeated.tsv line 12: repeats the point of line 11}

test lookup-1.15 {a missing curve fails} -body {
    set path [garbled no_curve 58 {}]
    set lines [split [slurp $path] \n]
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines 52 56] \n]
    close $channel
    lookup::load $path
} -returnCodes error -match glob -result {*/no_curve.tsv: no rows at L 1 um, VDS 0.4 V, VSB 0.3 V}

test lookup-1.16 {a blank line inside the data fails} -body {
    set line [lindex [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 10]
    lookup::load [garbled blank 11 [list {} $line]]
} -returnCodes error -match glob -result {*/blank.tsv line 12: data after a blank line}

test lookup-1.17 {an empty file fails} -body {
    set path [file join $outdir empty.tsv]
    close [open $path w]
    lookup::load $path
} -returnCodes error -match glob -result {*/empty.tsv: no column row}

test lookup-1.18 {a table without data rows fails} -body {
    set lines [lrange [split [slurp [file join $tables nfet_01v8_lvt_tt_27.tsv]] \n] 0 9]
    set path [file join $outdir header_only.tsv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lookup::load $path
} -returnCodes error -match glob -result {*/header_only.tsv: no data rows}

# ==============================================================================
# tables by device and corner
# ==============================================================================

test lookup-2.1 {a signoff corner maps to its table} -body {
    list [file tail [dict get [lookup::table nfet_01v8_lvt ss_lv_cold $tables] file]] \
        [file tail [dict get [lookup::table nfet_01v8_lvt ss_m40 $tables] file]] \
        [file tail [dict get [lookup::table nfet_01v8 tt $tables] file]]
} -result {nfet_01v8_lvt_ss_m40.tsv nfet_01v8_lvt_ss_m40.tsv nfet_01v8_tt_27.tsv}

test lookup-2.2 {a loaded table comes from the cache} -body {
    set path [file join $outdir cached]
    file mkdir $path
    file copy -force [file join $tables pfet_01v8_lvt_tt_27.tsv] $path
    set first [lookup::table pfet_01v8_lvt tt_27 $path]
    file delete [file join $path pfet_01v8_lvt_tt_27.tsv]
    expr {[lookup::table pfet_01v8_lvt tt $path] eq $first}
} -result 1

test lookup-2.3 {the default folder is sizing/tables} -body {
    dict get [lookup::table nfet_01v8_lvt tt] file
} -result [file join $lookup::root sizing tables nfet_01v8_lvt_tt_27.tsv]

test lookup-2.4 {an unknown device fails} -body {
    lookup::table nokit tt $tables
} -returnCodes error -result {unknown device nokit, expected one of: nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, nfet_05v0_nvt, pfet_01v8}

test lookup-2.5 {an unknown corner fails} -body {
    lookup::table nfet_01v8_lvt nokit $tables
} -returnCodes error -match glob -result {unknown corner nokit, expected one of: tt_27, ss_m40, *, ff_hv_hot}

test lookup-2.6 {a missing table folder fails} -body {
    lookup::table nfet_01v8_lvt tt [file join $outdir nokit]
} -returnCodes error -match glob -result {*/nokit/nfet_01v8_lvt_tt_27.tsv: no such table}

test lookup-2.7 {a table of another device fails} -body {
    set path [file join $outdir other_device]
    file mkdir $path
    file copy -force [file join $tables pfet_01v8_lvt_tt_27.tsv] [file join $path nfet_01v8_lvt_tt_27.tsv]
    lookup::table nfet_01v8_lvt tt $path
} -returnCodes error -match glob -result {*/nfet_01v8_lvt_tt_27.tsv line 4: device sky130_fd_pr__pfet_01v8_lvt, expected sky130_fd_pr__nfet_01v8_lvt}

test lookup-2.8 {a table of another temperature fails} -body {
    set path [file join $outdir other_temp]
    file mkdir $path
    file copy -force [file join $tables nfet_01v8_lvt_ss_m40.tsv] [file join $path nfet_01v8_lvt_ss_85.tsv]
    lookup::table nfet_01v8_lvt ss_lv_hot $path
} -returnCodes error -match glob -result {*/nfet_01v8_lvt_ss_85.tsv line 6: temp -40, expected 85}

# ==============================================================================
# hand-calculated lookups
# ==============================================================================

test lookup-3.1 {a grid point returns its row} -body {
    set point [at -l 0.5 -vds 0.2 -vsb 0 -by vgs 0.6]
    list [dict keys $point] [differences $point {vgs 0.6 id_w 1.12e-5 gm_id 20 gm_gds 20 gmb_id 4
        ft 4.8e9 vth 0.44 vdsat 0.255 cgg_w 1.7e-15 cgs_w 1.02e-15 cgd_w 2.4e-16 cdd_w 6.25e-16
        vn_th 1.7678e-9 vn_fl 1e-8}]
} -result {{l vgs vds vsb id_w gm_id gm_gds gmb_id ft vth vdsat cgg_w cgs_w cgd_w cdd_w vn_th vn_fl} {}}

# id_w = i * (1 + 2 VDS) (1 - VSB) / L with i 1 and 4 uA/um at VGS 0.3 and
# 0.6 V, so the mean over the eight curves is 2.5 uA/um times the means 1.6,
# 0.85 and 1.5.  gm_id = g + 2 (L - 0.5) - 3 VSB + 5 (VDS - 0.2), g 18 and 20.
test lookup-3.2 {half way in L, VDS, VSB and VGS} -body {
    set point [at -l 0.75 -vds 0.3 -vsb 0.15 -by vgs 0.45]
    differences $point [dict create \
        l      0.75 \
        vds    0.3 \
        vsb    0.15 \
        vgs    0.45 \
        id_w   [expr {2.5e-6 * 1.6 * 0.85 * 1.5}] \
        gm_id  [expr {19 + 2 * 0.25 - 3 * 0.15 + 5 * 0.1}] \
        gm_gds [expr {10 + 20 * 0.75 + 10 * 0.3 - 1.5}] \
        gmb_id [expr {0.2 * 19.55}] \
        ft     [expr {1e9 * 1.5 * 1.3 * 1.5}] \
        vth    [expr {0.4 + 0.1 * 0.75 + 0.2 * 0.15 - 0.05 * 0.3}] \
        vdsat  [expr {0.05 + 0.1 * 1.5 + 0.01 * 0.75}] \
        cgg_w  [expr {1e-15 * (1 + 0.75 + 0.15)}] \
        cdd_w  [expr {(6.25e-16 + 5.3571e-16 + 8.3333e-16 + 7.1429e-16) / 4}] \
        vn_fl  [expr {1e-8 * (1 + 0.5) / 2 * 1.15 * 1.5}]]
} -result {}

# At L 0.5 um gm_id falls 15 -> 10 between VGS 0.9 and 1.2 V, so 13 lies at
# 0.4 of the step; at L 1 um it falls 16 -> 11 and 13 lies at 0.6.
test lookup-3.3 {gm_id half way in L} -body {
    set point [at -l 0.75 -vds 0.2 -vsb 0 -by gm_id 13]
    differences $point [dict create \
        vgs   [expr {((0.9 + 0.4 * 0.3) + (0.9 + 0.6 * 0.3)) / 2}] \
        gm_id 13 \
        id_w  [expr {((25.2e-6 + 0.4 * 19.6e-6) + (12.6e-6 + 0.6 * 9.8e-6)) / 2}] \
        ft    [expr {((7.2e9 + 0.4 * 2.4e9) + (3.6e9 + 0.6 * 1.2e9)) / 2}]]
} -result {}

test lookup-3.4 {gm_id comes from the falling side of the peak} -body {
    differences [at -l 0.5 -vds 0.2 -vsb 0 -by gm_id 19] {vgs 0.66 id_w 1.4e-5 gm_gds 19.8}
} -result {}

test lookup-3.5 {id_w between two VGS points} -body {
    set t [expr {(20e-6 - 11.2e-6) / (25.2e-6 - 11.2e-6)}]
    differences [at -l 0.5 -vds 0.2 -vsb 0 -by id_w 20e-6] [dict create \
        vgs [expr {0.6 + 0.3 * $t}] id_w 20e-6 gm_id [expr {20 - 5 * $t}]]
} -result {}

test lookup-3.6 {id_w half way in VDS and VSB} -body {
    # curves at VDS 0.2 and 0.4 V, VSB 0 and 0.3 V hold 11.2, 14.4, 7.84 and
    # 10.08 uA/um at VGS 0.6 V and 25.2, 32.4, 17.64, 22.68 at 0.9 V
    set vgs {}
    foreach low {11.2 14.4 7.84 10.08} high {25.2 32.4 17.64 22.68} {
        lappend vgs [expr {0.6 + 0.3 * (15 - $low) / ($high - $low)}]
    }
    differences [at -l 0.5 -vds 0.3 -vsb 0.15 -by id_w 15e-6] [dict create \
        vgs [expr {[tcl::mathop::+ {*}$vgs] / 4}] id_w 15e-6]
} -result {}

test lookup-3.7 {VGS 0 keeps its nan ratios} -body {
    set point [at -l 1 -vds 0.4 -vsb 0.3 -by vgs 0]
    list [dict get $point id_w] [dict get $point gm_id] [dict get $point vn_th] [dict get $point ft]
} -result {0.0 nan nan 0.0}

test lookup-3.8 {nan on one neighbour gives nan} -body {
    set point [at -l 0.5 -vds 0.2 -vsb 0 -by vgs 0.15]
    list [dict get $point gm_id] [dict get $point id_w]
} -result {nan 1.4e-6}

# ==============================================================================
# edges of each axis, just outside and just inside
# ==============================================================================

test lookup-4.1 {L just below and just above the grid} -body {
    list [catch {at -l 0.4999 -vds 0.2 -vsb 0 -by vgs 0.6} below] $below \
        [catch {at -l 1.0001 -vds 0.2 -vsb 0 -by vgs 0.6} above] $above
} -result {1 {L 0.4999 um is below the grid's least L 0.5 um} 1 {L 1.0001 um is above the grid's greatest L 1 um}}

test lookup-4.2 {L just inside the grid} -body {
    list [dict get [at -l 0.5001 -vds 0.2 -vsb 0 -by vgs 0.6] l] [dict get [at -l 0.9999 -vds 0.2 -vsb 0 -by vgs 0.6] l]
} -result {0.5001 0.9999}

test lookup-4.3 {VDS just below and just above the grid} -body {
    list [catch {at -l 0.5 -vds 0.1999 -vsb 0 -by vgs 0.6} below] $below \
        [catch {at -l 0.5 -vds 0.4001 -vsb 0 -by vgs 0.6} above] $above
} -result {1 {VDS 0.1999 V is below the grid's least VDS 0.2 V} 1 {VDS 0.4001 V is above the grid's greatest VDS 0.4 V}}

test lookup-4.4 {VDS just inside the grid} -body {
    list [dict get [at -l 0.5 -vds 0.2001 -vsb 0 -by vgs 0.6] vds] [dict get [at -l 0.5 -vds 0.3999 -vsb 0 -by vgs 0.6] vds]
} -result {0.2001 0.3999}

test lookup-4.5 {VSB just below and just above the grid} -body {
    list [catch {at -l 0.5 -vds 0.2 -vsb -0.0001 -by vgs 0.6} below] $below \
        [catch {at -l 0.5 -vds 0.2 -vsb 0.3001 -by vgs 0.6} above] $above
} -result {1 {VSB -0.0001 V is below the grid's least VSB 0 V} 1 {VSB 0.3001 V is above the grid's greatest VSB 0.3 V}}

test lookup-4.6 {VSB just inside the grid} -body {
    list [dict get [at -l 0.5 -vds 0.2 -vsb 0.0001 -by vgs 0.6] vsb] [dict get [at -l 0.5 -vds 0.2 -vsb 0.2999 -by vgs 0.6] vsb]
} -result {0.0001 0.2999}

test lookup-4.7 {VGS just below and just above the grid} -body {
    list [catch {at -l 0.5 -vds 0.2 -vsb 0 -by vgs -0.0001} below] $below \
        [catch {at -l 0.5 -vds 0.2 -vsb 0 -by vgs 1.5001} above] $above
} -result {1 {VGS -0.0001 V is below the grid's least VGS 0 V} 1 {VGS 1.5001 V is above the grid's greatest VGS 1.5 V}}

test lookup-4.8 {VGS just inside the grid} -body {
    list [dict get [at -l 0.5 -vds 0.2 -vsb 0 -by vgs 0.0001] vgs] [dict get [at -l 0.5 -vds 0.2 -vsb 0 -by vgs 1.4999] vgs]
} -result {0.0001 1.4999}

# Across L the curve at L 0.5 um holds the lesser peak (20 against 21) and
# the one at L 1 um the greater least (6 against 5).
test lookup-4.9 {gm_id just past the greatest and the least, limit at either L} -body {
    list [catch {at -l 0.75 -vds 0.2 -vsb 0 -by gm_id 20.0001} above] $above \
        [catch {at -l 0.75 -vds 0.2 -vsb 0 -by gm_id 5.9999} below] $below
} -result {1 {gm_id 20.0001 1/V is above the greatest 20 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0 V} 1 {gm_id 5.9999 1/V is below the least 6 1/V reached at L 1 um, VDS 0.2 V, VSB 0 V}}

# Across VSB the order turns: the peak 19.1 is at VSB 0.3 V, the least 5 at 0 V.
test lookup-4.10 {gm_id just past the greatest and the least, limit at either VSB} -body {
    list [catch {at -l 0.5 -vds 0.2 -vsb 0.15 -by gm_id 19.1001} above] $above \
        [catch {at -l 0.5 -vds 0.2 -vsb 0.15 -by gm_id 4.9999} below] $below
} -result {1 {gm_id 19.1001 1/V is above the greatest 19.1 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0.3 V} 1 {gm_id 4.9999 1/V is below the least 5 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0 V}}

test lookup-4.11 {gm_id just inside and on the greatest and the least} -body {
    lmap value {19.9999 20 6 6.0001} {
        dict get [at -l 0.75 -vds 0.2 -vsb 0 -by gm_id $value] gm_id
    }
} -result {19.9999 20.0 6.0 6.0001}

test lookup-4.12 {id_w just past the greatest and the least, limit at either L} -body {
    list [catch {at -l 0.75 -vds 0.2 -vsb 0 -by id_w 35.0001e-6} above] $above \
        [catch {at -l 0.75 -vds 0.2 -vsb 0 -by id_w 2.7999e-6} below] $below
} -result {1 {id_w 3.50001e-05 A/um is above the greatest 3.5e-05 A/um reached at L 1 um, VDS 0.2 V, VSB 0 V} 1 {id_w 2.7999e-06 A/um is below the least 2.8e-06 A/um reached at L 0.5 um, VDS 0.2 V, VSB 0 V}}

test lookup-4.13 {id_w just past the greatest and the least, limit at either VDS} -body {
    list [catch {at -l 0.5 -vds 0.3 -vsb 0 -by id_w 70.0001e-6} above] $above \
        [catch {at -l 0.5 -vds 0.3 -vsb 0 -by id_w 3.5999e-6} below] $below
} -result {1 {id_w 7.00001e-05 A/um is above the greatest 7e-05 A/um reached at L 0.5 um, VDS 0.2 V, VSB 0 V} 1 {id_w 3.5999e-06 A/um is below the least 3.6e-06 A/um reached at L 0.5 um, VDS 0.4 V, VSB 0 V}}

test lookup-4.14 {id_w just inside the greatest and the least} -body {
    lmap value {34.9999e-6 2.8001e-6} {
        dict get [at -l 0.75 -vds 0.2 -vsb 0 -by id_w $value] id_w
    }
} -result {3.49999e-5 2.8001e-6}

# ==============================================================================
# peak first and last in the rows
# ==============================================================================

test lookup-5.1 {greatest gm_id in the first row} -body {
    set peak [lookup::load [file join $cases lookup_peak_first.tsv]]
    list [dict get [lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by gm_id 25] vgs] \
        [dict get [lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by gm_id 30] vgs] \
        [catch {lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by gm_id 30.0001} message] $message
} -result {0.25 0.0 1 {gm_id 30.0001 1/V is above the greatest 30 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0 V}}

test lookup-5.2 {greatest gm_id in the last row} -body {
    set peak [lookup::load [file join $cases lookup_peak_last.tsv]]
    list [dict get [lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by gm_id 30] vgs] \
        [catch {lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by gm_id 25} message] $message
} -result {1.0 1 {gm_id 25 1/V is below the least 30 1/V reached at L 0.5 um, VDS 0.2 V, VSB 0 V}}

# id_w dips from 2 to 1 nA/um before it rises, so 1.5 nA/um is looked up on
# the rise above VGS 0.5 V, never on the dip.
test lookup-5.3 {id_w only where it rises} -body {
    set peak [lookup::load [file join $cases lookup_peak_first.tsv]]
    set vgs [dict get [lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by id_w 1.5e-9] vgs]
    list [expr {abs($vgs - (0.5 + 0.5 * 0.5e-9 / (1e-5 - 1e-9))) < 1e-12}] \
        [catch {lookup::at $peak -l 0.5 -vds 0.2 -vsb 0 -by id_w 0.9e-9} message] $message
} -result {1 1 {id_w 9e-10 A/um is below the least 1e-09 A/um reached at L 0.5 um, VDS 0.2 V, VSB 0 V}}

# ==============================================================================
# committed tables of nfet_05v0_nvt and pfet_01v8 at their grid edges
# ==============================================================================

# Rows of sizing/tables read below:
#   nfet_05v0_nvt_ff_85  L 0.9,  VGS -0.4, VDS 0.4, VSB 0    id_w 9.7065e-12  gm_id 25.541
#   nfet_05v0_nvt_ff_85  L 0.9,  VGS -0.1, VDS 0.4, VSB 0    id_w 1.5236e-08  gm_id 22.545
#   nfet_05v0_nvt_ff_85  L 0.9,  VGS 0.3,  VDS 0.4, VSB 0    id_w 8.2027e-06  gm_id 5.6205
#   nfet_05v0_nvt_ff_85  L 0.9,  VGS 0.3,  VDS 0.4, VSB 0.9  id_w 2.2128e-06  gm_id 13.5
#   pfet_01v8_tt_27      L 0.15, VGS 1.65, VDS 0.4, VSB 0.3  id_w 7.6509e-05  gm_id 1.376
set native [lookup::table nfet_05v0_nvt ff_85]
set pmos   [lookup::table pfet_01v8 tt]

proc columns {point} {
    list [dict get $point id_w] [dict get $point gm_id]
}

test lookup-7.1 {nfet_05v0_nvt at its least L 0.9 um, and just under it} -body {
    list [columns [lookup::at $native -l 0.9 -vds 0.4 -vsb 0 -by vgs 0.3]] \
        [catch {lookup::at $native -l 0.8999 -vds 0.4 -vsb 0 -by vgs 0.3} message] $message
} -result {{8.2027e-6 5.6205} 1 {L 0.8999 um is below the grid's least L 0.9 um}}

test lookup-7.2 {nfet_05v0_nvt at its least VGS -0.4 V, and just below it} -body {
    list [columns [lookup::at $native -l 0.9 -vds 0.4 -vsb 0 -by vgs -0.4]] \
        [catch {lookup::at $native -l 0.9 -vds 0.4 -vsb 0 -by vgs -0.4001} message] $message
} -result {{9.7065e-12 25.541} 1 {VGS -0.4001 V is below the grid's least VGS -0.4 V}}

test lookup-7.3 {nfet_05v0_nvt at its greatest VSB 0.9 V, and just above it} -body {
    list [columns [lookup::at $native -l 0.9 -vds 0.4 -vsb 0.9 -by vgs 0.3]] \
        [catch {lookup::at $native -l 0.9 -vds 0.4 -vsb 0.9001 -by vgs 0.3} message] $message
} -result {{2.2128e-6 13.5} 1 {VSB 0.9001 V is above the grid's greatest VSB 0.9 V}}

test lookup-7.4 {an ID/W of nfet_05v0_nvt at ff_85 resolves to a negative VGS} -body {
    dict get [lookup::at $native -l 0.9 -vds 0.4 -vsb 0 -by id_w 1.5236e-08] vgs
} -result -0.1

test lookup-7.5 {pfet_01v8 at L 0.15 um and its greatest VGS, and just past both} -body {
    list [columns [lookup::at $pmos -l 0.15 -vds 0.4 -vsb 0.3 -by vgs 1.65]] \
        [catch {lookup::at $pmos -l 0.1499 -vds 0.4 -vsb 0.3 -by vgs 1.65} short] $short \
        [catch {lookup::at $pmos -l 0.15 -vds 0.4 -vsb 0.3 -by vgs 1.6501} high] $high
} -result {{7.6509e-5 1.376} 1 {L 0.1499 um is below the grid's least L 0.15 um} 1 {VGS 1.6501 V is above the grid's greatest VGS 1.65 V}}

test lookup-7.6 {a missing table of either new device fails} -body {
    set path [file join $outdir no_new_tables]
    file mkdir $path
    list [catch {lookup::table nfet_05v0_nvt ss_lv_cold $path} native_message] $native_message \
        [catch {lookup::table pfet_01v8 tt $path} pmos_message] $pmos_message
} -result [list 1 "[file join [file normalize $outdir] no_new_tables nfet_05v0_nvt_ss_m40.tsv]: no such table" \
    1 "[file join [file normalize $outdir] no_new_tables pfet_01v8_tt_27.tsv]: no such table"]

# The committed nfet_05v0_nvt_tt_27 table with field INDEX of line NUMBER
# replaced by VALUE, written into a folder NAME.
proc garbled_native {name number index value} {
    set lines [split [slurp [file join $lookup::root sizing tables nfet_05v0_nvt_tt_27.tsv]] \n]
    lset lines $number-1 [join [lreplace [split [lindex $lines $number-1] \t] $index $index $value] \t]
    set folder [file join $::outdir $name]
    file mkdir $folder
    set channel [open [file join $folder nfet_05v0_nvt_tt_27.tsv] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

test lookup-7.7 {a garbled negative VGS in the nfet_05v0_nvt table fails} -body {
    lookup::table nfet_05v0_nvt tt [garbled_native native_garbled 16 1 -O.4]
} -returnCodes error -match glob -result {*/native_garbled/nfet_05v0_nvt_tt_27.tsv line 16: vgs "-O.4" is not a number}

test lookup-7.8 {a curve at VSB 0.9 V that misses its least VGS fails} -body {
    set lines [split [slurp [file join $lookup::root sizing tables nfet_05v0_nvt_tt_27.tsv]] \n]
    set number [expr {[lsearch -glob $lines "0.9\t-0.4\t0.05\t0.9\t*"] + 1}]
    lookup::table nfet_05v0_nvt tt [garbled_native native_short $number 1 -0.425]
} -returnCodes error -match glob -result {*/native_short/nfet_05v0_nvt_tt_27.tsv: the VGS points at L 0.9 um, VDS 0.05 V, VSB 0.9 V differ from those at L 0.9 um, VDS 0.05 V, VSB 0 V}

# M1 runs its source at IN, 0.35 to 0.65 V above the body.
test lookup-7.9 {10 and 100 uA of the 5 um nfet_05v0_nvt at VSB 0.6 V lie well inside the VGS grid} -body {
    set found {}
    foreach corner {ss_m40 ff_85} {
        set table [lookup::table nfet_05v0_nvt $corner]
        foreach current {10e-6 100e-6} {
            lappend found [format %.3f [dict get [lookup::at $table -l 0.9 -vds 0.4 -vsb 0.6 \
                -by id_w [expr {$current / 5}]] vgs]]
        }
    }
    set found
} -result {0.398 0.705 0.246 0.690}

# ==============================================================================
# arguments
# ==============================================================================

test lookup-6.1 {a missing axis fails} -body {
    at -l 0.5 -vds 0.2 -by vgs 0.6
} -returnCodes error -match glob -result {missing -vsb; usage: *}

test lookup-6.2 {an unknown quantity fails} -body {
    at -l 0.5 -vds 0.2 -vsb 0 -by vth 0.4
} -returnCodes error -match glob -result {unknown quantity vth; usage: *}

test lookup-6.3 {a value that is not a number fails} -body {
    at -l 0.5 -vds 0.2 -vsb 0 -by gm_id fifteen
} -returnCodes error -result {gm_id "fifteen" is not a number}

test lookup-6.4 {a missing -by fails} -body {
    at -l 0.5 -vds 0.2 -vsb 0
} -returnCodes error -match glob -result {missing -by; usage: *}

# A file run on its own reports its failures in its exit status.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit $failed
}
