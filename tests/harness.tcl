set passed 0
set failed 0
set failures {}

proc check {name condition} {
    global passed failed failures
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        lappend failures $name
        puts "FAIL $name"
    }
}

# the script must stop with an error whose message matches the pattern
proc fails {name script pattern} {
    global passed failed failures
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            return
        }
        puts "FAIL $name: wrong error: $message"
    } else {
        puts "FAIL $name: no error"
    }
    incr failed
    lappend failures $name
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc finish {suite} {
    global passed failed failures
    if {[llength $failures] > 0} {
        puts "failed: [join $failures {, }]"
    }
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
