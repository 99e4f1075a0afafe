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
.param tol_rel_a = 3e-6
.param tol_rel  = 1e-5
.param tol_vn   = 1e-8
.param tsettle  = 80n

* record 2 is level b alone, in the second ngspice that record 0 starts
.param record   = 0

* mixer output levels with the LO on, from the settling run
.param ic_p     = 0.6
.param ic_n     = 0.6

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
.csparam tol_rel_a_c = {tol_rel_a}
.csparam tol_rel_c = {tol_rel}
.csparam tol_vn_c  = {tol_vn}
.csparam tsettle_c = {tsettle}
.csparam record_c  = {record}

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

* ---- start with the LO already on -------------------------------------------
* With the LO switched on from its DC operating point, the quad's current
* pulls the mixer output common mode down 170 mV for 50 ns and, in a draw,
* moves its differential level by a few mV. The AC-coupled buffer then takes
* over 1 us to forget the step, and the 20 MHz line of a 600 ns record drifts
* with it. The operating point is therefore taken with the mixer outputs held
* at their LO-on averages from a short settling run, so the coupling caps start
* charged as they would be after the LO had run for a long time.
.ic v(xdut.mixp)={ic_p} v(xdut.mixn)={ic_n}

* Trapezoidal steps held at tmax. Gear with its own step control left a floor
* that broke the IM2 slope of six of ten slow_hot draws at 3.7 GHz; draw 10006
* read +51.0 and +43.8 dBm at the two levels there, and +42.6 and +43.0 dBm
* on these steps, in a third of the CPU time.
.options method=trap reltol=1e-4 trtol=1e4
.control
set num_threads=1

if $&record_c < 1
echo "flo = $&flo_c" > twotone.par
echo "tones = $&tones_c" >> twotone.par
echo "levels = $&levels_c" >> twotone.par
echo "icm_a = $&icm_c" >> twotone.par
echo "tstop = $&tstop_c" >> twotone.par
echo "ptone_a_dbm = $&ptone_a_c" >> twotone.par
echo "ptone_b_dbm = $&ptone_b_c" >> twotone.par

* ---- LO-on levels of the mixer outputs ---------------------------------------
* The hold values start at the LO-off operating point, so the settling run
* itself starts unforced. Its average spans whole LO periods.
op
let hold_p = v(xdut.mixp)
let hold_n = v(xdut.mixn)
echo "mix_off_p = $&hold_p" >> twotone.par
echo "mix_off_n = $&hold_n" >> twotone.par
alterparam ic_p = $&hold_p
alterparam ic_n = $&hold_n
alterparam ptone = -200
reset
save v(xdut.mixp) v(xdut.mixn)
tran 1p $&tsettle_c 0 $&tmax_c
let span = floor(0.25*$&tsettle_c*$&flo_c)/$&flo_c
let from = $&tsettle_c - $&span
meas tran mix_on_p avg v(xdut.mixp) from=$&from to=$&tsettle_c
meas tran mix_on_n avg v(xdut.mixn) from=$&from to=$&tsettle_c
echo "mix_on_p = $&mix_on_p" >> twotone.par
echo "mix_on_n = $&mix_on_n" >> twotone.par
alterparam ic_p = $&mix_on_p
alterparam ic_n = $&mix_on_n

* ---- tone level b, in a second ngspice ---------------------------------------
* Both records take the tight tolerances below, so the levels run side by
* side to keep a 3.7 GHz run near 15 minutes. The copy of this deck differs
* in record and in the hold values only, so it carries the same seed and the
* same mismatch draw; its operating point is compared in the post script.
if $&levels_c > 1
  shell sh -c "sed -e /^.param.record/s/0/2/ -e /^.param.ic_p/s/0.6/$&mix_on_p/ -e /^.param.ic_n/s/0.6/$&mix_on_n/ run.sp > twotone_b.sp"
  shell sh -c "(ngspice -b twotone_b.sp > twotone_b.log 2>&1; echo finished > twotone_b.done) &"
end

* ---- tone level a -----------------------------------------------------------
* The 20 MHz IM2 line at the IF is a few microvolts. The sign-off's reltol of
* 1e-4 with the default 1 uV vntol leaves a floor under it that grows with the
* tones, so both records tighten them, and the weaker record, whose IM2 lies
* 20 dB lower, takes a reltol three times tighter. reset restores the deck's
* options, so they are set again after it.
alterparam ptone = $&ptone_a_c
reset
option reltol=$&tol_rel_a_c vntol=$&tol_vn_c
save v(ifp) v(ifn) v(xdut.mixp) v(xdut.mixn) v(xdut.gp) v(xdut.gn)
tran 1p $&tstop_c 0 $&tmax_c
write twotone_a.raw

* The second run's log joins this one, so its errors void the run.
if $&levels_c > 1
  shell sh -c "while [ ! -e twotone_b.done ]; do sleep 2; done"
  shell sh -c "cat twotone_b.log"
end

else

* ---- tone level b -----------------------------------------------------------
op
let hold_p = v(xdut.mixp)
let hold_n = v(xdut.mixn)
echo "mix_off_p = $&hold_p" > twotone_b.par
echo "mix_off_n = $&hold_n" >> twotone_b.par
alterparam ptone = $&ptone_b_c
reset
option reltol=$&tol_rel_c vntol=$&tol_vn_c
save v(ifp) v(ifn) v(xdut.mixp) v(xdut.mixn) v(xdut.gp) v(xdut.gn)
tran 1p $&tstop_c 0 $&tmax_c
write twotone_b.raw
end
.endc
.end
