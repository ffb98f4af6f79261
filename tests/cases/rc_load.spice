* a resistor and capacitor in place of the rectifier, for the engine's hand check
.subckt rc_load RF OUT VSS
rshunt RF VSS 50k
cshunt RF VSS 40f
rout OUT VSS 1k
.ends
