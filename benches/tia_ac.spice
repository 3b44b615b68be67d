* tia_ac: transimpedance, bandwidth and noise of the TIA pair, diodes dark
* ==============================================================================
* tia_ac.spice            TIA pair of the channel, with the channel's loads
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice

.param vdd = 1.2

.include tia_ac.inc

.end
