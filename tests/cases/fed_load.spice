* the hand-check load with a current source feeding OUT, so that the load draws more than RF gives
.subckt fed_load RF OUT VSS
rshunt RF VSS 50k
cshunt RF VSS 40f
ifeed VSS OUT dc 10u
.ends
