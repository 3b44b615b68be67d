* ==============================================================================
* afe.spice                              TIA pair and limiting amplifier
* ==============================================================================

.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss

xtiap     inp tiap nbias vdd vss                          brurx_tia
xtian     inn tian nbias vdd vss                          brurx_tia
xla       tiap tian outp outn nbias vdd vss               brurx_la

.ends brurx_afe
