# matching.tcl on layouts that Magic draws here from tests/cases/matching
set matching_cases [file join $root tests cases matching]
set matching_folder [file join $scratch matching]
set matching_temporary [file join $scratch matching_tmp]
file mkdir $matching_folder $matching_temporary
set matching_saved_tmpdir [array get env TMPDIR]
set env(TMPDIR) $matching_temporary

# the case's top cell written to a GDS in the scratch folder
proc matching_draw {case} {
    global env matching_cases matching_folder
    set gds [file join $matching_folder $case.gds]
    if {![info exists env(PDK_ROOT)]} {
        outcome "matching draw $case" 0 "PDK_ROOT not set"
        return $gds
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set wrapper [file join $matching_folder draw_$case.tcl]
    set channel [open $wrapper w]
    puts $channel [list set gds_file $gds]
    puts $channel [list source [file join $matching_cases $case.tcl]]
    close $channel
    set here [pwd]
    cd $matching_folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $wrapper < /dev/null \
            > [file join $matching_folder draw_$case.log] 2>@1} message]
    cd $here
    outcome "matching draw $case" [expr {!$status && [file exists $gds]}] "magic: $message"
    return $gds
}

# a line for each of GROUPS groups, then the three figures: name, value, tolerance
proc matching_expect {name arguments groups expected} {
    lassign [run matching.tcl $arguments] code output error_text
    if {$code != 0} {
        outcome $name 0 "exit $code, $error_text"
        return
    }
    set lines [split [string trim $output] \n]
    set found [figures $output]
    if {[llength $lines] != $groups + 3 || [dict size $found] != 3
            || [llength [figures [join [lrange $lines end-2 end] \n]]] != 6} {
        outcome $name 0 "printed \"$output\""
        return
    }
    compare $name $output $found $expected
}

set centred [matching_draw centred]
set off_centre [matching_draw off_centre]
set mirrored [matching_draw mirrored]
set no_dummies [matching_draw no_dummies]
set worst_first [matching_draw two_groups_worst_first]
set worst_second [matching_draw two_groups_worst_second]
set wide [matching_draw block_wide]
set narrow [matching_draw block_narrow]

# units 2 um wide at a pitch of 3 um; a centroid is the mean of the units' centres
matching_expect "matching centred pair and ring with dummies" [list $centred centred] 2 \
        {centroid_pitch_max 0 1e-9 orientation_differences 0 0 groups_without_dummies 0 0}
matching_expect "matching one unit 1.5 um off" [list $off_centre off_centre] 1 \
        [list centroid_pitch_max [expr {((3 + 13.5) / 2 - (6 + 9) / 2.0) / 3}] 1e-6 \
                orientation_differences 0 0 groups_without_dummies 0 0]
matching_expect "matching centres of units of two sizes" [list [matching_draw unequal_units] unequal] 1 \
        {centroid_pitch_max 0 1e-9 orientation_differences 0 0 groups_without_dummies 0 0}
matching_expect "matching one unit mirrored" [list $mirrored mirrored] 1 \
        {centroid_pitch_max 0 1e-9 orientation_differences 1 0 groups_without_dummies 0 0}
matching_expect "matching eight orientations told apart" [list [matching_draw eight_orientations] eight] 1 \
        {orientation_differences 7 0 groups_without_dummies 0 0}
matching_expect "matching group without dummies" [list $no_dummies no_dummies] 1 \
        {centroid_pitch_max 0 1e-9 orientation_differences 0 0 groups_without_dummies 1 0}

# the worst group counts, in either order: 3 um up against 1.5 um right
set worst [expr {(3.0 / 2) / 3}]
matching_expect "matching worst group first" [list $worst_first two_groups] 2 \
        [list centroid_pitch_max $worst 1e-6 orientation_differences 0 0 groups_without_dummies 0 0]
matching_expect "matching worst group second" [list $worst_second two_groups] 2 \
        [list centroid_pitch_max $worst 1e-6 orientation_differences 0 0 groups_without_dummies 0 0]

