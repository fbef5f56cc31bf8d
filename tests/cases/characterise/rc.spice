* RC of 1 ns driven by a 1 ps ramp at 0.1 ns
Vin in 0 pwl(0 0 0.1n 0 0.101n 1 10n 1)
Rload in out 1k
Cload out 0 1p
.end
