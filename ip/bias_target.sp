* trim targets, read at the pin at 27 C
* vref_target is the zero-TC VREF as the tester reads it through the isolator and the pad.
* signoff sim of the tc testbench with TRIM_V held at codes 5 to 10 (--at tvfix, --schematic,
* nominal devices, before the core was drawn), interpolated between codes, puts the least
* box TC at 1.0429 V on vb at all three corners; the 1 Mohm isolator into the 1 Gohm
* voltmeter reads 1 mV lower.
.param vref_target=1.0419
.param iout_target=20u
