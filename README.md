# wader-kpath

wader-kpath is a continuous-time, second-order K-path delta-sigma modulator
(KD1S) in IHP SG13G2, delivered as hard IP for the phase-current sensing
channel of a motor-drive controller. Eight StrongARM comparator paths share two
active-RC integrators. Each path samples at 40 MHz and successive paths are
offset by Ts = 3.125 ns, so the loop samples at 320 MHz and oversamples the
2.5 MHz band 64 times. After each decision the path's transmission gates
connect one shared DAC resistor per side and per integrator to VREFP or VREFN
for exactly one slot, and the slots of successive paths abut, so the feedback
acts as one 320 MHz NRZ DAC while every comparator runs at 40 MHz.

```
 VINP/VINN -- Rin + dummy TG --+--[ INT1 ]-- dummy TG + R2 --+--[ INT2, Rz in series with C2 ]--+--> comparator inputs
                               |  OTA1, C1                   |  OTA2                             |
        DAC1 (Rd1, shared) ----+          DAC2 (Rd2, shared) +                                   |
                ^                                  ^                                             |
                +-- feedback switch n (steering + TGs to VREFP/VREFN) <-- decided outputs -- StrongARM n --> SR latch n --> Y[n]
                                   ^ W_n                                                     ^ CK_n          (n = 0..7)
 CLK 640 MHz --+--> sequencer (self-correcting Johnson counter, SV, falling edge) -- q[7:0], en --+
               +--> phase generator (16 retiming and 8 window flip-flops, clock gates) <-----------+--> W[7:0], CK[7:0]
```

## 1 Results

Corners are tt (1.20 V, 27 °C), ss_cold (ss, 1.08 V, −40 °C, resistors and
capacitors wcs) and ff_hot (ff, 1.32 V, 105 °C, bcs). The array kpath_array is
drawn (layout/kpath_array.py, 1174.6 µm by 54.2 µm) and every bench that
holds it simulates its capacitance-only extraction. The integrators, the phase
generator and the bias are schematics with estimated wire loads.

![array layout](doc/kpath_array.png)

### 1.1 Rows

The figures of every row come from `signoff run` in the clean-clone CI run
named in section 1.6, worst corner and sample first. Rows that are not met
are listed in signoff/pending with their figures and reasons.

`signoff run` leaves the table of every row with its figure at each corner in
build/signoff/kpath/spec/table.md and build/signoff/array/spec/table.md, and
doc/datasheet.rst gives them by corner.

### 1.2 Loop

The first transistor loop burst with runs of eight bits, because the step
across Rz reached the comparator late (design review C8). The loop
coefficients are now fitted to the measured loop lags, and the transistor
bitstreams and integrator swings follow the loop design. The table below
compares the model of `python3 scripts/loop_design.py --lags` with
transistor runs on the schematic at +0.5 of full scale and tt, with the lags
of the extracted array in the model. Section 4 of
doc/loop_design.rst gives all inputs and corners.

| Loop | Bits after the start | Longest run | First integrator span |
|---|---|---|---|
| ideal loop, model | 011101111011011110110111101101111 | 4 | 0.400 V |
| first coefficients with the lags, model (−0.5) | 001000010010000100100001001000100 | 7 | 0.686 V |
| first cut, schematic | 110111011101110111011101110011111 | 8 | 0.774 V |
| compensated, schematic | 101110111101101110111101101111011 | 4 | 0.397 V |

The model gives 65.4 dB of SQNR at −6 dBFS on the ideal loop, 62.1 dB with
the lags and the first coefficients, and 68.1 dB with the compensated ones.

### 1.3 Start-up and power

The modulator starts from a 10 ns supply edge with the reset held. The
start-up figure ends at the end of the first full comparator clock after the
enable, once both common modes stay within 30 mV of VCM, and the density
window opens eight slots later (doc/loop_design.rst section 5). The plot
below, drawn by scripts/plot_startup.py (`make startup-plot` redraws it
from a new run), is the run of section 1.3's
power figures: ss_cold, zero input, compensated loop, first drawn array
extracted. The common-mode dip before the enable is listed in
signoff/pending.

