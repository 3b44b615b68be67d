* injector: steered test current into the TIA inputs
* ==============================================================================
* injector.spice                      injected test current and its leakage
* ==============================================================================

.include photodiode.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Three windows of 10 ns: en and data high, data low, en low. Each figure is
* the average over the last 4 ns of its window.

.param vdd    = 1.2
.param window = 10n

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsupply   vdd 0        {vdd}
iref      vdd iref     20u
xbias     iref nbias vdd 0                              brurx_bias

* ------------------------------------------------------------------------------
* Controls from 50 Ohm with 50 ps edges
* ------------------------------------------------------------------------------

vdata     data_source 0 pwl(0 {vdd} {window} {vdd} {window+50p} 0)
rdata     data_source data 50
venable   en_source 0   pwl(0 {vdd} {2*window} {vdd} {2*window+50p} 0)
renable   en_source en  50

* ------------------------------------------------------------------------------
* TIA inputs with dark diodes, loaded by the slicer
* ------------------------------------------------------------------------------
* vsensep and vsensen read the current into the injector's outp and outn.

vdark     dark 0 0
xdiodep   inp 0 dark photodiode
xdioden   inn 0 dark photodiode
xafe      inp inn tiap tian lap lan nbias vdd 0         brurx_afe
vclock    clk 0 0
xslicer   lap lan clk q qb vdd 0                        brurx_slicer
vsensep   inp outp 0
vsensen   inn outn 0
xinjector outp outn data en nbias vdd 0                 brurx_injector

.csparam stop_time = {3*window}
.csparam one_from  = {window-4n}
.csparam one_to    = {window}
.csparam zero_from = {2*window-4n}
.csparam zero_to   = {2*window}
.csparam off_from  = {3*window-4n}
.csparam off_to    = {3*window}

.control
save i(vsensep) i(vsensen)
tran 10p $&stop_time
meas tran outp_one  avg i(vsensep) from=$&one_from  to=$&one_to
meas tran outn_one  avg i(vsensen) from=$&one_from  to=$&one_to
meas tran outp_zero avg i(vsensep) from=$&zero_from to=$&zero_to
meas tran outn_zero avg i(vsensen) from=$&zero_from to=$&zero_to
meas tran outp_off  avg i(vsensep) from=$&off_from  to=$&off_to
meas tran outn_off  avg i(vsensen) from=$&off_from  to=$&off_to
let ipp  = ((outp_one - outn_one) - (outp_zero - outn_zero))*1e6
let leak = (abs(outp_off) + abs(outn_off))*1e9
echo "ipp_ua = $&ipp"
echo "leak_na = $&leak"
.endc

.end
