#!/usr/bin/env tclsh
# usage: tclsh scripts/records.tcl [crossings|figures] [--samples N] [--corners A,B] [--jobs N] [--doc FILE]  (from the project's root)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set records_config records/records.toml
set crossings_config records/crossings.toml
set limits_file signoff/bias.limits.toml
set out build/records
# the project's own draw, so the records never share the samples that signoff's rows draw in CI
set seed 1729
set samples 50
set jobs 4
set chosen {}
set doc doc/records.md
set part records

proc usage {} {
    puts stderr "usage: tclsh scripts/records.tcl \[crossings|figures\] \[--samples N\] \[--corners A,B\] \[--jobs N\] \[--doc FILE\]"
    exit 2
}

# options
set arguments $argv
if {[lindex $arguments 0] in {crossings figures}} {
    set part [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
}
if {[llength $arguments] % 2 != 0} {
    usage
}
foreach {option value} $arguments {
    switch -- $option {
        --samples {
            if {![string is integer -strict $value] || $value < 2} {
                usage
            }
            set samples $value
        }
        --corners {
            set chosen [split $value ,]
            if {"" in $chosen} {
                usage
            }
        }
        --jobs {
            if {![string is integer -strict $value] || $value < 1} {
                usage
            }
            set jobs $value
        }
        --doc {
            set doc $value
        }
        default {
            usage
        }
    }
}
set invocation [expr {[llength $argv] > 1 || ([llength $argv] == 1 && $part eq "records")
        ? "tclsh scripts/records.tcl [join $argv]" : "make $part"}]

proc tool {script args} {
    global root
    if {[catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]} {
        return -code error [lindex [split [string trim $output] \n] 0]
    }
    return $output
}

proc value {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> number]} {
        return -code error "$name missing"
    }
    return $number
}

proc show {number} {
    return [format %.4g $number]
}

proc cell {text} {
    return [string map {| \\| \n " "} [string range $text 0 199]]
}

# toml reader for flat tables

proc toml_value {raw where} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $raw -> text]} {
        return $text
    }
    regsub {\s*#[^"]*$} $raw "" raw
    if {$raw in {true false}
            || [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $raw]
            || [regexp {^\{.*\}$} $raw]} {
        return $raw
    }
    if {[regexp {^\[(.*)\]$} $raw -> body]} {
        set items {}
        foreach item [split $body ,] {
            set item [string trim $item]
            if {[regexp {^"([^"\\]*)"$} $item -> text]} {
                lappend items $text
            } elseif {$item ne ""} {
                lappend items $item
            }
        }
        return $items
    }
    return -code error "$where: value not read: $raw"
}

# every [[KIND]] table of the file, each a dict
proc toml_tables {path kind} {
    if {[catch {open $path} channel]} {
        return -code error "$path: cannot open"
    }
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?(\w+)\]\]?\s*(#.*)?$} $text -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq $kind && [string range $text 0 1] eq "\[\["}]
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $text -> key raw]} {
            return -code error "$path line $number: not read: $text"
        }
        set raw [toml_value $raw "$path line $number"]
        if {$inside} {
            dict set current $key $raw
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# the locked, binding rows on a figure: the limit as text, max or min for the worst, the bounds
proc limit {figure} {
    global limits_file
    set texts {}
    set sides {}
    set bounds {}
    foreach row [toml_tables $limits_file spec] {
        if {![dict exists $row figure] || [dict get $row figure] ne $figure
                || ([dict exists $row stretch] && [dict get $row stretch])} {
            continue
        }
        set words {}
        if {[dict exists $row min]} {
            lappend words "at least [dict get $row min]"
            lappend sides min
            lappend bounds [dict get $row min]
        }
        if {[dict exists $row max]} {
            lappend words "at most [dict get $row max]"
            lappend sides max
            lappend bounds [dict get $row max]
        }
        lappend texts [join $words " and "]
    }
    if {[llength $texts] == 0} {
        return -code error "no locked row on $figure in $limits_file"
    }
    set sides [lsort -unique $sides]
    if {[llength $sides] != 1} {
        return -code error "$figure has rows with a min and with a max"
    }
    return [list [join [lsort -unique $texts] "; "] $sides [lsort -unique -real $bounds]]
}

proc outside {figure number} {
    global limits_file
    foreach row [toml_tables $limits_file spec] {
        if {[dict exists $row figure] && [dict get $row figure] eq $figure
                && !([dict exists $row stretch] && [dict get $row stretch])} {
            if {([dict exists $row max] && $number > [dict get $row max])
                    || ([dict exists $row min] && $number < [dict get $row min])} {
                return 1
            }
        }
    }
    return 0
}

# runs

# one signoff sim; the printed lines, or the error of a command that could not start
proc simulate {folder config benches corners args} {
    global out jobs
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] {*}$args -j $jobs \
            --out [file join $out $folder]]
    puts "records: [join $command]"
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output "" output
    file mkdir [file join $out $folder]
    set channel [open [file join $out $folder signoff.log] w]
    puts $channel $output
    close $channel
    return [list [join $command] $output]
}

