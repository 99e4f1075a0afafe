*==============================================================================
* if_load.sp    IF output load, 1 kohm differential
*==============================================================================
.subckt if_load ifp ifn vss
R1 ifp ifn 1k
C1 ifp vss 1p
C2 ifn vss 1p
.ends if_load
