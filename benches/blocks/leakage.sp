* kakdif leakage at the pA nodes
* ---------------------------------------------------------------------------
* leakage.sp   Gate and junction currents into G, D1 and A, fast corner
* ---------------------------------------------------------------------------
* Node levels are the fast-corner rest levels of the step testbench at
* 1 nA (G 0.215 V, A 0.196 V, X 0.102 V, D1 0.01 V). Each group of devices
* that touches a node gets its own source on that node, so each current is
* read alone. Junction figures are taken with the channel off and include
* its off current, so they are upper bounds.

.lib cornerMOSlv.lib mos_ff
.temp 70
.option abstol=1e-18 gmin=1e-18 reltol=1e-4

vdd    vdd   0    1.32

* n1 stack gates on G
vgn1   gn1   0    0.215
vx     x     0    0.102
xn1a   vdd   gn1  n1b  0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xn1b   n1b   gn1  n1c  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1c   n1c   gn1  n1d  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1d   n1d   gn1  n1e  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1e   n1e   gn1  n1f  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1f   n1f   gn1  n1g  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1g   n1g   gn1  n1h  0 sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1h   n1h   gn1  x    0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* p1 group gates on A
vgp1   gp1   0    0.196
vg     g     0    0.215
vd1    d1    0    0.01
xp1a   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1p   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1n   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer gate on A
vgb    gb    0    0.196
vab    ab    0    0.6
xpf    0     gb   ab   ab sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ibias drain junction on G, channel off
vjib   jib   0    0.215
xib4   jib   vdd  ib4  vdd sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
vib4   ib4   0    1.32

* limit drain junction on D1, channel off
vjlm   jlm   0    0.01
xlm1   jlm   0    lm2  0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
vlm2   lm2   0    0.01

* n2 drain junction on A, channel off
vjn2   jn2   0    0.196
xn2a   jn2   0    n2b  0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
vn2b   n2b   0    0.196

.control
op
let g_gate_pa  = -i(vgn1) * 1e12
let a_gate_pa  = (-i(vgp1) - i(vgb)) * 1e12
let g_junc_pa  = -i(vjib) * 1e12
let d1_junc_pa = -i(vjlm) * 1e12
let a_junc_pa  = -i(vjn2) * 1e12
echo "g_gate_pa = $&g_gate_pa"
echo "g_junc_pa = $&g_junc_pa"
echo "d1_junc_pa = $&d1_junc_pa"
echo "a_gate_pa = $&a_gate_pa"
echo "a_junc_pa = $&a_junc_pa"
.endc

.end