# run folders of a bench: corner, condition and sample parsed from each folder's name
proc runs {folder bench corners} {
    global out
    set found {}
    foreach path [lsort -dictionary [glob -nocomplain -type d [file join $out $folder spec $bench *]]] {
        set tail [file tail $path]
        set corner ""
        foreach name $corners {
            if {($tail eq $name || [string first ${name}_ $tail] == 0)
                    && [string length $name] > [string length $corner]} {
                set corner $name
            }
        }
        if {$corner eq ""} {
            continue
        }
        set rest [string range $tail [string length $corner] end]
        set condition ""
        set sample ""
        regexp {^_([a-z]+_[-+0-9.e]+)} $rest -> condition
        regexp {_sample_([0-9]+)$} $rest -> sample
        lappend found [list $corner $condition $sample $path]
    }
    return $found
}

# the folder of the last run found at CORNER, or ""
proc run_at {found corner} {
    set path ""
    foreach run $found {
        if {[lindex $run 0] eq $corner} {
            set path [lindex $run 3]
        }
    }
    return $path
}

# a run that signoff never started, with the last line that signoff printed
proc missing {output} {
    set line [lindex [split [string trim $output] \n] end]
    return [expr {$line eq "" ? "no run folder" : "no run folder ([cell $line])"}]
}

set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Warning from checkvalid|^Too (few|many) parameters for subcircuit}
set measure_pattern {^\s*(error: measure\s|\.?meas(ure)?\s+\w+\s+\S+.*failed!)}

