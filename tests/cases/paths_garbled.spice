* a network with a resistor that has lost its value
.subckt cell a b
Rw0 a a__m 1
Rw1 a__m a__n
Rw2 a__n a__b 2
.ends cell
