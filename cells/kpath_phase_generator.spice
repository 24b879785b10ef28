* ==============================================================================
* kpath_phase_generator.spice : retimed comparator clocks and feedback windows
* ==============================================================================

* ------------------------------------------------------------------------------
* Retiming flip-flop
* ------------------------------------------------------------------------------

* Static master-slave flip-flop on the rising edge of clk, with d = nor(dn, enb)
* so that en is captured like data and never times an output edge. The keepers
* are clocked inverters, so neither TG ever fights its keeper. clk and clkn
* come from the shared spine drivers.

.subckt kpath_phase_flop dn enb clk clkn q vdd vss

* data gate, d = nor(dn, enb)
xgaten1  d      dn     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgaten2  d      enb    vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgatep1  gate   dn     vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls
xgatep2  d      enb    gate   vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls

* master, transparent while clk is low
xmin1    master clkn   d      vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ input TG, charges the master inverter quickly
xmin2    master clk    d      vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ input TG, charges the master inverter quickly
xminvn   masterb master vss   vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ drives the slave node through its TG
xminvp   masterb master vdd   vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives the slave node through its TG
xmkeep1  mkeepp masterb vdd   vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper
xmkeep2  master clkn   mkeepp vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is high
xmkeep3  master clk    mkeepn vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is high
xmkeep4  mkeepn masterb vss   vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper

* slave, transparent while clk is high
xsinn    slave  clk    masterb vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ sets clock-to-output with the master inverter
xsinp    slave  clkn   masterb vdd   sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ sets clock-to-output with the master inverter
xskeep1  skeepp q      vdd    vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper
xskeep2  slave  clk    skeepp vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is low
xskeep3  slave  clkn   skeepn vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is low
xskeep4  skeepn q      vss    vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper

* output
xoutn    q      slave  vss    vss    sg13_lv_nmos w=1.3u  l=0.13u ng=1  $ three gate inputs
xoutp    q      slave  vdd    vdd    sg13_lv_pmos w=1.9u  l=0.13u ng=1  $ three gate inputs

.ends kpath_phase_flop

* The same flip-flop, wide, as the last stage of a window. Both window edges
* come from its clock edges, so only its own devices and the drivers after it
* set the width and the boundaries. Per-device clock inverters and a gate
* between flop and line moved the edges by 3 to 9 ps rms under mismatch.

.subckt kpath_phase_window_flop dn enb clk clkn q vdd vss

* data gate, d = nor(dn, enb)
xgaten1  d      dn     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgaten2  d      enb    vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgatep1  gate   dn     vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls
xgatep2  d      enb    gate   vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls

* master, transparent while clk is low
xmin1    master clkn   d      vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ input TG, charges the master inverter quickly
xmin2    master clk    d      vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ input TG, charges the master inverter quickly
xminvn1  masterb master vss    vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xminvn2  masterb master vss    vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xminvn3  masterb master vss    vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xminvn4  masterb master vss    vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xminvp1  masterb master vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xminvp2  masterb master vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xminvp3  masterb master vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xminvp4  masterb master vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xmkeep1  mkeepp masterb vdd   vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper
xmkeep2  master clkn   mkeepp vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is high
xmkeep3  master clk    mkeepn vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is high
xmkeep4  mkeepn masterb vss   vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper

* slave, transparent while clk is high
xsinn1   slave  clk    masterb vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xsinn2   slave  clk    masterb vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xsinn3   slave  clk    masterb vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xsinn4   slave  clk    masterb vss    sg13_lv_nmos w=0.75u l=0.13u ng=1  $ edge-setting, wide for matching
xsinp1   slave  clkn   masterb vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xsinp2   slave  clkn   masterb vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xsinp3   slave  clkn   masterb vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xsinp4   slave  clkn   masterb vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ edge-setting, wide for matching
xskeep1  skeepp q      vdd    vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper
xskeep2  slave  clk    skeepp vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is low
xskeep3  slave  clkn   skeepn vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper, on while clk is low
xskeep4  skeepn q      vss    vss    sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum keeper

* output
xoutn1   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutn2   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutn3   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutn4   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutn5   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutn6   q      slave  vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp1   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp2   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp3   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp4   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp5   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width
xoutp6   q      slave  vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ window driver input, ratio trims the window width

.ends kpath_phase_window_flop

* ------------------------------------------------------------------------------
* Window and clock gates
* ------------------------------------------------------------------------------

* The NAND is symmetric (each input once at the top and once at the bottom of a
* stack), so the opening input a and the closing input b load their phases
* alike and switch the output alike.