# the first ngspice error or the bench's own failure line, or "" for a clean run
proc failure {path bench} {
    global error_pattern measure_pattern
    set log [file join $path run.log]
    if {[catch {open $log} channel]} {
        return "no run.log"
    }
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase $measure_pattern $line]} {
            continue
        }
        if {[regexp $error_pattern $line] || [string match "$bench: *" $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# one figure of a clean run, from its data files or its printed lines
proc figure {path name {start 10e-6}} {
    switch -- $name {
        tc_ppm {
            return [value [tool boxtc.tcl [file join $path tc.dat]] tc_ppm]
        }
        settle_us {
            return [value [tool settle.tcl [file join $path settle.dat] $start] settle_us]
        }
    }
    if {[catch {value [tool printed.tcl [file join $path run.log] $name] $name} number]} {
        set message $number
        set post [file join $path post.log]
        if {![file isfile $post]} {
            return -code error $message
        }
        if {![catch {value [tool printed.tcl $post $name] $name} number]} {
            return $number
        }
        set message "$name was not printed"
        set channel [open $post]
        foreach line [split [read $channel] \n] {
            if {[string trim $line] ne "" && ![regexp {^\w+ = \S+$} $line]} {
                set message "$message ([string trim $line])"
                break
            }
        }
        close $channel
        return -code error $message
    }
    return $number
}

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc today {} {
    return [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
}

# trim codes at the extremes: psr and tc at TRIM_V 0000, 1111 and the searched code

proc codes_section {corners} {
    global records_config
    lassign [simulate codes $records_config {psr tc} $corners --samples 0 --at tvfix=-1,0,15] command output
    set rows {}
    foreach corner $corners {
        foreach bench {psr tc} {
            set found [runs codes $bench $corners]
            foreach fixed {-1 0 15} {
                set condition searched
                if {$fixed >= 0} {
                    set condition [format %04b $fixed]
                }
                set path ""
                foreach run $found {
                    lassign $run where setting
                    if {$where eq $corner && [regexp {^tvfix_(-?[0-9]+)} $setting -> code] && $code == $fixed} {
                        set path [lindex $run 3]
                    }
                }
                if {$path eq ""} {
                    lappend rows [list $bench $corner $condition "failed: [missing $output]" ""]
                    continue
                }
                set name "$bench/[file tail $path]"
                set reason [failure $path $bench]
                if {$reason ne ""} {
                    lappend rows [list $bench $corner $condition "failed: [cell $reason]" $name]
                    continue
                }
                if {[catch {
                    set code [figure $path trim_v_code]
                    if {$bench eq "psr"} {
                        set result "code $code, [show [figure $path psr_db]] dB at 100 Hz,\
                                [show [figure $path psr_1khz_db]] dB at 1 kHz"
                    } else {
                        set result "code $code, [show [figure $path tc_ppm]] ppm/C"
                    }
                } message]} {
                    set result "failed: [cell $message]"
                }
                lappend rows [list $bench $corner $condition $result $name]
            }
        }
    }
    return [join [list "## Trim codes at the extremes" "" \
            "PSR and the box-method TC of VREF with TRIM_V held at 0000 and at 1111, beside the code that\
            the 27 C search picks, with nominal devices. Run on [today] with:" "" "    $command" "" \
            [table {testbench corner TRIM_V result run} $rows]] \n]
}

# power-up ramps

proc ramps_section {corners} {
    global records_config
    set vce_limit [lindex [limit startup.vce_max_v] 2 0]
    lassign [simulate ramps $records_config startup $corners --samples 0 --at tramp=1e-7,1e-5,1e-2] command output
    set found [runs ramps startup $corners]
    set rows {}
    set fastest {}
    foreach corner $corners {
        foreach ramp {1e-7 1e-5 1e-2} label {"100 ns" "10 us" "10 ms"} {
            set path ""
            foreach run $found {
                lassign $run where setting
                if {$where eq $corner && [regexp {^tramp_(\S+)$} $setting -> time] && abs($time / $ramp - 1) < 1e-6} {
                    set path [lindex $run 3]
                }
            }
            if {$path eq ""} {
                lappend rows [list $corner $label "failed: [missing $output]" "" "" "" ""]
                if {$ramp == 1e-7} {
                    lappend fastest [list $corner ""]
                }
                continue
            }
            set name "startup/[file tail $path]"
            set reason [failure $path startup]
            if {$reason ne ""} {
                lappend rows [list $corner $label "failed: [cell $reason]" "" "" "" $name]
                if {$ramp == 1e-7} {
                    lappend fastest [list $corner ""]
                }
                continue
            }
            set cells {}
            set margin ""
            foreach quantity {vce_max_v margin vbc_max_v settle_us} {
                if {$quantity eq "margin"} {
                    lappend cells [expr {$margin eq "" ? "" : [format %.0f $margin]}]
                    continue
                }
                if {[catch {figure $path $quantity $ramp} number]} {
                    lappend cells "no figure: [cell $number]"
                    continue
                }
                if {$quantity eq "vce_max_v"} {
                    set margin [expr {1000 * ($vce_limit - $number)}]
                }
                lappend cells [show $number]
            }
            if {$ramp == 1e-7} {
                lappend fastest [list $corner $margin]
            }
            lappend rows [list $corner $label {*}$cells $name]
        }
    }

    # the fastest ramp must keep 100 mV under the VCE limit
    set measured {}
    set failed {}
    set short {}
    foreach entry $fastest {
        lassign $entry corner margin
        if {$margin eq ""} {
            lappend failed $corner
        } else {
            lappend measured "[format %.0f $margin] mV at $corner"
            if {$margin < 100} {
                lappend short $corner
            }
        }
    }
    set words {}
    if {[llength $measured]} {
        lappend words "Its margin is [join $measured {, }]."
    }
    if {[llength $failed]} {
        lappend words "It has no figure at [join $failed {, }], where the run failed."
    }
    if {[llength $short]} {
        lappend words "The margin is under 100 mV at [join $short {, }]."
    } elseif {[llength $failed] == 0} {
        lappend words "The margin is 100 mV or more at every corner run."
    }
    return [join [list "## Power-up ramps" "" \
            "The supply rises from 0 V to the corner's VDD in 100 ns, 10 us or 10 ms, with nominal devices.\
            Settling is counted from the end of the ramp, into 1 % of the final VREF and output currents\
            (scripts/settle.tcl). VBC is the largest base-collector forward voltage of Q1 and Q2. The\
            100 ns ramp is the fastest, and its VCE must stay at least 100 mV under the $vce_limit V limit\
            of the locked row. [join $words] Run on [today] with:" "" \
            "    $command" "" \
            [table [list corner ramp "largest VCE (V)" "margin under $vce_limit V (mV)" "largest VBC (V)" "settling (us)" run] $rows]] \n]
}

# device currents inside the core

proc core_section {corners} {
    global records_config
    lassign [simulate core $records_config core_records $corners --schematic] command output
    set found [runs core core_records $corners]
    set names {powerup_clamp_max_ua powerup_vbe_reverse_max_v clamp_max_ua mpa_mpb_ratio_25c}
    set rows {}
    foreach corner $corners {
        set path [run_at $found $corner]
        if {$path eq ""} {
            lappend rows [list $corner "failed: [missing $output]" "" "" "" ""]
            continue
        }
        set name "core_records/[file tail $path]"
        set reason [failure $path core_records]
        if {$reason ne ""} {
            lappend rows [list $corner "failed: [cell $reason]" "" "" "" $name]
            continue
        }
        set cells {}
        foreach quantity $names {
            if {[catch {figure $path $quantity} number]} {
                lappend cells "no figure: [cell $number]"
            } elseif {$quantity eq "mpa_mpb_ratio_25c"} {
                lappend cells [format %.4f $number]
            } else {
                lappend cells [show $number]
            }
        }
        lappend rows [list $corner {*}$cells $name]
    }
    return [join [list "## Device currents in the core" "" \
            "benches/core_records.sp reads device currents inside bgr_core on the schematic, with nominal\
            devices: the largest clamp current and reverse base-emitter voltage during a 10 us power-up, the\
            largest clamp current over a -40 to 125 C sweep, and the MPA to MPB current ratio at 25 C.\
            Run on [today] with:" "" "    $command" "" \
            [table {corner {clamp at power-up (uA)} {reverse VBE at power-up (V)} {clamp over temperature (uA)} {MPA/MPB at 25 C} run} $rows]] \n]
}

# mismatch samples

# one value a line in FOLDER/KEY.txt, and its statistics
proc spread {folder values key kind} {
    set file [file join $folder $key.txt]
    set channel [open $file w]
    puts $channel "# $key, one sample a line"
    if {[dict exists $values $key]} {
        puts $channel [join [dict get $values $key] \n]
    }
    close $channel
    return [tool spread.tcl $file $kind]
}

proc samples_section {corners} {
    global records_config samples seed out
    set figures {tc tc_ppm iout err_pct pad err_pct startup settle_us startup vce_max_v}
    set codes {tc trim_v_code iout trim_v_code iout trim_i_code pad trim_v_code pad trim_i_code}
    lassign [simulate samples $records_config {tc iout pad startup} $corners --samples $samples --seed $seed] command output
    set values_folder [file join $out samples values]
    file mkdir $values_folder

    # every figure of every sample, or the reason it has none
    set values [dict create]
    set failures {}
    foreach bench {tc iout pad startup} {
        set wanted {}
        foreach {source name} [concat $figures $codes] {
            if {$source eq $bench} {
                lappend wanted $name
            }
        }
        set found [runs samples $bench $corners]
        foreach corner $corners {
            set paths {}
            foreach run $found {
                lassign $run where condition sample path
                if {$where eq $corner && $sample ne ""} {
                    lappend paths $path
                }
            }
            if {[llength $paths] < $samples} {
                lappend failures [list $bench $corner "[expr {$samples - [llength $paths]}] samples" \
                        [join $wanted ", "] [missing $output]]
            }
            foreach path $paths {
                regexp {_sample_([0-9]+)$} [file tail $path] -> sample
                set reason [failure $path $bench]
                if {$reason ne ""} {
                    lappend failures [list $bench $corner $sample [join $wanted ", "] [cell $reason]]
                    continue
                }
                foreach name $wanted {
                    if {[catch {figure $path $name} number]} {
                        lappend failures [list $bench $corner $sample $name [cell $number]]
                    } else {
                        dict lappend values $bench.$name.$corner $number
                    }
                }
            }
        }
    }

    # statistics through scripts/spread.tcl
    set rows {}
    foreach {bench name} $figures {
        lassign [limit $bench.$name] text side
        foreach corner $corners {
            set count [expr {[dict exists $values $bench.$name.$corner] ? [llength [dict get $values $bench.$name.$corner]] : 0}]
            if {[catch {spread $values_folder $values $bench.$name.$corner $side} text_out]} {
                lappend rows [list $bench.$name $corner $text "$count of $samples" "no statistics: [cell $text_out]" "" ""]
                continue
            }
            set worst [value $text_out worst]
            set mark [expr {[outside $bench.$name $worst] ? " (fails)" : ""}]
            lappend rows [list $bench.$name $corner $text "$count of $samples" "[show $worst]$mark" \
                    [show [value $text_out mean]] [show [value $text_out sigma]]]
        }
    }

    set code_rows {}
    foreach {bench name} $codes {
        foreach corner $corners {
            set count [expr {[dict exists $values $bench.$name.$corner] ? [llength [dict get $values $bench.$name.$corner]] : 0}]
            if {[catch {spread $values_folder $values $bench.$name.$corner code} text_out]} {
                lappend code_rows [list $name $bench $corner "$count of $samples" "no statistics: [cell $text_out]" "" "" "" "" ""]
                continue
            }
            lappend code_rows [list $name $bench $corner "$count of $samples" [show [value $text_out mean]] \
                    [show [value $text_out sigma]] [value $text_out lowest] [value $text_out highest] \
                    "[show [value $text_out low_4sigma]] to [show [value $text_out high_4sigma]]" \
                    [expr {[value $text_out inside_4sigma] ? "yes" : "no"}]]
        }
    }

    set failure_text [expr {[llength $failures] == 0 ? "Every sample gave every figure."
            : [table {testbench corner sample figures reason} $failures]}]
    return [join [list "## Mismatch samples" "" \
            "tc, iout, pad and startup with $samples mismatch samples at each corner, each sample trimmed at\
            27 C as on the tester. The draw is seed $seed, the project's own, so these samples are not those\
            of the sign-off rows. Settling is counted from the end of the 10 us ramp. The worst value is\
            judged against the limit of the locked row, and the sigma is that of the samples (n - 1).\
            Run on [today] with:" "" "    $command" "" \
            "Runs are in [file join $out samples spec BENCH CORNER_sample_SEED], and the values behind each\
            line in [file join $values_folder]." "" \
            [table {figure corner limit {samples with a figure} worst mean sigma} $rows] "" \
            "### Samples without a figure" "" $failure_text "" \
            "### Trim codes" "" \
            "A code range is usable when the mean +- 4 sigma of the chosen codes lies inside 0 to 15." "" \
            [table {code testbench corner samples mean sigma lowest highest {mean +- 4 sigma} {inside 0 to 15}} $code_rows]] \n]
}

# characteristics of the trimmed circuit

# the figures NAMES of BENCH at each corner as a dict, or "failed: reason"; and the run
proc figures_of {folder bench names corners output} {
    set found [runs $folder $bench $corners]
    set results {}
    foreach corner $corners {
        set path [run_at $found $corner]
        if {$path eq ""} {
            dict set results $corner [list "failed: [missing $output]" ""]
            continue
        }
        set reason [failure $path $bench]
        set values {}
        foreach name $names {
            if {$reason eq "" && [catch {figure $path $name} number]} {
                set reason $number
            }
            if {$reason eq ""} {
                dict set values $name $number
            }
        }
        if {$reason ne ""} {
            set values "failed: [cell $reason]"
        }
        dict set results $corner [list $values "$bench/[file tail $path]"]
    }
    return $results
}

proc figures_section {corners} {
    global records_config invocation
    lassign [simulate figures $records_config {compliance line noise trims} $corners --samples 0] command output
    set conditions {}
    foreach table [toml_tables $records_config corner] {
        dict set conditions [dict get $table name] "[dict get $table vdd] V, [dict get $table temp] C"
    }

    # output compliance
    set outputs {iout0_dev_pct iout1_dev_pct iout2_dev_pct iout3_dev_pct}
    set results [figures_of figures compliance [list trim_v_code trim_i_code vdd_v {*}$outputs hold_1pct_v] \
            $corners $output]
    set rows {}
    set held {}
    set short {}
    set failed {}
    foreach corner $corners {
        lassign [dict get $results $corner] values name
        if {[string match "failed: *" $values]} {
            lappend rows [list $corner [dict get $conditions $corner] $values "" "" "" "" "" $name]
            lappend failed $corner
            continue
        }
        set cells [list $corner [dict get $conditions $corner] \
                "[dict get $values trim_v_code], [dict get $values trim_i_code]"]
        foreach quantity $outputs {
            lappend cells [show [dict get $values $quantity]]
        }
        set top [dict get $values hold_1pct_v]
        lappend rows [list {*}$cells [format %.2f $top] $name]
        if {$top >= [dict get $values vdd_v] - 1e-3} {
            lappend held $corner
        } else {
            lappend short "[format %.2f $top] V at $corner"
        }
    }
    set words {}
    if {[llength $short]} {
        lappend words "The outputs stay within 1 % only up to [join $short {, }], so they do not hold\
                1 % over the pin range of 0.5 V to VDD there."
    }
    if {[llength $held]} {
        lappend words "They hold 1 % up to VDD at [join $held {, }]."
    }
    if {[llength $failed]} {
        lappend words "The run failed at [join $failed {, }]."
    }
    set compliance [join [list "### Output compliance" "" \
            "Both trims are searched at 27 C as on the tester. Then, in normal mode at the corner's\
            temperature, each output is swept from 0.5 V to VDD by its holding source in 10 mV steps, with\
            the other three held at 0.5 V. The deviation is the largest distance of the output current from\
            its own current at 0.5 V, and the last column is the highest voltage up to which all four stay\
            within 1 % of it, interpolated between steps. Voltages are those of the holding source, which\
            sits 2 mV above the pin behind the 100 ohm line. [join $words]" "" \
            [table {corner {VDD, temperature} {TRIM_V, TRIM_I} {IOUT0 deviation (%)} {IOUT1 deviation (%)}
                    {IOUT2 deviation (%)} {IOUT3 deviation (%)}
                    {within 1 % up to (V)} run} $rows]] \n]

    # line regulation
    set results [figures_of figures line {trim_v_code trim_i_code vref_line_mv_per_v vref_line_ppm_per_v
            iout_line_pct_per_v} $corners $output]
    set rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] values name
        if {[string match "failed: *" $values]} {
            lappend rows [list $corner [dict get $conditions $corner] $values "" "" "" $name]
            continue
        }
        lappend rows [list $corner [dict get $conditions $corner] \
                "[dict get $values trim_v_code], [dict get $values trim_i_code]" \
                [show [dict get $values vref_line_mv_per_v]] \
                [show [dict get $values vref_line_ppm_per_v]] [show [dict get $values iout_line_pct_per_v]] $name]
    }
    set line [join [list "### Line regulation" "" \
            "After both trims at 27 C, VDD is swept from 2.7 to 3.6 V in 50 mV steps in normal mode at the\
            corner's temperature, with the outputs at 0.5 V. Each figure is the spread over the sweep (largest\
            minus smallest value) divided by 0.9 V, for VREF in mV/V and relative to its mean in ppm/V, and for\
            the outputs relative to each output's mean, the worst of the four." "" \
            [table {corner {VDD, temperature} {TRIM_V, TRIM_I} {VREF (mV/V)} {VREF (ppm/V)} {outputs (%/V)} run} \
                    $rows]] \n]

    # noise of vref
    set results [figures_of figures noise {trim_v_code noise_lf_uv noise_hf_uv noise_1khz_nv negative_sources
            negative_lf_uv negative_hf_uv} $corners $output]
    set rows {}
    set negative {}
    set measured {}
    foreach corner $corners {
        lassign [dict get $results $corner] values name
        if {[string match "failed: *" $values]} {
            lappend rows [list $corner [dict get $conditions $corner] $values "" "" "" "" "" $name]
            continue
        }
        lappend measured $corner
        set count [expr {round([dict get $values negative_sources])}]
        if {$count > 0} {
            lappend negative "$count at $corner"
        }
        lappend rows [list $corner [dict get $conditions $corner] [dict get $values trim_v_code] \
                [show [dict get $values noise_lf_uv]] [show [dict get $values noise_hf_uv]] \
                [show [dict get $values noise_1khz_nv]] $count \
                "[show [dict get $values negative_lf_uv]], [show [dict get $values negative_hf_uv]]" $name]
    }
    if {[llength $negative]} {
        set negative_text "Sources with a negative density were found ([join $negative {, }]). They are kept in\
                the sums as the models give them, and their part is shown beside the sums. A thermal density\
                is never below zero, so each such sum is a lower bound."
    } elseif {[llength $measured]} {
        set negative_text "No source of any device had a negative density at [join $measured {, }], so\
                the sums hold no negative part."
    } else {
        set negative_text ""
    }
    set noise [join [list "### Noise of VREF" "" \
            [string trimright "After the TRIM_V search at 27 C, .noise runs on VREF in normal mode at the corner's temperature,\
            from 0.1 Hz to 100 kHz at 10 points a decade. ngspice's per-device totals are wrong for the kit's\
            OSDI devices, so scripts/noise.tcl sums the noise sources of every device in V^2/Hz, integrates\
            the sum over each band as a power law between points, and checks it against ngspice's own output\
            spectrum to 1 %. A fully-on high-voltage switch can be given a negative thermal density by some\
            models, which would lower the sum, and the closed TRIM_V switches in R1's current path are such\
            devices. Sources below zero are therefore counted, and their band noise is shown.\
            $negative_text"] "" \
            [table {corner {VDD, temperature} TRIM_V {0.1 to 10 Hz (uV rms)} {10 Hz to 100 kHz (uV rms)}
                    {1 kHz (nV/sqrt(Hz))} {sources below zero} {their part, both bands (uV rms)} run} $rows]] \n]

    # trim transfer
    set results [figures_of figures trims {trim_v_code trim_i_code vref_pin_trimmed_mv vref_range_mv
            vref_step_mean_mv vref_step_max_mv vref_step_min_mv iout_trimmed_ua iout_code0_pct iout_code15_pct
            iout_step_mean_pct iout_step_max_pct iout_step_min_pct} $corners $output]
    set voltage_rows {}
    set current_rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] values name
        if {[string match "failed: *" $values]} {
            lappend voltage_rows [list $corner $values "" "" "" "" "" $name]
            lappend current_rows [list $corner $values "" "" "" "" "" "" $name]
            continue
        }
        lappend voltage_rows [list $corner [dict get $values trim_v_code] \
                [format %.1f [dict get $values vref_pin_trimmed_mv]] [show [dict get $values vref_range_mv]] \
                [show [dict get $values vref_step_mean_mv]] [show [dict get $values vref_step_max_mv]] \
                [show [dict get $values vref_step_min_mv]] $name]
        lappend current_rows [list $corner [dict get $values trim_i_code] \
                [show [dict get $values iout_trimmed_ua]] [show [dict get $values iout_code0_pct]] \
                [show [dict get $values iout_code15_pct]] [show [dict get $values iout_step_mean_pct]] \
                [show [dict get $values iout_step_max_pct]] [show [dict get $values iout_step_min_pct]] $name]
    }
    set trims [join [list "### Trim transfer" "" \
            "Both trims are searched at 27 C at the corner's process and supply. Then VREF is read on the pin\
            in test mode for every TRIM_V code, with TRIM_I at its searched code, and the mean of the four\
            outputs is read in normal mode for every TRIM_I code, with TRIM_V at its searched code. Steps are\
            counted in the direction of the whole range, so a smallest step below zero would be a code that\
            moves backwards. The mean TRIM_I step is the constant step that spans the range, and each TRIM_I\
            step is relative to the current before it." "" \
            [table {corner {TRIM_V code} {VREF on the pin (mV)} {code 0 to 15 (mV)} {mean step (mV)}
                    {largest step (mV)} {smallest step (mV)} run} $voltage_rows] "" \
            [table {corner {TRIM_I code} {output current (uA)} {code 0 (%)} {code 15 (%)} {mean step (%)}
                    {largest step (%)} {smallest step (%)} run} $current_rows]] \n]

    return [join [list "## Characteristics" "" \
            "Characteristics of the trimmed circuit that no row of the specification covers, each from a\
            testbench of its own, run once at each corner with nominal devices. Written by `$invocation` on [today], which runs:" "" \
            "    $command" "" $compliance "" $line "" $noise "" $trims] \n]
}

