* suitebiquad top level
.subckt biquad INP INN OUTP OUTN CLK RSTN VDDA VDDD VSS

* input pins to the phase generator
* A clock pin with only a gate on it is a sub-picosecond node behind any real
* source, and ngspice stopped at clock edges with "timestep too small" there.
cw_clk CLK VSS 20f $ estimated wire load, CLK pin to clkgen
cw_rstn RSTN VSS 20f $ estimated wire load, RSTN pin to clkgen

* phase generator
xclk CLK RSTN phi1 phi1d phi2 phi2d phi1b phi1db phi2b phi2db rst rstb VDDD VSS clkgen

* first integrator, outputs V1P and V1N valid in phase 2
xcore1 s1p s1n v1p v1n vcmo1 vcmi1 VDDA VSS core

* second integrator, filter outputs valid in phase 2
xcore2 s2p s2n OUTP OUTN vcmo2 vcmi2 VDDA VSS core

* capacitors and switches
xsc INP INN s1p s1n v1p v1n s2p s2n OUTP OUTN vcmo1 vcmi1 vcmo2 vcmi2
+ phi1 phi1d phi2 phi2d phi1b phi1db phi2b phi2db rst rstb VDDD VSS swcap

.ends biquad
