# target.tcl refuses what it cannot run, before any simulation
refuse "target two codes only" target.tcl {--codes 9,10}
refuse "target codes past 15" target.tcl {--codes 12,16}
refuse "target codes garbled" target.tcl {--codes 4-10}
refuse "target unknown option" target.tcl {--samples 20}
refuse "target option without value" target.tcl {--corner}