.subckt kpath_phase_nand a b y vdd vss
xnand1   y      a      stack1 vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ two stacks in parallel pull down like one 0.6u device
xnand2   stack1 b      vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ two stacks in parallel pull down like one 0.6u device
xnand3   y      b      stack2 vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ two stacks in parallel pull down like one 0.6u device
xnand4   stack2 a      vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ two stacks in parallel pull down like one 0.6u device
xnand5   y      a      vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ pull-up matched to the stacks
xnand6   y      b      vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ pull-up matched to the stacks
.ends kpath_phase_nand

* out = a and b, outb its complement. The complement passes an always-on TG in
* place of an inverter, so out and outb cross together.
.subckt kpath_phase_window a b out outb vdd vss
xnand    a      b      nand   vdd    vss    kpath_phase_nand
xbufn    and    nand   vss    vss    sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ fanout of three
xbufp    and    nand   vdd    vdd    sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ fanout of three
xdrive   and    out    outb   vdd    vss    kpath_phase_driver
.ends kpath_phase_window

* out = a, outb its complement, both onto the array lines
.subckt kpath_phase_driver a out outb vdd vss
xpren    pre    a      vss    vss    sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ fanout of three
xprep    pre    a      vdd    vdd    sg13_lv_pmos w=3.2u  l=0.13u ng=1  $ fanout of three
xoutn    out    pre    vss    vss    sg13_lv_nmos w=4u    l=0.13u ng=2  $ array gates and 200 um of line
xoutp    out    pre    vdd    vdd    sg13_lv_pmos w=8u    l=0.13u ng=2  $ array gates and 200 um of line
xpassn   preb   vdd    a      vss    sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ always on, delay matched to the pre inverter
xpassp   preb   vss    a      vdd    sg13_lv_pmos w=4.5u  l=0.13u ng=1  $ always on, passes the rising edge as fast as pre falls
xoutbn   outb   preb   vss    vss    sg13_lv_nmos w=4u    l=0.13u ng=2  $ array gates and 200 um of line
xoutbp   outb   preb   vdd    vdd    sg13_lv_pmos w=8u    l=0.13u ng=2  $ array gates and 200 um of line
.ends kpath_phase_driver

* The window driver, wide, since its devices set both window edges.
.subckt kpath_phase_window_driver a out outb vdd vss
xpren1   pre    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ edge-setting, wide for matching
xpren2   pre    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ edge-setting, wide for matching
xpren3   pre    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ edge-setting, wide for matching
xpren4   pre    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ edge-setting, wide for matching
xprep1   pre    a      vdd    vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ edge-setting, wide for matching
xprep2   pre    a      vdd    vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ edge-setting, wide for matching
xprep3   pre    a      vdd    vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ edge-setting, wide for matching
xprep4   pre    a      vdd    vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ edge-setting, wide for matching
xoutn1   out    pre    vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutn2   out    pre    vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutn3   out    pre    vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutn4   out    pre    vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutp1   out    pre    vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutp2   out    pre    vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutp3   out    pre    vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutp4   out    pre    vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xpassn   preb   vdd    a      vss    sg13_lv_nmos w=4.8u  l=0.13u ng=2  $ always on, delay matched to the pre inverter
xpassp   preb   vss    a      vdd    sg13_lv_pmos w=13.5u l=0.13u ng=4  $ always on, passes the rising edge as fast as pre falls
xoutbn1  outb   preb   vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutbn2  outb   preb   vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutbn3  outb   preb   vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutbn4  outb   preb   vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ array gates and 200 um of line
xoutbp1  outb   preb   vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutbp2  outb   preb   vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutbp3  outb   preb   vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
xoutbp4  outb   preb   vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ array gates and 200 um of line
.ends kpath_phase_window_driver

* input stage of a gate, as a load on the odd phases
.subckt kpath_phase_dummy a b vdd vss
xnand    a      b      nand   vdd    vss    kpath_phase_nand
xbufn    and    nand   vss    vss    sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ as in the clock gate
xbufp    and    nand   vdd    vdd    sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ as in the clock gate
.ends kpath_phase_dummy

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

.subckt kpath_phase_generator clk en q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd vss

* Wire estimates take 0.2 fF per um of routing.

