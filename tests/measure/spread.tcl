# known answers: mean 1.8, sample sigma sqrt(16.3 / 4)
expect "spread highest last" spread.tcl [list $cases/spread_rising.txt max] \
        {count 5 0 worst 4 0 mean 1.8 1e-6 sigma 2.018663 1e-5}
expect "spread highest first" spread.tcl [list $cases/spread_falling.txt max] \
        {count 5 0 worst 4 0 mean 1.8 1e-6 sigma 2.018663 1e-5}
expect "spread lowest first" spread.tcl [list $cases/spread_rising.txt min] \
        {count 5 0 worst -1 0 mean 1.8 1e-6 sigma 2.018663 1e-5}
expect "spread lowest last" spread.tcl [list $cases/spread_falling.txt min] \
        {count 5 0 worst -1 0 mean 1.8 1e-6 sigma 2.018663 1e-5}
expect "spread relative name in SIGNOFF_DIR" spread.tcl [list spread_rising.txt max] \
        {count 5 0 worst 4 0 mean 1.8 1e-6 sigma 2.018663 1e-5} $cases

# trim codes: mean 8, sigma sqrt(2), so 8 +- 5.66 stays inside 0 to 15
set codes [list count 6 0 mean 8 1e-6 sigma [expr {sqrt(2)}] 1e-5 lowest 6 0 highest 10 0 \
        low_4sigma [expr {8 - 4 * sqrt(2)}] 1e-5 high_4sigma [expr {8 + 4 * sqrt(2)}] 1e-4 inside_4sigma 1 0]
expect "spread codes lowest first" spread.tcl [list $cases/spread_codes_rising.txt code] $codes
expect "spread codes highest first" spread.tcl [list $cases/spread_codes_falling.txt code] $codes
set sigma [expr {sqrt(0.8)}]
expect "spread codes reach below 0" spread.tcl [list $cases/spread_codes_low.txt code] \
        [list count 6 0 mean 2 1e-6 sigma $sigma 1e-5 lowest 1 0 highest 3 0 \
                low_4sigma [expr {2 - 4 * $sigma}] 1e-5 high_4sigma [expr {2 + 4 * $sigma}] 1e-5 inside_4sigma 0 0]
expect "spread codes reach above 15" spread.tcl [list $cases/spread_codes_high.txt code] \
        [list count 6 0 mean 14 1e-6 sigma $sigma 1e-5 lowest 13 0 highest 15 0 \
                low_4sigma [expr {14 - 4 * $sigma}] 1e-4 high_4sigma [expr {14 + 4 * $sigma}] 1e-4 inside_4sigma 0 0]

# refusals
close [open $scratch/zero_bytes.txt w]
refuse "spread missing file" spread.tcl [list $cases/absent.txt max]
refuse "spread zero-byte file" spread.tcl [list $scratch/zero_bytes.txt max]
refuse "spread file without data" spread.tcl [list $cases/empty.txt max]
refuse "spread garbled value" spread.tcl [list $cases/spread_garbled.txt max]
refuse "spread nan" spread.tcl [list $cases/spread_nan.txt min]
refuse "spread two columns" spread.tcl [list $cases/box_rising.txt max]
refuse "spread one sample" spread.tcl [list $cases/spread_one.txt max]
refuse "spread code between steps" spread.tcl [list $cases/spread_codes_half.txt code]
refuse "spread code above 15" spread.tcl [list $cases/spread_codes_over.txt code]
refuse "spread code below 0" spread.tcl [list $cases/spread_codes_negative.txt code]
refuse "spread unknown kind" spread.tcl [list $cases/spread_rising.txt worst]
refuse "spread no kind" spread.tcl [list $cases/spread_rising.txt]
refuse "spread no argument" spread.tcl {}
