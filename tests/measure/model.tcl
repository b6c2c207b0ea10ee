# fitting steps of scripts/model.tcl, called directly
source [file join $root scripts modelfit.tcl]

# small wrdata tables, written to the scratch folder
set model_cases [file join $scratch model]
file mkdir $model_cases
foreach {name text} {
    reference " -4.0000000000e+01  1.0462368067e+00  1.9426583778e+00  1.0489395670e+00 \n 2.7000000000e+01  1.0488585918e+00  1.8173062007e+00  1.0517801236e+00 \n 1.2500000000e+02  1.0497897578e+00  1.6311980330e+00  1.0529146478e+00 \n"
    short_row " -4.0000000000e+01  1.0462368067e+00  1.9426583778e+00  1.0489395670e+00 \n 2.7000000000e+01  1.0488585918e+00  1.8173062007e+00 \n"
    not_a_number " -4.0000000000e+01  1.0462368067e+00  nan  1.0489395670e+00 \n"
    garbled "Error: no such vector out0\n"
    empty ""
} {
    set channel [open [file join $model_cases $name.dat] w]
    puts -nonewline $channel [subst -nocommands -novariables $text]
    close $channel
}

proc model_close {name got expected tolerance} {
    outcome $name [expr {[string is double -strict $got] && abs($got - $expected) <= $tolerance}] \
        "got $got, expected $expected +- $tolerance"
}

proc model_refuses {name script} {
    outcome $name [catch {uplevel 1 $script}] "no error"
}

# a bandgap-like parabola comes back term by term
set rows {}
foreach temperature {-40 -10 27 60 125} {
    set dt [expr {$temperature - 27.0}]
    lappend rows [list 1.0 $dt [expr {$dt * $dt}] [expr {1.04 + 5e-5 * $dt - 1.1e-6 * $dt * $dt}]]
}
lassign [modelfit::least_squares $rows] a b c
model_close "least squares constant" $a 1.04 1e-9
model_close "least squares slope" $b 5e-5 1e-12
model_close "least squares curvature" $c -1.1e-6 1e-13

# integer regressors, as trim codes are, must not divide as integers
set rows {}
foreach code {0 15 8} supply {0 0 -0.6} {
    lappend rows [list 1 $code $supply [expr {1.0 + 0.0065 * $code + 3e-5 * $supply}]]
}
lappend rows [list 1 8 0 [expr {1.0 + 0.0065 * 8}]]
lassign [modelfit::least_squares $rows] a b c
model_close "least squares integer codes, constant" $a 1.0 1e-9
model_close "least squares integer codes, step" $b 0.0065 1e-10
model_close "least squares integer codes, supply" $c 3e-5 1e-9

model_refuses "least squares refuses dependent regressors" {
    modelfit::least_squares {{1 2 3} {2 4 5} {3 6 7}}
}
model_refuses "least squares refuses too few rows" {
    modelfit::least_squares {{1 2 3 4}}
}
model_refuses "least squares refuses a zero regressor" {
    modelfit::least_squares {{1 0 3} {2 0 5}}
}

# wrdata tables
set rows [modelfit::read_table [file join $model_cases reference.dat] 4]
outcome "table rows" [expr {[llength $rows] == 3}] "[llength $rows] rows"
model_close "table value at 27 C" [modelfit::value_at $rows 27 1] 1.0488585918 1e-12
model_close "table value at 125 C" [modelfit::value_at $rows 125 2] 1.6311980330 1e-12
model_refuses "table has no row at 28 C" {modelfit::value_at $rows 28 1}
foreach case {short_row not_a_number garbled empty missing} {
    model_refuses "table $case refused" {modelfit::read_table [file join $model_cases $case.dat] 4}
}
model_refuses "table with too few columns asked" {modelfit::read_table [file join $model_cases reference.dat] 3}

# the worst error is the largest either way, in either order
model_close "worst error, larger second" [modelfit::worst_error {{1.01 1.0} {0.97 1.0}}] 3.0 1e-9
model_close "worst error, larger first" [modelfit::worst_error {{0.97 1.0} {1.01 1.0}}] 3.0 1e-9
model_close "worst error is relative to the transistors" [modelfit::worst_error {{22e-6 20e-6}}] 10.0 1e-9
model_refuses "worst error of nothing" {modelfit::worst_error {}}
model_refuses "worst error against zero" {modelfit::worst_error {{1.0 0.0}}}
model_refuses "worst error of a word" {modelfit::worst_error {{abc 1.0}}}

# temperature-following source
outcome "pwl text" [expr {[modelfit::pwl tnode {-40 27} {1.0 1.5}] eq "pwl(v(tnode), -40, 1.000000000e+00, 27, 1.500000000e+00)"}] \
    [modelfit::pwl tnode {-40 27} {1.0 1.5}]

# the bench needs signoff's environment
refuse "model without signoff's environment" model.tcl {}
