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
               +--> phase generator (16 retiming flip-flops, window and clock gates) <------------+--> W[7:0], CK[7:0]
```

## 1 Results

The table below gives the figures of the rows of the specification and of the
project's own rows. Every figure comes from the schematic (transistor level
with estimated wire loads) unless it says otherwise, and names the bench that
made it. Corners are tt (1.20 V, 27 °C), ss_cold (ss, 1.08 V, −40 °C) and
ff_hot (ff, 1.32 V, 105 °C).

Rows of the specification (locked) come first, then the project's own rows.
Block figures are from the CI run of commit aa76ec3, modulator figures from
the CI run of commit b4edc17. Where three corners were run, the worst corner is
named.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| density_typical, transistors, typical | ≤ 1.5 %FS | 0.043 % (density −0.49986, −0.00043, +0.49986) | modulator, tt, xin = −0.5, 0, +0.5 |
| density_zero_mismatch | ≤ 2.5 %FS | 0.87 % (tt sample 2), 0.22 to 0.87 % over the nine runs | modulator, 3 corners × 3 samples |
| startup_time | ≤ 0.3 µs | 0.011 µs (ss_cold sample 1), common mode averaged over one slot | modulator, 3 corners × 3 samples |
| power | ≤ 9 mW | 3.17 mW | modulator, tt, xin = 0 |
| integrator1_phase_margin | ≥ 55° | 62.3° | integrator1_loop, ff_hot |
| integrator1_cm_phase_margin | ≥ 55° | 59.3° | integrator1_loop, ff_hot |
| integrator2_phase_margin | ≥ 55° | 65.9° | integrator2_loop, ff_hot |
| integrator2_cm_phase_margin | ≥ 55° | 67.7° | integrator2_loop, ff_hot |
| comparator_delay (schematic until the array is drawn) | ≤ 1.2 ns | 0.720 ns | array_decision, ss_cold |
| sequencer_reset, unknown outputs | 0 | 0 | sequencer_reset (Icarus) |
| sequencer_reset_cycles | ≥ 100 | 2360 | sequencer_reset (Icarus) |
| model rows, sequencer bench and flow rows | | not built | signoff/pending |
| clock_to_tg | ≤ 1.40 ns | 1.095 ns | array_decision, ss_cold |
| decision_errors | 0 | 0 | array_decision, every corner |
| window_width_error | ≤ 1 %Ts | 0.244 %Ts | phase_generator, ff_hot |
| window_boundary_spread | ≤ 2 ps | 0.225 ps | phase_generator, ss_cold |
| windows_disabled | 0 | 0 | phase_generator, every corner |
| integrator1_gain_ratio | 0.99 to 1.01 | 0.9977 | integrator1_dc, ss_cold |
| integrator2_gain_ratio | ±1 % | −0.77 % | integrator2_dc, ff_hot |
| integrator1_forward_tg, feedback_tg | ≤ 1 % | 0.73 %, 0.71 % | integrator1_dc, ss_cold |
| integrator2_forward_tg, feedback_tg | ≤ 1 % | 0.85 %, 0.64 % | integrator2_dc, ss_cold |
| retime_setup | ≤ 0.38 ns | 0.143 ns | retime_window, ss_cold |
| retime_hold | ≤ 0.78 ns | 0.395 ns | retime_window, ss_cold |

The bitstream below and its sinc3 output (three 24-bit boxcars) are from the
modulator run of that CI run at tt with +0.5 of full scale, on the schematic,
drawn by scripts/plot_bitstream.py. `make demo` draws the same plot for +0.25.

![bitstream](doc/modulator_tt.png)

The modulator bench takes 31 CPU-minutes (1,877 s) at ss_cold, run alone with
`signoff sim signoff/kpath.toml modulator --corner ss_cold --at xin=0.0
--samples 0` on commit b4edc17, against the 7 CPU-minute
budget of the architecture (section 7). Its run was cut from 0.94 µs to
0.46 µs and its density window from a sinc3 of three 48-bit boxcars to three
24-bit boxcars (70 bits), which still has a null at every multiple of 40 MHz.
On the ideal loop (`python3 scripts/loop_design.py --window`) that window reads a DC input to
within 0.29 % of full scale, against 0.67 % for 16-bit boxcars, which left too
little of the 1.5 % row on transistors. The circuit has about 1,330 PSP devices
where the architecture counted 770, and in a 130 ns run with the reset held
the sequencer's events in d_cosim nearly doubled the time points, which is
why the budget is missed. The misses of this bench and of the whole CI run are listed in
signoff/pending.

## 2 Commands

| Command | What it does |
|---|---|
| `make` | builds the array schematic (build/cells/kpath_array.spice) and the sequencer's Verilator library for d_cosim |
| `make demo` | runs the modulator at tt with a DC input of +0.25 of full scale and writes build/demo/modulator_tt.png |
| `make check` | runs pytest and `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the checks use and runs `make check` on a clean clone,
then prints signoff/pending and the CPU time of the run.

## 3 Tools

The project needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator,
Icarus Verilog, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK
under `$PDK_ROOT`, and the `signoff` command. `signoff run` is the project's
sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## 4 Folders

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit file per block |
| benches/ | ngspice testbenches, one per bench of signoff/kpath.toml |
| rtl/ | the phase sequencer in SystemVerilog |
| mk/ | make rules of the sequencer |
| scripts/ | density, start-up and power of a modulator run, loop filter values, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the sequencer's Icarus test, planted faults |
| doc/ | loop filter values, design review, design failures |
