# the break-before-make measure of the events testbench, run by ngspice on gate waveforms
# typed out in tests/cases/bbm
# With 10 ns edges from 0 to 3.3 V, a gate is 0.5 V past its off level 1.515 ns into a
# closing edge and 8.485 ns into an opening one, so a delay D between the two edges
# gives a gap of D - 6.97 ns.
set bbm_cases [file join $root tests cases bbm]
set channel [open [file join $root benches events.sp]]
set events [read $channel]
close $channel
set start [string first "* break-before-make" $events]
set stop [string first ".endc" $events [expr {max($start, 0)}]]
set bbm_measure [string range $events $start [expr {$stop - 1}]]

proc bbm_run {case} {
    global bbm_cases bbm_measure scratch
    set folder [file join $scratch bbm]
    file mkdir $folder
    set deck [file join $folder $case.sp]
    set channel [open $deck w]
    puts $channel "break-before-make case $case"
    puts $channel ".include [file join $bbm_cases stub.sp]"
    puts $channel ".include [file join $bbm_cases $case.sp]"
    puts $channel ".control"
    puts $channel "tran 1n 340u"
    puts -nonewline $channel $bbm_measure
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    return $output
}

outcome "bbm measure found in the events testbench" [expr {$start >= 0 && $stop > $start}] \
        "no break-before-make section before .endc"

# known answers, the smaller gap in either order, and each gate of a path on its own
foreach {case answer} {gaps_40_30 23.03 gaps_30_40 23.03 late_pmos 18.03 early_pmos 13.03 overlap -4.97} {
    set output [bbm_run $case]
    compare "bbm $case" $output [figures $output] [list bbm_gap_ns $answer 0.2]
}

# a gate that never crosses
set output [bbm_run stuck_copy]
outcome "bbm stuck copy gate refused" \
        [expr {![dict exists [figures $output] bbm_gap_ns] && [string match "*did not cross*" $output]}] \
        "printed \"[string range $output end-200 end]\""
