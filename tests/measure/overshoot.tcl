# known answers: a second-order step overshoots by exp(-pi zeta / sqrt(1 - zeta^2))
set answer [expr {100 * exp(-acos(-1) * 0.5 / sqrt(1 - 0.25))}]
expect "overshoot rising step, zeta 0.5" overshoot.tcl [list $cases/step_rising.txt 10e-6] \
        [list overshoot_pct $answer 0.1]
set answer [expr {100 * exp(-acos(-1) * 0.3 / sqrt(1 - 0.09))}]
expect "overshoot falling step, zeta 0.3" overshoot.tcl [list $cases/step_falling.txt 10e-6] \
        [list overshoot_pct $answer 0.1]
expect "overshoot single pole" overshoot.tcl [list $cases/step_single_pole.txt 10e-6] \
        [list overshoot_pct 0 1e-9]
expect "overshoot named figure" overshoot.tcl [list $cases/step_single_pole.txt 10e-6 miller_step_overshoot_pct] \
        [list miller_step_overshoot_pct 0 1e-9]

# refusals
refuse "overshoot missing file" overshoot.tcl [list $cases/absent.txt 10e-6]
refuse "overshoot garbled line" overshoot.tcl [list $cases/step_garbled.txt 10e-6]
refuse "overshoot no step" overshoot.tcl [list $cases/step_flat.txt 10e-6]
refuse "overshoot T0 after the data" overshoot.tcl [list $cases/step_rising.txt 1]
refuse "overshoot T0 with a suffix" overshoot.tcl [list $cases/step_rising.txt 10u]
refuse "overshoot two signals" overshoot.tcl [list $cases/settle_fast_slow.txt 1e-6]
refuse "overshoot bad figure name" overshoot.tcl [list $cases/step_rising.txt 10e-6 9bad]