![start-up](doc/modulator_startup.png)

Beside the power row, the modulator bench prints the power drawn from VREFP,
VREFN, VCM and IBIAS and their total. At ss_cold with zero input and the
first drawn array extracted, VDD drew 2.57 mW, VREFP 0.18 mW, VREFN
−0.08 mW (the IP sinks current into it), VCM and IBIAS under 0.01 mW, in all
2.68 mW (`signoff sim signoff/kpath.toml modulator --corner ss_cold --at
xin=0.0 --samples 0`).

### 1.4 Simulation time

The modulator deck runs 320 ns with trapezoidal integration, `set
xtrtol=7` and KLU, and opens its density window eight slots after the
start-up figure. doc/loop_design.rst (section 5) shows on the loop model that
a longer guard reads DC no better and that the 70-bit window cannot be
shortened. Gear and trapezoidal integration on the extracted array at tt,
commit 0f8c5ad (`signoff sim signoff/kpath.toml modulator --corner tt --at
xin=-0.5,0,0.5 --samples 0 -j 3`, once with `.options method=gear` in a
copy), six runs sharing the eight cores:

| Input | Gear density | Trapezoidal density | Difference | Time points, Gear / trap | CPU, Gear / trap |
|---|---|---|---|---|---|
| −0.5 | −0.49812 | −0.49812 | 0 | 21,412 / 14,695 | 1,061 s / 785 s |
| 0 | −0.00188 | +0.00087 | 0.275 %FS | 21,503 / 14,682 | 1,067 s / 776 s |
| +0.5 | +0.50333 | +0.50260 | 0.073 %FS | 21,404 / 14,698 | 1,074 s / 783 s |

At ±0.5 the bits after 150 ns are the same, and the first integrator spans
0.388 to 0.389 V both ways. At zero input both sit in the same limit cycle
(runs of three, 0.577 V) at another phase, which the window reads 0.275 % of
full scale apart: within the window's own error on the loop model (0.38 %
with the loop's start, 0.45 % on the ideal loop), but above the 0.1 % that
the adoption of xtrtol was held to below. One bit in the middle of the
window weighs 6.25 % of full scale, so the two readings differ by a phase of
the pattern, not by a bit. Start-up reads 0.0397 µs and power 3.61 to
3.63 mW both ways.

The block decks solve with KLU as well. At ss_cold integrator1_dc and
integrator2_dc gave the same figures in 138 and 148 CPU-seconds instead of
167 and 173, retime_window the same in 119 instead of 140, and
phase_generator the same in 364 instead of 655, with the disabled check at
reltol 1e-3; array_decision read 1.1072 ns instead of 1.1073 ns. In the
model benches at tt the integrator gains moved by 3e-5 of their value and
the path offsets not at all. The window deck keeps reltol 1e-4, where
either solver leaves about 0.4 ps rms of numerical error on the nominal
widths (doc/failures.rst).

The rest of this section is the earlier history of the modulator's time.
`set xtrtol=7` and KLU in the modulator deck halve its time points. On the
schematic at tt, 400 ns, the same circuit gave −0.50289, +0.00014 and
+0.50289 with them (749 s, 640 s and 748 s) and −0.49363, −0.00058 and
+0.49870 without (1,331 s, 1,723 s and 1,714 s). The zero input agrees within
0.072 % of full scale. At ±0.5 the first 40 bits after the enable are the
same, and the two runs then drift apart by a few bits in the bursts of the
first coefficients, so the densities differ by 0.42 % and 0.93 % of full
scale, inside the 1.5 % row both ways.

