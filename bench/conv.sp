docmixfe conversion gain testbench
*==============================================================================
* conv.sp    conversion gain, gain step and power
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
* Every tone sits on the 20 MHz grid, so each 50 ns window is coherent.
.param frf     = 3.7e9
.param fif     = 20e6
.param flo     = {frf - fif}
.param prf_dbm = -40
.param plo_dbm = -3
.param vrf     = {2*sqrt(100*1e-3*pwr(10, prf_dbm/10))}
.param vlo     = {2*sqrt(100*1e-3*pwr(10, plo_dbm/10))}
.param tstop   = 200n
.param gain_level = 1
.param draw_low_range = 0
.param tmax    = {1/(20*frf)}
.csparam frf_c   = {frf}
.csparam flo_c   = {flo}
.csparam vrf_c   = {vrf}
.csparam vdd_c   = {vdd}
.csparam tstop_c = {tstop}
.csparam tmax_c  = {tmax}
.csparam draw_low_c = {draw_low_range}

* ---- sources ----------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 sin(0 {vrf} {frf})
Rrf     rf_emf  rfin    50
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {flo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon tap                           lo_balun flo={flo}
Vtap    tap     0       0
Vgain   gain_drive 0    {gain_level*vdd}
Rgain   gain_drive gain 1k

* ---- device under test and IF load ------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

* Trapezoidal steps held at tmax read the gain 0.03 dB closer to a run at half
* the step than gear with its own step control did, at 0.4 of its CPU time.
.options method=trap reltol=1e-4 trtol=1e4
.control
set num_threads=1
echo "frf = $&frf_c" > conv.par
echo "flo = $&flo_c" >> conv.par
echo "vrf_emf = $&vrf_c" >> conv.par
echo "vdd = $&vdd_c" >> conv.par

* Mismatch draws (every seed but the nominal 1) skip the low range, because
* the gain step is no mismatch row; --at draw_low_range=1 keeps it.
set run_low = "$&draw_low_c"
if $rndseed = 1
  set run_low = 1
end
echo "low_range = $run_low" >> conv.par

* high range
save v(ifp) v(ifn) v(lop) v(lon) v(xdut.lna_out) v(xdut.gp) v(xdut.gn) v(xdut.mixp) v(xdut.mixn) i(vsupply) i(vtap)
tran 1p $&tstop_c 0 $&tmax_c
write conv_hi.raw

* low range
if $run_low > 0.5
* A fresh circuit gives the operating point a clean start. After alter alone
* it started from the last transient point and fell back to a transient op.
alterparam gain_level = 0
reset
save v(ifp) v(ifn) v(lop) v(lon) v(xdut.lna_out) v(xdut.gp) v(xdut.gn) v(xdut.mixp) v(xdut.mixn) i(vsupply) i(vtap)
tran 1p $&tstop_c 0 $&tmax_c
write conv_lo.raw
end
.endc
.end
