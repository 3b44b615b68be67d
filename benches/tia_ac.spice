* tia_ac: transimpedance, bandwidth and noise of the TIA pair, diodes dark
* ==============================================================================
* tia_ac.spice            TIA pair of the channel, with the channel's loads
* ==============================================================================

.include photodiode.spice
.include tia_ac.inc

.end
