*==============================================================================
* probes.inc    device under test with held LO pins and forcing probes
*==============================================================================

* ---- supply, bias and RF source ------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 ac 0
Rrf     rf_emf  rfin    50
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- held LO pins --------------------------------------------------------------
Vhold_p lop     0       dc 0 ac 0
Vhold_n lon     0       dc 0 ac 0

* ---- current probes at the mixer outputs and the IF ----------------------------
Imix_p  0       xdut.mixp dc 0 ac 0
Imix_n  0       xdut.mixn dc 0 ac 0
Iout_p  0       ifp     dc 0 ac 0
Iout_n  0       ifn     dc 0 ac 0

* ---- quad forcing --------------------------------------------------------------
* The gates and outputs of the device's own quad are forced through switched
* resistors for the DC sweeps, so a mismatch draw keeps its own quad. Each gate
* drive returns its current into VGQ, so the mismatched gate resistors pull no
* DC out of it while the gates are forced.
Vdiff   gate_diff 0     dc 0
Egate_p force_gp xdut.vgq gate_diff 0 0.5
Egate_n force_gn xdut.vgq gate_diff 0 -0.5
Rgate_p force_gp xdut.gp 1e12
Rgate_n force_gn xdut.gn 1e12
Vout_p  force_mp 0      dc 0.6
Vout_n  force_mn 0      dc 0.6
Rout_p  force_mp xdut.mixp 1e12
Rout_n  force_mn xdut.mixn 1e12

* ---- device under test, IF load and a load copy for its admittance ------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load
Icopy_p 0       copy_p  dc 0 ac 0
Icopy_n 0       copy_n  dc 0 ac 0
Xcopy   copy_p copy_n 0                             if_load
Rcopy   copy_n  0       1e12
