* ==============================================================================
* kpath_phase_generator.spice : retimed comparator clocks and feedback windows
* ==============================================================================

* ------------------------------------------------------------------------------
* Retiming flip-flop
* ------------------------------------------------------------------------------

* Static master-slave flip-flop on the rising edge of clk, with d = nor(dn, enb)
* so that en is captured like data and never times an output edge. The keepers
* are clocked inverters, so neither TG ever fights its keeper.

.subckt kpath_phase_flop dn enb clk q vdd vss

* data gate, d = nor(dn, enb)
xgaten1  d      dn     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgaten2  d      enb    vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ short data path keeps the capture window narrow
xgatep1  gate   dn     vdd    vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls
xgatep2  d      enb    gate   vdd    sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ series pair, rises about as fast as it falls

* local inverted clock
xclkn    clkn   clk    vss    vss    sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ four TG gates, one inverter delay of overlap
xclkp    clkn   clk    vdd    vdd    sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ four TG gates, one inverter delay of overlap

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
xoutn    q      slave  vss    vss    sg13_lv_nmos w=1.3u  l=0.13u ng=1  $ three gate inputs, ratio trims the window width
xoutp    q      slave  vdd    vdd    sg13_lv_pmos w=1.9u  l=0.13u ng=1  $ three gate inputs, ratio trims the window width

.ends kpath_phase_flop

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
xpren    pre    and    vss    vss    sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ fanout of three
xprep    pre    and    vdd    vdd    sg13_lv_pmos w=3.2u  l=0.13u ng=1  $ fanout of three
xoutn    out    pre    vss    vss    sg13_lv_nmos w=4u    l=0.13u ng=2  $ 70 fF of switch load
xoutp    out    pre    vdd    vdd    sg13_lv_pmos w=8u    l=0.13u ng=2  $ 70 fF of switch load
xpassn   preb   vdd    and    vss    sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ always on, delay matched to the pre inverter
xpassp   preb   vss    and    vdd    sg13_lv_pmos w=4.5u  l=0.13u ng=1  $ always on, passes the rising edge as fast as pre falls
xoutbn   outb   preb   vss    vss    sg13_lv_nmos w=4u    l=0.13u ng=2  $ 70 fF of switch load
xoutbp   outb   preb   vdd    vdd    sg13_lv_pmos w=8u    l=0.13u ng=2  $ 70 fF of switch load
.ends kpath_phase_window

* input stage of a gate, as a load on the even phases
.subckt kpath_phase_dummy a b vdd vss
xnand    a      b      nand   vdd    vss    kpath_phase_nand
xbufn    and    nand   vss    vss    sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ as in the window gate
xbufp    and    nand   vdd    vdd    sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ as in the window gate
.ends kpath_phase_dummy

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

.subckt kpath_phase_generator clk en q0 q1 q2 q3 q4 q5 q6 q7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ w0 w1 w2 w3 w4 w5 w6 w7 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 vdd vss

* Wire estimates take 0.2 fF per um of routing.

* clock buffer and tree
xclk1n   clk1   clk    vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ small load on the 50 ohm clock input
xclk1p   clk1   clk    vdd    vdd    sg13_lv_pmos w=1u    l=0.13u ng=1  $ small load on the 50 ohm clock input
xclk2n   clk2   clk1   vss    vss    sg13_lv_nmos w=1u    l=0.13u ng=1  $ fanout of three
xclk2p   clk2   clk1   vdd    vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ fanout of three
xclk3n   trunk  clk2   vss    vss    sg13_lv_nmos w=2u    l=0.13u ng=1  $ four branch inverters and the trunk wire
xclk3p   trunk  clk2   vdd    vdd    sg13_lv_pmos w=4u    l=0.13u ng=2  $ four branch inverters and the trunk wire
xbr0n    branch0 trunk vss    vss    sg13_lv_nmos w=1u    l=0.13u ng=1  $ four flops and the branch wire
xbr0p    branch0 trunk vdd    vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ four flops and the branch wire
xbr1n    branch1 trunk vss    vss    sg13_lv_nmos w=1u    l=0.13u ng=1  $ four flops and the branch wire
xbr1p    branch1 trunk vdd    vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ four flops and the branch wire
xbr2n    branch2 trunk vss    vss    sg13_lv_nmos w=1u    l=0.13u ng=1  $ four flops and the branch wire
xbr2p    branch2 trunk vdd    vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ four flops and the branch wire
xbr3n    branch3 trunk vss    vss    sg13_lv_nmos w=1u    l=0.13u ng=1  $ four flops and the branch wire
xbr3p    branch3 trunk vdd    vdd    sg13_lv_pmos w=2u    l=0.13u ng=1  $ four flops and the branch wire
cclk     clk    vss    5f                                                $ pin to first inverter, 25 um
ctrunk   trunk  vss    15f                                               $ trunk to the four branches, 75 um
cbranch0 branch0 vss   10f                                               $ branch along four flops, 50 um
cbranch1 branch1 vss   10f                                               $ branch along four flops, 50 um
cbranch2 branch2 vss   10f                                               $ branch along four flops, 50 um
cbranch3 branch3 vss   10f                                               $ branch along four flops, 50 um

