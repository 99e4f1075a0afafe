*==============================================================================
* docmixfe.sp    receive front end top level
*==============================================================================
.subckt docmixfe rfin lop lon ifp ifn gain iref vdd vss

* ---- bias -------------------------------------------------------------------
Xbias   iref vbn vgq vdd vss                        bias

* ---- RF path ----------------------------------------------------------------
Xlna    rfin lna_out vbn vdd vss                    lna
Xs2d    lna_out gp gn pkp pkn gain vgq vdd vss      s2d
Xpeakp  vdd pkp                                     ind_q10 lval=4n
Xpeakn  vdd pkn                                     ind_q10 lval=4n

* ---- mixer core and common mode ---------------------------------------------
Xmixer  gp gn lop lon mixp mixn vcmfb vdd vss       mixer
Xcmfb   mixp mixn vcmfb vbn vdd vss                 cmfb
Xcomp   vcmfb mixp mixn vss                         cm_comp

* ---- IF buffer --------------------------------------------------------------
Xbuffer mixp mixn ifp ifn vdd vss                   buffer

.ends docmixfe
