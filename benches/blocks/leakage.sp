* kakdif leakage at the pA nodes
* ---------------------------------------------------------------------------
* leakage.sp   Gate and junction currents into G, D1 and A, fast corner
* ---------------------------------------------------------------------------
* Node levels are the fast-corner rest levels of the step testbench at
* 1 nA, set below. Each group of devices that touches a node gets its own
* source on that node, so each current is read alone. Junction figures are
* taken with the channel off and include its off current, so they are upper
* bounds.

.lib cornerMOSlv.lib mos_ff
.temp 70
.option abstol=1e-18 gmin=1e-18 reltol=1e-4
.include cells/kakdif_diff.spice

.param vsupply = 1.32
.param level_g = 0.372 level_a = 0.443 level_x = 0.153 level_d1 = 0.005

vdd    vdd   0    {vsupply}

* n1 stack gates on G
vgn1   gn1   0    {level_g}
vx     x     0    {level_x}
xn1    vdd   gn1  x    0  kakdif_diff_s8

* p1 group gates on A
vgp1   gp1   0    {level_a}
vg     g     0    {level_g}
vd1    d1    0    {level_d1}
xp1a   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1c   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1d   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e   d1    gp1  g    g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer gate on A
vgb    gb    0    {level_a}
vab    ab    0    0.6
xpf    0     gb   ab   ab sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ibias drain junctions on G, channel off
vjib   jib   0    {level_g}
xiba   jib   vdd  vdd  vdd  kakdif_diff_p4
xibb   jib   vdd  ibm  vdd  kakdif_diff_p4
vibm   ibm   0    {vsupply}

* limit drain junction on D1, channel off
vjlm   jlm   0    {level_d1}
xlm1   jlm   0    lm2  0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
vlm2   lm2   0    {level_d1}

* n2 drain junction on A, channel off
vjn2   jn2   0    {level_a}
xn2a   jn2   0    n2b  0 sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
vn2b   n2b   0    {level_a}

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