# crossings of the specification's ranges

proc crossings_section {corners} {
    global crossings_config invocation
    set benches {func psr pad loops startup events}
    lassign [simulate crossings $crossings_config $benches $corners] command output

    # figures of the locked, binding rows on these benches, in the order of the file
    set figures {}
    foreach row [toml_tables $::limits_file spec] {
        if {![dict exists $row figure] || ([dict exists $row stretch] && [dict get $row stretch])} {
            continue
        }
        set figure [dict get $row figure]
        if {[lindex [split $figure .] 0] in $benches && $figure ni $figures} {
            lappend figures $figure
        }
    }

    set notes {}
    set rows {}
    foreach figure $figures {
        lassign [split $figure .] bench name
        set found [runs crossings $bench $corners]
        set cells [list $figure [lindex [limit $figure] 0]]
        foreach corner $corners {
            set path [run_at $found $corner]
            if {$path eq ""} {
                set reason [missing $output]
            } else {
                set reason [failure $path $bench]
            }
            if {$reason eq "" && [catch {figure $path $name} number]} {
                set reason $number
            }
            if {$reason ne ""} {
                set note "$bench at $corner: [cell $reason]"
                if {$note ni $notes} {
                    lappend notes $note
                }
                lappend cells "failed ([expr {[lsearch -exact $notes $note] + 1}])"
                continue
            }
            lappend cells "[show $number][expr {[outside $figure $number] ? " (fails)" : ""}]"
        }
        lappend rows $cells
    }

    set lines {}
    set index 0
    foreach note $notes {
        lappend lines "[incr index]. $note"
    }
    set note_text [expr {[llength $notes] == 0 ? "Every run gave every figure." : [join $lines \n]}]
    set corner_lines {}
    foreach table [toml_tables $crossings_config corner] {
        if {[dict get $table name] in $corners} {
            lappend corner_lines [list [dict get $table name] [dict get $table process] \
                    "[dict get $table res], [dict get $table cap], [dict get $table hbt]" \
                    [dict get $table vdd] [dict get $table temp]]
        }
    }
    return [join [list "## Crossings" "" \
            "The crossings of the specification's ranges of process, supply and temperature that the\
            three corners of the sign-off leave out, run once with nominal devices. Passive devices follow\
            the transistors, except in the four corners that pair skewed transistors with the other\
            extreme of rppd, cap_cmim and npn13G2. Each value is judged against the limit of the matching\
            locked row, and a failed run is numbered and given with its reason below the table." "" \
            [table {corner MOS {res, cap, hbt} {VDD (V)} {temperature (C)}} $corner_lines] "" \
            "Written by `$invocation` on [today], which runs:" "" "    $command" "" \
            [table [list figure limit {*}$corners] $rows] "" $note_text] \n]
}

