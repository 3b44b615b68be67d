* ==============================================================================
* brurx_rx.spice                              one dual-rail receiver channel
* ==============================================================================

.subckt brurx_rx inp inn clk iref test_en tx_bit dout vdd vss

* ------------------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------------------

xbias     iref nbias vdd vss                              bias
xafe      inp inn tiap tian lap lan nbias vdd vss         afe
xslicer   lap lan clk_buf q qb vdd vss                    slicer
xinjector inp inn tx_data test_en nbias vdd vss           injector

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xclk1     clk_n clk vdd vss                               sg13g2_inv_1
xclk2     clk_buf clk_n vdd vss                           sg13g2_inv_4

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------
* The SR latch changes only after the next decision resolves, so dout is taken
* on the following rising edge with a full cycle of setup.

xdout     dout clk_buf q vdd vdd vss                      sg13g2_dfrbpq_1
xtx       tx_data clk_buf tx_bit vdd vdd vss              sg13g2_dfrbpq_1

.ends brurx_rx
