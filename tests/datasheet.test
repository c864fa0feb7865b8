# ==============================================================================
# datasheet.test   readers, figures and text of the datasheet generator
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] views datasheet.tcl]

set root    $datasheet::root
set cases   [file join $root tests cases]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

set corners [dict get [datasheet::read_config [file join $cases datasheet_config.toml]] corners]
set names   [lmap corner $corners {dict get $corner name}]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Rows of the fixture run as {name {min typ max status}}
proc fixture_rows {} {
    set config [datasheet::read_config [file join $::cases datasheet_config.toml]]
    set rows [datasheet::spec_rows \
        [datasheet::read_values [file join $::cases datasheet_values.csv]] \
        [datasheet::read_table [file join $::cases datasheet_table.md]] \
        [dict get $config specs] [dict get $config corners]]
    set found {}
    foreach row $rows {
        dict set found [dict get $row name] [list [dict get $row min] [dict get $row typ] \
            [dict get $row max] [dict get $row status]]
    }
    return $found
}

# The fixture table with one line replaced
proc edited_table {pattern replacement} {
    set text [files::slurp [file join $::cases datasheet_table.md]]
    set path [file join $::scratch table-[incr ::edits].md]
    files::spit $path [regsub -line $pattern $text $replacement]
    return $path
}

proc spec_rows_with {table {values datasheet_values.csv}} {
    set config [datasheet::read_config [file join $::cases datasheet_config.toml]]
    datasheet::spec_rows [datasheet::read_values [file join $::cases $values]] \
        [datasheet::read_table $table] [dict get $config specs] [dict get $config corners]
}

# 16 gain_error values at each fixture corner
proc gain_values {errors} {
    set values {}
    foreach corner $::names {
        foreach error $errors {
            dict lappend values gain_error [dict create where $corner value $error unit % netlist layout]
        }
    }
    return $values
}

# ==============================================================================
# values.csv and table.md
# ==============================================================================
test ds-1.1 {values.csv is read row by row in the printed order} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [dict keys $values] [lmap entry [dict get $values bw] {dict get $entry value}] \
        [dict get [lindex [dict get $values area] 0] where]
} -result {{bw noise gain_error area out_quiescent} {70 65 61 90} {the bounding box of anode_preamp}}

test ds-1.2 {a quoted field keeps its comma} -body {
    datasheet::csv_fields {area,"the box, drawn",1.5,um2,layout}
} -result {area {the box, drawn} 1.5 um2 layout}

test ds-1.3 {a line with a field missing fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_values_garbled.csv:3: unparsed line 'bw,slow,61,MHz'}

