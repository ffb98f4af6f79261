* a fixed rin and cin in place of the rectifier, for the match bench's hand check
.subckt rc_fixed RF OUT VSS
rshunt RF VSS 18k
cshunt RF VSS 180f
rout OUT VSS 1k
.ends
