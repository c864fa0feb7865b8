# ==============================================================================
# cace.test   CACE-only template lines, result files and their checks
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] runner characterise.tcl]

set root  $runner::root
set cases [file join $root tests cases]
set work  [file join $root build tests cace]
set sheet [runner::resolve cace/anode_preamp.yaml]
file delete -force $work
file mkdir $work

# ==============================================================================
# Helpers
# ==============================================================================

# The result line that appends words to the result file, as xschem netlists it
proc result {args} {
    return "echo [join $args] >> CACE{simpath}/CACE{filename}_CACE{N}.data"
}

set fill {"\"\""}

# An ac control section with both figures and their result lines
proc ac_text {args} {
    set lines [dict merge [dict create \
        bw   [result {$bandwidth}] \
        peak [result $::fill {$&peak}]] $args]
    return [join [list \
        ".control" \
        "let k = 0" \
        "while k < 16" \
        "  echo bw_mhz = \$bandwidth" \
        "  [dict get $lines bw]" \
        "" \
        "  let peak = vecmax(rel)" \
        "  echo peaking_db = \$&peak" \
        "  [dict get $lines peak]" \
        "  destroy all" \
        "end" \
        ".endc"] \n]
}

proc write {path text} {
    file mkdir [file dirname $path]
    runner::spit $path $text
}

# A CACE run folder of the idd bench with the printed lines and the result
# file given
proc idd_run {folder parameter index corner temperature vdd printed data {file ""}} {
    set run [file join $folder parameters $parameter run_$index]
    write [file join $run conditions.yaml] "corner: $corner\ntemperature: '$temperature'\nvdd: '$vdd'\n"
    write [file join $run ngspice_stdout.out] $printed
    if {$file eq ""} {
        set file idd_$index.data
    }
    write [file join $run $file] $data
}

# idd_ua = 100 vdd and iout_q_ua = code/2 at every code, as printed and as
# written to the result file
proc idd_printed {vdd} {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        append text "idd_ua = [expr {100 * $vdd}]\niout_q_ua = [expr {$code / 2.0}]\n"
    }
    return $text
}

proc idd_data {vdd} {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        append text "[expr {100 * $vdd}]\n\"\" [expr {$code / 2.0}]\n"
    }
    return $text
}

set idd_outputs {idd_tt {variables {idd_ua iout_q_ua} suffix .data} idd_ss_lv {variables {idd_ua iout_q_ua} suffix .data}}

# ==============================================================================
# Lines that CACE alone fills
# ==============================================================================

# The reserved names of CACE 2.13.0 (parameter_ngspice.py, template_format.md),
# and the corner and temperature, which signoff sets in its own header.
test strip-1.1 {a line with each CACE-only placeholder is dropped} -body {
    set kept {}
    foreach name {filename simpath root templates DUT_name DUT_path include_DUT netlist_source
            jobs N PDK_ROOT PDK random corner temperature} {
        set text [make_benches::strip_cace "before\nx CACE{$name} y\nafter"]
        if {$text ne "before\nafter"} {
            lappend kept $name
        }
    }
    set kept
} -result {}

test strip-1.2 {a line with a datasheet placeholder is kept} -body {
    make_benches::strip_cace "Vdd VDD GND CACE{vdd}\n.param sigma = {CACE{pulse_rise}/2}"
} -result "Vdd VDD GND CACE{vdd}\n.param sigma = {CACE{pulse_rise}/2}"

test strip-1.3 {a name that only begins or ends like a CACE-only name is kept} -body {
    make_benches::strip_cace "a CACE{Nodes}\nb CACE{corner_r}\nc CACE{chain_root}\nd CACE{PDK_ROOTS}"
} -result "a CACE{Nodes}\nb CACE{corner_r}\nc CACE{chain_root}\nd CACE{PDK_ROOTS}"

test strip-1.4 {a CACE-only line that also holds a datasheet placeholder is dropped} -body {
    make_benches::strip_cace "Vdd VDD GND CACE{vdd}\nVtemp T GND {CACE{temperature}*CACE{vdd}}\n.end"
} -result "Vdd VDD GND CACE{vdd}\n.end"

