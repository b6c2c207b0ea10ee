#!/usr/bin/env tclsh
# usage: tclsh scripts/probed_top.tcl [TOP [OUTPUT]]  (defaults ip/bias_top.sp and benches/loops_top.sp)
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "probed_top: $message"
    exit 1
}

# where each loop opens: cell, port, the side of the pin that takes a new net, its suffix
set openings {
    amp_main out driver _amp
    cmfb_amp mean load _gate
    v2i_amp out driver _amp
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# continuation lines joined to the line they continue
proc join_continued {lines} {
    set joined {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc shown {path} {
    global root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

set arguments $argv
if {[llength $arguments] > 2} {
    fail "usage: probed_top.tcl \[TOP \[OUTPUT\]\]"
}
set top [file normalize [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root ip bias_top.sp]}]]
set output [file normalize [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root benches loops_top.sp]}]]
set lines [join_continued [read_lines $top]]

# ports of the leaves that the top includes, resolved from the project's root as in ngspice
set ports {}
foreach line $lines {
    if {![regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
        continue
    }
    set path [file join $root $included]
    foreach leaf_line [join_continued [read_lines $path]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $leaf_line -> cell rest]} {
            dict set ports [string tolower $cell] [string tolower [regexp -all -inline {\S+} $rest]]
        }
    }
}

# body of bias_top
set start -1
set end -1
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {$start < 0 && [regexp -nocase {^\.subckt\s+bias_top(\s.*)?$} $line -> top_ports]} {
        set start $index
    } elseif {$start >= 0 && [regexp -nocase {^\.ends(\s|$)} $line]} {
        set end $index
        break
    }
}
if {$start < 0} {
    fail "[shown $top]: no .subckt bias_top"
}
if {$end < 0} {
    fail "[shown $top]: .subckt bias_top has no .ends"
}
set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]

# nets in use, so a new name never joins an existing net
set nets [string tolower [regexp -all -inline {\S+} $top_ports]]
foreach line $body {
    set tokens [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $tokens] > 1 && [string index [lindex $tokens 0] 0] ni {* .}} {
        lappend nets {*}[lrange $tokens 1 end]
    }
}

set added {}
foreach {cell port side suffix} $openings {
    if {![dict exists $ports $cell]} {
        fail "[shown $top]: no .subckt $cell among its includes"
    }
    set position [lsearch -exact [dict get $ports $cell] $port]
    if {$position < 0} {
        fail "$cell has no port $port"
    }
    set found {}
    for {set index 0} {$index < [llength $body]} {incr index} {
        set tokens [regexp -all -inline {\S+} [lindex $body $index]]
        if {[string tolower [string index [lindex $tokens 0] 0]] ne "x"} {
            continue
        }
        set words {}
        foreach token $tokens {
            if {[string first = $token] < 0} {
                lappend words $token
            }
        }
        if {[string tolower [lindex $words end]] eq $cell} {
            lappend found $index $tokens
        }
    }
    if {[llength $found] == 0} {
        fail "[shown $top]: no instance of $cell in bias_top"
    }
    if {[llength $found] > 2} {
        fail "[shown $top]: [expr {[llength $found] / 2}] instances of $cell in bias_top, the loop has no single place to open"
    }
    lassign $found index tokens
    if {[llength $tokens] < [llength [dict get $ports $cell]] + 2} {
        fail "[shown $top]: [lindex $tokens 0] has fewer nodes than $cell has ports"
    }
    set net [lindex $tokens [expr {$position + 1}]]
    set renamed $net$suffix
    if {[string tolower $renamed] in $nets} {
        fail "[shown $top]: net $renamed is already in use"
    }
    if {[llength [lsearch -all -exact [string tolower $nets] [string tolower $net]]] < 2} {
        fail "[shown $top]: $net at $cell $port reaches nothing else, so there is no loop to open"
    }
    lappend nets [string tolower $renamed]
    lset tokens [expr {$position + 1}] $renamed
    lset body $index [join $tokens]
    if {$side eq "driver"} {
        lappend added $renamed $net
    } else {
        lappend added $net $renamed
    }
}

set text "* generated by tclsh scripts/probed_top.tcl from [shown $top]; edit that file and run it again\n"
append text ".subckt bias_top_probed [string trim $top_ports] [join $added]\n"
append text [join $body \n]\n
append text ".ends bias_top_probed\n"

# written whole or not at all
set partial $output.partial
if {[catch {
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output
} message]} {
    file delete -force $partial
    fail "$output: $message"
}
