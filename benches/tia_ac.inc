* ==============================================================================
* tia_ac.inc                  transimpedance, bandwidth and noise of the TIA
* ==============================================================================
* The channel and the drawn core share this bench body. The decks that include
* it supply the cells.

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------

vsupply   vdd 0        {vdd}
iref      vdd iref     20u
vtest     test_en 0    0
vdata     tx_data 0    0
vclock    clk 0        0

* ------------------------------------------------------------------------------
* Complementary light, dark at dc
* ------------------------------------------------------------------------------

vlightp   lightp 0     dc 0 ac 1
vlightn   lightn 0     dc 0 ac 1 180
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

* ------------------------------------------------------------------------------
* Front end with the loads of the channel
* ------------------------------------------------------------------------------
* The injector stays on the TIA inputs and the slicer on the LA outputs, with
* the clock held low so the slicer sits in reset. The wire loads between the
* blocks are those of the channel.

xbias     iref nbias vdd 0                                brurx_bias
xafe      inp inn tiap tian lap lan nbias vdd 0           brurx_afe
xinjector inp inn tx_data test_en nbias vdd 0             brurx_injector
xslicer   lap lan clk q qb vdd 0                          brurx_slicer
xwiring   inp inn lap lan clk nbias iref 0                brurx_wiring

.control
option sparse
save v(tiap) v(tian)

* ------------------------------------------------------------------------------
* Transimpedance and bandwidth
* ------------------------------------------------------------------------------
* One watt on each diode in antiphase gives 2 x 0.56 A of differential
* photocurrent.

ac dec 100 1e6 20e9
let zt       = (v(tiap) - v(tian)) / (2 * 0.56)
let zt_level = db(zt)
meas ac zt_db find zt_level at=10e6
wrdata tia_ac_zt.dat zt_level
let edge     = zt_db - 3
meas ac bw_hz when zt_level=edge fall=1
let bw_mhz   = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
let zt_ohm   = 10^(zt_db/20)
set zt_ohm   = $&zt_ohm

* ------------------------------------------------------------------------------
* Input-referred noise
* ------------------------------------------------------------------------------
* Output noise of v(tiap, tian) integrated over 1 MHz to 1.2 GHz, referred by
* the midband transimpedance.

delete all
noise v(tiap, tian) vlightp dec 50 1e6 1.2e9
setplot noise2
let noise_ua = onoise_total / $zt_ohm * 1e6
echo "noise_ua = $&noise_ua"
.endc
