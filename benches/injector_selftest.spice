* injector_selftest: the self-test loop around the drawn injector
* ==============================================================================
* injector_selftest.spice       self-test of the channel, drawn injector
* ==============================================================================
* afe, bias and slicer are no cells of the injector sign-off, so they enter
* here as their schematics, from the built netlists.

.include ../spice/brurx_afe.spice
.include ../build/netlist/brurx_tia.spice
.include ../build/netlist/brurx_la.spice
.include ../build/netlist/brurx_bias.spice
.include ../build/netlist/brurx_slicer.spice
.include selftest.spice

.end
