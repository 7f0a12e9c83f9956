source [file join [file dirname [info script]] .. scripts datasheet.tcl]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}

set runs [file join [file dirname [info script]] cases datasheet]
set minus \u2212

# least, typical and greatest, whichever order the corners come in
set values [datasheet::read_values [file join $runs noaquad spec values.csv]]
check span_rising {[datasheet::span $values rising] eq [list ${minus}2.00 1.00 3.00]}
check span_falling {[datasheet::span $values falling] eq [list ${minus}2.00 1.00 3.00]}
check span_sampled {[datasheet::span $values offset] eq [list "" "${minus}1.20 to 0.800" ""]}
check span_typ_only {[datasheet::span $values power] eq [list "" 0.740 ""]}
fails span_missing {datasheet::span $values noise} "*row noise is not in the run*"

# numbers to three figures
check number_small {[datasheet::number 0.0074] eq "0.00740"}
check number_large {[datasheet::number 154.2] eq "154"}
check number_zero {[datasheet::number 0] eq "0"}

# quoted fields
check csv_quoted {[datasheet::split_csv {offset,"typ, 3sigma",1,mV,layout}] eq [list offset "typ, 3sigma" 1 mV layout]}
fails csv_unclosed {datasheet::split_csv {offset,"typ,1}} "*unclosed quote*"

# whole template lines
set line [datasheet::expand "@row noaquad rising | step | 0.5 | dB | chain" $runs "run X"]
check expand_row {$line eq "| step | ${minus}2.00 | 1.00 | 3.00 | 0.5 | dB | chain |"}
set line [datasheet::expand "@param model gain | IF gain | V/V | 1" $runs "run X"]
check expand_param {$line eq "| IF gain | ${minus}8.10 | ${minus}7.90 | ${minus}8.30 | V/V |"}
set line [datasheet::expand "@param model gain | IF gain | mV/V | 1000" $runs "run X"]
check expand_scale {$line eq "| IF gain | ${minus}8100 | ${minus}7900 | ${minus}8300 | mV/V |"}
check expand_label {[datasheet::expand "figures of @run." $runs "run X"] eq "figures of run X."}
fails expand_unknown {datasheet::expand "@table x" $runs "run X"} "*unknown directive*"
fails expand_short_row {datasheet::expand "@row noaquad rising | step | dB" $runs "run X"} "*needs text, limit*"
fails expand_no_param {datasheet::expand "@param model theta | phase | deg | 1" $runs "run X"} "*printed no theta*"

# garbled and missing inputs
fails garbled {datasheet::read_values [file join $runs garbled spec values.csv]} "*no number*"
fails missing {datasheet::read_values [file join $runs nothing spec values.csv]} "*no file*"
fails missing_log {datasheet::read_printed [file join $runs noaquad spec model none run.log]} "*no file*"

puts "datasheet: $passed passed, $failed failed"
exit [expr {$failed > 0}]
