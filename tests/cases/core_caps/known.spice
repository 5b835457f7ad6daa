* section_core netlist written for the test, with known sums per node
.subckt other mi so
Cw0 mi so 1e-12
.ends other
.subckt section_core vdd vss mi mo si so xapm_lp xaps_lp
X0 mo mi vdd vdd sg13_hv_pmos w=1u l=1u
Cw0 mi vss 2.0e-15
Cw1 mi mo 0.5e-15
Cw2 si vss 1.5e-15
Cw3 mo vss 3.0e-15
Cw4 so vss 7.5e-15
Cw5 mo so 0.25e-15
Cw6 xapm_lp vdd 10e-15
Cw7 xaps_lp vdd 9e-15
Rfloat0 vss 0 1e15
.ends section_core
