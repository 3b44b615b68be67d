* slicer_channel_prbs: 127 PRBS7 bits at 800 Mb/s through the channel, drawn slicer
* ==============================================================================
* slicer_channel_prbs.spice          PRBS7 errors of the channel, drawn slicer
* ==============================================================================
* afe, bias and injector are no cells of the slicer's sign-off, so their
* schematics are included here: afe as its SPICE level with the built
* netlists of tia and la, bias and injector as their built netlists.

.include ../spice/brurx_afe.spice
.include ../build/netlist/brurx_tia.spice
.include ../build/netlist/brurx_la.spice
.include ../build/netlist/brurx_bias.spice
.include ../build/netlist/brurx_injector.spice
.include channel_prbs.spice

.end
