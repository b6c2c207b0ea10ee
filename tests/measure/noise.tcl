# noise.tcl on rawfiles that tests/cases/noise/make_cases.tcl writes into the scratch folder
# Rawfiles are not committed. The synthetic ones are typed out here, and the divider's
# comes from ngspice itself, so a change of ngspice's format shows up as a failure.
set noise_cases [file join $scratch noise]
file mkdir $noise_cases [file join $scratch noise_run]
set noise_generator [file join $root tests cases noise make_cases.tcl]
if {[catch {exec [info nameofexecutable] $noise_generator $noise_cases} message]} {
    outcome "noise cases written" 0 $message
}
if {[catch {exec [info nameofexecutable] $noise_generator -ngspice [file join $scratch noise_run] $noise_cases} message]} {
    outcome "noise divider run by ngspice" 0 $message
}

# 4kT of 500 ohm at 27 C, with ngspice's Boltzmann constant
set divider [expr {4 * 1.38064852e-23 * 300.15 * 500}]
set quiet {negative_lf_uv 0 0 negative_hf_uv 0 0 negative_sources 0 0}

# known answers: bands 0.1 to 10 Hz and 10 Hz to 100 kHz, spot at 1 kHz
expect "noise white source" noise.tcl [list $noise_cases/white.raw] [list \
        noise_lf_uv [expr {sqrt(1e-14 * 9.9) * 1e6}] 1e-4 \
        noise_hf_uv [expr {sqrt(1e-14 * 99990) * 1e6}] 1e-3 \
        noise_1khz_nv 100 1e-3 {*}$quiet]
expect "noise flicker, OSDI names, band edges and 1 kHz between points" noise.tcl [list $noise_cases/flicker.raw] [list \
        noise_lf_uv [expr {sqrt(1e-10 * log(100)) * 1e6}] 1e-3 \
        noise_hf_uv [expr {sqrt(1e-10 * log(1e4)) * 1e6}] 1e-3 \
        noise_1khz_nv [expr {sqrt(1e-13) * 1e9}] 1e-2 {*}$quiet]
expect "noise sources summed, wrong totals and a repeated name" noise.tcl [list $noise_cases/devices.raw] [list \
        noise_lf_uv [expr {sqrt(6e-14 * 9.9 + 1e-10 * log(100)) * 1e6}] 0.03 \
        noise_hf_uv [expr {sqrt(6e-14 * 99990 + 1e-10 * log(1e4)) * 1e6}] 0.1 \
        noise_1khz_nv 400 0.5 {*}$quiet]
expect "noise negative switch source kept and shown" noise.tcl [list $noise_cases/negative.raw] [list \
        noise_lf_uv [expr {sqrt(8e-15 * 9.9) * 1e6}] 1e-4 \
        noise_hf_uv [expr {sqrt(8e-15 * 99990) * 1e6}] 1e-3 \
        noise_1khz_nv [expr {sqrt(8e-15) * 1e9}] 1e-3 \
        negative_lf_uv [expr {sqrt(2e-15 * 9.9) * 1e6}] 1e-4 \
        negative_hf_uv [expr {sqrt(2e-15 * 99990) * 1e6}] 1e-3 \
        negative_sources 1 0]
expect "noise ngspice divider" noise.tcl [list $noise_cases/ngspice_divider.raw] [list \
        noise_lf_uv [expr {sqrt($divider * 9.9) * 1e6}] 1e-5 \
        noise_hf_uv [expr {sqrt($divider * 99990) * 1e6}] 1e-3 \
        noise_1khz_nv [expr {sqrt($divider) * 1e9}] 1e-3 {*}$quiet]
expect "noise relative name in SIGNOFF_DIR" noise.tcl white.raw [list \
        noise_lf_uv [expr {sqrt(1e-14 * 9.9) * 1e6}] 1e-4 \
        noise_hf_uv [expr {sqrt(1e-14 * 99990) * 1e6}] 1e-3 \
        noise_1khz_nv 100 1e-3 {*}$quiet] $noise_cases

# refusals
close [open $scratch/zero_bytes.raw w]
refuse "noise missing file" noise.tcl [list $noise_cases/absent.raw]
refuse "noise zero-byte file" noise.tcl [list $scratch/zero_bytes.raw]
refuse "noise garbled value" noise.tcl [list $noise_cases/garbled.raw]
refuse "noise nan" noise.tcl [list $noise_cases/nan.raw]
refuse "noise value missing" noise.tcl [list $noise_cases/truncated.raw]
refuse "noise variable out of order" noise.tcl [list $noise_cases/bad_variable.raw]
refuse "noise sources half of onoise_spectrum" noise.tcl [list $noise_cases/spectrum_doubled.raw]
refuse "noise no onoise_spectrum" noise.tcl [list $noise_cases/no_spectrum.raw]
refuse "noise name of no device" noise.tcl [list $noise_cases/orphan.raw]
refuse "noise band not covered" noise.tcl [list $noise_cases/from_1hz.raw]
refuse "noise densities not squared" noise.tcl [list $noise_cases/square_root.raw]
refuse "noise integrated plot" noise.tcl [list $noise_cases/integrated.raw]
refuse "noise complex values" noise.tcl [list $noise_cases/complex.raw]
refuse "noise wrdata table" noise.tcl [list $cases/ngspice_tc.txt]
refuse "noise no argument" noise.tcl {}
refuse "noise two arguments" noise.tcl [list $noise_cases/white.raw $noise_cases/white.raw]
