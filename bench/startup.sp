docmixfe power-up testbench
*==============================================================================
* startup.sp    settling after a 1 us supply ramp, LO off
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

.param tramp  = 1u
.param tstop  = 5u
.csparam tramp_c = {tramp}
.csparam tstop_c = {tstop}

* ---- sources ----------------------------------------------------------------
* IREF and GAIN follow the supply ramp.
Vsupply vdd     0       pwl(0 0 {tramp} {vdd})
Iref    vdd     iref    pwl(0 0 {tramp} 50u)
Rrf     rfin    0       50
Rlo     lo_in   0       50
* LO off, so the windings take their Q 10 loss at the band centre
Xbalun  lo_in lop lon 0                             lo_balun flo=2.85e9
Rgain   vdd     gain    1k

* ---- device under test and IF load ------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1
echo "tramp = $&tramp_c" > startup.par
echo "tstop = $&tstop_c" >> startup.par
save v(vdd) v(ifp) v(ifn) v(xdut.xlna.gate) v(xdut.lna_out) v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.mixp) v(xdut.mixn) v(xdut.xcmfb.vcmref) v(xdut.vbn) v(xdut.vgq) v(xdut.gp) v(xdut.gn) i(vsupply)
save v(xdut.xs2d.vbg) v(xdut.xs2d.cascode) v(xdut.xs2d.drain_p) v(xdut.xs2d.drain_n)
save v(xdut.xs2d.tail1) v(xdut.xs2d.tail2) v(xdut.xs2d.tail3) v(xdut.xs2d.tail4)
save v(xdut.xs2d.drain_a1) v(xdut.xs2d.drain_a2) v(xdut.xs2d.drain_a3) v(xdut.xs2d.drain_a4)
save v(xdut.xs2d.drain_b1) v(xdut.xs2d.drain_b2) v(xdut.xs2d.drain_b3) v(xdut.xs2d.drain_b4)
tran 1n $&tstop_c 0 5n uic
write startup.raw
.endc
.end
