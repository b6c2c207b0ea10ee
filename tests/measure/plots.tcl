proc plots_write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# wrdata rows of loop gain A / ((1 + jf/p1)(1 + jf/p2)), 20 points a decade
proc plots_loop {path gain pole1 pole2} {
    set lines {}
    for {set step -60} {$step <= 180} {incr step} {
        set frequency [expr {10 ** ($step / 20.0)}]
        set real [expr {1 - $frequency ** 2 / ($pole1 * $pole2)}]
        set imaginary [expr {$frequency * (1.0 / $pole1 + 1.0 / $pole2)}]
        set square [expr {$real ** 2 + $imaginary ** 2}]
        lappend lines [format "%.10e %.10e %.10e" $frequency [expr {$gain * $real / $square}] [expr {-$gain * $imaginary / $square}]]
    }
    plots_write $path $lines
}

# the deck's corner line and fixed codes, and the codes that a search printed
proc plots_run {path codes} {
    plots_write $path/run.sp [list "* run at tt, 3.3 V, 27 C" ".param tvcode=8 ticode=8 ten=0"]
    plots_write $path/run.log [list "No. of Data Rows : 67" {*}$codes]
}

# a run tree as signoff sim leaves it, two samples where the bench has samples
proc plots_tree {folder} {
    set spec [file join $folder runs spec]
    foreach netlist {amp_main bgr_core bias.schematic sinks.schematic} {
        plots_write $folder/runs/netlists/$netlist.spice [list "* $netlist"]
    }
    foreach sample {1 2} {
        plots_run $spec/tc/tt_sample_$sample [list "trim_v_code = [expr {6 + $sample}]"]
        plots_run $spec/iout/tt_sample_$sample [list "trim_v_code = [expr {6 + $sample}]" "trim_i_code = 9"]
        plots_run $spec/startup/tt_sample_$sample {}
        set vref_lines {}
        set iout_lines {}
        for {set step 0} {$step <= 66} {incr step} {
            set temperature [expr {-40 + 2.5 * $step}]
            lappend vref_lines [format "%g %.10e" $temperature [expr {1.042 + 1e-4 * $sample - 1e-7 * ($temperature - 25) ** 2}]]
            set row {}
            foreach output {0 1 2 3} {
                lappend row $temperature [format %.10e [expr {20e-6 * (1 + 1e-3 * ($output - $sample) + 1e-5 * ($temperature - 27))}]]
            }
            lappend iout_lines [join $row " "]
        }
        plots_write $spec/tc/tt_sample_$sample/tc.dat $vref_lines
        plots_write $spec/iout/tt_sample_$sample/iout.dat $iout_lines

        set settle_lines {}
        for {set step 0} {$step <= 220} {incr step} {
            set time [expr {0.5e-6 * $step}]
            set row [list $time [format %.10e [expr {1.042 * (1 - exp(-$time / 5e-6))}]]]
            foreach output {0 1 2 3} {
                lappend row $time [format %.10e [expr {20e-6 * (1 - exp(-$time / (6e-6 + 1e-6 * $output)))}]]
            }
            lappend settle_lines [join $row " "]
        }
        plots_write $spec/startup/tt_sample_$sample/settle.dat $settle_lines
    }

    # psr of -97 dB with a zero at 10 kHz, 10 points a decade from 1 Hz
    set psr_lines {}
    for {set step 0} {$step <= 70} {incr step} {
        set frequency [expr {10 ** ($step / 10.0)}]
        lappend psr_lines [format "%.10e %.10e" $frequency [expr {-97 + 10 * log10(1 + ($frequency / 1e4) ** 2)}]]
    }
    plots_write $spec/psr/tt/psr.dat $psr_lines
    plots_run $spec/psr/tt [list "trim_v_code = 7"]
    plots_run $spec/loops/tt {}

    plots_loop $spec/loops/tt/loop_brokaw.dat 1e4 400 2e7
    plots_loop $spec/loops/tt/loop_cmfb.dat 1e3 20 1e6
    plots_loop $spec/loops/tt/loop_v2i.dat 1e3 700 3e6
}

proc plots_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set plots_names {vref_temperature iout_temperature psr loop_gain powerup}
set plots_good $scratch/plots_good
plots_tree $plots_good

