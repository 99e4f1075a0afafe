docmixfe power-up testbench
*==============================================================================
* startup.sp    settling after a supply ramp, LO off
*==============================================================================
.include lib/docmixfe_cut.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

.param tramp      = 1u
.param tstop      = 5u
.param gain_level = 1
.param tramp_fast = 20n
.param tstop_fast = 3u
.param iref_delay = 0
.csparam tramp_c      = {tramp}
.csparam tstop_c      = {tstop}
.csparam tramp_fast_c = {tramp_fast}
.csparam tstop_fast_c = {tstop_fast}

* ---- sources ----------------------------------------------------------------
* IREF and GAIN follow the supply ramp, IREF 0.3 us late on the fast ramp. The
* DC values serve the operating points that the settled levels are compared with.
Vsupply vdd     0       dc {vdd} pwl(0 0 {tramp} {vdd})
Iref    vdd     iref    dc 50u pwl(0 0 {iref_delay} 0 {iref_delay + tramp} 50u)
Vgain   gain_drive 0    dc {gain_level*vdd} pwl(0 0 {tramp} {gain_level*vdd})
Rgain   gain_drive gain 1k
Rrf     rfin    0       50
Rlo     lo_in   0       50
* LO off, so the windings take their Q 10 loss at the band centre
Xbalun  lo_in lop lon 0                             lo_balun flo=2.85e9

* ---- device under test and IF load ------------------------------------------
* The S2D draws its supply through Vs2d, so a dead reference shows as a
* missing S2D current. The common-mode loop is closed through Vloop.
Vs2d    vdd     vdd_s2d 0
Vloop   ea_out  vcmfb   0
Xdut    rfin lop lon ifp ifn gain iref vdd 0 ea_out vcmfb gp gn vdd_s2d  docmixfe_cut
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1
echo "tramp = $&tramp_c" > startup.par
echo "tstop = $&tstop_c" >> startup.par
echo "tramp_fast = $&tramp_fast_c" >> startup.par
echo "tstop_fast = $&tstop_fast_c" >> startup.par

* ---- 1 us ramp, high range ----------------------------------------------------
op
let vbg_op = v(xdut.xs2d.vbg)
let is2d_op = i(vs2d)
echo "vbg_op = $&vbg_op" >> startup.par
echo "is2d_op = $&is2d_op" >> startup.par
save v(vdd) v(ifp) v(ifn) v(xdut.xlna.gate) v(xdut.lna_out) v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.mixp) v(xdut.mixn) v(xdut.xcmfb.vcmref) v(xdut.vbn) v(xdut.vgq) v(gp) v(gn) i(vsupply) i(vs2d)
save v(xdut.xs2d.vbg) v(xdut.xs2d.cascode) v(xdut.xs2d.drain_p) v(xdut.xs2d.drain_n)
save v(xdut.xs2d.tail1) v(xdut.xs2d.tail2) v(xdut.xs2d.tail3) v(xdut.xs2d.tail4)
save v(xdut.xs2d.drain_a1) v(xdut.xs2d.drain_a2) v(xdut.xs2d.drain_a3) v(xdut.xs2d.drain_a4)
save v(xdut.xs2d.drain_b1) v(xdut.xs2d.drain_b2) v(xdut.xs2d.drain_b3) v(xdut.xs2d.drain_b4)
tran 1n $&tstop_c 0 5n uic
write startup.raw

* ---- 20 ns ramp, low range ----------------------------------------------------
* A fast ramp with GAIN low and IREF late is the case where the constant-gm
* reference has the least time and the steered units the most to move.
alterparam tramp = $&tramp_fast_c
alterparam gain_level = 0
alterparam iref_delay = 0.3u
reset
op
let vbg_op = v(xdut.xs2d.vbg)
let is2d_op = i(vs2d)
echo "vbg_fast_op = $&vbg_op" >> startup.par
echo "is2d_fast_op = $&is2d_op" >> startup.par
save v(vdd) v(xdut.xs2d.vbg) i(vs2d)
tran 0.2n $&tstop_fast_c 0 2n uic
write startup_fast.raw
.endc
.end
