* ==============================================================================
* photodiode.spice                   graded-junction N+N/P photodiode bench model
* ==============================================================================
* v(light) is the optical power on the diode, one volt for one watt. The
* photocurrent leaves the cathode, so a lit diode pulls current out of the TIA.

.subckt photodiode cathode anode light

* ------------------------------------------------------------------------------
* Responsivity and carrier response
* ------------------------------------------------------------------------------

.param responsivity = 0.56
.param fcarrier     = 2.21e9

* rcarrier is a filter element, so it is made silent. Left noisy it would add
* about 3 uA rms that no diode has.

gcarrier  0 carrier light 0   1
rcarrier  carrier 0           1 noisy=0
ccarrier  carrier 0           {1/(6.283185*fcarrier)}
gphoto    junction anode carrier 0 {responsivity}

* ------------------------------------------------------------------------------
* Junction, leakage and array wiring
* ------------------------------------------------------------------------------
* cjo gives 63 fF at the 0.6 V reverse bias of the TIA input. n = 2 makes the
* dark current grow as generation current does, about 700 times from 27 C to 125 C.

djunction anode junction      pdjunction
rshunt    junction anode      1g
rseries   junction cathode    50
xwiring   cathode anode       cparasitic C=37f

.model pdjunction d (is=55p n=2 cjo=77.4f vj=0.7 m=0.333 xti=3 eg=1.12 bv=20)

.ends photodiode
