docmixfe conversion gain testbench for the model comparison
*==============================================================================
* conversion.sp    conversion gain of transistors or model, both ranges
*==============================================================================
@INCLUDES@
.include @ROOT@/bench/lib/lo_balun.sp
.include @ROOT@/bench/lib/if_load.sp

* ---- tone plan ------------------------------------------------------------------
* The tones sit on the 20 MHz grid, so each 50 ns window is coherent.
.param f_rf     = @FRF@
.param f_if     = 20e6
.param f_lo     = {f_rf - f_if}
.param vrf      = {2*sqrt(100*1e-3*pwr(10, -40/10))}
.param vlo      = {2*sqrt(100*1e-3*pwr(10, -3/10))}
.param level    = 1
.param tmax     = {1/(20*f_rf)}
.csparam tmax_c = {tmax}

* ---- sources ----------------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 sin(0 {vrf} {f_rf})
Rrf     rf_emf  rfin    50
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {f_lo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon tap                           lo_balun flo={f_lo}
Vtap    tap     0       0
Vgain   gain_drive 0    {level*vdd}
Rgain   gain_drive gain 1k

* ---- device under test and IF load --------------------------------------------------
@DUT@
Xload   ifp ifn 0                                   if_load

@OPTIONS@
.control
@PRELOAD@
set num_threads=1
save @SAVE@
tran 1p @TSTOP@ 0 $&tmax_c
write @NAME@_hi.raw

* A fresh circuit gives the low range a clean operating point.
alterparam level = 0
reset
save @SAVE@
tran 1p @TSTOP@ 0 $&tmax_c
write @NAME@_lo.raw
.endc
.end
