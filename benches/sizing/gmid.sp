gmid: operating points of the LNA's devices over gate voltage, for the sizing tables
* ------------------------------------------------------------------------------------------------
* benches/sizing/gmid.sp
* Operating points of the LNA's devices over gate voltage
* ------------------------------------------------------------------------------------------------
* the driver puts the kit's models, .temp and .param vdd ahead of this, runs it in its own folder
* and reads the files that wrdata writes there, one a device, one block a sweep

* every body on its source: the LNA's bodies sit at their sources' DC voltage
* sizes, um: the study's fingers, read per um of width
.param w_mn   = 80    ng_mn  = 16
.param w_mp   = 100   ng_mp  = 16
.param w_bp   = 640   ng_bp  = 32
.param w_rep  = 4     ng_rep = 2
.param w_m1   = 8     ng_m1  = 4
.param w_foot = 3     ng_ft  = 2

Vdd  vdd 0 {vdd}
Vsw  sw  0 0.6
Esw  swn 0 sw 0 -1
Vdn  dn  0 0.3
Vdp  dp  0 -0.3
Vft  ft  0 0.1

* diodes: MN (VDS = VGS through Rf), MDP, MREP, M1
Xmn  sw  sw  0 0 sg13_lv_nmos w={w_mn * 1u}  l=0.13u ng={ng_mn}
Xdp  swn swn 0 0 sg13_lv_pmos w={w_bp * 1u}  l=2u    ng={ng_bp}
Xrep swn swn 0 0 sg13_lv_pmos w={w_rep * 1u} l=2u    ng={ng_rep}
Xm1  sw  sw  0 0 sg13_lv_nmos w={w_m1 * 1u}  l=4u    ng={ng_m1}

* drains held at a VDS of the grid: MP, Mbp, M2
Xmp  dp  swn 0 0 sg13_lv_pmos w={w_mp * 1u}  l=0.13u ng={ng_mp}
Xbp  dp  swn 0 0 sg13_lv_pmos w={w_bp * 1u}  l=2u    ng={ng_bp}
Xm2  dn  sw  0 0 sg13_lv_nmos w={w_m1 * 1u}  l=4u    ng={ng_m1}

* the foot: gate at VDD, in triode
Xft  ft  vdd 0 0 sg13_lv_nmos w={w_foot * 1u} l=0.13u ng={ng_ft}

* Mbp's drain noise at 400 MHz into a short: a unit mirror from a copy of MDP, its gate held by
* a large capacitor as VBP is in the LNA; H senses the drain current without noise of its own
Ibn  bg 0 100u
Xbd  bg bg 0 0 sg13_lv_pmos w={w_bp * 1u} l=2u ng={ng_bp}
Cbg  bg 0 1
Xbn  bd bg 0 0 sg13_lv_pmos w={w_bp * 1u} l=2u ng={ng_bp}
Vbn  bd 0 -0.3 ac 1
Hbn  bsense 0 vbn 1

* rppd at 0.1 V: Rf's width at two lengths, Rb's and RVBG's at two
Vr1  r1 0 0.1
Vr2  r2 0 0.1
Vr3  r3 0 0.1
Vr4  r4 0 0.1
Xr1  r1 0 0 rppd w=1u   l=4u
Xr2  r2 0 0 rppd w=1u   l=8u
Xr3  r3 0 0 rppd w=0.5u l=10u
Xr4  r4 0 0 rppd w=0.5u l=60u

.control
set wr_vecnames
set wr_singlescale
set appendwrite

* widths, um, for the driver's per-um figures
let w_mn = 80
let w_mp = 100
let w_bp = 640
let w_rep = 4
let w_m1 = 8
let w_foot = 3
print w_mn w_mp w_bp w_rep w_m1 w_foot
set mbp_width = 640

op
let r_w1_l4    = 0.1 / abs(i(vr1))
let r_w1_l8    = 0.1 / abs(i(vr2))
let r_w0p5_l10 = 0.1 / abs(i(vr3))
let r_w0p5_l60 = 0.1 / abs(i(vr4))
print r_w1_l4 r_w1_l8 r_w0p5_l10 r_w0p5_l60