# known small data set
set name "plots known data set"
lassign [run plots.tcl [list $plots_good $scratch/plots_doc tt "test run"]] code output error_text
if {$code != 0} {
    outcome $name 0 "exit $code, $error_text"
} else {
    set problems {}
    foreach figure $plots_names {
        set png $scratch/plots_doc/$figure.png
        if {![file isfile $png]} {
            lappend problems "no $figure.png"
            continue
        }
        set channel [open $png rb]
        set signature [read $channel 8]
        close $channel
        if {$signature ne "\x89PNG\r\n\x1a\n" || [file size $png] >= 100000} {
            lappend problems "$figure.png is no PNG under 100 kB"
        }
    }
    if {[llength [split [string trim $output] \n]] != [llength $plots_names]} {
        lappend problems "printed \"$output\""
    }
    if {![file isfile $scratch/plots_doc/plots.md]} {
        lappend problems "no plots.md"
    } else {
        set caption [plots_text $scratch/plots_doc/plots.md]
        if {[string first "\n    test run\n" $caption] < 0} {
            lappend problems "plots.md does not name the run"
        }
        if {[string first "with amp_main and bgr_core from their extracted layouts and every other block" $caption] < 0} {
            lappend problems "plots.md does not name the extracted blocks"
        }
        if {[string first "| vref_temperature.png | VREF from -40 to 125 C | tc | 2 samples | 7 to 8, searched | 8, fixed |" $caption] < 0} {
            lappend problems "plots.md has no row of vref_temperature.png with the codes of both samples"
        }
    }
    if {[string first "-97.0 dB at 100 Hz" [plots_text $plots_good/psr.gp]] < 0} {
        lappend problems "psr.gp has no label of -97.0 dB at 100 Hz"
    }
    if {[string first "within 1 % 31.4 us after the ramp" [plots_text $plots_good/powerup.gp]] < 0} {
        lappend problems "powerup.gp does not give the slowest output's settling, 9 us ln(100) - 10 us"
    }
    if {[llength [regexp -all -inline {\n\n} [plots_text $plots_good/vref_temperature.dat]]] != 2} {
        lappend problems "vref_temperature.dat does not hold two samples"
    }
    outcome $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

# refusals, each on its own copy of the tree, and none leaves a figure
proc plots_refuse {name change {corner tt}} {
    global scratch plots_good
    set folder $scratch/plots_case
    set doc $scratch/plots_case_doc
    file delete -force $folder $doc
    file copy $plots_good $folder
    foreach drawn [glob -nocomplain -directory $folder *.png *.dat *.gp] {
        file delete $drawn
    }
    apply [list {folder} $change] $folder
    refuse $name plots.tcl [list $folder $doc $corner "test run"]
    outcome "$name leaves no figure" [expr {[llength [glob -nocomplain -directory $doc *]] == 0}] \
            "wrote [glob -nocomplain -directory $doc *]"
}

plots_refuse "plots missing sample file" {
    file delete $folder/runs/spec/tc/tt_sample_2/tc.dat
}
plots_refuse "plots garbled line" {
    set channel [open $folder/runs/spec/iout/tt_sample_1/iout.dat a]
    puts $channel "1.3e+02 2.0e-05 1.3e+02 2.0e-05 1.3e+02 2.O-05 1.3e+02 2.0e-05"
    close $channel
}
plots_refuse "plots zero-byte file" {
    close [open $folder/runs/spec/psr/tt/psr.dat w]
}
plots_refuse "plots psr sweep short of 10 MHz" {
    set channel [open $folder/runs/spec/psr/tt/psr.dat]
    set lines [lrange [split [string trim [read $channel]] \n] 0 60]
    close $channel
    plots_write $folder/runs/spec/psr/tt/psr.dat $lines
}
plots_refuse "plots missing loop run" {
    file delete -force $folder/runs/spec/loops
}
plots_refuse "plots settle column missing" {
    set channel [open $folder/runs/spec/startup/tt_sample_1/settle.dat]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        lappend lines [join [lrange $line 0 7] " "]
    }
    close $channel
    plots_write $folder/runs/spec/startup/tt_sample_1/settle.dat $lines
}
plots_refuse "plots no corner line" {
    plots_write $folder/runs/spec/psr/tt/run.sp [list "* run at" ".param tvcode=8 ticode=8"]
}
plots_refuse "plots no trim code" {
    plots_write $folder/runs/spec/loops/tt/run.sp [list "* run at tt, 3.3 V, 27 C" ".param ten=0"]
}
plots_refuse "plots no netlists" {
    file delete -force $folder/runs/netlists
}
plots_refuse "plots no samples at the corner" {} slow_cold
refuse "plots no run name" plots.tcl [list $plots_good $scratch/plots_doc tt]
