* kakdif detector block testbench
* ---------------------------------------------------------------------------
* detector.sp   Trip point, rest level and current of one detector
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/kakdif_core.spice
.param vdd  = 1.2
.temp 27
.option abstol=1e-16 gmin=1e-15 reltol=1e-4

* supplies
vvdd   vdd   0    {vdd}
vdet   vdd   vdet 0

* sense node
* 20 mV sits just under SN's rest level with its sink at target, which is
* 24 to 27 mV at tt (sense testbench and its review).
vs     s     0    20m

xref   vdet  0    pr       kakdif_core_ref
xdet   vdet  0    pr  s  out  kakdif_core_detect
cout   out   0    3f

.control
op
let det_rest_pct = 100 * v(xdet.det) / v(vdd)
let out_rest_v = v(out)
let det_idd_na = i(vdet) * 1e9
echo "det_rest_pct = $&det_rest_pct"
echo "out_rest_v = $&out_rest_v"
echo "det_idd_na = $&det_idd_na"

dc vs 0 0.15 0.25m
let half = v(vdd) / 2
meas dc trip when v(xdet.det)=half fall=1
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"
.endc

.end