* Clock buffer and spine. Every flop hangs on one clk and one clkn line, so
* the mismatch of their drivers moves all phases alike and no window width
* or boundary sees it.
xclk1n   clk1   clk    vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ small load on the 50 ohm clock input
xclk1p   clk1   clk    vdd    vdd    sg13_lv_pmos w=1u    l=0.13u ng=1  $ small load on the 50 ohm clock input
xclk2n   clk2   clk1   vss    vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ fanout of three
xclk2p   clk2   clk1   vdd    vdd    sg13_lv_pmos w=3u    l=0.13u ng=1  $ fanout of three
xclk3n   clk3   clk2   vss    vss    sg13_lv_nmos w=5u    l=0.13u ng=2  $ fanout of three
xclk3p   clk3   clk2   vdd    vdd    sg13_lv_pmos w=10u   l=0.13u ng=4  $ fanout of three
xspinen  spine  clk3   vss    vss    sg13_lv_nmos w=16u   l=0.13u ng=4  $ twenty-four flops, the clkn driver and the spine wire
xspinep  spine  clk3   vdd    vdd    sg13_lv_pmos w=32u   l=0.13u ng=8  $ twenty-four flops, the clkn driver and the spine wire
xspinebn spineb spine  vss    vss    sg13_lv_nmos w=12u   l=0.13u ng=4  $ twenty-four slave PMOS gates, one inverter delay of overlap
xspinebp spineb spine  vdd    vdd    sg13_lv_pmos w=24u   l=0.13u ng=8  $ twenty-four slave PMOS gates, one inverter delay of overlap
cclk     clk    vss    5f                                                $ pin to first inverter, 25 um
cspine   spine  vss    70f                                               $ along twenty-four flops, 350 um
cspineb  spineb vss    70f                                               $ along twenty-four flops, 350 um

* counter inputs
xenn     enb    en     vss    vss    sg13_lv_nmos w=2u    l=0.13u ng=1  $ twenty-four gate inputs and the enable wire
xenp     enb    en     vdd    vdd    sg13_lv_pmos w=4u    l=0.13u ng=2  $ twenty-four gate inputs and the enable wire
xqb0n    qb0    q0     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb0p    qb0    q0     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb1n    qb1    q1     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb1p    qb1    q1     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb2n    qb2    q2     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb2p    qb2    q2     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb3n    qb3    q3     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb3p    qb3    q3     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb4n    qb4    q4     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb4p    qb4    q4     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb5n    qb5    q5     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb5p    qb5    q5     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb6n    qb6    q6     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb6p    qb6    q6     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb7n    qb7    q7     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
xqb7p    qb7    q7     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ one data gate input, fast for a narrow window
cen      en     vss    30f                                               $ enable from the sequencer, 150 um
cenb     enb    vss    20f                                               $ enable along sixteen flops, 100 um
cq0      q0     vss    20f                                               $ route from the sequencer, 100 um
cq1      q1     vss    20f                                               $ route from the sequencer, 100 um
cq2      q2     vss    20f                                               $ route from the sequencer, 100 um
cq3      q3     vss    20f                                               $ route from the sequencer, 100 um
cq4      q4     vss    20f                                               $ route from the sequencer, 100 um
cq5      q5     vss    20f                                               $ route from the sequencer, 100 um
cq6      q6     vss    20f                                               $ route from the sequencer, 100 um
cq7      q7     vss    20f                                               $ route from the sequencer, 100 um

* retiming flip-flops, theta_j follows q_j and theta_(j+8) follows not q_j
xff0     qb0    enb    spine  spineb theta0  vdd vss kpath_phase_flop
xff8     q0     enb    spine  spineb theta8  vdd vss kpath_phase_flop
xff1     qb1    enb    spine  spineb theta1  vdd vss kpath_phase_flop
xff9     q1     enb    spine  spineb theta9  vdd vss kpath_phase_flop
xff2     qb2    enb    spine  spineb theta2  vdd vss kpath_phase_flop
xff10    q2     enb    spine  spineb theta10 vdd vss kpath_phase_flop
xff3     qb3    enb    spine  spineb theta3  vdd vss kpath_phase_flop
xff11    q3     enb    spine  spineb theta11 vdd vss kpath_phase_flop
xff4     qb4    enb    spine  spineb theta4  vdd vss kpath_phase_flop
xff12    q4     enb    spine  spineb theta12 vdd vss kpath_phase_flop
xff5     qb5    enb    spine  spineb theta5  vdd vss kpath_phase_flop
xff13    q5     enb    spine  spineb theta13 vdd vss kpath_phase_flop
xff6     qb6    enb    spine  spineb theta6  vdd vss kpath_phase_flop
xff14    q6     enb    spine  spineb theta14 vdd vss kpath_phase_flop
xff7     qb7    enb    spine  spineb theta7  vdd vss kpath_phase_flop
xff15    q7     enb    spine  spineb theta15 vdd vss kpath_phase_flop
ctheta0  theta0  vss   10f                                               $ phase to three gates, 50 um
ctheta1  theta1  vss   10f                                               $ phase to three gates, 50 um
ctheta2  theta2  vss   10f                                               $ phase to three gates, 50 um
ctheta3  theta3  vss   10f                                               $ phase to three gates, 50 um
ctheta4  theta4  vss   10f                                               $ phase to three gates, 50 um
ctheta5  theta5  vss   10f                                               $ phase to three gates, 50 um
ctheta6  theta6  vss   10f                                               $ phase to three gates, 50 um
ctheta7  theta7  vss   10f                                               $ phase to three gates, 50 um
ctheta8  theta8  vss   10f                                               $ phase to three gates, 50 um
ctheta9  theta9  vss   10f                                               $ phase to three gates, 50 um
ctheta10 theta10 vss   10f                                               $ phase to three gates, 50 um
ctheta11 theta11 vss   10f                                               $ phase to three gates, 50 um
ctheta12 theta12 vss   10f                                               $ phase to three gates, 50 um
ctheta13 theta13 vss   10f                                               $ phase to three gates, 50 um
ctheta14 theta14 vss   10f                                               $ phase to three gates, 50 um
ctheta15 theta15 vss   10f                                               $ phase to three gates, 50 um

