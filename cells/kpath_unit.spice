* ==============================================================================
* kpath_unit.spice : comparator and feedback switch of one path
* ==============================================================================

.subckt kpath_unit inp inn clk w wb vrefp vrefn dac1p dac1n dac2p dac2n y vdd vss

xcomparator inp inn clk outp outn y qb vdd vss kpath_comparator

xswitch outp outn w wb vrefp vrefn dac1p dac1n dac2p dac2n vdd vss kpath_feedback_switch

.ends kpath_unit
