* startup: settling of bias and TIA operating point after the supply ramp
* ==============================================================================
* startup.spice                     settling of the channel after power-up
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice

.param vdd  = 1.2
.param ramp = 1n

.include startup.inc

.end
