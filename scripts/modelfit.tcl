# fitting and comparison steps of scripts/model.tcl, kept apart so that tests/measure can call them

namespace eval modelfit {}

# numeric rows of an ngspice wrdata file with exactly COLUMNS columns
proc modelfit::read_table {path columns} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        if {[llength $row] != $columns} {
            error "$path:$number: [llength $row] columns, expected $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# least squares: each row holds the regressors and then the observation
proc modelfit::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {$size < 1 || [llength $rows] < $size} {
        error "least squares: [llength $rows] rows for $size unknowns"
    }

    # normal equations, columns scaled to unit size so that mixed units stay well conditioned
    set scale [lrepeat $size 0.0]
    foreach row $rows {
        if {[llength $row] != $size + 1} {
            error "least squares: rows of unequal length"
        }
        for {set i 0} {$i < $size} {incr i} {
            set value [expr {abs(double([lindex $row $i]))}]
            if {$value > [lindex $scale $i]} {
                lset scale $i $value
            }
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        if {[lindex $scale $i] == 0.0} {
            error "least squares: regressor $i is zero on every row"
        }
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach row $rows {
        set y [expr {double([lindex $row end])}]
        for {set i 0} {$i < $size} {incr i} {
            set xi [expr {double([lindex $row $i]) / [lindex $scale $i]}]
            for {set j 0} {$j < $size} {incr j} {
                set xj [expr {double([lindex $row $j]) / [lindex $scale $j]}]
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $xi * $xj}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $xi * $y}]
        }
    }

    # gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "least squares: the regressors are not independent"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i] / [lindex $scale $i]}]
    }
    return $result
}

# value of column COLUMN on the row whose first column is AT (within 1e-6)
proc modelfit::value_at {rows at column} {
    foreach row $rows {
        if {abs([lindex $row 0] - $at) < 1e-6} {
            return [lindex $row $column]
        }
    }
    error "no row at $at"
}

# ngspice pwl() text of a table, for a source that follows temperature
proc modelfit::pwl {node xs ys} {
    set points {}
    foreach x $xs y $ys {
        lappend points [format %.6g $x] [format %.9e $y]
    }
    return "pwl(v($node), [join $points {, }])"
}

# largest relative error in percent over pairs of model and reference values
proc modelfit::worst_error {pairs} {
    if {[llength $pairs] == 0} {
        error "worst error: nothing to compare"
    }
    set worst -1.0
    foreach pair $pairs {
        lassign $pair model reference
        if {![string is double -strict $model] || ![string is double -strict $reference] || $reference == 0.0} {
            error "worst error: cannot compare $model with $reference"
        }
        set error [expr {100.0 * abs($model / $reference - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}