Magic writes every finger of the drawn array as its own transistor (1,600
PSP devices). scripts/merge_fingers.py merges identical parallel fingers
into 552 instances of m copies, which both configurations simulate as the
array's extraction. The decision delay at ss_cold reads 1.33215 ns against
1.33259 ns on Magic's netlist, and array_decision takes 1.9 CPU-minutes
instead of 5 to 6. The modulator bench takes 16.4 CPU-minutes at ss_cold
(`signoff sim signoff/kpath.toml modulator --corner ss_cold --at xin=0.0
--samples 0`, commit 714e4c3), against 25.4 on Magic's netlist and the 7 of
the architecture (listed in signoff/pending).

The two loop benches open each OTA loop with the extracted array as load and
run four AC sweeps, each after its own operating point. With KLU instead of
Sparse 1.3 they gave the same margins, crossovers and DC gains to every
printed digit at ss_cold, and took 39 and 67 CPU-seconds instead of 312 and
280 (8 points a decade, as in the model benches). The model bench takes 6.9
CPU-minutes at ss_cold instead of 16.6 (`signoff sim signoff/kpath.toml
model --corner ss_cold`, commit 3dce581), 269 CPU-seconds of it in the
window deck.
Timed at the TG gates, the model bench takes 16.5 to 19.0 CPU-minutes
(commit c23d1be, about eight simulations at once), most of it in the
window deck (61 ns, 535 to 592 CPU-seconds) and the eight-path comparator
deck (278 to 303), and a model_mismatch sample 22 CPU-minutes with its
offset search (335). The decks of one run now start together, which cut a
model run's wall time at tt from about 27 to 11.3 minutes under the same
load, not its CPU (listed in signoff/pending, model_cpu_budget).

### 1.5 Model and sequencer

The real-number model (model/kpath_modulator.sv, run by Verilator) takes
its block parameters from benches at its own corner. It is timed at the TG
gates, as the circuit is: each path's window opening and closing and its
decision times at those gates, for both signs, from that path's clock
line, put on the common grid by that clock's offset from the mean of the
eight, with the regeneration constant fitted over 1 to 10 mV; and it takes
each path's DAC1 and DAC2 weight from the drawn array's series resistance.
The figures below come from the model and model_mismatch benches (three
samples a corner) of the clean-clone CI run of commit 24ae00f (section
1.6; `signoff sim signoff/kpath.toml model --corner CORNER` repeats one),
with schematic OTAs and phase generator and the extracted array, each
beside the figure before in brackets: the model benches of commit 38b88cd,
which opened every window half a clock after the comparator's clock and
ran on the first drawing of the spines with equal weights; its SFDR at
ss_cold from model_mismatch on 38b88cd, at tt from the unfinished
clean-clone CI run of ed17b07 and at ff_hot from the CI run of b639bb9.
Peak SNDR now misses 60 dB at ss_cold, because decisions of small inputs
reach the TG gates after the windows open there; that row is listed in
signoff/pending with a study of one parameter at a time (doc/datasheet.rst
section 5). SFDR with mismatch now meets 68 dBc in every sample.
doc/datasheet.rst gives the rest.

| Corner | Peak SNDR | SNDR at −6 dBFS | Dynamic range | SFDR with mismatch, 3 samples |
|---|---|---|---|---|
| tt | 65.8 dB at −3 dBFS (64.9 at −3) | 63.3 dB (62.6) | 67.8 dB (69.0) | 73.4 to 74.1 dBc (68.9 to 69.8) |
| ss_cold | 56.1 dB at −2 dBFS (63.3 at −3) | 52.1 dB (58.4) | 56.1 dB (67.1) | 74.3 to 75.5 dBc (61.8 and 61.9, 2 samples) |
| ff_hot | 65.1 dB at −3 dBFS (64.8 at −3) | 63.7 dB (63.5) | 70.3 dB (70.0) | 76.0 to 76.9 dBc (79.0 to 80.3) |

With ideal blocks (`make model-ideal`) the model gives 64.87 dB of SQNR at
−6 dBFS. The sequencer's self-checking bench makes 31,738 checks with no
failure, and its OpenROAD flow routes with no violation at 1.5625 ns, with
0.062 ns of setup slack and 0.172 ns of hold slack at the slow and fast
corners and a 5 % derate, its outputs timed against the retiming window
that retime_window measures.

