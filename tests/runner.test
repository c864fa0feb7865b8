# ==============================================================================
# runner.test   characterisation runner, CACE fallback and report
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] runner characterise.tcl]

set root   $runner::root
set cases  [file join $root tests cases]
set work   [file join $root build tests runner]
set config tests/cases/runner_config.toml
set limits [file join $cases runner_limits.toml]
file delete -force $work
file mkdir $work

# ==============================================================================
# Helpers
# ==============================================================================
proc kit {} {
    file join $::env(PDK_ROOT) sky130A libs.tech combined
}

proc expected_header {label process res cap rescap vdd temp} {
    set kit [kit]
    set lines [list $label \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_$res.spice" \
        ".include $kit/continuous/parameters_cap_$cap.spice"]
    foreach model {models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include $kit/continuous/$model.spice"
    }
    lappend lines ".include $kit/corners/$process.spice" \
        ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/$rescap.spice" ".include $kit/rescap/${rescap}__lin.spice" \
        ".option seed=1 wnflag=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

proc test_settings {} {
    runner::settings [runner::resolve $::config]
}

proc test_corners {} {
    runner::corners $::limits
}

# A log with count lines of each idd figure and the extra text given
proc idd_log {idd rest {extra ""}} {
    set text ""
    for {set code 0} {$code < $idd} {incr code} {
        append text "idd_ua = 150\n"
    }
    for {set code 0} {$code < $rest} {incr code} {
        append text "iout_q_ua = [expr {$code / 2.0}]\n"
    }
    return $text$extra
}

proc row {runner bench corner figure index value} {
    dict create runner $runner bench $bench corner $corner figure $figure index $index value $value
}

proc pick {entry} {
    list [dict get $entry min] [dict get $entry min_at] [dict get $entry max] [dict get $entry max_at]
}

# A copy of a stand-in CACE script that can be started as a program
proc fake_cace {name} {
    set path [file join $::work $name]
    file copy -force [file join $::cases $name.tcl] $path
    file attributes $path -permissions 0755
    return $path
}

# The stand-in cell, so that the fallback's decks run without the kit
proc characterise_stand_in {args} {
    set saved $runner::netlist
    set runner::netlist tests/cases/runner_cell.spice
    try {
        characterise::main [list -config $::config -kit none -decks tests/cases/runner_decks \
            -benches idd -folder build/tests/runner/characterise {*}$args]
    } finally {
        set runner::netlist $saved
    }
}

# ==============================================================================
# Corner header
# ==============================================================================
test header-1.1 {the tt header takes the nominal resistors and capacitors} -body {
    set corners [test_corners]
    runner::header tt [dict get $corners tt] [test_settings]
} -result [expected_header "* corner tt: tt, 1.5 V, 27 C" tt nom nom res_typical__cap_typical 1.5 27]

test header-1.2 {the slow extreme takes ss with high resistors and capacitors} -body {
    set corners [test_corners]
    runner::header ss_lv_cold [dict get $corners ss_lv_cold] [test_settings]
} -result [expected_header "* corner ss_lv_cold: ss, 1.35 V, -40 C, res high, cap high" \
    ss high high res_high__cap_high 1.35 -40]

test header-1.3 {a mismatch sample turns on the kit's mismatch and sets its seed} -body {
    set corners [test_corners]
    set text [runner::header tt [dict get $corners tt] [test_settings] -seed 7 -mismatch 1]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=7 wnflag=1$} $text]
} -result {1 1}

test header-1.4 {the project's configuration adds KLU and the operating-point guesses} -body {
    set settings [runner::settings [runner::resolve signoff/anode_preamp.toml]]
    set corners [runner::corners [runner::resolve [dict get $settings limits]]]
    set text [runner::header tt [dict get $corners tt] $settings]
    list [dict get $settings limits] [regexp -line {^\.option seed=1 wnflag=1 klu$} $text] \
        [regexp -line "^\\.include \"[file join $root sim nodeset.spice]\"\$" $text]
} -result {signoff/anode_preamp.limits.toml 1 1}

test header-1.5 {a kit that is not installed fails} -body {
    set corners [test_corners]
    runner::header tt [dict get $corners tt] [test_settings] -kit nokit
} -returnCodes error -match glob -result {missing model file */nokit/libs.tech/combined/continuous/parameters_fet_tt.spice}

test header-1.6 {without the kit the header holds no model} -body {
    set corners [test_corners]
    runner::header tt [dict get $corners tt] [test_settings] -kit none
} -result "* corner tt: tt, 1.5 V, 27 C\n.option seed=1 wnflag=1\n.temp 27\n.param vdd=1.5\n"

