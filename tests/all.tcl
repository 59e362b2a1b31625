set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# known misses
set misses {}
if {[file exists $here/known_misses]} {
    set channel [open $here/known_misses r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set listed {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec tclsh $file -verbose pe 2>@1} output
    puts $output
    if {![regexp -line {^[^\n]*Total\s+\d+\s+Passed\s+\d+} $output]} {
        puts "$name: ended before its summary"
        incr failed
        continue
    }
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            incr passed
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            if {[dict exists $misses $test]} {
                lappend listed $test
            } else {
                incr failed
            }
        }
    }
}

foreach test $listed {
    puts "known miss: $test [dict get $misses $test]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
