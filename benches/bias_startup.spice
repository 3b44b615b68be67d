* bias_startup: settling of the channel after power-up, drawn bias
* ==============================================================================
* bias_startup.spice            channel settling around the drawn bias
* ==============================================================================
* afe, injector and slicer are no cells of the bias sign-off, so they enter
* here as their schematics, from the built netlists.

.include ../spice/brurx_afe.spice
.include ../build/netlist/brurx_tia.spice
.include ../build/netlist/brurx_la.spice
.include ../build/netlist/brurx_injector.spice
.include ../build/netlist/brurx_slicer.spice
.include startup.spice

.end