# ==============================================================================
# Limits file
# ==============================================================================
test limits-2.1 {the corners come in file order with their settings} -body {
    test_corners
} -result {tt {process tt vdd 1.5 temp 27 res {} cap {}} ss_lv_cold {process ss vdd 1.35 temp -40 res high cap high}}

test limits-2.2 {a missing limits file fails} -body {
    runner::corners [file join $cases nokit.limits.toml]
} -returnCodes error -match glob -result {cannot read *nokit.limits.toml}

test limits-2.3 {a garbled line fails} -body {
    runner::corners [file join $cases runner_garbled.toml]
} -returnCodes error -match glob -result {unparsed line 7 of *runner_garbled.toml: vdd     1.5}

test limits-2.4 {a corner without its supply fails} -body {
    runner::corners [file join $cases runner_no_vdd.toml]
} -returnCodes error -match glob -result {*: a corner has no vdd}

test limits-2.5 {res without cap fails} -body {
    runner::corners [file join $cases runner_half_rescap.toml]
} -returnCodes error -match glob -result {*: corner ss_lv_cold sets only one of res and cap}

test limits-2.6 {a file without corners fails} -body {
    runner::corners [file join $cases runner_config.toml]
} -returnCodes error -match glob -result {*runner_config.toml holds no \[\[corner\]\]}

test limits-2.7 {a configuration that includes no limits file fails} -body {
    runner::settings $limits
} -returnCodes error -match glob -result {*runner_limits.toml includes no limits file}

# ==============================================================================
# Log reading
# ==============================================================================
test values-3.1 {every figure at its count is read} -body {
    set figures [runner::values idd [idd_log 16 16] log]
    list [llength [dict get $figures idd_ua]] [lindex [dict get $figures iout_q_ua] 3]
} -result {16 1.5}

test values-3.2 {a figure one line short fails} -body {
    runner::values idd [idd_log 15 16] log
} -returnCodes error -result {idd: idd_ua printed 15 times, not 16 (see log)}

test values-3.3 {a figure one line over fails} -body {
    runner::values idd [idd_log 16 17] log
} -returnCodes error -result {idd: iout_q_ua printed 17 times, not 16 (see log)}

test values-3.4 {a figure that is missing altogether fails} -body {
    runner::values idd [idd_log 16 0] log
} -returnCodes error -result {idd: iout_q_ua printed 0 times, not 16 (see log)}

test values-3.5 {an ngspice error fails the run} -body {
    runner::values idd [idd_log 16 16 "Error: no such vector i(vdd)\n"] log
} -returnCodes error -result {idd: ngspice failed: Error: no such vector i(vdd) (see log)}

test values-3.6 {a value that is not a number fails} -body {
    runner::values idd [string map {"iout_q_ua = 1.5" "iout_q_ua = 1.5x"} [idd_log 16 16]] log
} -returnCodes error -result {idd: iout_q_ua = '1.5x' is not a number (see log)}

test values-3.7 {nan fails, the bench's word failed stays in} -body {
    set nan [catch {runner::values idd [string map {"iout_q_ua = 1.5" "iout_q_ua = nan"} [idd_log 16 16]] log} message]
    set figures [runner::values idd [string map {"iout_q_ua = 1.5" "iout_q_ua = failed"} [idd_log 16 16]] log]
    list $nan $message [lindex [dict get $figures iout_q_ua] 3]
} -result {1 {idd: iout_q_ua = 'nan' is not a number (see log)} failed}

test values-3.8 {an unsupported analysis fails, as .noise under KLU does} -body {
    runner::values idd [idd_log 16 16 "doAnalyses: operation not supported\n"] log
} -returnCodes error -result {idd: ngspice failed: doAnalyses: operation not supported (see log)}

# ==============================================================================
# Runs
# ==============================================================================

# 10 kohm from VDD gives 150 uA at 1.5 V and 135 uA at 1.35 V.
test run-4.1 {the stand-in deck gives 100 vdd at each corner} -body {
    set result [runner::characterise -config $config -netlist tests/cases/runner_cell.spice \
        -benches idd -kit none -decks tests/cases/runner_decks -folder build/tests/runner/run-4.1]
    set runs [dict get $result runs]
    list [lsort -unique [dict get $runs {idd tt 0} figures idd_ua]] \
        [lsort -unique [dict get $runs {idd ss_lv_cold 0} figures idd_ua]] \
        [lindex [dict get $runs {idd tt 0} figures iout_q_ua] 15]
} -result {150 135 7.5}

