* selftest: the self-test loop of the channel with the logic in Icarus
* ==============================================================================
* selftest.spice                    self-test of the channel, diodes dark
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The logic needs 2 release cycles, 16 of hold-off, 18 to lock at the loop
* latency and start comparing, and 127 compared bits before test_pass can
* rise. The run stops about 20 cycles after that, and the outputs are read
* 1 ns before the end. rst_n rises half a cycle away from the clock edges,
* and so must test_en when it rises late. The logic starts at the later of
* the two.

.param vdd           = 1.2
.param unit_interval = 1.25n
.param release       = {12.5*unit_interval}

* ------------------------------------------------------------------------------
* Recorded cases
* ------------------------------------------------------------------------------
* The defaults give the sign-off run. enable_time above zero holds test_en low
* until then, and dc_current puts a differential current on the diodes for
* the whole run (positive on rail p). bridge_delay is the delay of every
* bridge to and from the logic.

.param enable_time   = 0
.param dc_current    = 0
.param bridge_delay  = 100p
.param enable_level  = {enable_time > 0 ? 0 : vdd}
.param stop_time     = {max(release, enable_time) + 185*unit_interval}
.param read_time     = {stop_time - 1n}

.include selftest.inc

.end