# xschem writes the second code block as a blank line, its text and a blank line.
test strip-1.5 {a block of CACE-only lines takes one blank line on each side} -body {
    make_benches::strip_cace ".endc\n\n\n\n.lib CACE{PDK_ROOT}/x CACE{corner}\n.temp CACE{temperature}\n\n**** end"
} -result ".endc\n\n\n**** end"

test strip-1.6 {a result line inside the control section leaves the blank lines} -body {
    make_benches::strip_cace "  echo bw_mhz = \$bandwidth\n  [result {$bandwidth}]\n\n* next\n\n[result x]\n  destroy all"
} -result "  echo bw_mhz = \$bandwidth\n\n* next\n\n  destroy all"

test strip-1.7 {a CACE-only name that the rule misses stops the generator} -body {
    set defaults [dict create vdd 1.5]
    set used {}
    make_benches::placeholders [result {$&zin}] defaults used
} -returnCodes error -result {placeholder CACE{simpath} has no default in the datasheet}

# ==============================================================================
# Result lines of a template
# ==============================================================================
test results-3.1 {each figure with its result line in its own column passes, in both orders} -body {
    list [characterise::check_results [ac_text] {bw_mhz peaking_db} .data] \
        [characterise::check_results [ac_text bw [result $::fill {$bandwidth}] peak [result {$&peak}]] \
            {peaking_db bw_mhz} .data]
} -result {{} {}}

test results-3.2 {a result line in the column of a figure that the line above does not print fails} -body {
    characterise::check_results [ac_text peak [result {$&peak}]] {bw_mhz peaking_db} .data
} -returnCodes error -result {line 9 writes $&peak as bw_mhz, but the line above prints peaking_db = $&peak}

test results-3.3 {the datasheet's figures in the other order fail} -body {
    characterise::check_results [ac_text] {peaking_db bw_mhz} .data
} -returnCodes error -result {line 5 writes $bandwidth as peaking_db, but the line above prints bw_mhz = $bandwidth}

test results-3.4 {a result line with another value than the line above fails} -body {
    characterise::check_results [ac_text peak [result $::fill {$&rel}]] {bw_mhz peaking_db} .data
} -returnCodes error -result {line 9 writes $&rel as peaking_db, but the line above prints peaking_db = $&peak}

test results-3.5 {a printed figure without its result line fails} -body {
    characterise::check_results [ac_text peak {}] {bw_mhz peaking_db} .data
} -returnCodes error -result {line 8 prints peaking_db with no result line after it}

test results-3.6 {a declared figure that no line prints fails} -body {
    characterise::check_results [ac_text] {bw_mhz peaking_db noise_na} .data
} -returnCodes error -result {the datasheet declares noise_na, which no line prints}

test results-3.7 {a column one past the declared ones fails} -body {
    characterise::check_results [ac_text peak [result $::fill $::fill {$&peak}]] {bw_mhz peaking_db} .data
} -returnCodes error -match glob -result {line 9 writes column 3, but the datasheet declares 2: *}

test results-3.8 {a result line that overwrites the file fails} -body {
    characterise::check_results [ac_text bw {echo $bandwidth > CACE{simpath}/CACE{filename}_CACE{N}.data}] \
        {bw_mhz peaking_db} .data
} -returnCodes error -match glob -result {line 5 overwrites the result file instead of appending to it: *}

test results-3.9 {a result file with another suffix than the datasheet's fails} -body {
    characterise::check_results [ac_text] {bw_mhz peaking_db} .txt
} -returnCodes error -result {line 5 writes CACE{simpath}/CACE{filename}_CACE{N}.data, not CACE{simpath}/CACE{filename}_CACE{N}.txt: echo $bandwidth >> CACE{simpath}/CACE{filename}_CACE{N}.data}

test results-3.10 {a result line that writes two values fails} -body {
    characterise::check_results [ac_text bw [result {$bandwidth} {$&peak}]] {bw_mhz peaking_db} .data
} -returnCodes error -match glob -result {line 5 does not write exactly one value after its empty columns: *}

test results-3.11 {a garbled line that names the run folder fails} -body {
    characterise::check_results [ac_text bw {wrdata CACE{simpath}/bw.txt bandwidth}] {bw_mhz peaking_db} .data
} -returnCodes error -result {line 5 cannot be read as a result line: wrdata CACE{simpath}/bw.txt bandwidth}

