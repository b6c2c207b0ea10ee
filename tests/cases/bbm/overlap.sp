* as gaps_40_30, but at 300 us the vref path starts to close 2 ns after the copy path starts to open
vgv sgv 0 pwl 0 3.3 180u 3.3 180.01u 0 200.03u 0 200.04u 3.3 280u 3.3 280.01u 0 300.002u 0 300.012u 3.3
vgvb sgvb 0 pwl 0 0 180u 0 180.01u 3.3 200.03u 3.3 200.04u 0 280u 0 280.01u 3.3 300.002u 3.3 300.012u 0
vgc sgc 0 pwl 0 0 180.04u 0 180.05u 3.3 200u 3.3 200.01u 0 280.04u 0 280.05u 3.3 300u 3.3 300.01u 0
vgcp sgcp 0 pwl 0 3.3 180.04u 3.3 180.05u 0 200u 0 200.01u 3.3 280.04u 3.3 280.05u 0 300u 0 300.01u 3.3
