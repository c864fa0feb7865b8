# ==============================================================================
# spice.test   limits corners, ngspice raw files and logs
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set limits [file join $root signoff anode_preamp.limits.toml]
source [file join $root sim spice.tcl]

# ==============================================================================
# TOML files
# ==============================================================================

test spice-1.1 {tables come in file order with their values read} -body {
    spice::toml [file join $cases runner_limits.toml]
} -result {{} {kind analog kit sky130} corner {name tt process tt vdd 1.5 temp 27} corner {name ss_lv_cold process ss vdd 1.35 temp -40 res high cap high} spec {name idd figure idd.idd_ua max 300 unit uA}}

test spice-1.2 {arrays and booleans of the sign-off limits are read} -body {
    set found {}
    foreach {table keys} [spice::toml $limits] {
        if {$table eq "spec" && [dict exists $keys corners]} {
            lappend found [dict get $keys corners]
        }
    }
    lindex $found 0
} -result {ss_lv_cold ss_lv_hot}

test spice-1.3 {a key set twice in one table fails} -body {
    spice::toml [file join $cases spice_corner_spec.toml]
} -returnCodes error -result {line 14 of tests/cases/spice_corner_spec.toml sets max twice}

test spice-1.4 {a missing file fails} -body {
    spice::toml [file join $cases nokit.toml]
} -returnCodes error -result {cannot read tests/cases/nokit.toml}

# ==============================================================================
# Corners of a limits file
# ==============================================================================

test spice-2.1 {the sign-off corners come in file order} -body {
    dict keys [spice::corners $limits]
} -result {tt ss_lv_cold ss_lv_hot ff_hv_cold ff_hv_hot}

test spice-2.2 {ss_lv_hot is read with its passives} -body {
    spice::corner $limits ss_lv_hot
} -result {process ss vdd 1.35 temp 85 res high cap high}

test spice-2.3 {tt leaves res and cap out} -body {
    spice::corner $limits tt
} -result {process tt vdd 1.5 temp 27}

test spice-2.4 {a corner not in the limits file fails} -body {
    spice::corner $limits nokit
} -returnCodes error -result {corner nokit is not in signoff/anode_preamp.limits.toml (known: tt, ss_lv_cold, ss_lv_hot, ff_hv_cold, ff_hv_hot)}

test spice-2.5 {a supply with its unit is an unparsed line} -body {
    spice::corners [file join $cases spice_corner_unit.toml]
} -returnCodes error -result {unparsed line 7 of tests/cases/spice_corner_unit.toml: vdd     = 1.35 V}

test spice-2.6 {a line without its equals sign fails} -body {
    spice::corners [file join $cases noise_breakdown_garbled.toml]
} -returnCodes error -result {unparsed line 8 of tests/cases/noise_breakdown_garbled.toml: temp    27}

test spice-2.7 {res without cap fails} -body {
    spice::corners [file join $cases noise_breakdown_half.toml]
} -returnCodes error -result {tests/cases/noise_breakdown_half.toml: corner ss_res sets only one of res and cap}

test spice-2.8 {a corner without its supply fails} -body {
    spice::corners [file join $cases runner_no_vdd.toml]
} -returnCodes error -result {tests/cases/runner_no_vdd.toml: a corner has no vdd}

test spice-2.9 {a corner name given twice fails} -body {
    spice::corners [file join $cases spice_corner_twice.toml]
} -returnCodes error -result {tests/cases/spice_corner_twice.toml: corner tt is given twice}

test spice-2.10 {a setting that no run applies fails} -body {
    spice::corners [file join $cases spice_corner_key.toml]
} -returnCodes error -result {tests/cases/spice_corner_key.toml: a corner sets vbb, which is none of name, process, vdd, temp, res, cap}

test spice-2.11 {a garbled line outside the corners fails too} -body {
    spice::corners [file join $cases spice_corner_spec.toml]
} -returnCodes error -result {line 14 of tests/cases/spice_corner_spec.toml sets max twice}

test spice-2.12 {a file without corners fails} -body {
    spice::corners [file join $cases runner_config.toml]
} -returnCodes error -result {tests/cases/runner_config.toml holds no [[corner]]}

test spice-2.13 {a missing limits file fails} -body {
    spice::corners [file join $cases nokit.limits.toml]
} -returnCodes error -result {cannot read tests/cases/nokit.limits.toml}

# ==============================================================================
# ngspice ASCII raw files
# ==============================================================================

test spice-3.1 {an operating point gives one value of each variable} -body {
    set raw [spice::read_raw [file join $cases headroom_rest.txt]]
    list [dict get $raw plot] [dict get $raw points] [lrange [dict get $raw names] 0 2] \
        [lindex [dict get $raw types] end] [spice::vector $raw v(x1.gp)] [spice::vector $raw i(vdd)]
} -result {{Operating Point} 1 {v(in) v(out) v(vdd)} current 0.0375 -2.5e-05}

test spice-3.2 {a sweep gives a vector of each variable over its points} -body {
    set raw [spice::read_raw [file join $cases noise_breakdown_good.out]]
    list [dict get $raw plot] [dict get $raw points] [lindex [dict get $raw types] 0] \
        [spice::vector $raw frequency] [spice::vector $raw onoise_spectrum]
} -result {{Noise Spectral Density Curves} 3 frequency {1.0e+03 1.0e+04 1.0e+05} {4.0e-12 4.0e-12 4.0e-12}}