* counter inputs
xenn     enb    en     vss    vss    sg13_lv_nmos w=2u    l=0.13u ng=1  $ sixteen gate inputs and the enable wire
xenp     enb    en     vdd    vdd    sg13_lv_pmos w=4u    l=0.13u ng=2  $ sixteen gate inputs and the enable wire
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
xff0     qb0    enb    branch0 theta0  vdd vss kpath_phase_flop
xff8     q0     enb    branch0 theta8  vdd vss kpath_phase_flop
xff1     qb1    enb    branch0 theta1  vdd vss kpath_phase_flop
xff9     q1     enb    branch0 theta9  vdd vss kpath_phase_flop
xff2     qb2    enb    branch1 theta2  vdd vss kpath_phase_flop
xff10    q2     enb    branch1 theta10 vdd vss kpath_phase_flop
xff3     qb3    enb    branch1 theta3  vdd vss kpath_phase_flop
xff11    q3     enb    branch1 theta11 vdd vss kpath_phase_flop
xff4     qb4    enb    branch2 theta4  vdd vss kpath_phase_flop
xff12    q4     enb    branch2 theta12 vdd vss kpath_phase_flop
xff5     qb5    enb    branch2 theta5  vdd vss kpath_phase_flop
xff13    q5     enb    branch2 theta13 vdd vss kpath_phase_flop
xff6     qb6    enb    branch3 theta6  vdd vss kpath_phase_flop
xff14    q6     enb    branch3 theta14 vdd vss kpath_phase_flop
xff7     qb7    enb    branch3 theta7  vdd vss kpath_phase_flop
xff15    q7     enb    branch3 theta15 vdd vss kpath_phase_flop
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

* Comparator clocks, ck_n = theta_2n and theta_(2n+13). They use the window
* gate, so clocks and windows share one delay, and their complements stay open.
xck0     theta0  theta13 ck0 ckb0 vdd vss kpath_phase_window
xck1     theta2  theta15 ck1 ckb1 vdd vss kpath_phase_window
xck2     theta4  theta1  ck2 ckb2 vdd vss kpath_phase_window
xck3     theta6  theta3  ck3 ckb3 vdd vss kpath_phase_window
xck4     theta8  theta5  ck4 ckb4 vdd vss kpath_phase_window
xck5     theta10 theta7  ck5 ckb5 vdd vss kpath_phase_window
xck6     theta12 theta9  ck6 ckb6 vdd vss kpath_phase_window
xck7     theta14 theta11 ck7 ckb7 vdd vss kpath_phase_window

* feedback windows, w_n = theta_(2n+1) and theta_(2n+11)
xw0      theta1  theta11 w0  wb0  vdd vss kpath_phase_window
xw1      theta3  theta13 w1  wb1  vdd vss kpath_phase_window
xw2      theta5  theta15 w2  wb2  vdd vss kpath_phase_window
xw3      theta7  theta1  w3  wb3  vdd vss kpath_phase_window
xw4      theta9  theta3  w4  wb4  vdd vss kpath_phase_window
xw5      theta11 theta5  w5  wb5  vdd vss kpath_phase_window
xw6      theta13 theta7  w6  wb6  vdd vss kpath_phase_window
xw7      theta15 theta9  w7  wb7  vdd vss kpath_phase_window

* Dummy windows on the even phases, theta_2n and theta_(2n+10). An odd phase
* feeds one clock gate and two window gates, an even phase only one clock gate,
* so these give every flip-flop the same load and the same switching pattern.
xdummy0  theta0  theta10 vdd vss kpath_phase_dummy
xdummy1  theta2  theta12 vdd vss kpath_phase_dummy
xdummy2  theta4  theta14 vdd vss kpath_phase_dummy
xdummy3  theta6  theta0  vdd vss kpath_phase_dummy
xdummy4  theta8  theta2  vdd vss kpath_phase_dummy
xdummy5  theta10 theta4  vdd vss kpath_phase_dummy
xdummy6  theta12 theta6  vdd vss kpath_phase_dummy
xdummy7  theta14 theta8  vdd vss kpath_phase_dummy

.ends kpath_phase_generator