# over blocks: the worst ratio, the sum of differences and of groups without dummies
matching_expect "matching wide block alone" [list $wide wide] 1 \
        [list centroid_pitch_max $worst 1e-6 orientation_differences 1 0 groups_without_dummies 0 0]
matching_expect "matching narrow block alone" [list $narrow narrow] 1 \
        [list centroid_pitch_max [expr {((0 + 10.5) / 2 - (3 + 6) / 2.0) / 3}] 1e-6 \
                orientation_differences 1 0 groups_without_dummies 1 0]
matching_expect "matching worst block first" [list $wide wide $narrow narrow] 2 \
        [list centroid_pitch_max $worst 1e-6 orientation_differences 2 0 groups_without_dummies 1 0]
matching_expect "matching worst block second" [list $narrow narrow $wide wide] 2 \
        [list centroid_pitch_max $worst 1e-6 orientation_differences 2 0 groups_without_dummies 1 0]
matching_expect "matching two blocks without dummies" [list $narrow narrow $no_dummies no_dummies] 2 \
        [list centroid_pitch_max [expr {((0 + 10.5) / 2 - (3 + 6) / 2.0) / 3}] 1e-6 \
                orientation_differences 1 0 groups_without_dummies 2 0]

# refusals
set garbled [file join $matching_folder garbled.gds]
set channel [open $garbled w]
puts $channel "HEADER 600 BGNLIB not a stream"
close $channel
close [open [file join $matching_folder zero_bytes.gds] w]
set channel [open $centred rb]
set stream [read $channel]
close $channel
set channel [open [file join $matching_folder truncated.gds] wb]
puts -nonewline $channel [string range $stream 0 [expr {[string length $stream] / 2}]]
close $channel

refuse "matching missing file" matching.tcl [list [file join $matching_folder absent.gds] centred]
refuse "matching garbled file" matching.tcl [list $garbled centred]
refuse "matching zero-byte file" matching.tcl [list [file join $matching_folder zero_bytes.gds] centred]
refuse "matching truncated stream" matching.tcl [list [file join $matching_folder truncated.gds] centred]
refuse "matching cell not in the file" matching.tcl [list $centred absent]
refuse "matching one good block and a missing cell" matching.tcl [list $centred centred $wide absent]
refuse "matching cell without groups" matching.tcl [list [matching_draw no_groups] no_groups]
refuse "matching name without index" matching.tcl [list [matching_draw bad_name_no_index] bad_name]
refuse "matching member in upper case" matching.tcl [list [matching_draw bad_name_upper_case] bad_name]
refuse "matching group of one member" matching.tcl [list [matching_draw one_member] one_member]
refuse "matching units on one centre" matching.tcl [list [matching_draw shared_centre] shared_centre]
refuse "matching block given twice" matching.tcl [list $centred centred $centred centred]
refuse "matching no arguments" matching.tcl {}
refuse "matching cell missing" matching.tcl [list $centred]

set matching_saved_path $env(PATH)
set env(PATH) $matching_folder
refuse "matching magic not on PATH" matching.tcl [list $centred centred]
set env(PATH) $matching_saved_path
set matching_saved_kit [array get env PDK_ROOT]
set env(PDK_ROOT) [file join $scratch nokit]
refuse "matching wrong kit" matching.tcl [list $centred centred]
unset env(PDK_ROOT)
array set env $matching_saved_kit

# Magic's files stay in the script's own scratch folder, which it removes
outcome "matching leaves no scratch" [expr {[llength [glob -nocomplain -directory $matching_temporary *]] == 0}] \
        "left [glob -nocomplain -directory $matching_temporary *]"
outcome "matching leaves nothing in the project" \
        [expr {[llength [glob -nocomplain -directory $root *.mag *.gds *.log]] == 0}] \
        "found [glob -nocomplain -directory $root *.mag *.gds *.log]"

unset env(TMPDIR)
array set env $matching_saved_tmpdir
