#!/usr/bin/env tclsh
# usage: tclsh scripts/model.tcl  (command bench model: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set by signoff)
set root [pwd]
source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

proc fail {message} {
    puts stderr "model: [lindex [split $message \n] 0]"
    exit 1
}

# errors of the reading and fitting steps end the bench as a failure
proc checked {args} {
    if {[catch {uplevel 1 $args} result]} {
        fail $result
    }
    return $result
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$env($name): no such file"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} {
    fail "SIGNOFF_VDD is not a number: $vdd"
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# temperature grid of every sweep, -40 to 125 C in 1 C steps, so that 27 C is a point
set temperatures {}
for {set step 0} {$step <= 165} {incr step} {
    lappend temperatures [expr {-40.0 + $step}]
}
set t0 27.0

proc bits {code} {
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 3) & 1}]]
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "$path: cannot open"
    }
    set text [read $channel]
    close $channel
    return $text
}

# nodeset hints of the whole-circuit benches, for the instances and nets of a block deck
proc hints {instances nets} {
    global root
    set kept {}
    foreach line [split [read_file [file join $root benches dut.sp]] \n] {
        if {![string match .nodeset* $line]} {
            continue
        }
        foreach {whole path value} [regexp -all -inline {v\(xdut\.([^)]+)\)=(\S+)} $line] {
            set first [lindex [split $path .] 0]
            if {[lsearch -exact $instances $first] >= 0 || [lsearch -exact $nets $path] >= 0} {
                lappend kept "v($path)=$value"
            }
        }
    }
    set text ""
    foreach {a b c d} $kept {
        append text ".nodeset [string trim [join [list $a $b $c $d]]]\n"
    }
    return $text
}

# one ngspice run in the bench folder; its own failure lines and a failed operating point stop the bench
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o $log $deck < /dev/null >& [file join $folder $name.out]} message]
    cd $here
    if {![file exists $log]} {
        fail "$name: ngspice wrote no log ($message)"
    }
    set output [read_file $log]
    # signoff does not judge the logs of a command bench, so a solver that fell back
    # to a transient operating point, or any error, fails the bench here
    foreach line [split $output \n] {
        if {[string match -nocase "*transient op*" $line] || [regexp {(?i)^\s*error|\merror:} $line]
                || [string match "model: *" $line]} {
            fail "$name: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        fail "$name: ngspice stopped: $message (see $log)"
    }
    return $output
}

# the core must hold its operating point at every point of a sweep
proc check_core {name rows} {
    foreach row $rows {
        lassign $row scale vref pg cm
        if {abs($cm - $vref) > 0.1 || $vref < 0.9 || $vref > 1.2} {
            fail "$name: the core is off its operating point (vref $vref V, collector mean $cm V, at row $scale)"
        }
    }
}

set head_lines [list ".include $header" ".include $netlist"]

# closed reference
set reference_blocks {
xbias bias_main bias_cm bias_v2i bias_su vdd 0 bias
xcore vref ca cb cm pg tie tv0 tv1 tv2 tv3 vdd 0 bgr_core
xamp ca cb vref tie bias_main vdd 0 amp_main
xcmfb cm cm vref pg kick bias_cm vdd 0 cmfb_amp
xstart pg vref kick tie bias_su vdd 0 startup
}
set reference_hints [hints {xbias xcore xamp xcmfb xstart} {vref ca cb cm pg kick tie bias_main bias_cm bias_v2i bias_su}]

