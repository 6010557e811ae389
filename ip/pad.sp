* Nunap bond pad
.subckt pad outer inner vss
* package model, plain elements by definition
Lbond outer bond 0.4n
Rbond bond inner 0.2
Cpad inner vss 60f
.ends pad