test results-3.12 {every template passes against its parameters} -body {
    set parameters [characterise::parameters $sheet]
    set outputs [characterise::outputs $sheet]
    set failed {}
    dict for {bench names} $parameters {
        if {[catch {
            characterise::check_template $bench [file join [characterise::templates $sheet] $bench.sch] \
                $names $outputs [file join $work templates]
        } message]} {
            lappend failed $message
        }
    }
    list [lsort [dict keys $parameters]] $failed
} -result {{ac gain idd noise position psrr pulse startup zin} {}}

# tests/cases/cace_peaking_column.patch writes the peaking into the bandwidth's column.
test results-3.13 {the ac template with the peaking in the bandwidth's column fails} -body {
    set copy [file join $work planted ac.sch]
    file mkdir [file dirname $copy]
    file copy -force [file join $root cace templates ac.sch] $copy
    exec patch --batch --silent $copy [file join $cases cace_peaking_column.patch]
    characterise::check_template ac $copy ac_tt [characterise::outputs $sheet] [file join $work planted]
} -returnCodes error -match glob -result {ac.sch for ac_tt: line * writes $peaking as bw_mhz, but the line above prints peaking_db = $peaking}

# ==============================================================================
# Result files
# ==============================================================================
test file-4.1 {each value goes to the figure of its column} -body {
    set path [file join $work file-4.1.data]
    write $path "109.877\n\"\" 3.00155\n109.804\n\"\" 3.01\n"
    characterise::result_file $path {bw_mhz peaking_db}
} -result {bw_mhz {109.877 109.804} peaking_db {3.00155 3.01}}

test file-4.2 {the bench's word failed is kept} -body {
    set path [file join $work file-4.2.data]
    write $path "failed\n\"\" 3.0\n"
    characterise::result_file $path {bw_mhz peaking_db}
} -result {bw_mhz failed peaking_db 3.0}

test file-4.3 {a value one column past the declared ones fails} -body {
    set path [file join $work file-4.3.data]
    write $path "\"\" \"\" 5\n"
    characterise::result_file $path {bw_mhz peaking_db}
} -returnCodes error -result {line 1 of file-4.3.data has more columns than the 2 declared: "" "" 5}

test file-4.4 {a value that is not a number fails} -body {
    set path [file join $work file-4.4.data]
    write $path "109.8\nnan\n"
    characterise::result_file $path {bw_mhz}
} -returnCodes error -result {line 2 of file-4.4.data holds 'nan', not a number: nan}

test file-4.5 {a line with empty columns only fails} -body {
    set path [file join $work file-4.5.data]
    write $path "109.8\n\"\"\n"
    characterise::result_file $path {bw_mhz peaking_db}
} -returnCodes error -result {line 2 of file-4.5.data holds no value: ""}

test file-4.6 {a missing result file fails} -body {
    characterise::result_file [file join $work nokit.data] {bw_mhz}
} -returnCodes error -result {there is no result file nokit.data}

# ==============================================================================
# Figures of a CACE run
# ==============================================================================

# 10 kohm from VDD: 150 uA at 1.5 V and 135 uA at 1.35 V
test figures-5.1 {the result files give the figures at the limits corners} -body {
    set folder [file join $work figures-5.1]
    idd_run $folder idd_tt 0 tt 27 1.5 [idd_printed 1.5] [idd_data 1.5]
    idd_run $folder idd_ss_lv 0 ss -40 1.35 [idd_printed 1.35] [idd_data 1.35]
    set runs [characterise::cace_figures idd {idd_tt idd_ss_lv} $folder [runner::corners [file join $cases runner_limits.toml]] \
        {tt ss_lv_cold} $idd_outputs]
    list [dict keys $runs] [lsort -unique [dict get $runs {idd tt 0} figures idd_ua]] \
        [lsort -unique [dict get $runs {idd ss_lv_cold 0} figures idd_ua]] \
        [lindex [dict get $runs {idd ss_lv_cold 0} figures iout_q_ua] 15]
} -result {{{idd tt 0} {idd ss_lv_cold 0}} 150.0 135.0 7.5}

