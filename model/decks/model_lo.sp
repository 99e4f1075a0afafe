docmixfe model LO drive
*==============================================================================
* model_lo.sp    model on the LO balun, LO alone
*==============================================================================
.include @ROOT@/bench/lib/lo_balun.sp
.include @ROOT@/bench/lib/if_load.sp

.param vdd  = @VDD@
.param f_lo = @FLO@
.param vlo  = {2*sqrt(100*1e-3*pwr(10, -3/10))}

* ---- sources ------------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Rrf     rfin    0       50
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {f_lo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon tap                           lo_balun flo={f_lo}
Vtap    tap     0       0
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- model and IF load ----------------------------------------------------------
Nmodel  rfin lop lon ifp ifn gain iref vdd 0        docmixfe_model
Xload   ifp ifn 0                                   if_load
@MODEL@

.control
pre_osdi @OSDI@
set num_threads=1
save v(lop) v(lon)
tran 1p @TSTOP@ 0 @TMAX@
write @RAW@
.endc
.end
