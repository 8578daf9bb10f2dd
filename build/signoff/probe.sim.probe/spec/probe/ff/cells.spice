* The cells of bench probe
* bias
.subckt bias vdd vss en
R1 en vss 1k
.ends bias