test figures-5.2 {a result file value that differs from the printed one fails} -body {
    set folder [file join $work figures-5.2]
    idd_run $folder idd_tt 0 tt 27 1.5 [idd_printed 1.5] [string map {"\"\" 7.5" "\"\" 7.4"} [idd_data 1.5]]
    characterise::cace_figures idd idd_tt $folder [runner::corners [file join $cases runner_limits.toml]] tt $idd_outputs
} -returnCodes error -result {idd_tt/run_0: the result file's iout_q_ua values differ from the printed ones}

test figures-5.3 {a result file without a printed figure fails} -body {
    set folder [file join $work figures-5.3]
    set data [join [lsearch -all -inline -not [split [idd_data 1.5] \n] {"" *}] \n]
    idd_run $folder idd_tt 0 tt 27 1.5 [idd_printed 1.5] $data
    characterise::cace_figures idd idd_tt $folder [runner::corners [file join $cases runner_limits.toml]] tt $idd_outputs
} -returnCodes error -result {idd_tt/run_0: the result file holds no iout_q_ua, though the run prints it}

test figures-5.4 {the run's index names its result file} -body {
    set folder [file join $work figures-5.4]
    idd_run $folder idd_tt 1 tt 27 1.5 [idd_printed 1.5] [idd_data 1.5] idd_0.data
    characterise::cace_figures idd idd_tt $folder [runner::corners [file join $cases runner_limits.toml]] tt $idd_outputs
} -returnCodes error -result {idd_tt/run_1: there is no result file idd_1.data}

test figures-5.5 {a run that printed an ngspice error fails before its result file is read} -body {
    set folder [file join $work figures-5.5]
    idd_run $folder idd_tt 0 tt 27 1.5 "[idd_printed 1.5]Error: unknown subckt: x1 anode_preamp\n" [idd_data 1.5]
    characterise::cace_figures idd idd_tt $folder [runner::corners [file join $cases runner_limits.toml]] tt $idd_outputs
} -returnCodes error -result {ngspice failed: Error: unknown subckt: x1 anode_preamp (see idd_tt/run_0)}

# ==============================================================================
# Datasheet
# ==============================================================================
test sheet-6.1 {every parameter declares exactly the figures that its bench prints} -body {
    set outputs [characterise::outputs $sheet]
    set wrong {}
    dict for {bench names} [characterise::parameters $sheet] {
        foreach name $names {
            set declared [dict get $outputs $name variables]
            if {[lsort $declared] ne [lsort [dict keys [dict get $runner::figures $bench]]]
                    || [dict get $outputs $name suffix] ne ".data"} {
                lappend wrong $name
            }
        }
    }
    list $wrong [dict get $outputs ac_tt variables] [dict get $outputs position_ff_hv variables]
} -result {{} {bw_mhz peaking_db} {err_pct_pitch centroid_err_pct_pitch headroom_mv}}

test sheet-6.2 {a parameter without variables fails} -body {
    set path [file join $work sheet-6.2.yaml]
    write $path "parameters:\n  idd_tt:\n    tool:\n      ngspice: {template: idd.sch, format: ascii}\n"
    characterise::outputs $path
} -returnCodes error -match glob -result {parameter idd_tt of *sheet-6.2.yaml declares no variables}

test sheet-6.3 {a result format other than ascii fails} -body {
    set path [file join $work sheet-6.3.yaml]
    write $path "parameters:\n  idd_tt:\n    tool:\n      ngspice: {template: idd.sch, format: raw, variables: \[idd_ua\]}\n"
    characterise::outputs $path
} -returnCodes error -match glob -result {parameter idd_tt of *sheet-6.3.yaml has the result format raw, not ascii}

test sheet-6.4 {the templates folder follows the datasheet's paths} -body {
    list [characterise::templates $sheet] [characterise::templates [file join $cases cace_sheet.yaml]]
} -result [list [file join $root cace templates] [file join $root cace templates]]

test sheet-6.5 {a datasheet without a templates path fails} -body {
    characterise::templates [file join $cases runner_sheet.yaml]
} -returnCodes error -match glob -result {the datasheet *runner_sheet.yaml sets no paths templates}

test sheet-6.6 {loop and mc run as commands and name the Tian probe as their reason} -body {
    list [characterise::scripted loop] [characterise::scripted mc] [characterise::scripted zin]
} -result {{benches/loop.tcl places the Tian probe inside the cell, which a CACE template cannot do} {benches/loop.tcl places the Tian probe inside the cell, which a CACE template cannot do} {}}

cleanupTests
