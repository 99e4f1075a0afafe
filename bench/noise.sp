docmixfe DSB noise figure estimate testbench
*==============================================================================
* noise.sp    DSB noise figure estimate with the LO held
*==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate. With the LO
* held in each phase, .noise gives the RF chain's noise at frf (quad gates) and
* the IF chain's own noise at the IF output; meas/noise.py combines them with
* the conversion gain of an ideal switching quad, 2/pi of the held-phase gain.
.include lib/docmixfe_cut.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
.param frf     = 3.7e9
.param fif     = 20e6
.param flo     = {frf - fif}
.param plo_dbm = -3
.param vlo     = {2*sqrt(100*1e-3*pwr(10, plo_dbm/10))}
.param tmax    = {1/(20*flo)}
.csparam tmax_c = {tmax}
.csparam frf_c  = {frf}
.csparam fif_c  = {fif}

* ---- sources ----------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 ac 0
Rrf     rf_emf  rfin    50
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k noisy=0

* ---- LO: balun for the average current, then held phases --------------------
* The held-phase stand-ins for the LO drive are kept noiseless.
Vlo     lo_emf  0       dc 0 sin(0 {vlo} {flo})
Rlo     lo_emf  lo_in   50
Xbalun  lo_in bal_p bal_n tap                       lo_balun flo={flo}
Vtap    tap     0       0
Rbal_p  bal_p   lop     1m
Rbal_n  bal_n   lon     1m
Vhold_p hold_p  0       0
Vhold_n hold_n  0       0
Rhold_p hold_p  lop     1e12 noisy=0
Rhold_n hold_n  lon     1e12 noisy=0

* ---- device under test, quad gates brought out for the IF gain --------------
Vloop   ea_out  vcmfb   0
Igate_p 0       gp      dc 0 ac 0
Igate_n 0       gn      dc 0 ac 0
Xdut    rfin lop lon ifp ifn gain iref vdd 0 ea_out vcmfb gp gn vdd  docmixfe_cut
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1

* LO-averaged quad current and LO peak
save i(vtap) v(lop)
tran 1p 100n 0 $&tmax_c
meas tran quad_avg avg i(vtap) from=50n to=100n
meas tran lo_peak max v(lop) from=50n to=100n
set quad_target = "$&quad_avg"
set off_level = "$&lo_peak"

alter rbal_p = 1e12
alter rbal_n = 1e12
alter rhold_p = 100
alter rhold_n = 100

* held level of the conducting side
alter vhold_n dc = $off_level
save all
* the sweep grid below is used again for the crossing
dc vhold_p -0.4 0.4 0.002
let above = i(vhold_p) + i(vhold_n) - $quad_target
let onset = 0
let index = 0
while index < length(above) - 1
  if above[index] >= 0
    if above[index + 1] < 0
      let onset = -0.4 + 0.002*(index + above[index]/(above[index] - above[index + 1]))
    end
  end
  let index = index + 1
end
set on_level = "$&onset"
echo "quad_avg_a = $quad_target" > noise.par
echo "on_level_v = $&onset" >> noise.par
echo "frf = $&frf_c" >> noise.par
echo "fif = $&fif_c" >> noise.par

* ngspice's if compares numbers only, so the phases are numbered.
foreach index 1 2
  if $index = 1
    set state = phase_p
    alter vhold_p dc = $on_level
    alter vhold_n dc = $off_level
  end
  if $index = 2
    set state = phase_n
    alter vhold_p dc = $off_level
    alter vhold_n dc = $on_level
  end

  * RF gain to the quad gates, from half the EMF
  alter vrf ac = 1
  ac lin 1 $&frf_c $&frf_c
  let rf_gain = mag(v(gp) - v(gn))/0.5
  echo "{$state}_rf_gain = $&rf_gain" >> noise.par
  alter vrf ac = 0

  * held-phase gain from the quad gates to the IF output
  alter igate_p ac = 1e-6
  alter igate_n ac = -1e-6
  ac lin 1 $&fif_c $&fif_c
  let if_gain = mag(v(ifp) - v(ifn))/mag(v(gp) - v(gn))
  echo "{$state}_if_gain = $&if_gain" >> noise.par
  alter igate_p ac = 0
  alter igate_n ac = 0

  * RF chain noise at frf, referred to the source EMF
  noise v(gp, gn) vrf lin 1 $&frf_c $&frf_c 1
  let rf_noise = inoise_spectrum
  echo "{$state}_rf_input_noise = $&rf_noise" >> noise.par
  print all > {$state}_rf_devices.txt

  * IF chain noise at the IF output
  noise v(ifp, ifn) vrf lin 1 $&fif_c $&fif_c 1
  let if_noise = onoise_spectrum
  echo "{$state}_if_output_noise = $&if_noise" >> noise.par
  print all > {$state}_if_devices.txt
end
.endc
.end