### 1.6 Clean-clone CI

The clean-clone CI run of commit 24ae00f (`bash .ci/run` in a temporary
folder with an empty HOME and no ../shared beside it, 2026-12-24), with
only quiet straps over the comparators, ended with exit 0. It took 109.8
minutes (6,587 s) and 639.4 CPU-minutes on eight cores. Other simulations,
up to three ngspice at a time, ran beside it for most of the run, so its
wall time is longer than that of the run of 364dd16 below. Its verdicts
were `SIGNOFF PASS array: 5 passed; not applicable: lock, lef, rebuilt,
goals` and `SIGNOFF OPEN kpath (not signed off): 0 passed; open: spec,
faults`, with 38 of 40 spec items and 2 of 3 faults passed. The open items
are model_peak_sndr (56.1 dB at ss_cold), model_idle_tone and the fault
rz_decimal_slip, all listed in signoff/pending. model_idle_tone stood as
an error in that run, because its out_of_reach named its three attempts
in text where signoff reads files; they are recorded in doc/attempts since.
At ss_cold clock_to_tg read 1.385 ns, comparator_delay 1.099 ns,
integrator1_feedback_tg 0.719 % and integrator2_feedback_tg 0.875 %.
model_agreement read 0.247 to 0.303 %FS, model_sfdr 73.4 to 76.9 dBc in
all nine samples, window_width_mismatch 1.94 ps and
window_boundary_mismatch 1.34 ps worst (tt, at most 2 ps),
density_zero_mismatch 1.20 %FS and power 3.63 mW. The twelve modulator
runs read 1,387 to 1,413 s of ngspice analysis time each at ss_cold under
that load.

The clean-clone CI run of commit 364dd16 (`bash .ci/run` in a temporary
folder with an empty HOME and no ../shared beside it, 2026-12-24), the
first with the redrawn spines and the model timed at the TG gates, took
93.8 minutes (5,626 s) and 619.5 CPU-minutes on eight cores and ended with
exit 2. Its verdicts were `SIGNOFF PASS array: 5 passed; not applicable:
lock, lef, rebuilt, goals` and `SIGNOFF FAIL kpath (not signed off): 0
passed; failed: spec, faults`, with 36 of 40 spec items and 2 of 3 faults
passed. Besides model_peak_sndr (listed) and model_idle_tone (listed), two
rows met on the first drawing missed on the redrawn array at ss_cold:
clock_to_tg 1.428 ns against 1.4 (1.391 before) and
integrator1_feedback_tg 1.091 % against 1 % (0.793 before); and the fault
rz_decimal_slip caught nothing, since its row fails without it. The fault
is listed in signoff/pending. The two rows were traced to DAC straps drawn
over the comparators and a DAC2 spine beside a DAC1 spine, and the straps
were rearranged (doc/failures.rst); one bench each at ss_cold then read
1.385 ns and 0.719 %. Every other row was met: model_sfdr 73.0 to 76.8 dBc in all nine
samples, model_agreement 0.895 %FS at ss_cold (at most 1), window_width_mismatch 1.66 ps and
window_boundary_mismatch 1.45 ps worst (tt), dac1_weight_spread 0.00108 %
and dac2_weight_spread 0.00014 %, density_zero_mismatch 1.114 %FS,
startup_time 0.0400 µs and power 3.63 mW. The twelve modulator runs read
1,013 to 1,086 s of ngspice elapsed time each at ss_cold and 1,028 to 1,335
s at tt and ff_hot, with the model benches' decks running beside them; the
model bench took 843 to 967 CPU-seconds a corner and a model_mismatch
sample 1,097 to 1,205.