test run-4.2 {a deck whose ngspice run prints an error fails at every corner} -body {
    set result [runner::characterise -config $config -netlist tests/cases/runner_cell.spice \
        -benches idd -kit none -decks tests/cases/runner_decks_error -folder build/tests/runner/run-4.2]
    lmap {key run} [dict get $result runs] {
        list $key [dict get $run status] [string match {idd: ngspice failed: Error: *} [dict get $run message]]
    }
} -result {{{idd tt 0} error 1} {{idd ss_lv_cold 0} error 1}}

test run-4.3 {the run command exits non-zero when a run fails} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root runner run.tcl] -config $config \
            -netlist tests/cases/runner_cell.spice -benches idd -kit none \
            -decks tests/cases/runner_decks_error -folder build/tests/runner/run-4.3 \
            -figures build/tests/runner/run-4.3/figures.csv
    } output]
    list $status [regexp {idd tt: idd: ngspice failed} $output]
} -result {1 1}

test run-4.4 {a bench without its deck is listed as not run} -body {
    set result [runner::characterise -config $config -netlist tests/cases/runner_cell.spice \
        -benches {zin idd} -kit none -decks tests/cases/runner_decks -folder build/tests/runner/run-4.4]
    list [dict get $result missing] [dict keys [dict get $result runs]]
} -result {{zin {tests/cases/runner_decks/zin.spice does not exist}} {{idd tt 0} {idd ss_lv_cold 0}}}

test run-4.5 {a missing netlist fails} -body {
    runner::characterise -config $config -netlist tests/cases/nokit.spice -benches idd -kit none \
        -decks tests/cases/runner_decks -folder build/tests/runner/run-4.5
} -returnCodes error -match glob -result {missing netlist */tests/cases/nokit.spice}

# Two jobs start together, so each must see its own environment.
test run-4.6 {parallel commands each get their own SIGNOFF_DIR} -body {
    set jobs {}
    foreach number {1 2 3} {
        set folder [file join $work env$number]
        file mkdir $folder
        lappend jobs $number [dict create bench idd folder $folder cwd $work log [file join $folder log] \
            command [list sh -c {for k in 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16; do echo "idd_ua = ${SIGNOFF_DIR##*env}"; echo "iout_q_ua = 0"; done}] \
            environment [dict create SIGNOFF_DIR $folder]]
    }
    set results [runner::schedule $jobs]
    list [lmap key {1 2 3} {lindex [dict get $results $key figures idd_ua] 0}] [info exists ::env(SIGNOFF_DIR)]
} -result {{1 2 3} 0}

test run-4.7 {mismatch samples run at the corners of their rows} -body {
    set corners [runner::corners [runner::resolve signoff/anode_preamp.limits.toml]]
    set planned [runner::plan mc [runner::resolve signoff/anode_preamp.limits.toml] $corners ""]
    set fewer [runner::plan mc [runner::resolve signoff/anode_preamp.limits.toml] $corners 3]
    set plain [runner::plan zin [runner::resolve signoff/anode_preamp.limits.toml] $corners ""]
    list [lindex $planned 0] [llength [lindex $planned 1]] [lindex $fewer 1] $plain
} -result {{ss_lv_cold ss_lv_hot} 40 {1 2 3} {{tt ss_lv_cold ss_lv_hot ff_hv_cold ff_hv_hot} 0}}

test run-4.8 {the loop bench runs the configuration's loop servo and expects 64 margins, the default without one} -body {
    set settings [runner::settings [runner::resolve signoff/anode_preamp.toml]]
    set corners [runner::corners [runner::resolve [dict get $settings limits]]]
    set job [runner::prepare loop [dict get $corners tt] tt [runner::resolve netlist/anode_preamp.spice] \
        $settings [file join $work run-4.8] -kit none]
    list [lrange [dict get $job command] 1 end] [dict get $job expected] \
        [dict get [test_settings] commands loop]
} -result [list [list [file join $root benches loop.tcl] loop servo] {pm_deg 64} benches/loop.tcl]