* Comparator clocks, ck_n = theta_2n and theta_(2n+13). Their complements stay
* open.
xck0     theta0  theta13 ck0 ckb0 vdd vss kpath_phase_window
xck1     theta2  theta15 ck1 ckb1 vdd vss kpath_phase_window
xck2     theta4  theta1  ck2 ckb2 vdd vss kpath_phase_window
xck3     theta6  theta3  ck3 ckb3 vdd vss kpath_phase_window
xck4     theta8  theta5  ck4 ckb4 vdd vss kpath_phase_window
xck5     theta10 theta7  ck5 ckb5 vdd vss kpath_phase_window
xck6     theta12 theta9  ck6 ckb6 vdd vss kpath_phase_window
xck7     theta14 theta11 ck7 ckb7 vdd vss kpath_phase_window

* Feedback windows. The NAND of theta_2n and theta_(2n+10) is captured by a
* window flop one clock edge later, so w_n = theta_(2n+1) and theta_(2n+11) as
* before, with both of its edges timed by the spine.
xwn0     theta0  theta10 wnand0 vdd vss kpath_phase_nand
xwn1     theta2  theta12 wnand1 vdd vss kpath_phase_nand
xwn2     theta4  theta14 wnand2 vdd vss kpath_phase_nand
xwn3     theta6  theta0  wnand3 vdd vss kpath_phase_nand
xwn4     theta8  theta2  wnand4 vdd vss kpath_phase_nand
xwn5     theta10 theta4  wnand5 vdd vss kpath_phase_nand
xwn6     theta12 theta6  wnand6 vdd vss kpath_phase_nand
xwn7     theta14 theta8  wnand7 vdd vss kpath_phase_nand

xwf0     wnand0 enb spine spineb wq0 vdd vss kpath_phase_window_flop
xwf1     wnand1 enb spine spineb wq1 vdd vss kpath_phase_window_flop
xwf2     wnand2 enb spine spineb wq2 vdd vss kpath_phase_window_flop
xwf3     wnand3 enb spine spineb wq3 vdd vss kpath_phase_window_flop
xwf4     wnand4 enb spine spineb wq4 vdd vss kpath_phase_window_flop
xwf5     wnand5 enb spine spineb wq5 vdd vss kpath_phase_window_flop
xwf6     wnand6 enb spine spineb wq6 vdd vss kpath_phase_window_flop
xwf7     wnand7 enb spine spineb wq7 vdd vss kpath_phase_window_flop

xwd0     wq0 w0 wb0 vdd vss kpath_phase_window_driver
xwd1     wq1 w1 wb1 vdd vss kpath_phase_window_driver
xwd2     wq2 w2 wb2 vdd vss kpath_phase_window_driver
xwd3     wq3 w3 wb3 vdd vss kpath_phase_window_driver
xwd4     wq4 w4 wb4 vdd vss kpath_phase_window_driver
xwd5     wq5 w5 wb5 vdd vss kpath_phase_window_driver
xwd6     wq6 w6 wb6 vdd vss kpath_phase_window_driver
xwd7     wq7 w7 wb7 vdd vss kpath_phase_window_driver

* Dummy gates on the odd phases, theta_(2n+1) and theta_(2n+11). An even phase
* feeds one clock gate and two window NANDs, an odd phase only one clock gate,
* so these give every flip-flop the same load and the same switching pattern.
xdummy0  theta1  theta11 vdd vss kpath_phase_dummy
xdummy1  theta3  theta13 vdd vss kpath_phase_dummy
xdummy2  theta5  theta15 vdd vss kpath_phase_dummy
xdummy3  theta7  theta1  vdd vss kpath_phase_dummy
xdummy4  theta9  theta3  vdd vss kpath_phase_dummy
xdummy5  theta11 theta5  vdd vss kpath_phase_dummy
xdummy6  theta13 theta7  vdd vss kpath_phase_dummy
xdummy7  theta15 theta9  vdd vss kpath_phase_dummy

.ends kpath_phase_generator
