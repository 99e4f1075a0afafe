*==============================================================================
* sweep.sp    gm/ID sweep of sg13_lv MOS, W 10 um
*==============================================================================

* ---- corner ----
.lib cornerMOSlv.lib mos_tt
.temp 27

* ---- bias ----
* One sweep drives both polarities. The PMOS gate and drain mirror the NMOS
* ones through ideal sources, so every magnitude reads as for the NMOS.
VG   gn  0  0
VDN  dn  0  0.6
EGP  gp  0  gn 0 -1
VDP  dp  0  -0.6

* ---- devices, W 10 um, one per length ----
XMN1 dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XMN2 dn gn 0 0 sg13_lv_nmos w=10u l=0.2u  ng=1
XMN3 dn gn 0 0 sg13_lv_nmos w=10u l=0.3u  ng=1
XMN4 dn gn 0 0 sg13_lv_nmos w=10u l=0.5u  ng=1
XMN5 dn gn 0 0 sg13_lv_nmos w=10u l=1.0u  ng=1
XMP1 dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=1
XMP2 dp gp 0 0 sg13_lv_pmos w=10u l=0.2u  ng=1
XMP3 dp gp 0 0 sg13_lv_pmos w=10u l=0.3u  ng=1
XMP4 dp gp 0 0 sg13_lv_pmos w=10u l=0.5u  ng=1
XMP5 dp gp 0 0 sg13_lv_pmos w=10u l=1.0u  ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---- operating-point vectors ----
* PSP reports the intrinsic cgg apart from the two overlap capacitances, so
* all three are saved and summed for fT.
save @n.xmn1.nsg13_lv_nmos[ids] @n.xmn1.nsg13_lv_nmos[gm] @n.xmn1.nsg13_lv_nmos[gds] @n.xmn1.nsg13_lv_nmos[vth]
save @n.xmn1.nsg13_lv_nmos[cgg] @n.xmn1.nsg13_lv_nmos[cgsol] @n.xmn1.nsg13_lv_nmos[cgdol]
save @n.xmn2.nsg13_lv_nmos[ids] @n.xmn2.nsg13_lv_nmos[gm] @n.xmn2.nsg13_lv_nmos[gds] @n.xmn2.nsg13_lv_nmos[vth]
save @n.xmn2.nsg13_lv_nmos[cgg] @n.xmn2.nsg13_lv_nmos[cgsol] @n.xmn2.nsg13_lv_nmos[cgdol]
save @n.xmn3.nsg13_lv_nmos[ids] @n.xmn3.nsg13_lv_nmos[gm] @n.xmn3.nsg13_lv_nmos[gds] @n.xmn3.nsg13_lv_nmos[vth]
save @n.xmn3.nsg13_lv_nmos[cgg] @n.xmn3.nsg13_lv_nmos[cgsol] @n.xmn3.nsg13_lv_nmos[cgdol]
save @n.xmn4.nsg13_lv_nmos[ids] @n.xmn4.nsg13_lv_nmos[gm] @n.xmn4.nsg13_lv_nmos[gds] @n.xmn4.nsg13_lv_nmos[vth]
save @n.xmn4.nsg13_lv_nmos[cgg] @n.xmn4.nsg13_lv_nmos[cgsol] @n.xmn4.nsg13_lv_nmos[cgdol]
save @n.xmn5.nsg13_lv_nmos[ids] @n.xmn5.nsg13_lv_nmos[gm] @n.xmn5.nsg13_lv_nmos[gds] @n.xmn5.nsg13_lv_nmos[vth]
save @n.xmn5.nsg13_lv_nmos[cgg] @n.xmn5.nsg13_lv_nmos[cgsol] @n.xmn5.nsg13_lv_nmos[cgdol]
save @n.xmp1.nsg13_lv_pmos[ids] @n.xmp1.nsg13_lv_pmos[gm] @n.xmp1.nsg13_lv_pmos[gds] @n.xmp1.nsg13_lv_pmos[vth]
save @n.xmp1.nsg13_lv_pmos[cgg] @n.xmp1.nsg13_lv_pmos[cgsol] @n.xmp1.nsg13_lv_pmos[cgdol]
save @n.xmp2.nsg13_lv_pmos[ids] @n.xmp2.nsg13_lv_pmos[gm] @n.xmp2.nsg13_lv_pmos[gds] @n.xmp2.nsg13_lv_pmos[vth]
save @n.xmp2.nsg13_lv_pmos[cgg] @n.xmp2.nsg13_lv_pmos[cgsol] @n.xmp2.nsg13_lv_pmos[cgdol]
save @n.xmp3.nsg13_lv_pmos[ids] @n.xmp3.nsg13_lv_pmos[gm] @n.xmp3.nsg13_lv_pmos[gds] @n.xmp3.nsg13_lv_pmos[vth]
save @n.xmp3.nsg13_lv_pmos[cgg] @n.xmp3.nsg13_lv_pmos[cgsol] @n.xmp3.nsg13_lv_pmos[cgdol]
save @n.xmp4.nsg13_lv_pmos[ids] @n.xmp4.nsg13_lv_pmos[gm] @n.xmp4.nsg13_lv_pmos[gds] @n.xmp4.nsg13_lv_pmos[vth]
save @n.xmp4.nsg13_lv_pmos[cgg] @n.xmp4.nsg13_lv_pmos[cgsol] @n.xmp4.nsg13_lv_pmos[cgdol]
save @n.xmp5.nsg13_lv_pmos[ids] @n.xmp5.nsg13_lv_pmos[gm] @n.xmp5.nsg13_lv_pmos[gds] @n.xmp5.nsg13_lv_pmos[vth]
save @n.xmp5.nsg13_lv_pmos[cgg] @n.xmp5.nsg13_lv_pmos[cgsol] @n.xmp5.nsg13_lv_pmos[cgdol]

* ---- sweep ----
dc VG 0 1.2 0.01
wrdata sweep.dat all
quit
.endc

.end
