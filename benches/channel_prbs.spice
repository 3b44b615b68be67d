* channel_prbs: 127 PRBS7 bits at 800 Mb/s through the whole channel
* ==============================================================================
* channel_prbs.spice                      PRBS7 errors and power of the channel
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice
.include prbs7_bits.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* phase places the rising clock edge inside each bit, after the delay of the
* front end. It is one value for every corner, placed so that the slicer's
* edge keeps clear of the LA zero crossings on both sides at every corner, as
* the sample_setup and sample_hold rows check.

.param vdd   = 1.2
.param ipp   = 20u
.param ibg   = 10u
.param phase = 0.875n
.param time_step = 10p

.include channel_prbs.inc

.end
