* unit_device: sg13_lv_nmos small-signal data per um against gate bias, for lna_size.tcl
* Run by sizing/unit_device.tcl (make sizing-data), which reads the "row" lines. tt, 27 C.
* Each device: one rfmode=1 instance of 8 fingers (ng >= 3: the kit lengthens the charge model
* of 1 and 2 fingers), L 0.13 um, Vds 0.4 V (M1's under the cascode); rfmode=1 widens the charge
* model by ~0.48 um a finger, so the table holds 0.5, 1 and 2 um fingers.
* Capacitances from the admittances (the PSP op-point cgg reads 0.94 fF where Im(Y11)/w gives
* 13.5 fF): conductances as real parts at 1 MHz, capacitances as imaginary parts at 1 GHz / w.
*   xa: AC on the gate          Y11 -> Cgg (gate to all),       Y21 -> gm
*   xb: AC on the drain         Y12 -> Cgd,                     Y22 -> gds
*   xc: AC on the drain, Vds 0  Y22 -> gd0
*   xd: AC on the source        Ygs -> Cgs (gate to source alone)
*   xe: AC on the bulk          Ydb -> gmb, Ysb -> Csb; Cgb = Cgg - Cgs - Cgd
*   xp1/xp2: M1 under an equal M2, vcp set for v(x) = 0.4 V; AC current into x, M1's gate held:
*       Yx, the admittance that holds M1's drain, gx = Re(Yx), cx = Im(Yx)/w - Cgd;
*       vgs2 = vcp - v(x), the cascode's Vgs at M1's current density, its source 0.4 V over bulk
*   xq: M2 alone in that place (source 0.4 V, gate at vcp, drain 1.2 V); AC on its source:
*       Yq, the admittance that M2 puts on M1's drain, gs2 = Re(Yq), cs2 = Im(Yq)/w

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param wf=1u ng=8 lg=0.13u vds=0.4
.param wt={wf*ng}

vga ga 0 dc 0.6 ac 1
vda da 0 dc {vds} ac 0
xa da ga 0 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

vgb gb 0 dc 0.6 ac 0
vdb db 0 dc {vds} ac 1
xb db gb 0 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

vgc gc 0 dc 0.6 ac 0
vdc dc 0 dc 0 ac 1
xc dc gc 0 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

vgd gd 0 dc 0.6 ac 0
vdd dd 0 dc {vds} ac 0
vsd sd 0 dc 0 ac 1
xd dd gd sd 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

vge ge 0 dc 0.6 ac 0
vde de 0 dc {vds} ac 0
vse se 0 dc 0 ac 0
vbe be 0 dc 0 ac 1
xe de ge se be sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

vgp gp 0 dc 0.6 ac 0
xp1 x gp 0 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1
vcp cp 0 dc 1.0 ac 0
vtp tp 0 dc 1.2 ac 0
xp2 tp cp x 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1
ipx 0 x dc 0 ac 1

vgq gq 0 dc 1.0 ac 0
vsq sq 0 dc 0.4 ac 1
xq tp gq sq 0 sg13_lv_nmos w={wt} l={lg} ng={ng} rfmode=1

.control
set noaskquit
set numdgt=8
* Rows per metre of width (SI): vgs vth id gm gds gd0 cgg cgd cgs gmb csb gx cx vx vgs2 gs2 cs2
foreach wfv 0.5u 1u 2u
  alterparam wf = $wfv
  reset
  let w = 8*$wfv
  let vg = 0.30
  echo wf $wfv
  while vg < 1.0001
    alter vga dc = vg
    alter vgb dc = vg
    alter vgc dc = vg
    alter vgd dc = vg
    alter vge dc = vg
    alter vgp dc = vg
    dc vcp 0.5 1.6 0.005
    meas dc vcpset find v(cp) when v(x)=0.4
    alter vcp dc = $&vcpset
    alter vgq dc = $&vcpset
    set r_vcp = $&vcpset
    op
    let idu = -i(vda)/w
    let vthu = @n.xa.nsg13_lv_nmos[vth]
    let vxu = v(x)
    set r_id = $&idu
    set r_vth = $&vthu
    set r_vx = $&vxu
    let vgs2u = $r_vcp - v(x)
    set r_vgs2 = $&vgs2u
    ac lin 1 1e6 1e6
    let gmu = real(-i(vda))/w
    let gdsu = real(-i(vdb))/w
    let gd0u = real(-i(vdc))/w
    let gmbu = real(-i(vde))/w
    let gxu = real(1/v(x))/w
    set r_gm = $&gmu
    set r_gds = $&gdsu
    set r_gd0 = $&gd0u
    set r_gmb = $&gmbu
    set r_gx = $&gxu
    let gs2u = real(-i(vsq))/w
    set r_gs2 = $&gs2u
    ac lin 1 1e9 1e9
    let om = 2*pi*1e9
    let cggu = imag(-i(vga))/om/w
    let cgdu = imag(i(vgb))/om/w
    let cgsu = imag(i(vgd))/om/w
    let csbu = imag(i(vse))/om/w
    let cxu = imag(1/v(x))/om/w - cgdu
    set r_cgg = $&cggu
    set r_cgd = $&cgdu
    set r_cgs = $&cgsu
    set r_csb = $&csbu
    set r_cx = $&cxu
    let cs2u = imag(-i(vsq))/om/w
    set r_cs2 = $&cs2u
    echo row $&vg $r_vth $r_id $r_gm $r_gds $r_gd0 $r_cgg $r_cgd $r_cgs $r_gmb $r_csb $r_gx $r_cx $r_vx $r_vgs2 $r_gs2 $r_cs2
    let vg = vg + 0.01
  end
end
echo done
.endc
.end
