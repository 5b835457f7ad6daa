two copies of one cell, the netlist case of the contribution tool
.include cells.spice
Vdd vdd 0 3.3
Xdut vdd 0 pair
.end
