#!/usr/bin/env tclsh
# usage: tclsh scripts/parse_check.tcl  (loads every block and the top level in ngspice at tt, exits 1 on any error)
set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set folder [file join $root build parse]
file mkdir $folder

set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ngbehavior=hsa"
puts $init "setcs sourcepath = ( \$sourcepath $root )"
foreach library [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $library"
}
close $init

set deck [open [file join $folder parse.sp] w]
puts $deck "punto-bias netlist load"
foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
    puts $deck ".lib [file join $models $file] $section"
}
puts $deck ".include [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi]"
# bias_top pulls in every leaf
puts $deck ".include [file join $root ip bias_top.sp]"
puts $deck ".include [file join $root ip bias_target.sp]"
puts $deck ".param vdd=3.3"
puts $deck "vdd vdd 0 {vdd}"
puts $deck "xdut vdd 0 o0 o1 o2 o3 atest 0 0 0 0 0 vdd 0 0 0 vdd bias_top"
foreach output {o0 o1 o2 o3} {
    puts $deck "v$output $output 0 0.5"
}
puts $deck "ratest atest 0 1g"
puts $deck ".control"
puts $deck "echo parse_check: loaded"
puts $deck "quit 0"
puts $deck ".endc"
puts $deck ".end"
close $deck

cd $folder
if {[catch {exec ngspice parse.sp < /dev/null 2>@1} output]} {
    puts $output
    puts "parse_check: ngspice failed"
    exit 1
}
set problems [regexp -all -line -inline {^.*(Error|error:|unknown subckt|Unknown|not found).*$} $output]
if {![string match "*parse_check: loaded*" $output]} {
    puts $output
    puts "parse_check: the deck did not load"
    exit 1
}
if {[llength $problems] > 0} {
    puts [join $problems \n]
    puts "parse_check: [llength $problems] netlist errors"
    exit 1
}
set included [regexp -all -line {^\.include ip/} [exec cat [file join $root ip bias_top.sp]]]
if {$included != [llength [glob [file join $root ip *.sp]]] - 2} {
    puts "parse_check: bias_top includes $included leaves, ip/ holds [llength [glob [file join $root ip *.sp]]] files"
    exit 1
}
puts "parse_check: bias_top and its $included leaves load"