# the core is swept up from -40 C by continuation, because a fresh operating point
# fails between 20 and 35 C at slow_cold; the middle code runs again at the far end
# of the 2.7 to 3.6 V range for the supply term
set far_supply [expr {$vdd < 3.15 ? 3.6 : 2.7}]
set reference_rows {}
foreach {code supply} [list 0 $vdd 15 $vdd 8 $vdd 8 $far_supply] {
    set name reference_${code}_[string map {. v} $supply]
    lassign [bits $code] b0 b1 b2 b3
    set text "punto-bias model, closed reference at trim_v code $code and $supply V\n[join $head_lines \n]\n"
    append text "vsupply vdd 0 $supply\n"
    append text "vtv0 tv0 0 [expr {$b0 * $supply}]\nvtv1 tv1 0 [expr {$b1 * $supply}]\n"
    append text "vtv2 tv2 0 [expr {$b2 * $supply}]\nvtv3 tv3 0 [expr {$b3 * $supply}]\n"
    append text $reference_blocks $reference_hints
    append text ".control\nset wr_singlescale\ndc temp -40 125 1\nwrdata $name.dat v(vref) v(pg) v(cm)\n.endc\n.end\n"
    simulate $name $text
    set rows [checked modelfit::read_table [file join $folder $name.dat] 4]
    check_core $name $rows
    if {[llength $rows] != [llength $temperatures]} {
        fail "$name: [llength $rows] points, expected [llength $temperatures]"
    }
    foreach row $rows temperature $temperatures {
        lassign $row scale vref pg
        if {abs($scale - $temperature) > 1e-6} {
            fail "$name: row at $scale C, expected $temperature C"
        }
        lappend reference_rows [list $code $temperature $supply $vref]
        if {$code == 8 && $supply == $vdd} {
            lappend forced_vref $vref
            lappend forced_pg $pg
        }
    }
}

# L from the two supplies at code 8, then the rest at the corner's supply:
# VREF = V0 + V0_STEP code + (S0 + S_STEP code) dT + C dT^2 + L (VDD - VDD0)
set far {}
set equations {}
foreach row $reference_rows {
    lassign $row code temperature supply vref
    if {$supply != $vdd} {
        lappend far $vref
        continue
    }
    if {$code == 8} {
        lappend near $vref
    }
    set dt [expr {$temperature - $t0}]
    lappend equations [list 1.0 $code $dt [expr {$code * $dt}] [expr {$dt * $dt}] $vref]
}
set total 0.0
foreach a $near b $far {
    set total [expr {$total + ($b - $a) / ($far_supply - $vdd)}]
}
set supply_slope [expr {$total / [llength $near]}]
lassign [checked modelfit::least_squares $equations] v0 v0_step s0 s_step curvature

# converter, VREF and pg forced to the reference's at code 8, the PTAT leg on and off
set text "punto-bias model, converter and sinks with VREF and pg forced\n[join $head_lines \n]\n"
append text "vsupply vdd 0 {vdd}\n.param ptat=1 ti=0\n"
append text "btemp tnode 0 v=temper\nrtemp tnode 0 1meg\nvptat ptatn 0 {ptat}\n"
append text "bvref vref 0 v=[checked modelfit::pwl tnode $temperatures $forced_vref]\n"
append text "bpg pg 0 v=v(ptatn)*[checked modelfit::pwl tnode $temperatures $forced_pg]+(1-v(ptatn))*v(vdd)\n"
append text "vti0 ti0 0 {ti*vdd}\nvti1 ti1 0 {ti*vdd}\nvti2 ti2 0 {ti*vdd}\nvti3 ti3 0 {ti*vdd}\n"
append text {
xbias bias_main bias_cm bias_v2i bias_su vdd 0 bias
xv2iamp fb vref gate bias_v2i vdd 0 v2i_amp
xv2i gate fb ti0 ti1 ti2 ti3 pg iref vdd 0 v2i
viref iref irefs 0
xsinks irefs iout0 iout1 iout2 iout3 copy vdd 0 sinks
vcopy copy 0 0.5
vh0 iout0 0 0.5
vh1 iout1 0 0.5
vh2 iout2 0 0.5
vh3 iout3 0 0.5
}
append text [hints {xbias} {bias_main bias_cm bias_v2i bias_su}]
append text ".nodeset v(fb)=1.04 v(gate)={vdd-1.3} v(iref)=0.8\n"
append text ".control\nset wr_singlescale\n"
foreach case {{0 1} {15 1} {0 0} {15 0}} {
    lassign $case code ptat
    set level [expr {$code == 15 ? 1 : 0}]
    append text "alterparam ti=$level\nalterparam ptat=$ptat\nreset\ndc temp -40 125 1\n"
    append text "let out0 = -i(vh0)\nlet out1 = -i(vh1)\nlet out2 = -i(vh2)\nlet out3 = -i(vh3)\n"
    append text "wrdata converter_${code}_$ptat.dat v(vref) i(viref) out0 out1 out2 out3\n"
}
append text ".endc\n.end\n"
simulate converter $text

