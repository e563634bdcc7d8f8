* a resistor to ground that is no floating-node tie
.subckt cell a b
Rw0 a a__m 1
Rw1 a__m 0 50
.ends cell
