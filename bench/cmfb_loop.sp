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
Xdut    rfin lop lon ifp ifn gain iref vdd 0 ea_out vcmfb gp gn  docmixfe_cut
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1

* LO-averaged quad current and LO peak
save i(vtap) v(lop) v(lon)
tran 1p 100n 0 $&tmax_c
meas tran quad_avg avg i(vtap) from=50n to=100n
meas tran lo_peak max v(lop) from=50n to=100n
set quad_target = "$&quad_avg"
set off_level = "$&lo_peak"
echo "quad_avg_a = $&quad_avg" > cmfb_loop.par
echo "lo_peak_v = $&lo_peak" >> cmfb_loop.par

alter rbal_p = 1e12
alter rbal_n = 1e12
alter rhold_p = 100
alter rhold_n = 100

* held level of the conducting side
alter vhold_n dc = $off_level
save all
* the sweep grid below is used again for the crossing
dc vhold_p -0.4 0.4 0.002
let quad = i(vhold_p) + i(vhold_n)
let above = quad - $quad_target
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
echo "on_level_v = $&onset" >> cmfb_loop.par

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
    alter vhold_p dc = $on_level
    alter vhold_n dc = $off_level
  end
  if $index = 2
    set state = phase_n
    alter vhold_p dc = $off_level
    alter vhold_n dc = $on_level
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
