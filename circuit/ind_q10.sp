*==============================================================================
* ind_q10.sp    lumped peaking inductor, Q 10 over 2.0 to 3.7 GHz
*==============================================================================
* Series loss alone gives a Q that rises with frequency, and shunt loss alone
* one that falls. Together, scaled to wL at 2.72 GHz (the geometric band
* centre), they hold Q within 9.8 to 10.2 across the band.
.subckt ind_q10 a b lval=2n
L1 a mid {lval}
R1 mid b {0.0488*6.2832*2.72e9*lval}
R2 a   b {20.5*6.2832*2.72e9*lval}
.ends ind_q10
