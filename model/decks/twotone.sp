docmixfe model two-tone record
*==============================================================================
* twotone.sp    model IIP2 and IIP3 from two tone levels
*==============================================================================
.include @ROOT@/bench/lib/lo_balun.sp
.include @ROOT@/bench/lib/if_load.sp

* ---- tone plan ------------------------------------------------------------------
* Tones at flo + 15 and flo + 35 MHz put IM2 at 20 MHz and IM3 at 5 and
* 55 MHz, all on the 5 MHz grid, so each 200 ns window is coherent.
.param vdd      = @VDD@
.param f_lo     = @FLO@
.param f_low    = {f_lo + 15e6}
.param f_high   = {f_lo + 35e6}
.param ptone    = -45
.param vtone    = {2*sqrt(100*1e-3*pwr(10, ptone/10))}
.param vlo      = {2*sqrt(100*1e-3*pwr(10, -3/10))}
.param level    = @LEVEL@
.param tmax     = @TMAX@
.csparam tmax_c = {tmax}

* ---- sources ----------------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vlow    rf_emf  tone_mid dc 0 sin(0 {vtone} {f_low})
Vhigh   tone_mid 0      dc 0 sin(0 {vtone} {f_high})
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

* ---- record filter --------------------------------------------------------------
* A fourth-order Butterworth low-pass at 400 MHz, flat within 0.02 dB up to
* 200 MHz, keeps the LO products out of the record. Sampled on the simulator's
* uneven steps, they would otherwise spread into the weak IF lines.
Eprobe  probe_in 0      ifp ifn 2
Rprobe  probe_in probe_1 1k
Lprobe1 probe_1 probe_2 304.54n
Cprobe2 probe_2 0       0.73522p
Lprobe3 probe_2 probe_out 735.22n
Cprobe4 probe_out 0     0.30454p
Rload   probe_out 0     1k

* The 20 MHz IM2 line lies 80 to 120 dB under the tones. trtol holds every step
* at tmax, because uneven steps spread the strong lines into the weak ones,
* and the tolerances lie far below those of the transistor benches. Gear at 20
* steps an RF period left a floor about 95 dB under the tones, which broke the
* IM2 slope of draws above +50 dBm; trapezoidal steps read as gear at 40 steps
* within 0.2 dB, in half the time.
.options method=trap reltol=1e-6 vntol=1e-10 abstol=1e-15 trtol=1e4 itl4=100

.control
pre_osdi @OSDI@
set num_threads=1
@RUNS@
.endc
.end
