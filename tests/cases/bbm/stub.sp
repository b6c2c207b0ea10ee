* the gate nets of tmux, where the events testbench reads them, driven from the case's sources
vdd vdd 0 3.3
.subckt gates a b c d
egv gv 0 a 0 1
egvb gvb 0 b 0 1
egc gc 0 c 0 1
egcp gcp 0 d 0 1
.ends gates
.subckt top a b c d
xtmux a b c d gates
.ends top
xdut sgv sgvb sgc sgcp top
