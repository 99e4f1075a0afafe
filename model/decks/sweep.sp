docmixfe model gain compression
*==============================================================================
* sweep.sp    model conversion gain against input level, one tone
*==============================================================================
.include @ROOT@/bench/lib/lo_balun.sp
.include @ROOT@/bench/lib/if_load.sp

.param vdd      = @VDD@
.param f_rf     = @FRF@
.param f_lo     = {f_rf - 20e6}
.param ptone    = -40
.param vtone    = {2*sqrt(100*1e-3*pwr(10, ptone/10))}
.param vlo      = {2*sqrt(100*1e-3*pwr(10, -3/10))}
.param level    = @LEVEL@
.param tmax     = @TMAX@
.csparam tmax_c = {tmax}

* ---- sources ----------------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 sin(0 {vtone} {f_rf})
Rrf     rf_emf  rfin    50
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {f_lo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon tap                           lo_balun flo={f_lo}
Vtap    tap     0       0
Vgain   gain_drive 0    {level*vdd}
Rgain   gain_drive gain 1k

* ---- model and IF load ----------------------------------------------------------
Nmodel  rfin lop lon ifp ifn gain iref vdd 0        docmixfe_model
Xload   ifp ifn 0                                   if_load
@MODEL@

.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15 trtol=1e4 itl4=100

.control
pre_osdi @OSDI@
set num_threads=1
@RUNS@
.endc
.end
