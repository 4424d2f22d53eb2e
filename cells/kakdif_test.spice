* kakdif_test
* ---------------------------------------------------------------------------
* kakdif_test.spice   Injector, test controls and analog mux
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* Long nMOS keep the off current of the static gates near 0.1 nA at typical
.subckt kakdif_test_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn out in vss vss sg13_lv_nmos w=0.15u l=1u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kakdif_test_inv

.subckt kakdif_test_nand2 a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb out b vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna out a mid vss sg13_lv_nmos w=0.15u l=1u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb mid b vss vss sg13_lv_nmos w=0.15u l=1u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kakdif_test_nand2

* Injector unit, 200 pA, matched to the master in kakdif_bias
.subckt kakdif_test_pinj d g s b
xm1 n1 g s  b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2 g n1 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 n3 g n2 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 d  g n3 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kakdif_test_pinj

* Diode of the COPY dummy drain
.subckt kakdif_test_pdiode a k b
xm1 n1 k a  b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n2 k n1 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n3 k n2 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 k  k n3 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_test_pdiode

* ---------------------------------------------------------------------------
* Test block
* ---------------------------------------------------------------------------

.subckt kakdif_test VDD VSS TEST_EN TEST_STEP ANA_SEL ANA_OUT A_BUF COPY INJ_BG
+ INJ_ST TE TEB ST STB VBP_INJ

* Control inverters
xinvteb   TEST_EN   TEB     VDD VSS  kakdif_test_inv
xinvte    TEB       TE      VDD VSS  kakdif_test_inv
xnandst   TEST_STEP TEST_EN STB     VDD VSS  kakdif_test_nand2
xinvst    STB       ST      VDD VSS  kakdif_test_inv

* Mux select
xinvsel   ANA_SEL   SELB    VDD VSS  kakdif_test_inv
xnandc    TEST_EN   ANA_SEL SELCB   VDD VSS  kakdif_test_nand2
xinvc     SELCB     SELC    VDD VSS  kakdif_test_inv
xnanda    TEST_EN   SELB    SELAB   VDD VSS  kakdif_test_nand2
xinva     SELAB     SELA    VDD VSS  kakdif_test_inv

* Background injector, 1 nA
* The enable switches are narrow and long. Their off current, which is the
* injected leakage with TEST_EN low, and their gate tunnelling both stay at
* a few tens of pA at the fast corner.
xswbg     SBG       TEB     VDD     VDD  sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbg1      INJ_BG    VBP_INJ SBG     VDD  kakdif_test_pinj
xbg2      INJ_BG    VBP_INJ SBG     VDD  kakdif_test_pinj
xbg3      INJ_BG    VBP_INJ SBG     VDD  kakdif_test_pinj
xbg4      INJ_BG    VBP_INJ SBG     VDD  kakdif_test_pinj
xbg5      INJ_BG    VBP_INJ SBG     VDD  kakdif_test_pinj

* Step injector, 200 pA
xswst     SST       TEB     VDD     VDD  sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst       INJ_ST    VBP_INJ SST     VDD  kakdif_test_pinj

* A_BUF gate
xtgan     A_BUF     SELA    MUX     VSS  sg13_lv_nmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgap     A_BUF     SELAB   MUX     VDD  sg13_lv_pmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COPY gate
* The pMOS alone cuts the read path when ANA_OUT is forced near 0.3 V. The
* nMOS half is minimum size, so its gate current stays near a pA, and the
* step is read as a difference of two reads, which cancels it.
xtgcp     COPY      SELCB   MUX     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgcn     COPY      SELC    MUX     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* COPY dummy drain
* The switch is 1 um long to keep its off current low, because its drain
* idles near VDD while COPY is read.
xswdum    DUMMY     SELA    COPY    VSS  sg13_lv_nmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdum1     VDD       DMID    VDD     kakdif_test_pdiode
xdum2     DMID      DUMMY   DMID    kakdif_test_pdiode

* Series resistor, 21 kohm
xres      ANA_OUT   MUX     VSS     rppd w=0.5e-6 l=40e-6

* Clamps
* Gate, drain and source all sit on ANA_OUT, so only the junctions conduct.
* A gate on a rail would tunnel several pA into the read path at 70 C. The
* pMOS is narrow because its n-well junction alone leaks about 3 pA per um
* of width into the read path at the fast corner.
xclp      ANA_OUT   ANA_OUT ANA_OUT VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcln      ANA_OUT   ANA_OUT ANA_OUT VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kakdif_test