# the file keeps the parts of the other targets, each from its heading to the next

proc write_doc {part text} {
    global doc
    set old ""
    if {[file isfile $doc]} {
        set channel [open $doc]
        set old [read $channel]
        close $channel
    }
    set marks {}
    foreach {name heading} {figures "## Characteristics" crossings "## Crossings"} {
        if {[regexp -line -indices "^$heading\$" $old where]} {
            lappend marks [list [lindex $where 0] $name]
        }
    }
    set parts [dict create records "" figures "" crossings ""]
    set start 0
    set current records
    foreach mark [lsort -integer -index 0 $marks] {
        lassign $mark position name
        dict set parts $current [string range $old $start [expr {$position - 1}]]
        set start $position
        set current $name
    }
    dict set parts $current [string range $old $start end]
    dict set parts $part $text
    if {[string trim [dict get $parts records]] eq ""} {
        dict set parts records "# Records outside CI"
    }
    set kept {}
    foreach name {records figures crossings} {
        if {[string trim [dict get $parts $name]] ne ""} {
            lappend kept [string trim [dict get $parts $name]]
        }
    }
    set channel [open $doc w]
    puts $channel [join $kept \n\n]
    close $channel
}

# the locked rows and the corners are read before any simulation, so a file that cannot be
# read stops the run at once instead of after hours
foreach figure {tc.tc_ppm iout.err_pct pad.err_pct startup.settle_us startup.vce_max_v} {
    limit $figure
}
set known {}
foreach table [toml_tables [expr {$part eq "crossings" ? $crossings_config : $records_config}] corner] {
    lappend known [dict get $table name]
}
foreach corner $chosen {
    if {$corner ni $known} {
        puts stderr "records: no corner $corner, the corners are [join $known {, }]"
        exit 2
    }
}

