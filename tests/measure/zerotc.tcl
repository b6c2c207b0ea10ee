# zerotc.tcl on families of VREF curves written here
set zerotc_folder [file join $scratch zerotc]
file mkdir $zerotc_folder

# VREF bowed about 42.5 C, the middle of the range, with a slope that crosses zero at code zero
proc zerotc_curve {code zero {temperatures {}}} {
    if {$temperatures eq ""} {
        for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
            lappend temperatures $temperature
        }
    }
    set path [file join $::zerotc_folder curve_${zero}_${code}_[llength $temperatures].txt]
    set channel [open $path w]
    foreach temperature $temperatures {
        set offset [expr {$temperature - 42.5}]
        puts $channel "$temperature [expr {1.2 * (1 + 8e-6 * ($code - $zero) * $offset - 4e-8 * $offset ** 2)}]"
    }
    close $channel
    return $path
}

# arguments for codes FIRST to LAST, pin rising or falling 6.4 mV a code
proc zerotc_arguments {codes zero direction} {
    set arguments {}
    foreach code $codes {
        lappend arguments $code [expr {1.0 + $direction * 0.0064 * $code}] [zerotc_curve $code $zero]
    }
    return $arguments
}

# box tc of the curve at code zero
set spread [expr {1.2 * 4e-8 * 82.5 ** 2}]
set squares 0.0
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    set squares [expr {$squares + ($temperature - 42.5) ** 2}]
}
set mean [expr {1.2 * (1 - 4e-8 * $squares / 34)}]
set least [expr {$spread / ($mean * 165) * 1e6}]

expect "zerotc zero between codes, pin rising" zerotc.tcl [zerotc_arguments {4 5 6 7 8 9} 6.37 1] \
        [list zero_tc_code 6.37 0.002 zero_tc_ppm $least 0.01 vref_target_v [expr {1.0 + 0.0064 * 6.37}] 2e-5]
expect "zerotc zero between codes, pin falling" zerotc.tcl [zerotc_arguments {5 6 7 8 9 10} 8.81 -1] \
        [list zero_tc_code 8.81 0.002 zero_tc_ppm $least 0.01 vref_target_v [expr {1.0 - 0.0064 * 8.81}] 2e-5]
expect "zerotc codes given downward" zerotc.tcl [zerotc_arguments {9 8 7 6 5 4} 6.37 1] \
        [list zero_tc_code 6.37 0.002 zero_tc_ppm $least 0.01 vref_target_v [expr {1.0 + 0.0064 * 6.37}] 2e-5]
expect "zerotc three codes" zerotc.tcl [zerotc_arguments {6 7 8} 7.5 1] \
        [list zero_tc_code 7.5 0.002 zero_tc_ppm $least 0.01 vref_target_v [expr {1.0 + 0.0064 * 7.5}] 2e-5]

# refusals
set garbled [file join $zerotc_folder garbled.txt]
set channel [open $garbled w]
puts $channel "-40 1.2\n-35 1.2x\n-30 1.2"
close $channel
set coarse [zerotc_curve 8 7.5 {-40 0 40 80 125}]
refuse "zerotc two codes" zerotc.tcl [zerotc_arguments {6 7} 6.5 1]
refuse "zerotc code given twice" zerotc.tcl [concat [zerotc_arguments {6 7 8} 7.5 1] [zerotc_arguments {7} 7.5 1]]
refuse "zerotc codes with a gap" zerotc.tcl [zerotc_arguments {5 6 8} 6.5 1]
refuse "zerotc least at the first code" zerotc.tcl [zerotc_arguments {4 5 6 7} 3.5 1]
refuse "zerotc least at the last code" zerotc.tcl [zerotc_arguments {4 5 6 7} 7.0 1]
refuse "zerotc garbled file" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 8 1.05 $garbled]]
refuse "zerotc missing file" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 8 1.05 [file join $zerotc_folder absent.txt]]]
refuse "zerotc other temperatures" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 8 1.05 $coarse]]
refuse "zerotc pin not a number" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 8 1.05V [zerotc_curve 8 7.5]]]
refuse "zerotc code out of range" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 16 1.05 [zerotc_curve 16 7.5]]]
refuse "zerotc file missing from the last code" zerotc.tcl [concat [zerotc_arguments {6 7} 7.5 1] [list 8 1.05]]
