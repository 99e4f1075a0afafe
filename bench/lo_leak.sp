docmixfe LO-to-RF isolation testbench
*==============================================================================
* lo_leak.sp    LO power reaching the RF source
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
.param frf     = 3.7e9
.param fif     = 20e6
.param flo     = {frf - fif}
.param plo_dbm = -3
.param vlo     = {2*sqrt(100*1e-3*pwr(10, plo_dbm/10))}
.param tstop   = 100n
.param tmax    = {1/(20*flo)}
.csparam flo_c   = {flo}
.csparam vlo_c   = {vlo}
.csparam tstop_c = {tstop}
.csparam tmax_c  = {tmax}

* ---- sources ----------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Rrf     rfin    0       50
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {flo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon 0                             lo_balun flo={flo}
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- device under test and IF load ------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

* Trapezoidal steps held at tmax, as in the conversion testbench.
.options method=trap reltol=1e-4 trtol=1e4
.control
set num_threads=1
echo "flo = $&flo_c" > lo_leak.par
echo "vlo_emf = $&vlo_c" >> lo_leak.par
save v(rfin) v(lop) v(lon)
tran 1p $&tstop_c 0 $&tmax_c
write lo_leak.raw
.endc
.end
