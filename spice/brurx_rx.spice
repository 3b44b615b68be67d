* ==============================================================================
* brurx_rx.spice                              one dual-rail receiver channel
* ==============================================================================

.subckt brurx_rx inp inn clk iref test_en tx_bit dout vdd vss

* ------------------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------------------

xbias     iref nbias vdd vss                              brurx_bias
xafe      inp inn tiap tian lap lan nbias vdd vss         brurx_afe
xslicer   lap lan clk_sample q qb vdd vss                 brurx_slicer
xinjector inp inn tx_data test_en nbias vdd vss           brurx_injector
xwiring   inp inn lap lan clk_sample nbias iref vss       brurx_wiring

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xclock    clk clk_buf clk_sample vdd vss                  brurx_clock

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------
* The SR latch changes only after the next decision resolves, so dout is taken
* on the following rising edge of the buffered clock with most of a cycle of
* setup.

xdout     dout clk_buf q vdd vdd vss                      sg13g2_dfrbpq_1
xtx       tx_data clk_buf tx_bit vdd vdd vss              sg13g2_dfrbpq_1

.ends brurx_rx

* ==============================================================================
* Wiring between the blocks
* ==============================================================================
* No extraction covers the nets between the blocks while the channel top stays
* SPICE, so each gets an estimated load to ground. The TIA inputs run from the
* afe edge to the injector beside it, the LA outputs to the slicer, the slicer
* clock from the last inverter of the chain, and nbias and iref from the bias
* cell to the mirror copies in afe and the injector.

.subckt brurx_wiring inp inn outp outn clk_sample nbias iref vss

xinp      inp vss              cparasitic C=3f
xinn      inn vss              cparasitic C=3f
xoutp     outp vss             cparasitic C=3f
xoutn     outn vss             cparasitic C=3f
xclock    clk_sample vss       cparasitic C=5f
xnbias    nbias vss            cparasitic C=20f
xiref     iref vss             cparasitic C=5f

.ends brurx_wiring

* ==============================================================================
* Clock buffer and slicer delay chain
* ==============================================================================
* The slicer samples eight inverters after the buffered clock that launches the
* injected data. The delay of the chain grows at the slow corners as the delay
* of the injector, TIA and LA does, so the self-test samples near the middle of
* the injected data at every corner.

.subckt brurx_clock clk clk_buf clk_sample vdd vss

xclk1     clk_n clk vdd vss                               sg13g2_inv_1
xclk2     clk_buf clk_n vdd vss                           sg13g2_inv_4
xdelay1   clk_delay1 clk_buf vdd vss                      sg13g2_inv_1
xdelay2   clk_delay2 clk_delay1 vdd vss                   sg13g2_inv_1
xdelay3   clk_delay3 clk_delay2 vdd vss                   sg13g2_inv_1
xdelay4   clk_delay4 clk_delay3 vdd vss                   sg13g2_inv_1
xdelay5   clk_delay5 clk_delay4 vdd vss                   sg13g2_inv_1
xdelay6   clk_delay6 clk_delay5 vdd vss                   sg13g2_inv_1
xdelay7   clk_delay7 clk_delay6 vdd vss                   sg13g2_inv_1
xdelay8   clk_sample clk_delay7 vdd vss                   sg13g2_inv_4

.ends brurx_clock
