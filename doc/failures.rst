.. =============================================================================
.. failures.rst                     design failures met while building
.. =============================================================================

=====================
brurx Design Failures
=====================

1 Front end
===========

1.1 Noise of the photodiode model
---------------------------------

The first tia_ac run read 3.24 uA rms of input noise at typical. The 1 Ohm
resistor that shapes the carrier response of the photodiode model made
thermal noise, which the responsivity turned into about 3 uA of false
photocurrent noise. The resistor is now marked silent, since it is a filter
element and no part of the diode. Dark current, shunt and series resistance
keep their noise, and the rppd feedback resistor was seen to make noise by
reading its contribution (0.138 uA without it, 0.171 uA with it).

1.2 LA tails in triode
----------------------

With input pairs of L = 0.13 um and mirror copies of 5 um and 10 um fingers,
the stage-1 tail of the LA had -40 mV of Vds - Vdsat at ss_cold. The PSP
saturation voltage of the tails is 0.15 V cold and 0.24 V hot. The pairs were
lengthened to 0.35 um and 0.25 um, which lowers their threshold, and the
stage-1 load drop was set to 0.26 V.

1.3 Mirror copies off ratio
---------------------------

Copies of nbias built from 5 um and 10 um fingers drew 23 % to 29 % more
current than their ratio to the 2 um fingers of the bias diode. Every copy now
uses 2 um fingers (ng = W / 2 um).

1.4 Start-up measure and clock ripple
-------------------------------------

A plain band measure on tiap gave 149 ns of settling at ff_cold. The slicer's
kick puts about 8 mV pp of ripple on the TIA outputs in every clock period.
The start-up measure now takes the mean of each clock period.

1.5 Noise analysis without data
-------------------------------

ngspice stopped the .noise analysis with "no data saved" after a save list of
the AC analysis. The tia_ac deck runs `delete all` before the noise analysis.
