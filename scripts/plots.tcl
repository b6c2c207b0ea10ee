#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl FOLDER DOC CORNER RUN  (FOLDER/runs is the --out folder of signoff sim, RUN the command that filled it)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set size_limit 100000
set colour "#1f5fa8"
set ramp 10e-6

# run folders of a bench at the corner, every mismatch sample or the nominal run
proc runs {bench sampled} {
    global folder corner
    set base [file join $folder runs spec $bench]
    if {!$sampled} {
        set path [file join $base $corner]
        if {![file isdirectory $path]} {
            measure::fail "$path: no such run"
        }
        return [list $path]
    }
    set found {}
    foreach path [lsort -dictionary [glob -nocomplain -type d [file join $base *]]] {
        if {[regexp "^${corner}_sample_\[0-9\]+\$" [file tail $path]]} {
            lappend found $path
        }
    }
    if {[llength $found] == 0} {
        measure::fail "$base: no sample runs at $corner"
    }
    return $found
}

proc read_text {path} {
    if {![file isfile $path]} {
        measure::fail "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# supply and temperature from the first line of the run's deck
proc conditions {path} {
    set deck [file join $path run.sp]
    set first [lindex [split [read_text $deck] \n] 0]
    if {![regexp {^\* run at ([a-z0-9_]+), ([-+0-9.e]+) V, ([-+0-9.e]+) C$} $first -> name supply temperature]} {
        measure::fail "$deck: no corner line"
    }
    return [list $supply $temperature]
}

# TRIM_V and TRIM_I of a run: the code its search printed, else the deck's fixed code
proc codes {path} {
    set log [read_text [file join $path run.log]]
    set deck [read_text [file join $path run.sp]]
    set found {}
    foreach {trim parameter} {v tvcode i ticode} {
        set code ""
        foreach {line value} [regexp -all -line -inline "^trim_${trim}_code = (\\S+)\$" $log] {
            set code $value
        }
        if {$code ne ""} {
            set how searched
        } elseif {[regexp -line "^\\.param .*\\m$parameter=(\\S+)" $deck -> code]} {
            set how fixed
        } else {
            measure::fail "[file join $path run.log]: no trim_${trim}_code and no fixed $parameter"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            measure::fail "[file join $path run.log]: trim_${trim}_code \"$code\" is not a code"
        }
        lappend found [list $code $how]
    }
    return $found
}

# codes of every run as table cells, a range where samples differ
proc code_cells {paths} {
    set cells {}
    foreach index {0 1} {
        set values {}
        set ways {}
        foreach path $paths {
            lassign [lindex [codes $path] $index] code how
            lappend values $code
            lappend ways $how
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set text [expr {$low == $high ? $low : "$low to $high"}]
        lappend cells "$text, [join [lsort -unique $ways] { and }]"
    }
    return $cells
}

# scale and vectors of one wrdata file, exactly COUNT vectors of WIDTH columns
proc table {path count width} {
    lassign [measure::vectors [measure::read_rows $path] $width $path] scale vectors
    if {[llength $vectors] != $count} {
        measure::fail "$path: [llength $vectors] vectors, expected $count"
    }
    if {[llength $scale] < 3} {
        measure::fail "$path: [llength $scale] points, at least 3 needed"
    }
    return [list $scale $vectors]
}

# a sweep that rises (strictly, or with repeats for a transient) and spans LOW to HIGH
proc sweep {path scale low high unit {strict 1}} {
    set previous ""
    foreach value $scale {
        if {$previous ne "" && ($value < $previous || ($strict && $value == $previous))} {
            measure::fail "$path: sweep not rising at $value $unit"
        }
        set previous $value
    }
    set margin [expr {1e-6 * ($high - $low)}]
    if {[lindex $scale 0] > $low + $margin || [lindex $scale end] < $high - $margin} {
        measure::fail "$path: sweep runs from [lindex $scale 0] to [lindex $scale end] $unit, short of $low to $high $unit"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc quoted {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# A log axis that starts exactly on a decade drops that decade's tic, so the range
# is widened by a part in 1e9.
proc decade_range {low high} {
    return [format {[%.12g:%.12g]} [expr {$low * (1 - 1e-9)}] [expr {$high * (1 + 1e-9)}]]
}

# decade tics from LOW to HIGH with SI labels
proc decade_tics {low high} {
    set prefixes {-3 m 0 "" 3 k 6 M 9 G}
    set tics {}
    for {set exponent [expr {round(log10($low))}]} {$exponent <= round(log10($high))} {incr exponent} {
        set group [expr {3 * int(floor($exponent / 3.0))}]
        set label "[expr {10 ** ($exponent - $group)}][dict get $prefixes $group]"
        lappend tics "[quoted $label] 1e$exponent"
    }
    return "([join $tics {, }])"
}

proc frequency_text {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale || $unit eq "Hz"} {
            return [format "%.3g %s" [expr {$frequency / $scale}] $unit]
        }
    }
}

# terminal, output and title shared by every figure, the title over all panels of a multiplot
proc preamble {name title {layout ""}} {
    global folder run
    set lines [list \
            "set terminal png noenhanced size 800,[expr {$layout eq "" ? 500 : 640}] font \"sans,10\"" \
            "set output [quoted [file join $folder $name.png]]" \
            "set grid"]
    if {$layout eq ""} {
        lappend lines "set key box opaque" "set title [quoted "$title\n$run"]"
    } else {
        lappend lines "set key box" "set multiplot layout $layout title [quoted "$title\n$run"]"
    }
    return [join $lines \n]
}

# the blocks simulated from their extracted layouts, as named in the run's netlists folder
proc extracted {} {
    global folder
    set netlists [file join $folder runs netlists]
    set names {}
    set count 0
    foreach path [lsort [glob -nocomplain -directory $netlists *.spice]] {
        incr count
        set name [file rootname [file tail $path]]
        if {[file extension $name] ne ".schematic"} {
            lappend names $name
        }
    }
    if {$count == 0} {
        measure::fail "$netlists: no netlists"
    }
    return $names
}

proc plural {count word} {
    return [expr {$count == 1 ? "1 $word" : "$count ${word}s"}]
}

measure::main {
    if {[llength $argv] != 4} {
        measure::fail "usage: plots.tcl FOLDER DOC CORNER RUN"
    }
    lassign $argv folder doc corner run
    if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
        measure::fail "plots.tcl: \"$corner\" is not a corner name"
    }
    if {[auto_execok gnuplot] eq ""} {
        measure::fail "plots.tcl: gnuplot is not installed"
    }
    file mkdir $folder
    set names [extracted]
    set figures {}

    # vref against temperature, every sample
    set text ""
    set paths [runs tc 1]
    foreach path $paths {
        set file [file join $path tc.dat]
        lassign [table $file 1 1] temperatures vectors
        sweep $file $temperatures -40 125 C
        foreach temperature $temperatures voltage [lindex $vectors 0] {
            if {$voltage <= 0} {
                measure::fail "$file: VREF $voltage V at $temperature C is not positive"
            }
            append text [format "%.6g %.10g\n" $temperature $voltage]
        }
        append text \n
    }
    write_file [file join $folder vref_temperature.dat] $text
    lassign [conditions [lindex $paths 0]] supply
    set samples [plural [llength $paths] sample]
    dict set figures vref_temperature [list "VREF from -40 to 125 C" tc $samples {*}[code_cells $paths] [join [list \
            [preamble vref_temperature "VREF against temperature, $corner, $supply V, $samples trimmed at 27 C"] \
            "set xlabel \"temperature (C)\"" \
            "set ylabel \"VREF (V)\"" \
            "set xrange \[-40:125\]" \
            "set format y \"%.4f\"" \
            "set key bottom center" \
            "plot [quoted [file join $folder vref_temperature.dat]] using 1:2 with lines lw 1 lc rgb \"$colour\" title [quoted $samples]"] \n]]

    # four output currents against temperature, every sample, one panel each
    set text ""
    set paths [runs iout 1]
    set currents {}
    foreach path $paths {
        set file [file join $path iout.dat]
        lassign [table $file 4 1] temperatures vectors
        sweep $file $temperatures -40 125 C
        foreach temperature $temperatures out0 [lindex $vectors 0] out1 [lindex $vectors 1] \
                out2 [lindex $vectors 2] out3 [lindex $vectors 3] {
            set row [list $temperature]
            foreach current [list $out0 $out1 $out2 $out3] {
                if {$current <= 0} {
                    measure::fail "$file: output current $current A at $temperature C does not sink"
                }
                lappend row [format %.8g [expr {1e6 * $current}]]
                lappend currents [expr {1e6 * $current}]
            }
            append text "[join $row " "]\n"
        }
        append text \n
    }
    set data [quoted [file join $folder iout_temperature.dat]]
    write_file [file join $folder iout_temperature.dat] $text
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    set pad [expr {0.05 * max($high - $low, 0.01)}]
    lassign [conditions [lindex $paths 0]] supply
    set samples [plural [llength $paths] sample]
    set lines [list \
            [preamble iout_temperature "IOUT0 to IOUT3 against temperature at 0.5 V, $corner, $supply V, $samples trimmed at 27 C" 2,2] \
            "set xrange \[-40:125\]" \
            [format "set yrange \[%.6g:%.6g\]" [expr {$low - $pad}] [expr {$high + $pad}]] \
            "set format y \"%.2f\"" \
            "set xlabel \"temperature (C)\"" \
            "set ylabel \"output current (uA)\"" \
            "unset key"]
    foreach output {0 1 2 3} {
        lappend lines "set title \"IOUT$output\"" \
                "plot $data using 1:[expr {$output + 2}] with lines lw 1 lc rgb \"$colour\" notitle"
    }
    lappend lines "unset multiplot"
    dict set figures iout_temperature [list "IOUT0 to IOUT3 from -40 to 125 C, each held at 0.5 V" iout $samples {*}[code_cells $paths] [join $lines \n]]

    # supply rejection of vref, nominal devices
    set path [lindex [runs psr 0] 0]
    set file [file join $path psr.dat]
    lassign [table $file 1 1] frequencies vectors
    sweep $file $frequencies 10 1e7 Hz
    if {[lindex $frequencies 0] <= 0} {
        measure::fail "$file: frequency [lindex $frequencies 0] Hz is not positive"
    }
    set text ""
    set psr_100 ""
    set previous_frequency ""
    foreach frequency $frequencies gain [lindex $vectors 0] {
        append text [format "%.10g %.8g\n" $frequency $gain]
        if {$psr_100 eq "" && $frequency >= 100} {
            if {$frequency == 100 || $previous_frequency eq ""} {
                set psr_100 $gain
            } else {
                set fraction [expr {(2 - log10($previous_frequency)) / (log10($frequency) - log10($previous_frequency))}]
                set psr_100 [expr {$previous_gain + $fraction * ($gain - $previous_gain)}]
            }
        }
        set previous_frequency $frequency
        set previous_gain $gain
    }
    write_file [file join $folder psr.dat] $text
    lassign [conditions $path] supply temperature
    dict set figures psr [list "PSR of VREF from 10 Hz to 10 MHz" psr "nominal devices" {*}[code_cells [list $path]] [join [list \
            [preamble psr "PSR of VREF, $corner, $supply V, $temperature C, nominal devices"] \
            "set logscale x" \
            "set xrange [decade_range 10 1e7]" \
            "set xtics [decade_tics 10 1e7]" \
            "set xlabel \"frequency (Hz)\"" \
            "set ylabel \"PSR (dB)\"" \
            "set key top left" \
            "set label 1 [quoted [format "%.1f dB at 100 Hz" $psr_100]] at 100,[format %.6g $psr_100] point pt 7 lc rgb \"$colour\" offset 1,1" \
            "plot [quoted [file join $folder psr.dat]] using 1:2 with lines lw 2 lc rgb \"$colour\" title \"VREF over VDD\""] \n]]

    # gain and phase of the three loops, each margin from loopgain.tcl
    set path [lindex [runs loops 0] 0]
    set pi [expr {acos(-1)}]
    set gain_plots {}
    set phase_plots {}
    set low ""
    set high ""
    foreach loop {brokaw cmfb v2i} {
        set file [file join $path loop_$loop.dat]
        lassign [table $file 1 2] frequencies vectors
        sweep $file $frequencies [lindex $frequencies 0] [lindex $frequencies end] Hz
        if {[lindex $frequencies 0] <= 0} {
            measure::fail "$file: frequency [lindex $frequencies 0] Hz is not positive"
        }
        if {[catch {exec [info nameofexecutable] [file join [file dirname [info script]] loopgain.tcl] $file $loop 2>@1} margins]} {
            regsub {\n?child process exited abnormally$} $margins "" margins
            measure::fail "loopgain.tcl: [lindex [split $margins \n] 0]"
        }
        if {![regexp -line "^pm_${loop}_deg = (\\S+)$" $margins -> margin]
                || ![regexp -line "^ugf_${loop}_hz = (\\S+)$" $margins -> crossing]} {
            measure::fail "loopgain.tcl: no margin of $loop in \"$margins\""
        }

        # unwrapped phase, as loopgain.tcl takes it
        set text ""
        set previous_phase ""
        foreach frequency $frequencies gain [lindex $vectors 0] {
            lassign $gain real imaginary
            set magnitude [expr {hypot($real, $imaginary)}]
            if {$magnitude == 0} {
                measure::fail "$file: zero loop gain at $frequency Hz"
            }
            set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
            if {$previous_phase ne ""} {
                set turn [expr {$phase - $previous_phase}]
                set phase [expr {$previous_phase + $turn - 360.0 * round($turn / 360.0)}]
            }
            set previous_phase $phase
            append text [format "%.10g %.8g %.8g\n" $frequency [expr {20 * log10($magnitude)}] $phase]
        }
        write_file [file join $folder loop_$loop.dat] $text
        if {$low eq "" || [lindex $frequencies 0] < $low} {
            set low [lindex $frequencies 0]
        }
        if {$high eq "" || [lindex $frequencies end] > $high} {
            set high [lindex $frequencies end]
        }

        set data [quoted [file join $folder loop_$loop.dat]]
        set label [format "%s, %.1f deg at %s" $loop $margin [frequency_text $crossing]]
        lappend gain_plots "$data using 1:2 with lines lw 2 title [quoted $label]"
        lappend phase_plots "$data using 1:3 with lines lw 2 notitle"
    }
    set low [expr {10 ** floor(log10($low) + 1e-9)}]
    set high [expr {10 ** ceil(log10($high) - 1e-9)}]
    lassign [conditions $path] supply temperature
    dict set figures loop_gain [list "gain and phase of the Brokaw, common-mode and converter loops in normal mode, with each phase margin" \
            loops "nominal devices" {*}[code_cells [list $path]] [join [list \
            "set logscale x" \
            "set xrange [decade_range $low $high]" \
            "set xtics [decade_tics $low $high]" \
            [preamble loop_gain "Loop gain in normal mode, $corner, $supply V, $temperature C, nominal devices" 2,1] \
            "set ylabel \"gain (dB)\"" \
            "set key top right title \"phase margin\"" \
            "plot [join $gain_plots {, }]" \
            "unset key" \
            "set xlabel \"frequency (Hz)\"" \
            "set ylabel \"phase (deg)\"" \
            "set ytics 90" \
            "plot [join $phase_plots {, }], -180 with lines lw 1 dt 2 lc rgb \"#808080\" notitle" \
            "unset multiplot"] \n]]

    # power-up, every sample
    set text ""
    set paths [runs startup 1]
    set end ""
    set settling {}
    foreach path $paths {
        set file [file join $path settle.dat]
        lassign [table $file 5 1] times vectors
        sweep $file $times 0 [lindex $times end] s 0
        foreach time $times vref [lindex $vectors 0] out0 [lindex $vectors 1] out1 [lindex $vectors 2] \
                out2 [lindex $vectors 3] out3 [lindex $vectors 4] {
            append text [format "%.8g %.8g %.8g %.8g %.8g %.8g\n" [expr {1e6 * $time}] $vref \
                    [expr {1e6 * $out0}] [expr {1e6 * $out1}] [expr {1e6 * $out2}] [expr {1e6 * $out3}]]
        }
        append text \n
        if {$end eq "" || [lindex $times end] < $end} {
            set end [lindex $times end]
        }
        if {[catch {exec [info nameofexecutable] [file join [file dirname [info script]] settle.tcl] $file $ramp 2>@1} printed]} {
            regsub {\n?child process exited abnormally$} $printed "" printed
            measure::fail "settle.tcl: [lindex [split $printed \n] 0]"
        }
        if {![regexp -line {^settle_us = (\S+)$} $printed -> time]} {
            measure::fail "settle.tcl: no settling time in \"$printed\""
        }
        lappend settling $time
    }
    set data [quoted [file join $folder powerup.dat]]
    write_file [file join $folder powerup.dat] $text
    lassign [conditions [lindex $paths 0]] supply temperature
    set samples [plural [llength $paths] sample]
    set settled [tcl::mathfunc::max {*}$settling]

    # the flat tail is cut at one and a half times the latest settling instant, in 10 us steps
    set shown [expr {min(1e6 * $end, 10 * ceil(0.15 * (1e6 * $ramp + $settled)))}]
    set lines [list \
            "set xrange \[0:[format %g $shown]\]" \
            "set arrow 1 from [format %g [expr {1e6 * $ramp}]], graph 0 to [format %g [expr {1e6 * $ramp}]], graph 1 nohead dt 2 lc rgb \"#808080\"" \
            [preamble powerup [format "Power-up from a %g us supply ramp to %s V, %s, %s C, %s, within 1 %% %.1f us after the ramp" \
                    [expr {1e6 * $ramp}] $supply $corner $temperature $samples $settled] 2,1] \
            "set ylabel \"VREF (V)\"" \
            "set key bottom right" \
            "plot $data using 1:2 with lines lw 1 lc rgb \"$colour\" title \"VREF\"" \
            "set xlabel \"time (us)\"" \
            "set ylabel \"output current (uA)\""]
    set outputs {}
    foreach output {0 1 2 3} {
        set title [expr {$output == 0 ? "title \"IOUT0 to IOUT3\"" : "notitle"}]
        lappend outputs "$data using 1:[expr {$output + 3}] with lines lw 1 lc rgb \"$colour\" $title"
    }
    lappend lines "plot [join $outputs {, }]" "unset multiplot"
    dict set figures powerup [list "VREF and IOUT0 to IOUT3 during and after a [format %g [expr {1e6 * $ramp}]] us supply ramp from 0 V" \
            startup $samples {*}[code_cells $paths] [join $lines \n]]

    # draw every figure in FOLDER, and copy them to DOC only when all are drawn
    # gnuplot only warns on empty or unusable data and still exits 0, so any output fails the figure.
    dict for {name figure} $figures {
        set script [file join $folder $name.gp]
        set png [file join $folder $name.png]
        file delete $png
        write_file $script "[lindex $figure end]\n"
        if {[catch {exec gnuplot $script 2>@1} output] || $output ne ""} {
            regsub {\n?child process exited abnormally$} $output "" output
            measure::fail "gnuplot $script: [lindex [split [string trim $output] \n] 0]"
        }
        if {![file isfile $png] || [file size $png] == 0} {
            measure::fail "$png: not written"
        }
        if {[file size $png] > $size_limit} {
            measure::fail "$png: [file size $png] bytes, over $size_limit"
        }
    }
    file mkdir $doc
    set rows {}
    dict for {name figure} $figures {
        file copy -force [file join $folder $name.png] [file join $doc $name.png]
        lassign $figure curve bench devices trim_v trim_i
        lappend rows "| $name.png | $curve | $bench | $devices | $trim_v | $trim_i |"
    }

    # caption file beside the figures
    if {[llength $names] == 0} {
        set blocks "every block from its schematic"
    } else {
        set blocks "[join $names { and }] from [expr {[llength $names] == 1 ? "its extracted layout" : "their extracted layouts"}]\
                and every other block from its schematic"
    }
    set images {}
    dict for {name figure} $figures {
        lappend images "!\[$name\]($name.png)" ""
    }
    write_file [file join $doc plots.md] [join [list \
            "# Datasheet curves" "" \
            "The curves are simulations of the sign-off configuration at the $corner corner, with $blocks.\
            They come from one run on [clock format [clock seconds] -format %Y-%m-%d] of" "" \
            "    $run" "" \
            "and scripts/plots.tcl drew each figure from the data files of that run (`make plots` does both).\
            A searched trim code is the one that the testbench's own search picked at 27 C, and a fixed code is set\
            in the testbench." "" \
            "| figure | curve | testbench | runs | TRIM_V | TRIM_I |" \
            "|---|---|---|---|---|---|" \
            {*}$rows "" {*}$images] \n]
    dict for {name figure} $figures {
        puts "[file join $doc $name.png] [file size [file join $doc $name.png]] bytes"
    }
}
