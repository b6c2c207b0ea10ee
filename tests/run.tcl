#!/usr/bin/env tclsh
# usage: tclsh tests/run.tcl  (runs every tests/measure/*.tcl)
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measure]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary measure-tests-[pid]]
file mkdir $scratch
set passed 0
set failed 0

proc outcome {name ok detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# run a script as the signoff post step does; SIGNOFF_DIR only when given
proc run {script arguments {signoff_dir ""}} {
    global env root scratch
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$signoff_dir ne ""} {
        set env(SIGNOFF_DIR) $signoff_dir
    }
    set errors [file join $scratch stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $root scripts $script] {*}$arguments 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
        }
        # exec folds the exit message into the output
        regsub {\n?child process exited abnormally$} $output "" output
    }
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    set channel [open $errors]
    set error_text [string trimright [read $channel] \n]
    close $channel
    return [list $code $output $error_text]
}

proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# expected: figure name, value, absolute tolerance, ...
proc expect {name script arguments expected {signoff_dir ""}} {
    lassign [run $script $arguments $signoff_dir] code output error_text
    if {$code != 0} {
        outcome $name 0 "exit $code, $error_text"
        return
    }
    set found [figures $output]
    if {[llength [split [string trim $output] \n]] != [llength $expected] / 3} {
        outcome $name 0 "printed \"$output\""
        return
    }
    compare $name $output $found $expected
}

# the outcome of a run that printed FOUND, against the expected figures
proc compare {name output found expected} {
    foreach {figure value tolerance} $expected {
        if {![dict exists $found $figure]} {
            outcome $name 0 "no $figure in \"$output\""
            return
        }
        set got [dict get $found $figure]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            outcome $name 0 "$figure = $got, expected $value +- $tolerance"
            return
        }
    }
    outcome $name 1 ""
}

proc refuse {name script arguments {signoff_dir ""}} {
    lassign [run $script $arguments $signoff_dir] code output error_text
    if {$code == 0} {
        outcome $name 0 "exit 0, printed \"$output\""
    } elseif {[string trim $output] ne ""} {
        outcome $name 0 "printed \"$output\" before failing"
    } elseif {$error_text eq "" || [llength [split $error_text \n]] != 1} {
        outcome $name 0 "reason not one line: \"$error_text\""
    } else {
        outcome $name 1 ""
    }
}

foreach test [lsort [glob -directory [file join $root tests measure] *.tcl]] {
    if {[catch {source $test} message]} {
        outcome [file tail $test] 0 $message
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