test spice-3.3 {a missing vector fails} -body {
    spice::vector [spice::read_raw [file join $cases noise_breakdown_missing.out]] inoise_spectrum
} -returnCodes error -result {the plot 'Noise Spectral Density Curves' has no vector inoise_spectrum}

test spice-3.4 {a value that is not a number fails} -body {
    spice::read_raw [file join $cases noise_breakdown_garbled.out]
} -returnCodes error -result {tests/cases/noise_breakdown_garbled.out line 24: "2.0e-1x" is not a value of inoise_spectrum at point 1}

test spice-3.5 {a garbled value line of an operating point fails} -body {
    spice::read_raw [file join $cases spice_op_value.txt]
} -returnCodes error -result {tests/cases/spice_op_value.txt line 28: "1.35O" is not a value of v(x1.gp) at point 0}

test spice-3.6 {a cut-off file fails} -body {
    spice::read_raw [file join $cases noise_breakdown_short.out]
} -returnCodes error -result {tests/cases/noise_breakdown_short.out holds 20 values where its header calls for 21}

test spice-3.7 {an operating point a value short fails} -body {
    spice::read_raw [file join $cases spice_op_short.txt]
} -returnCodes error -result {tests/cases/spice_op_short.txt holds 11 values where its header calls for 12}

test spice-3.8 {a garbled variable line fails} -body {
    spice::read_raw [file join $cases spice_op_variable.txt]
} -returnCodes error -result "tests/cases/spice_op_variable.txt line 12: unreadable variable line \"\t5 v(x1.sn)\""

test spice-3.9 {a file that is not a raw file fails} -body {
    spice::read_raw [file join $cases runner_limits.toml]
} -returnCodes error -result {tests/cases/runner_limits.toml line 1: unreadable header line "# =============================================================================="}

test spice-3.10 {a missing file fails} -body {
    spice::read_raw [file join $cases noise_breakdown_nofile.out]
} -returnCodes error -result {missing ngspice output tests/cases/noise_breakdown_nofile.out}

test spice-3.11 {a bare name finds the one vector that wraps it} -body {
    set raw [spice::read_raw [file join $cases headroom_rest.txt]]
    list [spice::vector $raw x1.sp] [catch {spice::vector $raw vdd} message] $message
} -result {1.05 1 {the plot 'Operating Point' has both v(vdd) and i(vdd)}}

# ==============================================================================
# ngspice logs
# ==============================================================================

# One line of each kind that a caller's check has voided a run by
test spice-4.1 {every kind of fatal line is caught by the shared pattern} -body {
    lmap line {
        {Error: unknown subckt: x1 in out anode_preamp}
        {fatal: out of memory}
        {doAnalyses: TRAN:  Timestep too small; time = 1e-09}
        {run simulation(s) aborted}
        {foo: no such command available in batch mode}
        {Error on line 4 : r1 a b is not a valid resistor line}
        {Warning: undefined parameter vdd}
        {unable to open file cells.spice}
        {Too many parameters for subcircuit type "anode_preamp"}
        {no such vector i(vdd)}
        {cannot compute the operating point}
    } {
        expr {[spice::fatal_line $line] eq $line}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test spice-4.2 {a clean log passes and is returned} -body {
    set text [spice::check_log [files::slurp [file join $cases spice_clean_log.txt]] run.log]
    regexp -line {^idd_ua = 150$} $text
} -result 1

test spice-4.3 {a caller's extra pattern adds to the shared one} -body {
    list [spice::fatal_line "Warning: singular matrix\n"] \
        [spice::fatal_line "Warning: singular matrix\n" {singular matrix}] \
        [spice::fatal_line "doAnalyses: operation not supported\n" {operation not supported}] \
        [spice::fatal_line "Error: no such vector foo\n" {operation not supported}]
} -result {{} {Warning: singular matrix} {doAnalyses: operation not supported} {Error: no such vector foo}}

test spice-4.4 {a fatal line names itself and the log} -body {
    spice::check_log [files::slurp [file join $cases spice_fatal_log.txt]] run.log
} -returnCodes error -result {ngspice failed: Error: no such vector i(vdd) (see run.log)}

test spice-4.5 {a finished run with a fatal line in its log fails} -body {
    spice::check_run [file join $cases spice_fatal_log.txt] 0 ""
} -returnCodes error -result {ngspice failed: Error: no such vector i(vdd) (see tests/cases/spice_fatal_log.txt)}

test spice-4.6 {a failed exit with a clean log fails} -body {
    spice::check_run [file join $cases spice_clean_log.txt] 1 {child process exited abnormally}
} -returnCodes error -result {ngspice exited with an error (child process exited abnormally), see tests/cases/spice_clean_log.txt}

test spice-4.7 {a clean run gives its log} -body {
    regexp -line {^iout_q_ua = 0$} [spice::check_run [file join $cases spice_clean_log.txt] 0 ""]
} -result 1

test spice-4.8 {a run that left no log fails} -body {
    spice::check_run [file join $cases spice_nofile_log.txt] 1 {couldn't execute "ngspice"}
} -returnCodes error -result {ngspice left no log tests/cases/spice_nofile_log.txt (couldn't execute "ngspice")}

cleanupTests
