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

RESULTS_TABLE

The modulator bench takes MODULATOR_CPU at ss_cold (run MODULATOR_CPU_RUN),
against the 7 CPU-minute budget of the architecture (section 7). Its measurement window was
shortened to a sinc3 of three 16-bit boxcars (46 bits) that still has a null at
every multiple of 40 MHz, and it cannot be shortened further without losing
density accuracy (the quantisation error of that window is at most 0.67 % of
full scale on the ideal loop). The circuit has about 1,330 PSP devices where
the architecture counted 770, which is why the budget is missed. The miss is listed in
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
