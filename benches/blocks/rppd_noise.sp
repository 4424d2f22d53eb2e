* kakdif rppd thermal noise
* ---------------------------------------------------------------------------
* rppd_noise.sp   Thermal noise of the kit's rppd in .noise
* ---------------------------------------------------------------------------
* The rppd of kakdif_test, alone, at the slow corner's resistors and 70 C.
* ratio is the noise voltage over sqrt(4kTR), with R from the noise run.

.lib cornerRES.lib res_wcs
.temp 70
.option abstol=1e-15 reltol=1e-4

iin    0     n    dc 0 ac 1
xres   n     0    0    rppd w=0.5e-6 l=40e-6

.control
noise v(n) iin dec 1 1 1k
setplot noise1
let resistance_kohm = onoise_spectrum[0] / inoise_spectrum[0] / 1e3
let ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * 343.15 * resistance_kohm * 1e3)
echo "rppd_kohm = $&resistance_kohm"
echo "ratio = $&ratio"
.endc

.end
