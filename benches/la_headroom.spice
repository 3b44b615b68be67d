* la_headroom: tail headroom of the two LA stages, diodes dark
* ==============================================================================
* la_headroom.spice                      Vds - Vdsat of the LA tail devices
* ==============================================================================

.include photodiode.spice

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------

vsupply   vdd 0        {vdd}
iref      vdd iref     20u
vtest     test_en 0    0
vdata     tx_data 0    0
vclock    clk 0        0

* ------------------------------------------------------------------------------
* Dark diodes and the front end with its loads
* ------------------------------------------------------------------------------

vlightp   lightp 0     0
vlightn   lightn 0     0
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

xbias     iref nbias vdd 0                                bias
xafe      inp inn tiap tian lap lan nbias vdd 0           afe
xinjector inp inn tx_data test_en nbias vdd 0             injector
xslicer   lap lan clk q qb vdd 0                          slicer

.control
option sparse

* ------------------------------------------------------------------------------
* Tail headroom
* ------------------------------------------------------------------------------
* vdss is the PSP model's own drain saturation voltage at the operating point.
* The tail sources sit on vss, so Vds is the tail node voltage.

op
let stage1 = (v(xafe.xla.tail1) - @n.xafe.xla.xmtail1.nsg13_lv_nmos[vdss]) * 1000
let stage2 = (v(xafe.xla.tail2) - @n.xafe.xla.xmtail2.nsg13_lv_nmos[vdss]) * 1000
echo "stage1_mv = $&stage1"
echo "stage2_mv = $&stage2"
.endc

.end
