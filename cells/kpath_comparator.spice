* ==============================================================================
* kpath_comparator.spice : StrongARM latch with NOR SR latch
* ==============================================================================

.subckt kpath_comparator inp inn clk outp outn q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tail
xtail    tail   clk    vss    vss    sg13_lv_nmos w=8u   l=0.13u ng=4  $ sets the integration current at ss_cold

* input pair
xinp     dp     inp    tail   vss    sg13_lv_nmos w=8u   l=0.25u ng=2  $ 2 um2, offset sigma 5 mV with the latch
xinn     dn     inn    tail   vss    sg13_lv_nmos w=8u   l=0.25u ng=2  $ 2 um2, offset sigma 5 mV with the latch

* cross-coupled pairs
xlatchn1 xn     xp     dp     vss    sg13_lv_nmos w=4u   l=0.25u ng=2  $ long channel against L mismatch
xlatchn2 xp     xn     dn     vss    sg13_lv_nmos w=4u   l=0.25u ng=2  $ long channel against L mismatch
xlatchp1 xn     xp     vdd    vdd    sg13_lv_pmos w=5u   l=0.25u ng=2  $ lifts the metastable level above the inverters
xlatchp2 xp     xn     vdd    vdd    sg13_lv_pmos w=5u   l=0.25u ng=2  $ lifts the metastable level above the inverters

* reset
xresetx1 xn     clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ 17 ns of reset, small to keep load low
xresetx2 xp     clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ 17 ns of reset, small to keep load low
xresetd1 dp     clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ clears the pair drains against memory
xresetd2 dn     clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ clears the pair drains against memory

* dummy fingers at the ends of the pairs, every terminal on the rail
xdummyi1 vss    vss    vss    vss    sg13_lv_nmos w=4u   l=0.25u ng=1
xdummyi2 vss    vss    vss    vss    sg13_lv_nmos w=4u   l=0.25u ng=1
xdummyn1 vss    vss    vss    vss    sg13_lv_nmos w=2u   l=0.25u ng=1
xdummyn2 vss    vss    vss    vss    sg13_lv_nmos w=2u   l=0.25u ng=1
xdummyp1 vdd    vdd    vdd    vdd    sg13_lv_pmos w=2.5u l=0.25u ng=1
xdummyp2 vdd    vdd    vdd    vdd    sg13_lv_pmos w=2.5u l=0.25u ng=1

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* Both xn and xp fall together before the latch separates them, and for a
* small input they pass the metastable level near half the supply. The inverters switch
* below it, so the losing output stays under about 17 % of vdd on the extracted
* array at 1 mV and 0.1 mV of input, well under the NAND and NOR thresholds.
xoutpn   outp   xn     vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=2  $ low threshold, holds the losing side low
xoutpp   outp   xn     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1  $ 2 um for the 24 fF of outp wiring
xoutnn   outn   xp     vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=2  $ low threshold, holds the losing side low
xoutnp   outn   xp     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1  $ 2 um for the 24 fF of outn wiring

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* q = nor(outn, qb)
xqn1     q      outn   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the bit through reset only
xqn2     q      qb     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the bit through reset only
xqp1     qs     outn   vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ series pair, twice the NMOS
xqp2     q      qb     qs     vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ series pair, twice the NMOS

* qb = nor(outp, q)
xqbn1    qb     outp   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the bit through reset only
xqbn2    qb     q      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the bit through reset only
xqbp1    qbs    outp   vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ series pair, twice the NMOS
xqbp2    qb     q      qbs    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1  $ series pair, twice the NMOS

.ends kpath_comparator
