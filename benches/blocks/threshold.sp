* kakdif threshold block testbench
* ---------------------------------------------------------------------------
* threshold.sp   Sense thresholds, trips and gate currents at rest
* ---------------------------------------------------------------------------

.include benches/blocks/threshold.inc

* An absolute tolerance of 10 fA, a thousandth of the smallest current of a
* ratio, keeps the sweeps off ngspice's transient op, into which 1 fA sent
* one point in ten at slow.
.option abstol=1e-14

.control
* SN swept up with its switched loads on, SP held at 5 UT
dc vfn 0 0.4 5m
meas dc sn_rest when i(vfn)=0 cross=1
meas dc sn_trip when i(vdn)=0 cross=1
meas dc sn_sink_trip find i(vtn) at=sn_trip
meas dc sn_unit find i(vun) at=sn_trip
meas dc sn_gate_max max i(vgn)
set ut = $&v(ut)[0]
let top = v(g)[0]
set top = $&top
set vg = $&v(g)[0]
set va = $&v(a)[0]
set supply = $&v(vdd)[0]
set sn_rest = $&sn_rest
set sn_unit = $&sn_unit
set sn_trip = $&sn_trip
set sn_sink_trip = $&sn_sink_trip
set sn_gate_max = $&sn_gate_max

* SN swept again with its switched loads off, as while tripped
alter vhn dc = $supply
dc vfn 0 0.4 5m
meas dc sn_release when i(vdn)=0 cross=1
meas dc sn_sink_release find i(vtn) at=sn_release
set sn_release = $&sn_release
set sn_sink_release = $&sn_sink_release

* SP swept up to G with its switched loads off, SN at rest
* Each unit's current is read at its trip, where it is saturated, because
* at rest SP sits within a few UT of VG and its units carry only the sink.
alter vfn dc = $sn_rest
dc vfp 0 $top 5m
meas dc sp_trip when i(vdp)=0 cross=1
meas dc sp_sink_trip find i(vtp) at=sp_trip
meas dc sp_unit find i(vup) at=sp_trip
meas dc sp_rest when i(vfp)=0 cross=last
meas dc sp_gate_max find i(vgp) at=sp_rest
set sp_trip = $&sp_trip
set sp_sink_trip = $&sp_sink_trip
set sp_rest = $&sp_rest
set sp_unit = $&sp_unit
set sp_gate_max = $&sp_gate_max

* SP swept again with its switched loads on, as while tripped
alter vhp dc = 0
dc vfp 0 $top 5m
meas dc sp_release when i(vdp)=0 cross=1
meas dc sp_sink_release find i(vtp) at=sp_release
set sp_release = $&sp_release
set sp_sink_release = $&sp_sink_release

* gate currents at rest, each detector's drain at its rest level
alter vdn dc = $supply
alter vdp dc = 0
alter vfp dc = $sp_rest
op
set sn_gate_rest = $&i(vgn)
set sp_gate_rest = $&i(vgp)

* rest
let ut_mv      = $ut * 1e3
let vg_v       = $vg
let va_v       = $va
let sn_rest_mv = $sn_rest * 1e3
let sp_rest_mv = $sp_rest * 1e3
let unit_sn_pa = $sn_unit * 1e12
let unit_sp_pa = $sp_unit * 1e12
echo "ut_mv = $&ut_mv"
echo "vg_v = $&vg_v"
echo "va_v = $&va_v"
echo "sn_rest_mv = $&sn_rest_mv"
echo "sp_rest_mv = $&sp_rest_mv"
echo "unit_sn_pa = $&unit_sn_pa"
echo "unit_sp_pa = $&unit_sp_pa"

* ratios against the design targets, 1.7 and 0.67
let sn_ratio           = $sn_sink_trip / $sn_unit
let sp_ratio           = $sp_sink_trip / $sp_unit
let sn_log_ratio       = ln(sn_ratio)
let sp_log_ratio       = ln(sp_ratio)
let sn_ratio_error_pct = 100 * abs(sn_ratio / 1.7 - 1)
let sp_ratio_error_pct = 100 * abs(sp_ratio / (2 / 3) - 1)
let ratio_error_pct    = max(sn_ratio_error_pct, sp_ratio_error_pct)

* trips above the sink rail
let sn_trip_ut    = $sn_trip / $ut
let sp_trip_ut    = $sp_trip / $ut
let trip_ut       = min(sn_trip_ut, sp_trip_ut)
let sn_release_ut = $sn_release / $ut
let sp_release_ut = $sp_release / $ut

* hysteresis as a share of the threshold
let sn_hysteresis = 1 - $sn_sink_release / $sn_sink_trip
let sp_hysteresis = $sp_sink_release / $sp_sink_trip - 1

* gate current into each sense node against its sink
let sn_gate_pct = 100 * max(abs($sn_gate_max), abs($sn_gate_rest)) / $sn_sink_trip
let sp_gate_pct = 100 * max(abs($sp_gate_max), abs($sp_gate_rest)) / $sp_sink_trip
let gate_pct    = max(sn_gate_pct, sp_gate_pct)

echo "sn_ratio = $&sn_ratio"
echo "sp_ratio = $&sp_ratio"
echo "sn_log_ratio = $&sn_log_ratio"
echo "sp_log_ratio = $&sp_log_ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "sn_trip_ut = $&sn_trip_ut"
echo "sp_trip_ut = $&sp_trip_ut"
echo "trip_ut = $&trip_ut"
echo "sn_release_ut = $&sn_release_ut"
echo "sp_release_ut = $&sp_release_ut"
echo "sn_hysteresis = $&sn_hysteresis"
echo "sp_hysteresis = $&sp_hysteresis"
echo "sn_gate_pct = $&sn_gate_pct"
echo "sp_gate_pct = $&sp_gate_pct"
echo "gate_pct = $&gate_pct"
.endc

.end
