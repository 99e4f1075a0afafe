*==============================================================================
* mixer.sp    source-driven switched-gm quad with PMOS load
*==============================================================================
.subckt mixer gp gn lop lon ifp ifn vcmfb vdd vss
* Exactly the drawn core: the quad and the load pair. Its wiring comes from
* the extraction, and the routing outside the core is estimated in cmfb.sp.

* ---- quad ----------------------------------------------------------------------
* VGQ comes from a replica at 12.5 uA a device, and DIBL at the 0.6 V drains
* raises the rest current to about 18 uA. A source pulled low by the LO turns
* its pair on, and the LO-averaged quad current is 0.7 to 1.0 mA at tt.
* L is 0.3 um for matching. Each device's own square-law IM2 leaves the quad as
* common mode, and only the quad's gain mismatch turns it differential. The
* kit's 2 nm length spread does not shrink with area, so the longer channel
* cuts it by a third, and 2.25 times the gate area cuts the threshold spread
* by as much. 0.4 um halved both but cost 2.3 dB of gain at slow_hot, 3.7 GHz.
XM1  ifp  gp  lop  vss  sg13_lv_nmos w=24u l=0.3u ng=8   ; gm/ID 26 at rest, 9.1 at 0.48 mA held, L 0.3 um (gmid nmos tt)
XM2  ifn  gn  lop  vss  sg13_lv_nmos w=24u l=0.3u ng=8   ; as XM1
XM3  ifp  gn  lon  vss  sg13_lv_nmos w=24u l=0.3u ng=8   ; as XM1
XM4  ifn  gp  lon  vss  sg13_lv_nmos w=24u l=0.3u ng=8   ; as XM1

* ---- load ----------------------------------------------------------------------
XM5  ifp  vcmfb  vdd  vdd  sg13_lv_pmos w=60u l=0.3u ng=12   ; gm/ID 7.5 at 0.48 mA, 21 at 30 uA LO off, L 0.3 um (gmid pmos tt)
XM6  ifn  vcmfb  vdd  vdd  sg13_lv_pmos w=60u l=0.3u ng=12   ; as XM5

.ends mixer
