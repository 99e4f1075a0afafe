docmixfe model buffer alone
*==============================================================================
* buffer.sp    IF buffer alone into the IF load, two tones at rising levels
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/lib/if_load.sp

* ---- mixer output stand-in ------------------------------------------------------
* 500 ohm a side, as the mixer output, at the mixer's held output level.
* Tones at 15 and 35 MHz put IM3 at 5 and 55 MHz, all on the 5 MHz grid.
.param tone     = 0
.param vcm      = @VCM@
Vsupply vdd     0       {vdd}
Vcm     cm      0       {vcm}
Vlow_p  cm      low_p   dc 0 sin(0 {-tone/2} 15e6)
Vhigh_p low_p   src_p   dc 0 sin(0 {-tone/2} 35e6)
Vlow_n  cm      low_n   dc 0 sin(0 {tone/2} 15e6)
Vhigh_n low_n   src_n   dc 0 sin(0 {tone/2} 35e6)
Rsrc_p  src_p   inp     500
Rsrc_n  src_n   inn     500

Xbuffer inp inn ifp ifn vdd 0                       buffer
Xload   ifp ifn 0                                   if_load

.control
set num_threads=1
save v(inp) v(inn) v(ifp) v(ifn)
@TONE_RUNS@
.endc
.end