# ==============================================================================
# Figures file
# ==============================================================================
test figures-5.1 {index counts one figure's lines at one corner over the samples} -body {
    set runs {
        {mc ss_lv_cold 1} {status ok figures {ok 1 pm_deg {50 51}}}
        {mc ss_lv_cold 2} {status error message broken}
        {mc ss_lv_cold 3} {status ok figures {ok 0 pm_deg {52 53}}}
        {mc ss_lv_hot 1}  {status ok figures {ok 1 pm_deg {54 55}}}
    }
    runner::figure_rows ngspice $runs
} -result {ngspice,mc,ss_lv_cold,ok,0,1 ngspice,mc,ss_lv_cold,pm_deg,0,50 ngspice,mc,ss_lv_cold,pm_deg,1,51 ngspice,mc,ss_lv_cold,ok,1,0 ngspice,mc,ss_lv_cold,pm_deg,2,52 ngspice,mc,ss_lv_cold,pm_deg,3,53 ngspice,mc,ss_lv_hot,ok,0,1 ngspice,mc,ss_lv_hot,pm_deg,0,54 ngspice,mc,ss_lv_hot,pm_deg,1,55}

test figures-5.2 {the figures file reads back as written} -body {
    set path [file join $work figures-5.2.csv]
    runner::write_figures $path {ngspice,idd,tt,idd_ua,0,150 cace,idd,tt,idd_ua,1,failed}
    lmap row [report::read_figures $path] {dict get $row value}
} -result {150 failed}

test figures-5.3 {a missing figures file fails} -body {
    report::read_figures [file join $cases nokit_figures.csv]
} -returnCodes error -match glob -result {cannot read the figures file *nokit_figures.csv}

test figures-5.4 {a garbled figures line fails} -body {
    set path [file join $work figures-5.4.csv]
    runner::spit $path "runner,bench,corner,figure,index,value\nngspice,idd,tt,idd_ua,0\n"
    report::read_figures $path
} -returnCodes error -match glob -result {line 2 of *figures-5.4.csv has 5 fields, not 6: ngspice,idd,tt,idd_ua,0}

test figures-5.5 {a value that is not a number fails} -body {
    set path [file join $work figures-5.5.csv]
    runner::spit $path "runner,bench,corner,figure,index,value\nngspice,idd,tt,idd_ua,0,1..5\n"
    report::read_figures $path
} -returnCodes error -match glob -result {line 2 of *figures-5.5.csv has the value 1..5: *}

test figures-5.6 {a file without the header line fails} -body {
    set path [file join $work figures-5.6.csv]
    runner::spit $path "ngspice,idd,tt,idd_ua,0,150\n"
    report::read_figures $path
} -returnCodes error -match glob -result {*figures-5.6.csv does not begin with the line runner,bench,corner,figure,index,value}

