*==============================================================================
* ind_q10.sp    lumped peaking inductor, Q 10 at 2.85 GHz
*==============================================================================
* Series loss only, so Q rises with frequency (8.1 at 2.0 GHz, 13 at 3.7 GHz).
.subckt ind_q10 a b lval=2n
L1 a mid {lval}
R1 mid b {2*3.14159265*2.85e9*lval/10}
.ends ind_q10
