* kakdif_event block testbench
* ---------------------------------------------------------------------------
* event.sp   Sink, leakage and slow-edge response of kakdif_event
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include cells/kakdif_event.spice
.param vdd  = 1.2
.temp 27
.option abstol=1e-16 gmin=1e-15 method=gear reltol=1e-4

* Supplies
vvdd  vdd   0  {vdd}
vdut  vdut  vdd  0
vvss  vss   0  0

* Readout pull-up and line load
rpull  vdd  evt  1meg
cline  evt  0    1p

* Core inverter outputs with slow edges
vevp  evp  0  pwl(0 0  0.5m 0  0.8m {vdd}  1.5m {vdd}  1.8m 0)
vevn  evn  0  pwl(0 0  2.0m 0  2.3m {vdd}  3.0m {vdd}  3.3m 0)
xdut  vdut vss evp evn evt  kakdif_event

* Sink at 10% of the supply, one input at a time
vsinkp  sinkp  0  {0.1*vdd}
vsinkn  sinkn  0  {0.1*vdd}
xsinkp  vdd 0 vdd 0   sinkp  kakdif_event
xsinkn  vdd 0 0   vdd sinkn  kakdif_event

* Released leakage with the line at the supply
vleak  leak  0  {vdd}
xleak  vdd 0 0 0 leak  kakdif_event

.control
tran 1u 4m

* Static figures
meas tran ivss     avg i(vvss)   from=0.1m to=0.4m
meas tran ivdd     avg i(vdut)   from=0.1m to=0.4m
meas tran vidle    avg v(evt)    from=0.1m to=0.4m
meas tran ileak    avg i(vleak)  from=0.1m to=0.4m
meas tran isinkp   avg i(vsinkp) from=0.1m to=0.4m
meas tran isinkn   avg i(vsinkn) from=0.1m to=0.4m
meas tran vlowp    avg v(evt)    from=1.0m to=1.4m
meas tran vlown    avg v(evt)    from=2.5m to=2.9m
meas tran igate    avg i(vevp)   from=1.0m to=1.4m

* Crossings of half the supply
let vhalf = 0.5 * v(vdd)[0]
meas tran tfallp  when v(evt)=vhalf fall=1
meas tran triselp when v(evt)=vhalf rise=1
meas tran tfalln  when v(evt)=vhalf fall=2
meas tran tristn  when v(evt)=vhalf rise=2

let vsupply        = v(vdd)[0]
let i_static_pa    = ivss * 1e12
let i_vdd_pa       = -ivdd * 1e12
let i_leak_na      = -ileak * 1e9
let evt_idle_mv    = vidle * 1e3
let i_sink_evp_ua  = -isinkp * 1e6
let i_sink_evn_ua  = -isinkn * 1e6
let evt_low_evp_mv = vlowp * 1e3
let evt_low_evn_mv = vlown * 1e3
let evt_low_pct    = 100 * max(vlowp, vlown) / vsupply
let i_gate_evp_pa  = -igate * 1e12
let assert_evp_us  = (tfallp - 0.5m) * 1e6
let release_evp_us = (triselp - 1.5m) * 1e6
let assert_evn_us  = (tfalln - 2.0m) * 1e6
let release_evn_us = (tristn - 3.0m) * 1e6
print vsupply i_static_pa i_vdd_pa i_leak_na evt_idle_mv
print i_sink_evp_ua i_sink_evn_ua evt_low_evp_mv evt_low_evn_mv evt_low_pct i_gate_evp_pa
print assert_evp_us release_evp_us assert_evn_us release_evn_us
.endc

.end