foreach case {{0 1} {15 1} {0 0} {15 0}} {
    lassign $case code ptat
    set rows [checked modelfit::read_table [file join $folder converter_${code}_$ptat.dat] 7]
    if {[llength $rows] != [llength $temperatures]} {
        fail "converter_${code}_$ptat: [llength $rows] points, expected [llength $temperatures]"
    }
    foreach row $rows {
        if {[lindex $row 2] < 1e-6 || [lindex $row 2] > 1e-4} {
            fail "converter_${code}_$ptat: iref [lindex $row 2] A at [lindex $row 0] C is off its range"
        }
    }
    set converter($code,$ptat) $rows
}

# rI(code_i, T) = (R_MAIN + R_UNIT (15 - code_i)) (1 + A1 dT + A2 dT^2), from the leg alone
set r15 [expr {[checked modelfit::value_at $converter(15,0) $t0 1] / [checked modelfit::value_at $converter(15,0) $t0 2]}]
set r0 [expr {[checked modelfit::value_at $converter(0,0) $t0 1] / [checked modelfit::value_at $converter(0,0) $t0 2]}]
set r_main $r15
set r_unit [expr {($r0 - $r15) / 15.0}]
set equations {}
foreach code {0 15} nominal [list $r0 $r15] {
    foreach row $converter($code,0) {
        set dt [expr {[lindex $row 0] - $t0}]
        lappend equations [list $dt [expr {$dt * $dt}] [expr {[lindex $row 1] / [lindex $row 2] / $nominal - 1.0}]]
    }
}
lassign [checked modelfit::least_squares $equations] a1 a2

# I_ptat(T) = IP0 + IP1 dT + IP2 dT^2, the difference the PTAT leg makes
set equations {}
foreach code {0 15} {
    foreach on $converter($code,1) off $converter($code,0) {
        set dt [expr {[lindex $on 0] - $t0}]
        lappend equations [list 1.0 $dt [expr {$dt * $dt}] [expr {[lindex $on 2] - [lindex $off 2]}]]
    }
}
lassign [checked modelfit::least_squares $equations] ip0 ip1 ip2

# k_mirror(T) = K0 (1 + K1 dT + K2 dT^2), outputs at 0.5 V
set equations {}
foreach code {0 15} {
    foreach row $converter($code,1) {
        set dt [expr {[lindex $row 0] - $t0}]
        set mean [expr {([lindex $row 3] + [lindex $row 4] + [lindex $row 5] + [lindex $row 6]) / 4.0}]
        lappend equations [list 1.0 $dt [expr {$dt * $dt}] [expr {$mean / [lindex $row 2]}]]
    }
}
lassign [checked modelfit::least_squares $equations] k0 k1 k2
set k1 [expr {$k1 / $k0}]
set k2 [expr {$k2 / $k0}]

# whole circuit: both trims searched at 27 C on the pin, then normal mode from -40 C up
set top {}
foreach line [split [read_file [file join $root ip bias_top.sp]] \n] {
    if {![string match -nocase .include* [string trim $line]]} {
        lappend top $line
    }
}
set text "punto-bias model, whole circuit at the searched trim codes\n[join $head_lines \n]\n"
append text "[join $top \n]\n"
append text ".include [file join $root ip bias_target.sp]\n"
append text ".param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 vforce=0.5 rforce=1e15\n"
append text "vdd vdd 0 {vdd}\n"
foreach part {mode fixture dut} {
    append text ".include [file join $root benches $part.sp]\n"
}

# one trim search at 27 C on the last 16 points of a sweep that starts at -40 C
proc search {sweep error trim code} {
    return "dc $sweep 0 15 1 temp -40 27 16.75
let err = $error
let offstate = abs(v(xdut.cm) - v(xdut.vref))
let best = 1e9
let k = 64
while k < 80
  if offstate\[k\] > 0.1
    echo \"model: collector mean off vref during the $trim search\"
  end
  if err\[k\] < best
    let best = err\[k\]
    let $code = k - 64
  end
  let k = k + 1
end
"
}

append text "
.control
let best = 1e9
let k = 0
let vcode = -1
let icode = -1

* vref search at 27 C, read on the pin
* Both searches reach 27 C from -40 C in four steps, each step sweeping the
* codes, because a fresh operating point at 27 C fails on some circuits at slow_cold.
[search vtvcode {abs(v(pad) - v(vtarget))} trim_v vcode]alterparam tvcode = \$&vcode

