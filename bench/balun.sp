docmixfe LO balun testbench
*==============================================================================
* balun.sp    LO balun imbalance, swing and quad current
*==============================================================================
.include ../circuit/mixer.sp
.include ../circuit/cmfb.sp
.include ../circuit/cm_comp.sp
.include ../circuit/bias.sp
.include ../circuit/buffer.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

.param frf  = 3.7e9
.param flo  = {frf-20e6}

* ---- supply and bias ---------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 50u
Xbias iref vbn vgq vdd 0 bias
* Gate bias resistors of the S2D coupling, no RF applied
Rgp   vgq  gp   1k
Rgn   vgq  gn   1k

* ---- LO, -3 dBm available ----------------------------------------------------
Vlo   losrc 0   dc 0 sin(0 0.4472 {flo})
Rlo   losrc loin 50
Xbal  loin  lop lon ct lo_balun flo={flo}
Vct   ct    0   0
* flo as a node, because .control cannot read parameters
Vflo  nflo  0   {flo}

* ---- mixer and CMFB ------------------------------------------------------------
Xmix  gp gn lop lon ifp ifn vcmfb vdd 0 mixer
Xcm   ifp ifn vcmfb vbn vdd 0 cmfb
Xcomp vcmfb ifp ifn 0 cm_comp

* ---- buffer and IF load --------------------------------------------------------
Xbuf  ifp ifn outp outn vdd 0 buffer
Xload outp outn 0 if_load

.options method=gear reltol=1e-4
.control
set num_threads=1
set noaskquit

* ---- both band edges ----------------------------------------------------------
* ngspice's if compares numbers only, so the loop runs on the frequency.
foreach frf_value 2.0e9 3.7e9
  alterparam frf = $frf_value
  set band = f3700
  if $frf_value < 3e9
    set band = f2000
  end
  reset
  * ---- transient and DFT over 200 to 250 ns ------------------------------------
  tran 2p 250n 150n 5p
  linearize v(lop) v(lon) i(vct) v(nflo)
  let flo   = v(nflo)[0]
  let t     = time
  let win   = (t ge 200n) and (t lt 250n)
  let nwin  = mean(win)
  let wlo   = 2*pi*flo*t
  let pre   = 2*mean(v(lop)*cos(wlo)*win)/nwin
  let pim   = 2*mean(v(lop)*sin(wlo)*win)/nwin
  let nre   = 2*mean(v(lon)*cos(wlo)*win)/nwin
  let nim   = 2*mean(v(lon)*sin(wlo)*win)/nwin
  let zp    = pre - j(pim)
  let zn    = nre - j(nim)
  let ratio = -zp/zn
  let amp   = db(ratio)
  let phase = ph(ratio)*180/pi
  let pkp   = vecmax(abs(v(lop))*win)
  let pkn   = vecmax(abs(v(lon))*win)
  let iq    = 1e3*mean(i(vct)*win)/nwin

  * ---- figures ------------------------------------------------------------------
  echo "bal_amp_{$band}_db = $&amp"
  echo "bal_phase_{$band}_deg = $&phase"
  echo "lo_peak_lop_{$band}_v = $&pkp"
  echo "lo_peak_lon_{$band}_v = $&pkn"
  echo "quad_current_{$band}_ma = $&iq"
end
.endc
.end
