* kakdif_bias block bench
* ---------------------------------------------------------------------------
* bias.sp   Splitter currents into their receiving devices
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.include cells/kakdif_bias.spice
.option abstol=1e-16 gmin=1e-15 method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Receiving devices
* ---------------------------------------------------------------------------

.subckt receiver_p4 d g s b
xm1 n1 g s  b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n2 g n1 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n3 g n2 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 d  g n3 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends receiver_p4

.subckt receiver_n8 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n1 g n2 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n2 g n3 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 n3 g n4 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 n4 g n5 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 n5 g n6 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm7 n6 g n7 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 n7 g s  b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends receiver_n8

.subckt receiver_n16 d g s b
xa d  g m s receiver_n8
xb m  g s s receiver_n8
.ends receiver_n16

* ---------------------------------------------------------------------------
* Splitter and reference
* ---------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
vload    vload    0        {vdd}
vrefsup  vrefsup  0        {vdd}
iref     vrefsup  iref     10n

vte      te       0        {vdd}
xdut vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj te
+ kakdif_bias

* ---------------------------------------------------------------------------
* Loads at their drain levels
* ---------------------------------------------------------------------------

xib      dib      vbp_ib   vload    vload  receiver_p4
vdib     dib      0        0.4
xfl      dfl      vbp_fl   vload    vload  receiver_p4
vdfl     dfl      0        0.3
xlim     dlim     vbn_lim  0        0      receiver_n8
vdlim    dlim     0        0.3
xthn     dthn     vbn_thn  0        0      receiver_n16
vdthn    dthn     0        0.6
xthp     dthp     vbn_thp  0        0      receiver_n16
vdthp    dthp     0        0.6
xswbuf   sbuf     0        vload    vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf     dbuf     vbp_buf  sbuf     vload  sg13_lv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdbuf    dbuf     0        0.7

* ---------------------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------------------

.control
op
let ib_pa      = i(vdib)*1e12
let fl_pa      = i(vdfl)*1e12
let lim_pa     = -i(vdlim)*1e12
let thn_pa     = -i(vdthn)*1e12
let thp_pa     = -i(vdthp)*1e12
let buf_na     = i(vdbuf)*1e9
let split_na   = -i(vsupply)*1e9
let fl_ratio   = fl_pa/ib_pa
let lim_ratio  = lim_pa/ib_pa
let thn_ratio  = thn_pa/ib_pa
let thp_ratio  = thp_pa/ib_pa
let v_ib       = v(vbp_ib)
let v_fl       = v(vbp_fl)
let v_lim      = v(vbn_lim)
let v_thn      = v(vbn_thn)
let v_thp      = v(vbn_thp)
let v_buf      = v(vbp_buf)
let v_inj      = v(vbp_inj)
let v_iref     = v(iref)
echo "ib_pa = $&ib_pa"
echo "fl_pa = $&fl_pa"
echo "lim_pa = $&lim_pa"
echo "thn_pa = $&thn_pa"
echo "thp_pa = $&thp_pa"
echo "buf_na = $&buf_na"
echo "split_na = $&split_na"
echo "fl_ratio = $&fl_ratio"
echo "lim_ratio = $&lim_ratio"
echo "thn_ratio = $&thn_ratio"
echo "thp_ratio = $&thp_ratio"
echo "v_ib = $&v_ib"
echo "v_fl = $&v_fl"
echo "v_lim = $&v_lim"
echo "v_thn = $&v_thn"
echo "v_thp = $&v_thp"
echo "v_buf = $&v_buf"
echo "v_inj = $&v_inj"
echo "v_iref = $&v_iref"

* Low ends of the drain ranges
alter vdib  dc = 0.2
alter vdfl  dc = 0.1
alter vdlim dc = 0.02
alter vdbuf dc = 0.4
op
let ib_low_pa  = i(vdib)*1e12
let fl_low_pa  = i(vdfl)*1e12
let lim_low_pa = -i(vdlim)*1e12
let buf_low_na = i(vdbuf)*1e9
echo "ib_low_pa = $&ib_low_pa"
echo "fl_low_pa = $&fl_low_pa"
echo "lim_low_pa = $&lim_low_pa"
echo "buf_low_na = $&buf_low_na"

* High ends of the drain ranges
alter vdib  dc = 0.6
alter vdfl  dc = 0.45
alter vdbuf dc = 1.0
op
let ib_high_pa  = i(vdib)*1e12
let fl_high_pa  = i(vdfl)*1e12
let buf_high_na = i(vdbuf)*1e9
echo "ib_high_pa = $&ib_high_pa"
echo "fl_high_pa = $&fl_high_pa"
echo "buf_high_na = $&buf_high_na"

* Test mode off
alter vdib  dc = 0.4
alter vdfl  dc = 0.3
alter vdbuf dc = 0.7
alter vte   dc = 0
op
let buf_off_na   = i(vdbuf)*1e9
let split_off_na = -i(vsupply)*1e9
let v_buf_off    = v(vbp_buf)
let v_inj_off    = v(vbp_inj)
echo "buf_off_na = $&buf_off_na"
echo "split_off_na = $&split_off_na"
echo "v_buf_off = $&v_buf_off"
echo "v_inj_off = $&v_inj_off"
.endc

.end