# ==============================================================================
# Least, typical and greatest
# ==============================================================================
test summary-6.1 {the least and greatest are found with the greatest first} -body {
    pick [lindex [report::summarise [list [row ngspice zin tt zin_ohm 0 50] [row ngspice zin ss_lv_cold zin_ohm 0 30]]] 0]
} -result {30 {ss_lv_cold #0} 50 {tt #0}}

test summary-6.2 {the least and greatest are found with the least first} -body {
    pick [lindex [report::summarise [list [row ngspice zin ss_lv_cold zin_ohm 0 30] [row ngspice zin tt zin_ohm 0 50]]] 0]
} -result {30 {ss_lv_cold #0} 50 {tt #0}}

test summary-6.3 {negative values compare as numbers, not as text} -body {
    pick [lindex [report::summarise [list [row ngspice gain tt dnl_lsb 0 -0.2] [row ngspice gain tt dnl_lsb 1 -0.05] \
        [row ngspice gain tt dnl_lsb 2 -0.3]]] 0]
} -result {-0.3 {tt #2} -0.05 {tt #1}}

test summary-6.4 {typ is the median of the tt lines, odd and even counts} -body {
    set odd  [report::summarise [list [row ngspice zin tt zin_ohm 0 40] [row ngspice zin tt zin_ohm 1 44] \
        [row ngspice zin tt zin_ohm 2 42] [row ngspice zin ss_lv_cold zin_ohm 0 90]]]
    set even [report::summarise [list [row ngspice zin tt zin_ohm 0 40] [row ngspice zin tt zin_ohm 1 44] \
        [row ngspice zin ss_lv_cold zin_ohm 0 90]]]
    list [dict get [lindex $odd 0] typ] [dict get [lindex $even 0] typ]
} -result {42 42.0}

test summary-6.5 {a failed measure is counted and left out} -body {
    set entry [lindex [report::summarise [list [row ngspice ac tt bw_mhz 0 failed] [row ngspice ac tt bw_mhz 1 70] \
        [row ngspice ac ss_lv_cold bw_mhz 0 60]]] 0]
    list [dict get $entry failed] [dict get $entry values] [pick $entry] [dict get $entry typ]
} -result {1 3 {60 {ss_lv_cold #0} 70 {tt #1}} 70}

test summary-6.6 {units follow the end of the figure's name} -body {
    lmap figure {zin_ohm bw_mhz err_pct_pitch gain_err_pct lsb_ratio settled in_rms_na} {report::unit $figure}
} -result {Ohm MHz {% of pitch} % {} {} nA}

test summary-6.7 {a list of one, two and three benches reads as a series} -body {
    list [report::series zin] [report::series {zin ac}] [report::series {zin ac gain}]
} -result {zin {zin and ac} {zin, ac and gain}}

# ==============================================================================
# Report
# ==============================================================================
set table_expected {=====  =========  ====  ======  ====  ====  ====  =============  =============  ======
Bench  Figure     Unit  Values  Min   Typ   Max   Min at         Max at         Failed
=====  =========  ====  ======  ====  ====  ====  =============  =============  ======
zin    zin_ohm    Ohm   6       30    42    110   ss_lv_cold #2  ss_lv_cold #0  1
gain   lsb_ratio  -     2       0.98  0.98  1.01  tt #0          ss_lv_cold #0  0
idd    idd_ua     uA    4       120   185   190   ss_lv_cold #0  tt #1          0
=====  =========  ====  ======  ====  ====  ====  =============  =============  ======}

proc small_meta {args} {
    dict merge [dict create commit abc1234 changed 1 command "make characterise" \
        netlist netlist/anode_preamp.spice cace_netlist build/cace/netlist/schematic/anode_preamp.spice \
        cace {ran 1 command {build/venv/bin/cace cace/anode_preamp.yaml} status 1 log cace.log tail {{ERROR    first} {ERROR    last}}} \
        benches {zin {runner ngspice corners {tt ss_lv_cold} note {CACE: no run}} idd {runner cace corners {tt ss_lv_cold} note {}}} \
        corners [test_corners] samples {} missing {psrr {benches/psrr.spice does not exist}} failures {}] $args
}

# idd: median of 180 and 190 at tt is 185; zin: median of 40, 44, 42 is 42
test report-7.1 {the figures table of a small figures file} -body {
    set text [report::render [report::read_figures [file join $cases runner_figures.csv]] [small_meta]]
    set lines [split $text \n]
    set at [lsearch -glob $lines "Bench  Figure*"]
    join [lrange $lines $at-1 $at+5] \n
} -result $table_expected

test report-7.2 {the report names its generator, the commit and the local changes first} -body {
    set text [report::render [report::read_figures [file join $cases runner_figures.csv]] [small_meta]]
    lrange [split $text \n] 0 1
} -result {{.. Generated by runner/characterise.tcl (runner/report.tcl). Do not edit.} {.. Commit abc1234, with local changes.}}

test report-7.3 {the runner of each bench and the benches not run} -body {
    set text [report::render [report::read_figures [file join $cases runner_figures.csv]] [small_meta]]
    list [regexp -line {^zin    ngspice  tt ss_lv_cold  CACE: no run\s*$} $text] \
        [regexp -line {^idd    cace     tt ss_lv_cold  -$} $text] \
        [regexp -line {^psrr   not run  -              benches/psrr.spice does not exist$} $text]
} -result {1 1 1}

test report-7.4 {a failed run is listed with its error} -body {
    set meta [small_meta failures {{noise tt 0 {noise: ngspice failed: doAnalyses: operation not supported}}}]
    set text [report::render [report::read_figures [file join $cases runner_figures.csv]] $meta]
    regexp -line {^noise  tt   noise: ngspice failed: doAnalyses: operation not supported$} $text
} -result 1

# ==============================================================================
# CACE and the fallback
# ==============================================================================
test cace-8.1 {a CACE run that fails leaves the fallback's figures and quotes CACE's error} -body {
    set failures [characterise_stand_in -cace [fake_cace runner_cace_fails] \
        -report build/tests/runner/cace-8.1.rst]
    set text [runner::slurp [file join $work cace-8.1.rst]]
    list $failures [regexp {exited with status 1\.} $text] \
        [regexp -line {^   ERROR    Error: unknown subckt: x1 in out g0 g1 g2 g3 vdd 0 anode_preamp$} $text] \
        [regexp -line {^idd    ngspice  tt ss_lv_cold  CACE left no run folder$} $text] \
        [regexp -line {^idd\s+iout_q_ua\s+uA\s+32\s+0\s+3.75\s+7.5\s+tt #0\s+tt #15\s+0$} $text]
} -result {0 1 1 1 1}

test cace-8.2 {figures.csv holds the fallback's figures under the runner ngspice} -body {
    set rows [report::read_figures [file join $root build tests runner characterise figures.csv]]
    lmap row [list [lindex $rows 0] [lindex $rows 16] [lindex $rows 32]] {dict values $row}
} -result {{ngspice idd tt idd_ua 0 150} {ngspice idd tt iout_q_ua 0 0} {ngspice idd ss_lv_cold idd_ua 0 135}}

test cace-8.3 {a CACE run that gives the figures is used, with no fallback run} -body {
    set failures [characterise_stand_in -cace [fake_cace cace_runs] -folder build/tests/runner/cace-8.3 \
        -sheet tests/cases/cace_sheet.yaml -report build/tests/runner/cace-8.3.rst]
    set text [runner::slurp [file join $work cace-8.3.rst]]
    set rows [report::read_figures [file join $root build tests runner cace-8.3 figures.csv]]
    list $failures [regexp -line {^idd\s+cace\s+tt ss_lv_cold\s+-$} $text] \
        [lsort -unique [lmap row $rows {dict get $row runner}]] \
        [lsort -unique [lmap row $rows {expr {[dict get $row figure] eq "idd_ua" ? "[dict get $row corner]=[dict get $row value]" : [continue]}}]] \
        [file exists [file join $root build tests runner cace-8.3 runs idd]]
} -result {0 1 cace {ss_lv_cold=135.0 tt=150.0} 0}

test cace-8.10 {a CACE bench brings the note on CACE's corners and netlist, the fallback alone does not} -body {
    set cace [runner::slurp [file join $work cace-8.3.rst]]
    set fallback [runner::slurp [file join $work cace-8.1.rst]]
    set corners {CACE runs the idd bench with the kit's own process sections ``tt``, ``ss`` and ``ff``}
    set netlist {CACE netlists the schematic itself, to ``build/cace/netlist/schematic/anode_preamp.spice``}
    list [string match *$corners* $cace] [string match *$netlist* $cace] \
        [regexp -line {^    Idd \(uA\)   ngspice  idd_ua  Pass$} $cace] \
        [string match *$corners* $fallback] [string match "*CACE netlists*" $fallback]
} -result {1 1 1 0 0}

test cace-8.4 {a missing CACE program is reported and the fallback runs} -body {
    characterise_stand_in -cace build/tests/runner/nokit/cace -report build/tests/runner/cace-8.4.rst
    set text [runner::slurp [file join $work cace-8.4.rst]]
    list [regexp {CACE was not run: build/tests/runner/nokit/cace does not exist} $text] \
        [regexp -line {^idd    ngspice  tt ss_lv_cold  CACE not run$} $text]
} -result {1 1}

test cace-8.5 {a CACE run names its limits corner by process, supply and temperature} -body {
    set corners [test_corners]
    list [characterise::corner_of {corner ss temperature -40 vdd 1.35} $corners] \
        [characterise::corner_of {corner ss_mm temperature -40 vdd 1.35} $corners] \
        [characterise::corner_of {corner tt temperature 27 vdd 1.5} $corners]
} -result {ss_lv_cold ss_lv_cold tt}

test cace-8.6 {a CACE run without its temperature fails} -body {
    characterise::corner_of {corner ss vdd 1.35} [test_corners]
} -returnCodes error -result {its conditions set no temperature, so the template does not take CACE{temperature}}

test cace-8.7 {a CACE run off every limits corner fails} -body {
    characterise::corner_of {corner ss temperature 85 vdd 1.35} [test_corners]
} -returnCodes error -result {no corner of the limits file has ss, 1.35 V, 85 C}

test cace-8.8 {the datasheet names a CACE parameter for every deck bench, loop and mc have none} -body {
    set parameters [characterise::parameters [runner::resolve cace/anode_preamp.yaml]]
    list [lsort [dict keys $parameters]] [dict get $parameters zin]
} -result {{ac gain idd noise position psrr pulse startup zin} {zin_tt zin_ss_lv zin_ff_hv}}

test cace-8.9 {the datasheet keeps the defaults that the bench generator reads} -body {
    set defaults [make_benches::defaults [runner::resolve cace/anode_preamp.yaml]]
    dict get $defaults vdd
} -setup {
    source [file join $root cace make_benches.tcl]
} -result 1.5

cleanupTests
