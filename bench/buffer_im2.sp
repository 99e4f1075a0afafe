docmixfe buffer second-order testbench
*==============================================================================
* buffer_im2.sp    buffer differential IM2 from 15 and 35 MHz tones
*==============================================================================
.include ../circuit/buffer.sp
.include lib/if_load.sp

* ---- tone plan --------------------------------------------------------------
* 135 mV differential peak a tone is the mixer output for -30 dBm a tone at
* RFIN with 22.6 dB of gain ahead of the buffer (twotone, slow_cold, 2.0 GHz).
.param atone   = 135m
.param vcm     = {vdd/2}
.param tstop   = 2.6u
.csparam atone_c = {atone}
.csparam tstop_c = {tstop}

* ---- sources ----------------------------------------------------------------
* Mixer output stand-in: 500 ohm a side, so 1 kohm differential.
Vsupply vdd     0       {vdd}
Vcm     cm      0       {vcm}
Vlow_p  cm      low_p   dc 0 sin(0 {-atone/2} 15e6)
Vhigh_p low_p   src_p   dc 0 sin(0 {-atone/2} 35e6)
Vlow_n  cm      low_n   dc 0 sin(0 {atone/2} 15e6)
Vhigh_n low_n   src_n   dc 0 sin(0 {atone/2} 35e6)
Rsrc_p  src_p   inp     500
Rsrc_n  src_n   inn     500

* ---- buffer and IF load -----------------------------------------------------
Xbuffer inp inn ifp ifn vdd 0                       buffer
Xload   ifp ifn 0                                   if_load

.options method=gear reltol=1e-4
.control
set num_threads=1
echo "atone = $&atone_c" > buffer_im2.par
echo "tstop = $&tstop_c" >> buffer_im2.par
save v(ifp) v(ifn)
tran 0.1n $&tstop_c 0 0.05n
write buffer_im2.raw
.endc
.end