The clean-clone CI run of commit b639bb9 (`bash .ci/run` with an empty
HOME, 2026-12-24) took 72.1 minutes and 435.9 CPU-minutes (user and
system, shell and children) on eight cores, against the 30-minute aim and
the design review's 240 CPU-minutes (D7); both are listed in
signoff/pending. The runs before it took 78.9 minutes and 510 CPU-minutes
(commit 19d0671) and 82 minutes and 500 CPU-minutes (commit 9f658a4, on a
shared machine). The twelve modulator runs took 163 CPU-minutes of it, 748
to 791 CPU-seconds each at ss_cold and 816 to 867 at tt and ff_hot, eight
at once. Its verdicts were SIGNOFF PASS for signoff/array.toml and SIGNOFF
OPEN for signoff/kpath.toml, with 36 of 38 spec items passed, model_sfdr
and model_idle_tone open, and all three faults caught. Every modulator row
was met on the extracted array: density_typical 0.260 % of full scale
(worst of −0.5, 0 and +0.5 at tt), density_zero_mismatch 0.781 % (tt,
sample 2), startup_time 0.0400 µs (ss_cold) and power 3.63 mW at tt. The
array decides a 1 mV input in 1.107 ns at ss_cold in array_decision, which
reaches the TG gate in 1.391 ns. `signoff run signoff/array.toml` alone,
after that run, took 2.3 minutes and 6.5 CPU-minutes, its three
array_decision runs 126 s side by side, within the architecture's 4
CPU-minutes a run.
A second clean-clone run, of commit a51c5d4 in a temporary folder with no
../shared beside it (so signoff's lock check was not applicable), took 75.8
minutes and 466.7 CPU-minutes, with the same verdicts and 36 of 38 spec
items; its modulator runs took 765 to 826 CPU-seconds at ss_cold.
`make demo` ran on a fresh clone of commit a51c5d4 with an empty HOME and a
python3 without pytest or matplotlib in 18 minutes, the Python environment
and pydsm included, and read a density of 0.25000 at +0.25 of full scale
(tt, schematic blocks, extracted array).

## 2 Commands

| Command | What it does |
|---|---|
| `make` | builds its Python environment (build/venv), the array schematic and GDS (build/gds/kpath_array.gds) and the sequencer's Verilator library for d_cosim |
| `make demo` | runs the modulator at tt with a DC input of +0.25 of full scale and writes build/demo/modulator_tt.png |
| `make check` | runs pytest, the kit's KLayout LVS on the array and `signoff run` on every configuration in signoff/ |
| `make crossings`, `make mismatch` | block benches at the corner crossings and mismatch samples (doc/corners.rst), outside CI |
| `make model-ideal` | the real-number model with ideal blocks at −6 dBFS, 2^14 bits, and its SQNR |
| `make sequencer-bench`, `make sequencer-flow` | the sequencer's self-checking bench and its OpenROAD flow |
| `make density-sweep` | density against DC input on transistors at tt, nine runs, and doc/density_sweep.png, outside CI |

`.ci/run` installs what the checks use and runs `make check` on a clean clone,
then prints signoff/pending and the CPU time of the run.

## 3 Tools

The project needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator,
Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts
(`$FLOW_HOME`, default /opt/orfs/flow), KLayout's Python module
($PYTHON_EXE), Python 3 (make installs numpy, scipy, pytest, matplotlib and
pydsm from requirements.txt into build/venv; pydsm builds against cblas.h
from Debian's libopenblas-dev, which make installs where it is missing), the IHP SG13G2 PDK
under `$PDK_ROOT`, and the `signoff` command. `signoff run` is the project's
sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## 4 Folders

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit file per block |
| benches/ | ngspice testbenches, one per bench of signoff/kpath.toml |
| rtl/ | the phase sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the modulator and its driver |
| flow/ | the sequencer's OpenROAD flow, constraints and report |
| mk/ | make rules of the sequencer, layout, crossings, mismatch and plots |
| layout/ | the klayout.db script that draws kpath_array |
| corners/ | configurations of the crossings and mismatch runs, outside CI |
| scripts/ | density, SNDR, SFDR and dynamic range, the model's benches, loop filter values, finger merging of the extraction, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the sequencer's Icarus reset test and self-checking bench, planted faults |
| doc/ | datasheet, loop filter values, corners and mismatch, design review, design failures |