* current search on the copy, pin forced to 0.5 V
alterparam tsel = 1
alterparam rforce = 1
reset
[search vticode {abs(-i(vforce) - v(itarget))} trim_i icode]alterparam ticode = \$&icode

"
append text {* normal mode from -40 C up
alterparam ten = 0
alterparam tsel = 0
alterparam vforce = 0
reset
set wr_singlescale
dc temp -40 125 1
let out0 = -i(vh0)
let out1 = -i(vh1)
let out2 = -i(vh2)
let out3 = -i(vh3)
wrdata circuit.dat v(xdut.vref) v(xdut.pg) v(xdut.cm) out0 out1 out2 out3
echo "searched codes $&vcode $&icode"
.endc
.end
}
set output [simulate circuit $text]
if {![regexp -line {^searched codes (\d+) (\d+)$} $output -> trim_v trim_i]} {
    fail "circuit: the trim search printed no codes"
}
set circuit [checked modelfit::read_table [file join $folder circuit.dat] 8]
if {[llength $circuit] != [llength $temperatures]} {
    fail "circuit: [llength $circuit] points, expected [llength $temperatures]"
}
check_core circuit $circuit

# the model at the corner's parameters and the transistors' codes
set parameters [list T0 $t0 VDD0 $vdd V0 $v0 V0_STEP $v0_step S0 $s0 S_STEP $s_step C $curvature L $supply_slope \
    R_MAIN $r_main R_UNIT $r_unit A1 $a1 A2 $a2 IP0 $ip0 IP1 $ip1 IP2 $ip2 K0 $k0 K1 $k1 K2 $k2]
set overrides {}
foreach {name value} $parameters {
    if {![string is double -strict $value] || $value != $value} {
        fail "the fit gave no number for $name"
    }
    lappend overrides "    .$name\([format %.9e $value]\)"
}
set channel [open [file join $folder bias_parameters.svh] w]
puts $channel [join $overrides ",\n"]
close $channel

set target_text [read_file [file join $root ip bias_target.sp]]
if {![regexp -line {^\.param\s+vref_target\s*=\s*(\S+)} $target_text -> vref_target]
        || ![regexp -line {^\.param\s+iout_target\s*=\s*(\S+?)u?$} $target_text -> iout_micro]} {
    fail "ip/bias_target.sp: no vref_target or iout_target"
}
set iout_target [expr {$iout_micro * 1e-6}]
set program [file join $folder bias_eval.vvp]
if {[catch {exec iverilog -g2012 -I $folder -o $program \
        [file join $root model bias_model.sv] [file join $root model bias_eval.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $program +trim_v=$trim_v +trim_i=$trim_i +vdd=$vdd \
        +vref_target=$vref_target +iout_target=$iout_target 2>@1} evaluation]} {
    fail "vvp: $evaluation"
}
set channel [open [file join $folder bias_eval.log] w]
puts $channel $evaluation
close $channel

set model_points {}
foreach {whole temperature vref current} [regexp -all -line -inline {^point (\S+) (\S+) (\S+)$} $evaluation] {
    dict set model_points [expr {double($temperature)}] $current
}
foreach name {model_trim_v_code model_trim_i_code iout_drift_pct vref_tc_ppm} {
    if {![regexp -line "^$name = (\\S+)\$" $evaluation -> value] || ![string is double -strict $value]} {
        fail "vvp printed no $name"
    }
    set figure($name) $value
}

# transistors against the model at -40, 27 and 125 C, every output
set pairs {}
foreach temperature {-40.0 27.0 125.0} {
    if {![dict exists $model_points $temperature]} {
        fail "vvp printed no point at $temperature C"
    }
    set current [dict get $model_points $temperature]
    foreach column {4 5 6 7} {
        lappend pairs [list $current [checked modelfit::value_at $circuit $temperature $column]]
    }
}
set worst [checked modelfit::worst_error $pairs]

foreach {name value} $parameters {
    puts "parameter $name [format %.6e $value]"
}
puts "trim_v_code = $trim_v"
puts "trim_i_code = $trim_i"
puts "model_trim_v_code = $figure(model_trim_v_code)"
puts "model_trim_i_code = $figure(model_trim_i_code)"
puts "iout_err_pct = [format %.4f $worst]"
puts "iout_drift_pct = $figure(iout_drift_pct)"
puts "vref_tc_ppm = $figure(vref_tc_ppm)"
