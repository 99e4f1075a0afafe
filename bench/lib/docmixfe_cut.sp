*==============================================================================
* docmixfe_cut.sp    top level opened for loop and gate probes
*==============================================================================
* Same instances as circuit/docmixfe.sp, with the common-mode loop cut between
* the error amplifier output (ea_out) and the load gates (vcmfb), the quad
* gates brought out, and the S2D and its peaking inductors on their own supply
* pin (vdd_s2d). Keep the two files in step.
.subckt docmixfe_cut rfin lop lon ifp ifn gain iref vdd vss ea_out vcmfb gp gn vdd_s2d

Xbias   iref vbn vgq vdd vss                        bias
Xlna    rfin lna_out vbn vdd vss                    lna
Xs2d    lna_out gp gn pkp pkn gain vgq vdd_s2d vss  s2d
Xpeakp  vdd_s2d pkp                                 ind_q10 lval=4n
Xpeakn  vdd_s2d pkn                                 ind_q10 lval=4n
Xmixer  gp gn lop lon mixp mixn vcmfb vdd vss       mixer
Xcmfb   mixp mixn ea_out vbn vdd vss                cmfb
Xcomp   vcmfb mixp mixn vss                         cm_comp
Xbuffer mixp mixn ifp ifn vdd vss                   buffer

.ends docmixfe_cut