if {$part eq "figures"} {
    set corners [expr {[llength $chosen] ? $chosen : {tt slow_cold fast_hot}}]
    write_doc figures [figures_section $corners]
    puts "records: characteristics written to $doc"
    exit 0
}
if {$part eq "crossings"} {
    set corners [expr {[llength $chosen] ? $chosen : $known}]
    write_doc crossings [crossings_section $corners]
    puts "records: crossings written to $doc"
    exit 0
}

set extremes [expr {[llength $chosen] ? $chosen : {slow_cold fast_hot}}]
set corners [expr {[llength $chosen] ? $chosen : {tt slow_cold fast_hot}}]
set sections [list [codes_section $extremes] [ramps_section $corners] [core_section $corners] \
        [samples_section $corners]]
set intro "# Records outside CI

These records are simulations of the whole circuit that CI does not run, because they take hours. bgr_core\
and amp_main are simulated from their extracted layouts (make layout), and every other block from its\
schematic in ip/.\
They were written by `$invocation`, the characteristics section by `make figures` and the crossings\
section by `make crossings`. Each section names\
the command that made it and the date of its run, and each figure names its run folder under the\
command's --out folder. A run that failed is listed with the first ngspice error or the testbench's own\
failure line from its run.log."
write_doc records [join [list $intro {*}$sections] \n\n]
puts "records: written to $doc"
