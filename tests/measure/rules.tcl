# rules.tcl on layouts that tests/cases/rules writes here through its GDS writer
set rules_cases [file join $root tests cases rules]
set rules_folder [file join $scratch rules]
file mkdir $rules_folder
set rules_names {lu_b m1_e m1_f m2_e m2_f m3_e m3_f m4_e m4_f m5_e m5_f tm2_br}

# the case's GDS in the scratch folder, drawn with the given variables set
proc rules_draw {case file {variables {}}} {
    global rules_cases rules_folder
    set gds [file join $rules_folder $file.gds]
    set writer [interp create]
    $writer eval [list set gds_file $gds]
    dict for {name value} $variables {
        $writer eval [list set $name $value]
    }
    set status [catch {
        $writer eval [list source [file join $rules_cases gds.tcl]]
        $writer eval [list source [file join $rules_cases $case.tcl]]
    } message]
    interp delete $writer
    outcome "rules draw $file" [expr {!$status && [file exists $gds]}] $message
    return $gds
}

# every figure, from the violations of each rule given; the rest are zero
proc rules_counts {counts} {
    global rules_names
    set expected {}
    set wide 0
    foreach name $rules_names {
        set count [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        lappend expected ${name}_violations $count 0
        if {$name ne "lu_b"} {
            incr wide $count
        }
    }
    lappend expected lub_violations [expr {[dict exists $counts lu_b] ? [dict get $counts lu_b] : 0}] 0
    lappend expected wide_spacing_violations $wide 0
    return $expected
}

# a violation line matching each of PATTERNS in turn, then every figure
proc rules_expect {name arguments patterns counts} {
    global rules_names
    lassign [run rules.tcl $arguments] code output error_text
    if {$code != 0} {
        outcome $name 0 "exit $code, $error_text"
        return
    }
    set lines [split [string trim $output] \n]
    set figure_count [expr {[llength $rules_names] + 2}]
    set found [figures [join [lrange $lines end-[expr {$figure_count - 1}] end] \n]]
    if {[llength $lines] != [llength $patterns] + $figure_count || [dict size $found] != $figure_count} {
        outcome $name 0 "printed \"$output\""
        return
    }
    foreach line [lrange $lines 0 end-$figure_count] pattern $patterns {
        if {![regexp -- $pattern $line]} {
            outcome $name 0 "\"$line\" does not match \"$pattern\""
            return
        }
    }
    compare $name $output $found [rules_counts $counts]
}

# one clean block: every space at its limit, N+ 10 um from the tie
set clean [rules_draw clean clean]
rules_expect "rules clean block" [list $clean clean] {} {}

# LU.b: the far corner of the N+ area against 20 um, along x and on the diagonal
proc rules_lub {file dx dy {contacted 1}} {
    return [rules_draw lub $file [dict create dx $dx dy $dy contacted $contacted]]
}
rules_expect "rules LU.b 19.99 um along x" [list [rules_lub lub_x_inside 19.99 0] lub] {} {}
rules_expect "rules LU.b 20.01 um along x" [list [rules_lub lub_x_outside 20.01 0] lub] \
        {{^LU\.b lub: N\+ at \(21\.0100, 0\.0000\) um lies 20\.010 um from the nearest substrate tie$}} {lu_b 1}
rules_expect "rules LU.b 19.94 um on the diagonal" [list [rules_lub lub_diagonal_inside 14.1 14.1] lub] {} {}
rules_expect "rules LU.b 20.08 um on the diagonal" [list [rules_lub lub_diagonal_outside 14.2 14.2] lub] \
        {{^LU\.b lub: N\+ at \(15\.2000, 15\.2000\) um lies 20\.082 um from the nearest substrate tie$}} {lu_b 1}
rules_expect "rules LU.b tie without a contact" [list [rules_lub lub_no_contact 5 0 0] lub] \
        {{^LU\.b lub: N\+ area at \(5\.0000, 0\.0000\) um, no substrate tie in the block$}} {lu_b 1}
rules_expect "rules LU.b tie in a well, N+ in a well and under PWell:block" [list [rules_draw wells wells] wells] \
        {{^LU\.b wells: N\+ area at \(6\.0000, 0\.0000\) um, no substrate tie in the block$}} {lu_b 1}
rules_expect "rules LU.b under slanted nSD:block and pSD" [list [rules_draw slanted slanted] slanted] \
        {{^LU\.b slanted: N\+ area at \(10\.0000, 0\.0000\) um, no substrate tie in the block$}} {lu_b 1}
rules_expect "rules LU.b through an array, a turn and a mirror" [list [rules_draw hierarchy hierarchy] hierarchy] \
        {{^LU\.b hierarchy: N\+ at \(-1\.0000, 31\.0000\) um lies 29\.017 um } \
        {^LU\.b hierarchy: N\+ at \(3\.0000, 41\.0000\) um lies 39\.051 um } \
        {^LU\.b hierarchy: N\+ at \(22\.5000, 0\.0000\) um lies 21\.500 um }} {lu_b 3}

# two areas at 22 and 25 um, and the farther arm of one area, in either order
set two_patterns {{^LU\.b lub_two: N\+ at \(0\.0000, 26\.0000\) um lies 25\.000 um } {^LU\.b lub_two: N\+ at \(23\.0000, 0\.0000\) um lies 22\.000 um }}
rules_expect "rules LU.b two areas, nearer first" \
        [list [rules_draw lub_two lub_two_near_first {order near_first}] lub_two] $two_patterns {lu_b 2}
rules_expect "rules LU.b two areas, farther first" \
        [list [rules_draw lub_two lub_two_far_first {order far_first}] lub_two] $two_patterns {lu_b 2}
set shape_pattern {{^LU\.b lub_shape: N\+ at \(22\.0000, 10\.0000\) um lies 22\.847 um }}
rules_expect "rules LU.b one area, farther arm second" \
        [list [rules_draw lub_shape lub_shape_far_second {order far_second}] lub_shape] $shape_pattern {lu_b 1}
rules_expect "rules LU.b one area, farther arm first" \
        [list [rules_draw lub_shape lub_shape_far_first {order far_first}] lub_shape] $shape_pattern {lu_b 1}

# spacing: each rule just met and just missed, then at the width and run limits
proc rules_pair {file layer width run space {direction horizontal}} {
    return [list [rules_draw pair $file [dict create layer $layer width $width run $run space $space direction $direction]] pair]
}
rules_expect "rules M1.e at 0.22 um" [rules_pair m1_e_inside metal1 0.31 1.01 0.22] {} {}
rules_expect "rules M1.e at 0.215 um" [rules_pair m1_e_outside metal1 0.31 1.01 0.215] \
        {{^M1\.e pair: space 0\.215 um beside a line wider than 0\.3 um over a run of 1\.010 um at \(1\.5050, 0\.4175\) um$}} {m1_e 1}
rules_expect "rules M1.e at 0.215 um along y" [rules_pair m1_e_vertical metal1 0.31 1.01 0.215 vertical] \
        {{^M1\.e pair: space 0\.215 um beside a line wider than 0\.3 um over a run of 1\.010 um at \(0\.4175, 1\.5050\) um$}} {m1_e 1}
rules_expect "rules M1.e line of 0.3 um" [rules_pair m1_e_narrow metal1 0.3 1.01 0.215] {} {}
rules_expect "rules M1.e run of 1 um" [rules_pair m1_e_short metal1 0.31 1.0 0.215] {} {}
rules_expect "rules M1.e beside a wide part of 0.8 um" [list [rules_draw bump bump_short {length 0.8}] bump] {} {}
rules_expect "rules M1.e beside a wide part of 1.2 um" [list [rules_draw bump bump_long {length 1.2}] bump] \
        {{^M1\.e bump: space 0\.200 um .* run of 1\.200 um at \(2\.6000, 0\.3000\) um$}} {m1_e 1}
rules_expect "rules M1.f at 0.6 um" [rules_pair m1_f_inside metal1 10.01 10.01 0.6] {} {}
rules_expect "rules M1.f at 0.595 um" [rules_pair m1_f_outside metal1 10.01 10.01 0.595] {{^M1\.f pair: space 0\.595 um }} {m1_f 1}
rules_expect "rules M1.f line of 10 um" [rules_pair m1_f_narrow metal1 10.0 10.01 0.595] {} {}
rules_expect "rules M1.f run of 10 um" [rules_pair m1_f_short metal1 10.01 10.0 0.595] {} {}
foreach level {2 3 4 5} {
    rules_expect "rules M$level.e at 0.24 um" [rules_pair m${level}_e_inside metal$level 0.4 1.01 0.24] {} {}
    rules_expect "rules M$level.e at 0.235 um" [rules_pair m${level}_e_outside metal$level 0.4 1.01 0.235] \
            [list "^M$level\\.e pair: space 0\\.235 um "] [list m${level}_e 1]
    rules_expect "rules M$level.f at 0.6 um" [rules_pair m${level}_f_inside metal$level 10.01 10.01 0.6] {} {}
    rules_expect "rules M$level.f at 0.595 um" [rules_pair m${level}_f_outside metal$level 10.01 10.01 0.595] \
            [list "^M$level\\.f pair: space 0\\.595 um "] [list m${level}_f 1]
}
rules_expect "rules M2.e line of 0.39 um" [rules_pair m2_e_narrow metal2 0.39 1.01 0.235] {} {}
rules_expect "rules Metal2 line of 0.31 um at 0.215 um" [rules_pair m2_e_metal1_width metal2 0.31 1.01 0.215] {} {}
rules_expect "rules TM2.bR at 5 um" [rules_pair tm2_inside topmetal2 5.01 50.01 5.0] {} {}
rules_expect "rules TM2.bR at 4.995 um" [rules_pair tm2_outside topmetal2 5.01 50.01 4.995] \
        {{^TM2\.bR pair: space 4\.995 um beside a line wider than 5 um over a run of 50\.010 um }} {tm2_br 1}
rules_expect "rules TM2.bR run of 50 um" [rules_pair tm2_short topmetal2 5.01 50.0 4.995] {} {}
rules_expect "rules Metal1 path with a bend" [list [rules_draw path path] path] \
        {{^M1\.e path: space 0\.200 um .* run of 3\.000 um at \(3\.5000, 0\.3000\) um$} \
        {^M1\.e path: space 0\.200 um .* run of 2\.000 um at \(10\.3000, 3\.0000\) um$}} {m1_e 2}

# two gaps of unequal space in either order
set gap_patterns {{^M1\.e spacing_two: space 0\.200 um .* at \(2\.5000, 0\.6000\) um$} {^M1\.e spacing_two: space 0\.210 um .* at \(2\.5000, 10\.6050\) um$}}
rules_expect "rules two gaps, narrower first" \
        [list [rules_draw spacing_two spacing_narrower_first {order narrower_first}] spacing_two] $gap_patterns {m1_e 2}
rules_expect "rules two gaps, wider first" \
        [list [rules_draw spacing_two spacing_wider_first {order wider_first}] spacing_two] $gap_patterns {m1_e 2}

# over blocks: the counts add up, and the lines keep the order of the blocks
set lub_block [list [file join $rules_folder lub_x_outside.gds] lub]
set pair_block [list [file join $rules_folder m1_e_outside.gds] pair]
rules_expect "rules LU.b block before a spacing block" [concat $lub_block $pair_block] \
        {{^LU\.b lub: } {^M1\.e pair: }} {lu_b 1 m1_e 1}
rules_expect "rules spacing block before an LU.b block" [concat $pair_block $lub_block] \
        {{^M1\.e pair: } {^LU\.b lub: }} {lu_b 1 m1_e 1}
rules_expect "rules clean block beside a violating one" [concat [list $clean clean] $pair_block] \
        {{^M1\.e pair: }} {m1_e 1}

# the kit's own npn13G2: its collector is N+ outside NWell, and its substrate ring has no contact
if {[info exists env(PDK_ROOT)]} {
    rules_expect "rules kit npn13G2 alone" \
            [list [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds] npn13G2] \
            {{^LU\.b npn13G2: N\+ area at \(-0\.9250, 0\.9800\) um, no substrate tie in the block$}} {lu_b 1}
} else {
    outcome "rules kit npn13G2 alone" 0 "PDK_ROOT not set"
}

# refusals
set garbled [file join $rules_folder garbled.gds]
set channel [open $garbled w]
puts $channel "HEADER 600 BGNLIB not a stream"
close $channel
close [open [file join $rules_folder zero_bytes.gds] w]
set channel [open $clean rb]
set stream [read $channel]
close $channel
proc rules_write {file bytes} {
    global rules_folder
    set path [file join $rules_folder $file]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
set truncated [rules_write truncated.gds [string range $stream 0 [expr {[string length $stream] / 2}]]]
set no_end [rules_write no_end.gds [string range $stream 0 end-4]]
set odd_record [rules_write odd_record.gds [string replace $stream 7 7 [binary format c 27]]]
set unknown_record [rules_write unknown_record.gds [string replace $stream 8 8 [binary format c 0x70]]]

refuse "rules missing file" rules.tcl [list [file join $rules_folder absent.gds] clean]
refuse "rules garbled file" rules.tcl [list $garbled clean]
refuse "rules zero-byte file" rules.tcl [list [file join $rules_folder zero_bytes.gds] clean]
refuse "rules truncated stream" rules.tcl [list $truncated clean]
refuse "rules stream without ENDLIB" rules.tcl [list $no_end clean]
refuse "rules record of odd length" rules.tcl [list $odd_record clean]
refuse "rules unknown record type" rules.tcl [list $unknown_record clean]
refuse "rules cell not in the file" rules.tcl [list $clean absent]
refuse "rules one good block and a missing cell" rules.tcl [list $clean clean $truncated clean_too]
foreach kind {absent_child loop slanted_metal magnified turned round_path odd_path other_layer empty} {
    refuse "rules refused block, $kind" rules.tcl [list [rules_draw refused refused_$kind [list kind $kind]] refused]
}
refuse "rules block given twice" rules.tcl [list $clean clean $clean clean]
refuse "rules no arguments" rules.tcl {}
refuse "rules cell missing" rules.tcl [list $clean]
refuse "rules empty cell name" rules.tcl [list $clean ""]

outcome "rules leaves nothing in the project" \
        [expr {[llength [glob -nocomplain -directory $root *.gds]] == 0}] \
        "found [glob -nocomplain -directory $root *.gds]"
