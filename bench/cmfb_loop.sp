docmixfe common-mode loop stability testbench
*==============================================================================
* cmfb_loop.sp    common-mode loop phase margin, Tian's method
*==============================================================================
.include lib/docmixfe_cut.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
.param frf     = 3.7e9
.param flo     = {frf - 20e6}
.param plo_dbm = -3
.param vlo     = {2*sqrt(100*1e-3*pwr(10, plo_dbm/10))}
.param tmax    = {1/(20*flo)}
.csparam tmax_c = {tmax}

* ---- sources ----------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Rrf     rfin    0       50
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- LO: balun for the average current, then held phases --------------------
* The balun shorts LOP and LON to VSS at DC, so the held phases use DC sources
* through 100 ohm. The bench resistors below select one path or the other.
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

* ---- device under test, loop cut at the load gates --------------------------
Vprobe  ea_out  vcmfb   dc 0 ac 0
Iprobe  0       ea_out  dc 0 ac 0
Xdut    rfin lop lon ifp ifn gain iref vdd 0 ea_out vcmfb gp gn vdd  docmixfe_cut
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1

* LO-averaged quad current, its share in each side, and each side's LO peak
save i(vtap) v(lop) v(lon) @rbal_p[i] @rbal_n[i]
tran 1p 100n 0 $&tmax_c
meas tran quad_avg avg i(vtap) from=50n to=100n
meas tran side_p avg @rbal_p[i] from=50n to=100n
meas tran side_n avg @rbal_n[i] from=50n to=100n
meas tran peak_p max v(lop) from=50n to=100n
meas tran peak_n max v(lon) from=50n to=100n
let target_p = 2*quad_avg*side_p/(side_p + side_n)
let target_n = 2*quad_avg*side_n/(side_p + side_n)
set target_p = "$&target_p"
set target_n = "$&target_n"
set off_p = "$&peak_p"
set off_n = "$&peak_n"
echo "quad_avg_a = $&quad_avg" > cmfb_loop.par
echo "lo_peak_p_v = $&peak_p" >> cmfb_loop.par
echo "lo_peak_n_v = $&peak_n" >> cmfb_loop.par
echo "side_p_a = $&side_p" >> cmfb_loop.par
echo "side_n_a = $&side_n" >> cmfb_loop.par

alter rbal_p = 1e12
alter rbal_n = 1e12
alter rhold_p = 100
alter rhold_n = 100

* ---- on-levels ----------------------------------------------------------------
* Each phase holds the idle side at its own LO peak and sweeps the conducting
* side to twice that side's LO-averaged current, so the balun's imbalance sets
* the two phases apart. The sweep grid is used again for the crossing.
save all
alter vhold_n dc = $off_n
dc vhold_p -0.4 0.4 0.002
let above = i(vhold_p) + i(vhold_n) - $target_p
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
set on_p = "$&onset"
echo "on_level_p_v = $&onset" >> cmfb_loop.par

alter vhold_p dc = $off_p
dc vhold_n -0.4 0.4 0.002
let above = i(vhold_p) + i(vhold_n) - $target_n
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
set on_n = "$&onset"
echo "on_level_n_v = $&onset" >> cmfb_loop.par

* three loop states: LO off, phase P, phase N
* ngspice's if compares numbers only, so the states are numbered.
foreach index 0 1 2
  if $index = 0
    set state = off
    alter vhold_p dc = 0
    alter vhold_n dc = 0
  end
  if $index = 1
    set state = phase_p
    alter vhold_p dc = $on_p
    alter vhold_n dc = $off_n
  end
  if $index = 2
    set state = phase_n
    alter vhold_p dc = $off_p
    alter vhold_n dc = $on_n
  end

  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1e4 1e10
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1e4 1e10
  let loop = -1/(1 - 1/(2*({$voltage_run}.i(vprobe)*v(ea_out) - {$voltage_run}.v(ea_out)*i(vprobe)) + {$voltage_run}.v(ea_out) + i(vprobe)))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  write cmfb_{$state}.raw loop_db loop_deg
end
.endc
.end
