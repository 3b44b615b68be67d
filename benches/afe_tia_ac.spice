* afe_tia_ac: transimpedance, bandwidth and noise of the drawn core alone
* ==============================================================================
* afe_tia_ac.spice              TIA pair of the drawn core, built loads
* ==============================================================================
* bias, injector and slicer are no cells of the core's sign-off, so their
* built netlists are included as the loads of the core.

.include ../build/netlist/brurx_bias.spice
.include ../build/netlist/brurx_injector.spice
.include ../build/netlist/brurx_slicer.spice
.include ../spice/brurx_rx.spice
.include photodiode.spice

.param vdd = 1.2

.include tia_ac.inc

.end
