* ==============================================================================
* afe.spice                              TIA pair and limiting amplifier
* ==============================================================================

.subckt afe inp inn tiap tian outp outn nbias vdd vss

xtiap     inp tiap nbias vdd vss                          tia
xtian     inn tian nbias vdd vss                          tia
xla       tiap tian outp outn nbias vdd vss               la

.ends afe