save v(sw) v(ft)
save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gmb] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[vdss] @n.xmn.nsg13_lv_nmos[sid] @n.xmn.nsg13_lv_nmos[cgs] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgd] @n.xmn.nsg13_lv_nmos[cgdol] @n.xmn.nsg13_lv_nmos[cgb] @n.xmn.nsg13_lv_nmos[cjd] @n.xmn.nsg13_lv_nmos[cjs]
save @n.xdp.nsg13_lv_pmos[ids] @n.xdp.nsg13_lv_pmos[gm] @n.xdp.nsg13_lv_pmos[gmb] @n.xdp.nsg13_lv_pmos[gds] @n.xdp.nsg13_lv_pmos[vdss] @n.xdp.nsg13_lv_pmos[sid] @n.xdp.nsg13_lv_pmos[cgs] @n.xdp.nsg13_lv_pmos[cgsol] @n.xdp.nsg13_lv_pmos[cgd] @n.xdp.nsg13_lv_pmos[cgdol] @n.xdp.nsg13_lv_pmos[cgb] @n.xdp.nsg13_lv_pmos[cjd] @n.xdp.nsg13_lv_pmos[cjs]
save @n.xrep.nsg13_lv_pmos[ids] @n.xrep.nsg13_lv_pmos[gm] @n.xrep.nsg13_lv_pmos[gmb] @n.xrep.nsg13_lv_pmos[gds] @n.xrep.nsg13_lv_pmos[vdss] @n.xrep.nsg13_lv_pmos[sid] @n.xrep.nsg13_lv_pmos[cgs] @n.xrep.nsg13_lv_pmos[cgsol] @n.xrep.nsg13_lv_pmos[cgd] @n.xrep.nsg13_lv_pmos[cgdol] @n.xrep.nsg13_lv_pmos[cgb] @n.xrep.nsg13_lv_pmos[cjd] @n.xrep.nsg13_lv_pmos[cjs]
save @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[sid] @n.xm1.nsg13_lv_nmos[cgs] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgd] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[cgb] @n.xm1.nsg13_lv_nmos[cjd] @n.xm1.nsg13_lv_nmos[cjs]
save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gmb] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[sid] @n.xmp.nsg13_lv_pmos[cgs] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgd] @n.xmp.nsg13_lv_pmos[cgdol] @n.xmp.nsg13_lv_pmos[cgb] @n.xmp.nsg13_lv_pmos[cjd] @n.xmp.nsg13_lv_pmos[cjs]
save @n.xbp.nsg13_lv_pmos[ids] @n.xbp.nsg13_lv_pmos[gm] @n.xbp.nsg13_lv_pmos[gmb] @n.xbp.nsg13_lv_pmos[gds] @n.xbp.nsg13_lv_pmos[vdss] @n.xbp.nsg13_lv_pmos[sid] @n.xbp.nsg13_lv_pmos[cgs] @n.xbp.nsg13_lv_pmos[cgsol] @n.xbp.nsg13_lv_pmos[cgd] @n.xbp.nsg13_lv_pmos[cgdol] @n.xbp.nsg13_lv_pmos[cgb] @n.xbp.nsg13_lv_pmos[cjd] @n.xbp.nsg13_lv_pmos[cjs]
save @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gmb] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[sid] @n.xm2.nsg13_lv_nmos[cgs] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgd] @n.xm2.nsg13_lv_nmos[cgdol] @n.xm2.nsg13_lv_nmos[cgb] @n.xm2.nsg13_lv_nmos[cjd] @n.xm2.nsg13_lv_nmos[cjs]
save @n.xft.nsg13_lv_nmos[ids] @n.xft.nsg13_lv_nmos[gm] @n.xft.nsg13_lv_nmos[gmb] @n.xft.nsg13_lv_nmos[gds] @n.xft.nsg13_lv_nmos[vdss] @n.xft.nsg13_lv_nmos[sid] @n.xft.nsg13_lv_nmos[cgs] @n.xft.nsg13_lv_nmos[cgsol] @n.xft.nsg13_lv_nmos[cgd] @n.xft.nsg13_lv_nmos[cgdol] @n.xft.nsg13_lv_nmos[cgb] @n.xft.nsg13_lv_nmos[cjd] @n.xft.nsg13_lv_nmos[cjs]

* diodes, one sweep
dc vsw 0 1.2 0.005
wrdata mn.dat  v(sw) @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gmb] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[vdss] @n.xmn.nsg13_lv_nmos[sid] @n.xmn.nsg13_lv_nmos[cgs] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgd] @n.xmn.nsg13_lv_nmos[cgdol] @n.xmn.nsg13_lv_nmos[cgb] @n.xmn.nsg13_lv_nmos[cjd] @n.xmn.nsg13_lv_nmos[cjs]
wrdata dp.dat  v(sw) @n.xdp.nsg13_lv_pmos[ids] @n.xdp.nsg13_lv_pmos[gm] @n.xdp.nsg13_lv_pmos[gmb] @n.xdp.nsg13_lv_pmos[gds] @n.xdp.nsg13_lv_pmos[vdss] @n.xdp.nsg13_lv_pmos[sid] @n.xdp.nsg13_lv_pmos[cgs] @n.xdp.nsg13_lv_pmos[cgsol] @n.xdp.nsg13_lv_pmos[cgd] @n.xdp.nsg13_lv_pmos[cgdol] @n.xdp.nsg13_lv_pmos[cgb] @n.xdp.nsg13_lv_pmos[cjd] @n.xdp.nsg13_lv_pmos[cjs]
wrdata rep.dat v(sw) @n.xrep.nsg13_lv_pmos[ids] @n.xrep.nsg13_lv_pmos[gm] @n.xrep.nsg13_lv_pmos[gmb] @n.xrep.nsg13_lv_pmos[gds] @n.xrep.nsg13_lv_pmos[vdss] @n.xrep.nsg13_lv_pmos[sid] @n.xrep.nsg13_lv_pmos[cgs] @n.xrep.nsg13_lv_pmos[cgsol] @n.xrep.nsg13_lv_pmos[cgd] @n.xrep.nsg13_lv_pmos[cgdol] @n.xrep.nsg13_lv_pmos[cgb] @n.xrep.nsg13_lv_pmos[cjd] @n.xrep.nsg13_lv_pmos[cjs]
wrdata m1.dat  v(sw) @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[sid] @n.xm1.nsg13_lv_nmos[cgs] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgd] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[cgb] @n.xm1.nsg13_lv_nmos[cjd] @n.xm1.nsg13_lv_nmos[cjs]

