docmixfe two-tone intercept testbench
*==============================================================================
* twotone.sp    IIP2 and IIP3 from two tone levels, high range
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
* Tones at flo + 15 and flo + 35 MHz put IM2 at 20 MHz and IM3 at 5 and
* 55 MHz, all on the 5 MHz grid, so each 200 ns window is coherent.
.param frf      = 3.7e9
.param fif      = 20e6
.param flo      = {frf - fif}
* At 34 dB of gain (fast_cold, 3.7 GHz) -30 dBm tones compress the IF, so the
* upper level stays 20 dB under the lowest IIP3.
.param ptone_a  = -45
.param ptone_b  = -35
.param ptone    = {ptone_a}
.param tones    = 2
.param levels   = 2
.param plo_dbm  = -3
.param vtone    = {2*sqrt(100*1e-3*pwr(10, ptone/10))}
.param vlo      = {2*sqrt(100*1e-3*pwr(10, plo_dbm/10))}
.param tstop    = 600n
.param tramp    = 150n
.param tmax     = {1/(20*frf)}
.param tol_rel  = 1e-5
.param tol_vn   = 1e-8

* worst-case balun, lo_imbal = 1 and lo_skew = 1 give a balanced one
.param lo_imbal = 1.18
.param lo_skew  = 17n

* common-mode current into each mixer output
.param icm      = 0

.csparam flo_c     = {flo}
.csparam ptone_a_c = {ptone_a}
.csparam ptone_b_c = {ptone_b}
.csparam tones_c   = {tones}
.csparam levels_c  = {levels}
.csparam icm_c     = {icm}
.csparam tstop_c   = {tstop}
.csparam tmax_c    = {tmax}
.csparam tol_rel_c = {tol_rel}
.csparam tol_vn_c  = {tol_vn}

* ---- supply and bias ---------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- tones under a raised-cosine envelope ------------------------------------
* Switched on at once, the tones leave a differential offset in the AC-coupled
* buffer that decays over about 0.4 us and mixes with the 20 MHz common mode
* into a false IM2 line. Each tone therefore rises as (1 - cos(pi t/tramp))/2
* over tramp. The envelope is built from sine sources alone, its two
* sidebands at f +- 1/(2 tramp) cancelled at tramp by delayed copies, because
* a multiplying source halved the time step.
.param flow     = {flo + 15e6}
.param fhigh    = {flo + 35e6}
.param fside    = {1/(2*tramp)}
.param alow     = {vtone*min(tones, 1)}
.param ahigh    = {vtone*max(tones - 1, 0)}
Vlow1   rf_emf  low1    dc 0 sin(0 {alow/2} {flow})
Vlow2   low1    low2    dc 0 sin(0 {alow/2} {flow} {tramp} 0 {360*flow*tramp})
Vlow3   low2    low3    dc 0 sin(0 {-alow/4} {flow + fside})
Vlow4   low3    low4    dc 0 sin(0 {alow/4} {flow + fside} {tramp} 0 {360*(flow + fside)*tramp})
Vlow5   low4    low5    dc 0 sin(0 {-alow/4} {flow - fside})
Vlow6   low5    high1   dc 0 sin(0 {alow/4} {flow - fside} {tramp} 0 {360*(flow - fside)*tramp})
Vhigh1  high1   high2   dc 0 sin(0 {ahigh/2} {fhigh})
Vhigh2  high2   high3   dc 0 sin(0 {ahigh/2} {fhigh} {tramp} 0 {360*fhigh*tramp})
Vhigh3  high3   high4   dc 0 sin(0 {-ahigh/4} {fhigh + fside})
Vhigh4  high4   high5   dc 0 sin(0 {ahigh/4} {fhigh + fside} {tramp} 0 {360*(fhigh + fside)*tramp})
Vhigh5  high5   high6   dc 0 sin(0 {-ahigh/4} {fhigh - fside})
Vhigh6  high6   0       dc 0 sin(0 {ahigh/4} {fhigh - fside} {tramp} 0 {360*(fhigh - fside)*tramp})
Rrf     rf_emf  rfin    50

* ---- LO, -3 dBm available ----------------------------------------------------
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {flo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in lop lon tap                           lo_balun flo={flo} imbal={lo_imbal} lskew={lo_skew}
Vtap    tap     0       0

* ---- common-mode injection ---------------------------------------------------
* Equal 20 MHz currents into both mixer outputs stand in for the quad's own
* common-mode IM2, so the differential they leave is the common-mode path alone.
Icm_p   xdut.mixp 0     dc 0 sin(0 {icm} {fif})
Icm_n   xdut.mixn 0     dc 0 sin(0 {icm} {fif})

* ---- device under test and IF load ------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1

* The 20 MHz IM2 line at the IF is a few microvolts. The sign-off's reltol of
* 1e-4 with the default 1 uV vntol left a floor under it that grew with the
* tones, so this deck tightens both.
option reltol=$&tol_rel_c vntol=$&tol_vn_c
echo "flo = $&flo_c" > twotone.par
echo "tones = $&tones_c" >> twotone.par
echo "levels = $&levels_c" >> twotone.par
echo "icm_a = $&icm_c" >> twotone.par
echo "tstop = $&tstop_c" >> twotone.par
echo "ptone_a_dbm = $&ptone_a_c" >> twotone.par
echo "ptone_b_dbm = $&ptone_b_c" >> twotone.par

* ---- tone level a -----------------------------------------------------------
save v(ifp) v(ifn) v(xdut.mixp) v(xdut.mixn) v(xdut.gp) v(xdut.gn)
tran 1p $&tstop_c 0 $&tmax_c
write twotone_a.raw

* ---- tone level b -----------------------------------------------------------
* A fresh circuit for the second level, so both records start from the same
* operating point.
if $&levels_c > 1
  alterparam ptone = $&ptone_b_c
  reset
  save v(ifp) v(ifn) v(xdut.mixp) v(xdut.mixn) v(xdut.gp) v(xdut.gn)
  tran 1p $&tstop_c 0 $&tmax_c
  write twotone_b.raw
end
.endc
.end
