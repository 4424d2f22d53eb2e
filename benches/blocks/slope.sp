* kakdif loop slopes and feedforward capacitor
* ---------------------------------------------------------------------------
* slope.sp   Slopes of VG and of p1's VSG against ln I
* ---------------------------------------------------------------------------
* The gate of n1 and the source of p1 are ramped slowly and the currents are
* read on the way, so no operating point is needed. The ramps move about
* 1 V/s, so the capacitive currents stay under 0.1 pA. Run by hand with the
* corner set below (ff 1.32 V 70 C, tt 1.2 V 27 C or ss 1.08 V 0 C).

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vsupply = 1.2
.option abstol=1e-17 gmin=1e-15 reltol=1e-4 method=gear
.include cells/kakdif_diff.spice

vdd    vdd   0    {vsupply}

* n1 onto n3 at the chosen sizes
vg     g     0    pwl(0 0 1m 0 1 1.05)
vn1    vdd   dn1  0
xn1    dn1   g    x    0  kakdif_diff_s8
xn3a   x     x    n3m  0  kakdif_diff_n8
xn3b   n3m   x    0    0  kakdif_diff_n8

* p1 group, well on its source, gate at 0.3 V
vs     s     0    pwl(0 0 1m 0 1 1.05)
vd     d     0    0
xp1a   d     ga   s    s  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b   d     ga   s    s  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1c   d     ga   s    s  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1d   d     ga   s    s  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e   d     ga   s    s  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vga    ga    0    0.3

.control
let mirror = 1.5e-9
let ibias  = 60e-12
let cloop  = 5e-12
let c0     = 0.2e-12
let zeta   = 0.7
let level  = 0.9 * mirror
set low1   = $&level
let level  = 1.1 * mirror
set high1  = $&level
let level  = 0.9 * ibias
set lowp   = $&level
let level  = 1.1 * ibias
set highp  = $&level

tran 1m 1 0 2m
let in1 = i(vn1)
let ip1 = i(vd)
meas tran tlow1  when in1=$low1
meas tran thigh1 when in1=$high1
meas tran tlowp  when ip1=$lowp
meas tran thighp when ip1=$highp

* the ramps move 1.05 V per second
let slope_vg_mv = 1.05e3 * (thigh1 - tlow1) / ln(1.1/0.9)
let slope_p1_mv = 1.05e3 * (thighp - tlowp) / ln(1.1/0.9)
let gm_eff_ns   = mirror / slope_vg_mv * 1e12
let gmc_ns      = ibias / slope_p1_mv * 1e12
let k           = 4 * zeta * zeta * cloop * gmc_ns / gm_eff_ns
let cff_pf      = 1e12 * (k + sqrt(k * k + 4 * k * c0)) / 2
echo "slope_vg_mv = $&slope_vg_mv"
echo "slope_p1_mv = $&slope_p1_mv"
echo "gm_eff_ns = $&gm_eff_ns"
echo "gmc_ns = $&gmc_ns"
echo "cff_pf = $&cff_pf"
.endc

.end