test ds-1.4 {a value that is not a number fails} -body {
    set path [file join $scratch values-text.csv]
    files::spit $path "row,where,value,unit,netlist\nbw,tt,fast,MHz,layout\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*values-text.csv:2: unparsed line 'bw,tt,fast,MHz,layout'}

test ds-1.5 {a missing values.csv fails and names signoff run} -body {
    datasheet::read_values [file join $cases nokit_values.csv]
} -returnCodes error -match glob -result {missing sign-off values *nokit_values.csv: run signoff run*}

test ds-1.6 {a values.csv with another header fails} -body {
    set path [file join $scratch values-header.csv]
    files::spit $path "row,where,value,unit\nbw,tt,70,MHz\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*unexpected header 'row,where,value,unit'}

test ds-1.7 {table.md is read in its order} -body {
    set table [datasheet::read_table [file join $cases datasheet_table.md]]
    list [llength $table] [dict get [lindex $table 2] limit] [dict get [lindex $table 3] status]
} -result {6 {at least -10, at most 10} {not measured (stretch)}}

test ds-1.8 {a table line with a cell missing fails} -body {
    datasheet::read_table [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*datasheet_table_garbled.md:4: unparsed line*}

test ds-1.9 {a missing table.md fails} -body {
    datasheet::read_table [file join $cases nokit_table.md]
} -returnCodes error -match glob -result {missing sign-off table *nokit_table.md*}

test ds-1.10 {a missing report.json fails} -body {
    datasheet::read_report [file join $cases nokit_report.json]
} -returnCodes error -match glob -result {missing sign-off report *nokit_report.json*}

test ds-1.11 {a report.json that is not JSON fails} -body {
    set path [file join $scratch report-garbled.json]
    files::spit $path "\{\"name\": \"anode_preamp\", \"verdict\": \n"
    datasheet::read_report $path
} -returnCodes error -match glob -result {*report-garbled.json: cannot parse*}

# ==============================================================================
# Limits and the worst value
# ==============================================================================
test ds-2.1 {limits of one and two bounds} -body {
    list [datasheet::limit_bounds "at least 60"] [datasheet::limit_bounds "at most 100"] \
        [datasheet::limit_bounds "at least -0.5, at most 0.5"]
} -result {{60 {}} {{} 100} {-0.5 0.5}}

test ds-2.2 {a limit that is not understood fails} -body {
    datasheet::limit_bounds "below 60"
} -returnCodes error -result {limit not understood: 'below 60'}

test ds-2.3 {the worst of a lower limit is the least, in both orders} -body {
    list [datasheet::worst {70 65} {60 {}}] [datasheet::worst {65 70} {60 {}}]
} -result {65 65}

test ds-2.4 {the worst of an upper limit is the greatest, in both orders} -body {
    list [datasheet::worst {80 95} {{} 100}] [datasheet::worst {95 80} {{} 100}]
} -result {95 95}

test ds-2.5 {the worst of two bounds is the one nearer its bound, in both orders} -body {
    list [datasheet::worst {4 -3} {-10 10}] [datasheet::worst {-3 4} {-10 10}] \
        [datasheet::worst {-7 6} {-10 10}]
} -result {4 4 -7}

test ds-2.6 {a value just past the limit is worse than one just inside} -body {
    list [datasheet::worst {99.999 100.001} {{} 100}] [datasheet::worst {100.001 99.999} {{} 100}]
} -result {100.001 100.001}

# ==============================================================================
# Specification rows
# ==============================================================================
test ds-3.1 {min and max over corners and typ at tt, unequal in both orders} -body {
    set rows [fixture_rows]
    list [dict get $rows bw] [dict get $rows noise] [dict get $rows gain_error]
} -result {{61 65 90 met} {70 95 99 met} {-9 4 8 met}}

test ds-3.2 {a tt value past its limit is typ} -body {
    dict get [fixture_rows] out_quiescent
} -result {-1.2 -1.2 1.5 missed}

test ds-3.3 {a row with no values is not measured} -body {
    dict get [fixture_rows] psrr
} -result {{} {} {} {not measured (stretch)}}

test ds-3.4 {a row measured at no corner takes its value as typ} -body {
    dict get [fixture_rows] area
} -result {20000 20000 20000 {missed (stretch)}}

test ds-3.5 {values with a table that says not measured fail} -body {
    spec_rows_with [edited_table {^(\| bandwidth.*\| )met \|$} {\1not measured |}]
} -returnCodes error -result {row bw: 4 values, but the table says 'not measured'}

test ds-3.6 {a table that says met for a row with no values fails} -body {
    spec_rows_with [edited_table {^(\| supply rejection.*\| )not measured \(stretch\) \|$} {\1met (stretch) |}]
} -returnCodes error -result {row psrr: 0 values, but the table says 'met (stretch)'}

test ds-3.7 {a least that differs from the table's fails} -body {
    spec_rows_with [edited_table {\| 61 \| 90 \| met} {| 62 | 90 | met}]
} -returnCodes error -result {row bw: min 61 of values.csv, but the table's least is '62'}

test ds-3.8 {a row of values.csv that the table lacks fails} -body {
    spec_rows_with [edited_table {^\| current at rest.*$} {}]
} -returnCodes error -result {row out_quiescent of values.csv is not in the table}

test ds-3.9 {a table row that no spec row describes fails} -body {
    spec_rows_with [edited_table {bandwidth, every code} {bandwidth at nokit}]
} -returnCodes error -result {0 spec rows of the configuration read 'bandwidth at nokit'}

test ds-3.10 {binding rows are counted by state, stretch rows not} -body {
    datasheet::count_states [spec_rows_with [file join $cases datasheet_table.md]]
} -result {met 3 missed 1 {not measured} 0}

# ==============================================================================
# Configuration, ports and conditions
# ==============================================================================
test ds-4.1 {corners and rows come from the included file first} -body {
    set config [datasheet::read_config [file join $cases datasheet_config.toml]]
    list [lmap corner [dict get $config corners] {dict get $corner name}] \
        [dict get [lindex [dict get $config corners] 1] vdd] \
        [lmap spec [dict get $config specs] {dict get $spec name}] \
        [dict get [lindex [dict get $config specs] 3] stretch]
} -result {{tt slow fast} 1.35 {bw noise gain_error psrr area out_quiescent} 1}

test ds-4.2 {the typical corner is the one of process tt} -body {
    datasheet::typical_corner [lreverse $corners]
} -result tt

test ds-4.3 {a configuration with a line that is not TOML fails} -body {
    set path [file join $scratch config-garbled.toml]
    files::spit $path "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
    datasheet::read_config $path
} -returnCodes error -match glob -result {*config-garbled.toml:3: unparsed line 'process tt'}

test ds-4.4 {a missing configuration fails} -body {
    datasheet::read_config [file join $cases nokit.toml]
} -returnCodes error -match glob -result {missing configuration *nokit.toml}

test ds-4.5 {the ports follow the symbol} -body {
    lmap port [datasheet::read_ports [file join $root xschem anode_preamp.sym]] {
        list [dict get $port name] [dict get $port dir]
    }
} -result {{IN inout} {OUT inout} {G0 in} {G1 in} {G2 in} {G3 in} {VDD inout} {VSS inout}}

test ds-4.6 {a pin with no description fails} -body {
    datasheet::read_ports [file join $cases datasheet_extra_pin.sym]
} -returnCodes error -match glob -result {*datasheet_extra_pin.sym: pin VREF has no description}

test ds-4.7 {bench conditions carry their unit} -body {
    set conditions [datasheet::read_conditions [file join $root cace anode_preamp.yaml]]
    list [datasheet::quantity [dict get $conditions cin typical] [dict get $conditions cin unit]] \
        [datasheet::quantity 6.6k Ohm] [datasheet::quantity 0.35 V]
} -result {{10 pF} {6.6 kOhm} {0.35 V}}

test ds-4.8 {a condition value that is not a number fails} -body {
    datasheet::quantity ten pF
} -returnCodes error -result {value not understood: ten}

# ==============================================================================
# Gain against code
# ==============================================================================
test ds-5.1 {an error of -5 % at code 8 is 0.95 A/A} -body {
    set errors [lrepeat 16 0]
    lset errors 8 -5
    set gains [datasheet::gains_from_errors $errors]
    list [format %.6f [lindex $gains 8]] [format %.6f [lindex $gains 0]] [format %.6f [lindex $gains 15]]
} -result {0.950000 0.500000 1.437500}

test ds-5.2 {fifteen gain errors fail} -body {
    datasheet::gains_from_errors [lrepeat 15 0]
} -returnCodes error -result {gain_err_pct has 15 values, not 16}

test ds-5.3 {one curve for each corner, code 0 first} -body {
    set errors [lrepeat 16 0]
    lset errors 0 10
    set curves [datasheet::gain_curves [gain_values $errors] $corners]
    list [dict keys $curves] [format %.4f [lindex [dict get $curves slow] 0]]
} -result {{tt slow fast} 0.5500}

test ds-5.4 {a corner without 16 gain errors fails} -body {
    set values [gain_values [lrepeat 16 0]]
    dict set values gain_error [lrange [dict get $values gain_error] 0 end-1]
    datasheet::gain_curves $values $corners
} -returnCodes error -result {gain_error at fast: gain_err_pct has 15 values, not 16}

# ==============================================================================
# Plot data
# ==============================================================================
test ds-6.1 {a wrdata file is read by column} -body {
    set data [datasheet::read_wrdata [file join $cases datasheet_wrdata.txt] {frequency gain_db}]
    list [llength [dict get $data frequency]] [lindex [dict get $data gain_db] 2]
} -result {3 -9.50000000e+00}

test ds-6.2 {a wrdata value of nan fails} -body {
    datasheet::read_wrdata [file join $cases datasheet_wrdata_garbled.txt] {frequency gain_db}
} -returnCodes error -match glob -result {*datasheet_wrdata_garbled.txt:3: unparsed line*}

test ds-6.3 {a wrdata file with other columns fails} -body {
    datasheet::read_wrdata [file join $cases datasheet_wrdata.txt] {frequency density}
} -returnCodes error -match glob -result {*columns 'frequency gain_db', expected 'frequency density'}

test ds-6.4 {a missing wrdata file fails} -body {
    datasheet::read_wrdata [file join $cases nokit_wrdata.txt] {frequency gain_db}
} -returnCodes error -match glob -result {missing plot data *nokit_wrdata.txt}

# One pole at 10 MHz falls 3 dB at 10 MHz x sqrt(10^0.3 - 1) = 9.97631 MHz,
# with 40 points a decade.
test ds-6.5 {the bandwidth of one pole is near its frequency} -body {
    set frequencies {}
    set levels {}
    for {set j 0} {$j <= 240} {incr j} {
        set f [expr {1e3 * 10 ** ($j / 40.0)}]
        lappend frequencies $f
        lappend levels [expr {-6.0206 - 10 * log10(1 + ($f / 10e6) ** 2)}]
    }
    close_to [datasheet::bandwidth $frequencies $levels] [expr {10e6 * sqrt(10 ** 0.3 - 1)}] 1e-4
} -result 1

test ds-6.6 {a response that never falls 3 dB fails} -body {
    datasheet::bandwidth {1e3 1e6 1e9} {0 -1 -2.9}
} -returnCodes error -result {the response never falls 3 dB below its first point}

# 1 pA/rtHz from 1 kHz to 100 MHz is 1e-12 sqrt(1e8 - 1e3) = 9.99995 nA.
test ds-6.7 {a flat density integrates to density times root bandwidth} -body {
    set frequencies {}
    for {set j 0} {$j <= 250} {incr j} {
        lappend frequencies [expr {1e3 * 10 ** ($j / 50.0)}]
    }
    close_to [datasheet::rms_noise $frequencies [lrepeat 251 1e-12]] 9.99995e-9 1e-6
} -result 1

test ds-6.8 {the peak ratio counts each wave above its rest value} -body {
    set times {0 5e-9 10e-9 20e-9 30e-9 40e-9}
    set input {0 0 0 10e-6 20e-6 15e-6}
    set output {3e-6 3e-6 3e-6 7e-6 12e-6 11e-6}
    close_to [datasheet::peak_ratio $times $input $output] 0.45 1e-9
} -result 1

test ds-6.9 {an input with no pulse fails} -body {
    datasheet::peak_ratio {0 10e-9 20e-9} {1e-6 1e-6 1e-6} {0 1e-6 2e-6}
} -returnCodes error -result {the input pulse has no peak above its rest value}

test ds-6.10 {a plot 1 % off the sign-off run passes and just past it fails, both signs} -body {
    lmap plot {1.0099 1.0101 0.9901 0.9899} {
        dict get [datasheet::agreement bandwidth bw 0 $plot 1.0] ok
    }
} -result {1 0 1 0}

test ds-6.11 {the noise tolerance is 5 %} -body {
    lmap plot {95.1 94.9 104.9 105.1} {
        dict get [datasheet::agreement noise noise 0 $plot 100.0] ok
    }
} -result {1 0 1 0}

# Curves of one pole at 100 MHz, a flat 1 pA/rtHz and a pulse at 1.58125 A/A
# (code 15 at +10 %), beside sign-off values whose odd noise lines are off by
# a factor of 2.
test ds-6.12 {plot data agree with the sign-off values that match them} -body {
    set frequencies {}
    set levels {}
    for {set j 0} {$j <= 250} {incr j} {
        set f [expr {1e3 * 10 ** ($j / 50.0)}]
        lappend frequencies $f
        lappend levels [expr {-10 * log10(1 + ($f / 100e6) ** 2)}]
    }
    set edge [expr {100 * sqrt(10 ** 0.3 - 1)}]
    set density [lrepeat 251 1e-12]
    set times {0 10e-9 20e-9 30e-9}
    set input {0 0 20e-6 10e-6}
    set data [dict create \
        ac    [dict create 15 [dict create frequency $frequencies gain_db $levels]] \
        noise [dict create 15 [dict create frequency $frequencies density $density]] \
        pulse [dict create 15 [dict create time $times input $input \
            output [lmap value $input {expr {1.58125 * $value}}]]]]
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        dict lappend values bw [dict create where tt value $edge unit MHz netlist layout]
        dict lappend values noise [dict create where tt value 9.99995 unit nA netlist layout]
        dict lappend values noise [dict create where tt value 20 unit nA netlist layout]
        dict lappend values pulse_gain [dict create where tt value 10 unit % netlist layout]
    }
    lmap check [datasheet::plot_checks $data $values tt] {
        list [dict get $check code] [dict get $check ok]
    }
} -result {{15 1} {15 1} {15 1}}

test ds-6.13 {sign-off values without 16 codes at tt fail} -body {
    datasheet::plot_checks {} [dict create bw {} noise {} pulse_gain {}] tt
} -returnCodes error -result {values.csv at tt: bw, noise and pulse_gain hold 0, 0 and 0 values, not 16, 32 and 16}

# A real wrdata file: R = 1 kohm and C = 1 nF put the pole at 159.155 kHz, so
# the response falls 3 dB at 158.778 kHz.
test ds-6.14 {an ngspice wrdata file of an RC gives its hand-calculated pole} -body {
    set folder [file join $scratch rc]
    file mkdir $folder
    files::spit [file join $folder rc.spice] [join {
        {* rc.spice   one pole for the wrdata reader}
        {.option wnflag=1}
        {R1 a 0 1k}
        {C1 a 0 1n}
        {I1 0 a dc 0 ac 1}
        {.control}
        {set num_threads=1}
        {set wr_singlescale}
        {set wr_vecnames}
        {ac dec 50 1k 100meg}
        {let gain_db = db(v(a))}
        {wrdata ac_0.txt gain_db}
        {.endc}
        {.end}
    } \n]\n
    files::spit [file join $folder .spiceinit] "set num_threads=1\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    exec sh -c {cd "$1" && ngspice -b rc.spice > rc.log 2>&1} sh $folder
    set data [datasheet::read_wrdata [file join $folder ac_0.txt] {frequency gain_db}]
    set edge [datasheet::bandwidth [dict get $data frequency] [dict get $data gain_db]]
    list [close_to $edge [expr {sqrt(10 ** 0.3 - 1) / (2 * 3.14159265358979 * 1e3 * 1e-9)}] 1e-4] \
        [format %.2f [lindex [dict get $data gain_db] 0]]
} -result {1 60.00}

# ==============================================================================
# Characterisation report
# ==============================================================================
test ds-7.1 {figures are summarised per bench figure, least and greatest in both orders} -body {
    lmap line [datasheet::figure_summary [datasheet::read_figures [file join $cases datasheet_figures.csv]]] {
        list [dict get $line figure] [dict get $line corners] [dict get $line count] \
            [dict get $line failed] [dict get $line least] [dict get $line greatest]
    }
} -result {{ac.bw_mhz {tt ss_lv_cold} 4 1 63.5 97.25} {zin.zin_ohm {ff_hv_hot tt} 2 0 30.125 50.5}}

test ds-7.2 {a missing report fails and names make characterise} -body {
    datasheet::read_figures [file join $cases nokit_figures.csv]
} -returnCodes error -match glob -result {missing characterisation report *nokit_figures.csv: run make characterise first, or build with -no-characterisation}

test ds-7.3 {a report line with an index that is not a number fails} -body {
    set path [file join $scratch figures-garbled.csv]
    files::spit $path "runner,bench,corner,figure,index,value\nngspice,ac,tt,bw_mhz,first,96.5\n"
    datasheet::read_figures $path
} -returnCodes error -match glob -result {*figures-garbled.csv:2: unparsed line*}

test ds-7.5 {a report value that is neither a number nor failed fails} -body {
    set path [file join $scratch figures-word.csv]
    files::spit $path "runner,bench,corner,figure,index,value\nngspice,ac,tt,bw_mhz,0,high\n"
    datasheet::read_figures $path
} -returnCodes error -match glob -result {*figures-word.csv:2: unparsed line 'ngspice,ac,tt,bw_mhz,0,high'}

# The run folder of the fixtures, with no characterisation report beside it.
test ds-7.4 {the generator stops on a missing characterisation report} -body {
    set run [file join $scratch run]
    file mkdir [file join $run spec]
    file copy -force [file join $cases datasheet_values.csv] [file join $run spec values.csv]
    file copy -force [file join $cases datasheet_table.md] [file join $run spec table.md]
    file copy -force [file join $cases datasheet_report.json] [file join $run report.json]
    datasheet::main [list -run $run -config [file join $cases datasheet_config.toml] \
        -figures [file join $scratch nokit.csv] -out [file join $scratch ds.rst]]
} -returnCodes error -match glob -result {missing characterisation report *nokit.csv: run make characterise first*}

# ==============================================================================
# Text
# ==============================================================================
proc fixture_text {figures} {
    set config [datasheet::read_config [file join $::cases datasheet_config.toml]]
    set runs {generator {``tclsh views/datasheet.tcl`` at commit 0000000} signoff {``signoff run``}
        decks {``tclsh views/datasheet.tcl``} figures tests/cases/datasheet_figures.csv}
    datasheet::render [dict create runs $runs \
        report [datasheet::read_report [file join $::cases datasheet_report.json]] \
        rows [spec_rows_with [file join $::cases datasheet_table.md]] \
        ports [datasheet::read_ports [file join $::root xschem anode_preamp.sym]] \
        corners [dict get $config corners] \
        conditions [datasheet::read_conditions [file join $::root cace anode_preamp.yaml]] \
        figures $figures changed {} plots {gain_code {Gain.}} \
        checks [list [datasheet::agreement bandwidth "bandwidth (MHz)" 0 96.0 96.5]]]
}

test ds-8.1 {the text says in its first line that it is generated and by what} -body {
    lindex [split [fixture_text none] \n] 0
} -match glob -result {.. Generated by views/datasheet.tcl (make datasheet)*}

test ds-8.2 {the sections are numbered} -body {
    regexp -all -inline -line {^[0-9]+(?:\.[0-9]+)? [A-Z][^\n]*$} [fixture_text none]
} -result {{1 Description} {2 Ports} {3 Operating conditions} {4 Specification} {5 Characterisation} {6 Plots} {6.1 Gain against code} {6.2 Plot decks against the sign-off run}}

test ds-8.3 {a row with no values stands as not measured with empty figures} -body {
    regexp -line -inline {^``psrr``.*$} [fixture_text none]
} -match regexp -result {^\{``psrr``\s+dB\s+at least 40\s+not measured \(stretch\)\s+supply rejection\}$}

test ds-8.4 {a build without the characterisation report says so} -body {
    regexp {built without the characterisation report} [fixture_text none]
} -result 1

test ds-8.5 {the characterisation table lists the report's figures} -body {
    set text [fixture_text [datasheet::read_figures [file join $cases datasheet_figures.csv]]]
    list [regexp -line {^``ac.bw_mhz``\s+ngspice\s+tt, ss_lv_cold\s+4\s+1\s+63.5\s+97.25$} $text] \
        [regexp {names the runner ngspice} $text]
} -result {1 1}

test ds-8.6 {each table is introduced by a sentence} -body {
    set lines [split [fixture_text none] \n]
    set bare {}
    for {set j 2} {$j < [llength $lines]} {incr j} {
        if {[regexp {^=+(  =+)+$} [lindex $lines $j]] && [lindex $lines $j-1] eq ""
                && ![regexp {following table} [lindex $lines $j-2]]
                && [regexp {^=+(  =+)+$} [lindex $lines $j+2]]} {
            lappend bare $j
        }
    }
    set bare
} -result {}

test ds-8.7 {differences carry their sign, a rounded zero none} -body {
    list [datasheet::percent -2.2649] [datasheet::percent 0.031] [datasheet::percent -0.001]
} -result {{-2.26 %} {+0.03 %} {0.00 %}}

test ds-8.8 {codes of a plot deck read as a list} -body {
    list [datasheet::codes ac] [datasheet::codes pulse]
} -result {{0, 8 and 15} {0 and 15}}

test ds-8.9 {the rst escape keeps stars and a trailing underscore literal} -body {
    datasheet::rst_text {a*b name_ x_y}
} -result {a\*b name\_ x_y}

cleanupTests
