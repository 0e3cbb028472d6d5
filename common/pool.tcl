# Job pool and script entry

namespace eval pool {
    variable running 0
}

# Cores of the machine, for the number of runs at once
proc pool::cores {} {
    if {[catch {exec nproc} count]} {
        return 2
    }
    return $count
}

# Run tasks as coroutines, at most jobs at once; returns their results in
# order, or raises the first error after every started task has ended
proc pool::run {tasks jobs} {
    variable results
    variable errors
    variable running
    variable queue
    set results [lrepeat [llength $tasks] {}]
    set errors {}
    set running 0
    set queue {}
    set index 0
    foreach task $tasks {
        lappend queue [list $index $task]
        incr index
    }
    fill $jobs
    while {$running > 0} {
        vwait pool::running
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $results
}

proc pool::fill {jobs} {
    variable running
    variable queue
    variable errors
    while {$running < $jobs && [llength $queue] && ![llength $errors]} {
        set queue [lassign $queue item]
        lassign $item index task
        incr running
        coroutine ::pool::task$index ::pool::body $index $task $jobs
    }
}

proc pool::body {index task jobs} {
    variable results
    variable errors
    variable running
    if {[catch {{*}$task} result]} {
        lappend errors $result
    } else {
        lset results $index $result
    }
    after 0 [list pool::finish $jobs]
}

proc pool::finish {jobs} {
    variable running
    incr running -1
    fill $jobs
}

# Run a command when the file is the script itself, not when a test
# sources it, and turn an error into a message and exit code 1
proc pool::as_script {script command} {
    if {[file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {uplevel #0 $command} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

