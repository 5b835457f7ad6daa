.subckt cell vdd vss
XM1 d g vdd vdd sg13_hv_pmos w=24u l=1u
XM2 g g vss vss sg13_hv_nmos w=8u l=2u
.ends cell
.subckt pair vdd vss
Xm vdd vss cell
Xs vdd vss cell
.ends pair
