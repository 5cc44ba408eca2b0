package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bench_records]
source [file join $root scripts bench_records.tcl]

test tons-good {sixteen codes in order from the deck's table} -body {
    set tons [bench_records::tons [bench_records::slurp [file join $cases trim_good.log]]]
    list [llength $tons] [lindex $tons 0] [lindex $tons 8] [lindex $tons 15]
} -result {16 3.3355680000e-08 4.5607000000e-08 5.6293770000e-08}

# 45.607 ns at 2.4 V is 54.728 ns V, 1.390 % short of 55.5 ns V
test trim-lines {Ton in ns and its error against the invariant} -body {
    set tons [bench_records::tons [bench_records::slurp [file join $cases trim_good.log]]]
    lrange [bench_records::trim_lines tt $tons] 7 8
} -result {tt,7,44.1194,-4.607 tt,8,45.6070,-1.390}

test tons-short {a table short of a code fails} -body {
    bench_records::tons [bench_records::slurp [file join $cases trim_short.log]]
} -returnCodes error -match glob -result {*15 rows, not 16*}

test tons-garbled {a value that is no number fails} -body {
    bench_records::tons [bench_records::slurp [file join $cases trim_garbled.log]]
} -returnCodes error -match glob -result {*code 6 is 'nan'*}

test tons-order {rows out of order fail} -body {
    bench_records::tons "Index   tons\n-----\n0\t3e-08\n2\t4e-08\n"
} -returnCodes error -match glob -result {*row 2 where row 1 was due*}

test tons-none {a log without the table fails} -body {
    bench_records::tons "range_down_pct = 25.65\n"
} -returnCodes error -match glob -result {*no table of tons*}

test noise-line {the post's figures in the agreed columns} -body {
    bench_records::noise_line tt 1.7 "ton_ns = 111\nsigma_current_ps = 211.5\nsigma_gen_ps = 214.5\nsigma_comp_ps = 45.22\nsigma_total_ps = 219.3\n"
} -result {tt,1.7,111,214.5,45.22,219.3}

test noise-missing {a post log without the comparator figure fails} -body {
    bench_records::noise_line tt 1.7 "ton_ns = 111\nsigma_gen_ps = 214.5\nsigma_total_ps = 219.3\n"
} -returnCodes error -match glob -result {*sigma_comp_ps' appears 0 times*}

test main-kind {an unknown record fails} -body {
    bench_records::main {sweep build/x.csv}
} -returnCodes error -match glob -result {*unknown record 'sweep'*}

test check-good {every run printed its figures} -body {
    bench_records::check "signoff sim ...\ntrim tt vin=2.4: t_up=1.1694e-08, t_dn=4.5049e-08..6.7987e-08, step_max_pct=3.448\nrow trim_down, missed on the schematic: 21.2\n" trim tt 2.4
} -result {}

test check-error {a run that printed an error fails} -body {
    bench_records::check "noise tt vin=1.7: ngspice: Error: no assignment found.; see run.log\nnoise tt vin=3.6: sigma_total_ps=28.17\n" noise tt {1.7 3.6}
} -returnCodes error -match glob -result {*'noise tt vin=1.7' printed no figures*}

test check-missing {a run that printed nothing fails} -body {
    bench_records::check "noise tt vin=1.7: sigma_total_ps=219.3\n" noise {tt ss_cold} 1.7
} -returnCodes error -match glob -result {*0 lines for the run 'noise ss_cold vin=1.7'*}

cleanupTests