* held drains, one sweep a VDS: the first column of each block is VDS
foreach vds 0.01 0.02 0.03 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 1.0
  alter vdn dc = $vds
  alter vdp dc = -$vds
  dc vsw 0 1.2 0.005
  let vds_set = v(sw) * 0 + $vds
  wrdata mp.dat vds_set v(sw) @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gmb] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[sid] @n.xmp.nsg13_lv_pmos[cgs] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgd] @n.xmp.nsg13_lv_pmos[cgdol] @n.xmp.nsg13_lv_pmos[cgb] @n.xmp.nsg13_lv_pmos[cjd] @n.xmp.nsg13_lv_pmos[cjs]
  wrdata bp.dat vds_set v(sw) @n.xbp.nsg13_lv_pmos[ids] @n.xbp.nsg13_lv_pmos[gm] @n.xbp.nsg13_lv_pmos[gmb] @n.xbp.nsg13_lv_pmos[gds] @n.xbp.nsg13_lv_pmos[vdss] @n.xbp.nsg13_lv_pmos[sid] @n.xbp.nsg13_lv_pmos[cgs] @n.xbp.nsg13_lv_pmos[cgsol] @n.xbp.nsg13_lv_pmos[cgd] @n.xbp.nsg13_lv_pmos[cgdol] @n.xbp.nsg13_lv_pmos[cgb] @n.xbp.nsg13_lv_pmos[cjd] @n.xbp.nsg13_lv_pmos[cjs]
  wrdata m2.dat vds_set v(sw) @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gmb] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[sid] @n.xm2.nsg13_lv_nmos[cgs] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgd] @n.xm2.nsg13_lv_nmos[cgdol] @n.xm2.nsg13_lv_nmos[cgb] @n.xm2.nsg13_lv_nmos[cjd] @n.xm2.nsg13_lv_nmos[cjs]
end

* the foot over its VDS, gate at VDD
dc vft 0 1.0 0.001
wrdata foot.dat v(ft) @n.xft.nsg13_lv_nmos[ids] @n.xft.nsg13_lv_nmos[gm] @n.xft.nsg13_lv_nmos[gmb] @n.xft.nsg13_lv_nmos[gds] @n.xft.nsg13_lv_nmos[vdss] @n.xft.nsg13_lv_nmos[sid] @n.xft.nsg13_lv_nmos[cgs] @n.xft.nsg13_lv_nmos[cgsol] @n.xft.nsg13_lv_nmos[cgd] @n.xft.nsg13_lv_nmos[cgdol] @n.xft.nsg13_lv_nmos[cgb] @n.xft.nsg13_lv_nmos[cjd] @n.xft.nsg13_lv_nmos[cjs]

* Mbp's noise over density (uA/um) and VSD: one op and one noise run each; a line of the op's
* values, then one of the noise, for the driver; the noise plot hides the op's vectors, and the
* sweeps' save list goes first, since it would hide the gate and the noise
delete all
foreach den 0.0316 0.0464 0.0681 0.1 0.147 0.215 0.316 0.464 0.681 1 1.47 2.15 3.16 4.64 6.81
  foreach vds 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.6 0.8
    let ibn_a = $mbp_width * $den * 1e-6
    alter ibn dc = $&ibn_a
    alter vbn dc = -$vds
    op
    let m_ids  = abs(@n.xbn.nsg13_lv_pmos[ids])
    let m_vgs  = abs(v(bg))
    let m_gm   = @n.xbn.nsg13_lv_pmos[gm]
    let m_gmb  = @n.xbn.nsg13_lv_pmos[gmb]
    let m_gds  = @n.xbn.nsg13_lv_pmos[gds]
    let m_vdss = abs(@n.xbn.nsg13_lv_pmos[vdss])
    let m_cgs  = @n.xbn.nsg13_lv_pmos[cgs] + @n.xbn.nsg13_lv_pmos[cgsol]
    let m_cgd  = @n.xbn.nsg13_lv_pmos[cgd] + @n.xbn.nsg13_lv_pmos[cgdol]
    let m_cgb  = @n.xbn.nsg13_lv_pmos[cgb]
    let m_cdb  = @n.xbn.nsg13_lv_pmos[cjd]
    let m_csb  = @n.xbn.nsg13_lv_pmos[cjs]
    echo "mbp_rf_op $vds $&m_ids $&m_vgs $&m_gm $&m_gmb $&m_gds $&m_vdss $&m_cgs $&m_cgd $&m_cgb $&m_cdb $&m_csb"
    noise v(bsense) vbn lin 1 400e6 400e6
    let m_sd = onoise_spectrum ^ 2
    echo "mbp_rf_noise $&m_sd"
    destroy all
  end
end
.endc
.end
