# ngspice sessions in pipe mode

namespace eval spice {
    variable marker 0

    # Output that voids a run
    variable fatal {(?i)(\merror\M|\mfailed\M|aborted|too small|singular|not found|unknown)}
}

# Write a deck: its lines and the closing .end
proc spice::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
}

proc spice::quote {text} {
    return '[string map {' '\\''} $text]'
}

# Start ngspice on a deck in its own folder, with the kit's .spiceinit
# beside it. Inside a coroutine every wait yields to the event loop, so
# that several sessions run at once.
proc spice::start {dir deck} {
    global env
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "no kit .spiceinit at $spiceinit"
    }
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
    set command "cd [quote $dir] && PDK=ihp-sg13g2 exec ngspice -p [quote $deck] 2>&1"
    set channel [open |[list sh -c $command] r+]
    fconfigure $channel -buffering line -blocking 0
    if {[catch {send $channel "set num_threads=1"} message]} {
        catch {close $channel}
        error "ngspice did not start on $deck: $message"
    }
    return $channel
}

# Send commands and return their output; an error line or a dead
# process is an error that carries the output. Measures named in
# may_fail may find nothing, and their lines are let through.
proc spice::send {channel commands {may_fail {}}} {
    variable marker
    variable fatal
    set end "@@end[incr marker]"
    puts $channel $commands
    puts $channel "echo $end"
    set output {}
    while 1 {
        set count [gets $channel line]
        if {$count >= 0} {
            if {$line eq $end} {
                break
            }
            append output $line \n
            continue
        }
        if {[eof $channel]} {
            catch {close $channel}
            error "ngspice ended: [tail $output]"
        }
        if {[info coroutine] ne ""} {
            fileevent $channel readable [info coroutine]
            yield
            fileevent $channel readable {}
        } else {
            after 2
        }
    }
    foreach line [split $output \n] {
        # Commands are echoed after the prompt; only ngspice's own lines count
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error: measure\s+|meas\S*\s+\S+\s+)(\S+)} $line -> lead name]
                && [string tolower $name] in [string tolower $may_fail]} {
            continue
        }
        if {[regexp $fatal $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return $output
}

proc spice::tail {text} {
    return [join [lrange [split [string trim $text] \n] end-5 end] " | "]
}

proc spice::stop {channel} {
    catch {puts $channel quit}
    catch {close $channel}
}

# Figures printed as "name = value" by meas and print
proc spice::values {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} \
                $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# One figure that must be there
proc spice::value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key]} {
        error "ngspice printed no $name"
    }
    return [dict get $values $key]
}
