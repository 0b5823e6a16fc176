package require tcltest 2

set here [file dirname [file normalize [info script]]]
set ::auto_path [linsert $::auto_path 0 [file join $here .. asqual]]
file mkdir [file join $here .. build tests]
::tcltest::configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1 -verbose e
::tcltest::configure {*}$argv

# Each file is sourced in this interpreter, so the counts add up over all of them.
set passed 0
set failed 0
set known {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
