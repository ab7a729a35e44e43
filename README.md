# bhatherm

bhatherm is an on-die temperature sensor IP for SKY130. It reads the die temperature over -15 to 85 °C from a 1.62 to 1.98 V supply that it shares with switching logic, and it needs a single offset trim at 25 °C. A dual-mode BJT front end, after the design in "A 210nW BJT-based Temperature Sensor with an Inaccuracy of ±0.15 °C (3σ) from −15 °C to 85 °C" (Someya et al., Symposium on VLSI Technology and Circuits, 2022), first runs as a PTAT bias loop and holds its gate voltage on a MIM capacitor, then becomes the BJT core that makes VBE and ΔVBE from the held currents. A first-order charge-balancing ΔΣ modulator converts the ratio μ = αΔVBE / (VBE + αΔVBE) into a ones-count over 4096 clocks of 20 kHz.

```
            pre pd sel[7:0] bs
   ctrl ─────────────────────┐
   (SV)  ◄── d ──────────┐   ▼
     ▲      ┌───────────────────┐  e_l      ┌────────────┐  intp  ┌────────────┐
     │      │ frontend          ├──────►dac─┤ integrator ├───────►│ comparator │
  vdd│──────┤  fe (drawn core)  │  e_r      │ CDS, ota,  │  intn  │ StrongARM, │
     │      │  fe_amp, fe_route │──────►    │ C_int      │───────►│ SR latch   │
     │      └───────┬───────────┘           └────────────┘        └────────────┘
     │              └── ib1, ib2 ─► bias ─► vcm, ota bias               ▲
     └──── ckc ◄── clkgen ◄── clk 20 kHz  (phi1 phi2 phi1e phi2e strobe)
```

## Results

Figures from `signoff run signoff/bhatherm.toml` as CI ran it on this revision (`.ci/run` on a clean clone of commit 9f708f8, 80 minutes of wall time on 8 cores, with other simulations sharing the machine for its first 15 minutes; a second run of commit 438b209 took 83 minutes alone). The front end's drawn core fe is simulated from its extracted layout (capacitance only) in every row that holds it. The other blocks are schematics with estimated wire loads. The model is not built yet. The worst case over the corners tt, ss_cold and ff_hot is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| held bias current change, 0.5 ms hold at 85 °C | ≤ 1 % | 0.0072 % | ff_hot | met (extracted fe) |
| front-end shift over 1.62 to 1.98 V | ≤ 100 mK | 21 mK | ff_hot | met (extracted fe) |
| DEM-averaged 1:7 ratio error, 20 seeds | ≤ 0.05 % | 0.016 % | tt, seed 20 | met (extracted fe) |
| shift under 50 mV of 1 MHz supply ripple (stretch) | ≤ 100 mK | 11 mK | tt | met (extracted fe) |
| integrator settling error, comparator kick residue included | ≤ 0.1 % | 0.021 % | ss_cold | met (schematic, extracted fe) |
| integrator phase margin, differential / common mode | ≥ 60° / ≥ 45° | 98° / 81° | ff_hot | met (schematic) |
| bias loop phase margin | ≥ 45° | 85° | tt | met (extracted fe) |
| bias loop start-up, through the controller's reset and after en | ≤ 1000 µs | 62 µs | ss_cold | met (extracted fe) |
| whole sensor, ones-count error, 256 clocks at tt | ≤ 2 counts | 0.097 counts | tt | met (extracted fe) |
| whole sensor, ones-count error, 128 cycles at -15, 25 and 85 °C | ≤ 2 counts | 0.17 counts | tt, -15 °C | met (extracted fe) |
| total power at 1.8 V, 25 °C (analog 1.87 µW, controller on the kit's cells 0.042 µW) | ≤ 4 µW | 1.91 µW | tt | met (extracted fe) |
| error after trim, resolution, model agreement | | not measured | | open, model not built |
| controller bench, reset test, flow | | not measured | | open |

The front end's own configuration, signoff/fe.toml, finds no DRC error in the kit's KLayout deck or in Magic and an LVS match of its 40 devices, extracts 753 fF of wiring, and catches its planted layout fault with LVS. It judges hold_droop and supply_shift on the schematic, because their benches also hold the schematic leaves fe_amp and fe_route, so those two stay open there with a reason that starts with 'tool:'.

The project's own rows are met at every corner in the same run. They cover the clock generator's spacings and edges, the comparator's decisions, its latch and its offset over 20 seeds (worst 7.6 mV at tt against 20 mV), the held current after each in-conversion pre-charge (worst 0.21 % at ss_cold against 0.5 %), the idle current with en low, the controller's gates included (worst 95 nA at ff_hot against 200 nA), and the gap order of bs and swap and the wrong decisions of every whole-sensor run (none). One planted circuit fault makes its bench print no value, so the sign-off does not count it as caught. Every open item is listed with its reason in signoff/pending, which CI prints. The blocks' shortest benches were also run outside CI at four crossed corners (doc/crossed_corners.rst), where every row held.

### Whole-sensor runs

The whole-sensor benches run in CI's sign-off. Each prints the CPU time, accepted timepoints and Newton iterations a clock from ngspice's rusage. These figures gate nothing.

| run | clocks | CPU a clock | timepoints a clock | iterations a point |
|---|---|---|---|---|
| convert, tt | 277 | 13.6 s | 1934 | 2.8 |
| sensor, nine runs (three corners at -15, 25 and 85 °C) | 163 | 11.8 to 14.6 s | 1921 to 1961 | 2.8 |
| power, whole sensor | 41 | 12.5 s | | |

The figures were taken with eight or more runs at a time on eight cores. A second clean-clone run of the same circuits (commit 438b209, 4993 s of wall time, nothing else on the machine) gave 13.4 to 14.7 s a clock. The previous circuits cost about 10 s a clock in CI, with the same timepoints and iterations a clock, and the cause of the rise was not traced. A 30-clock convert run with a lighter load cost 6.9 s a clock before the forced timepoints were extended to 400 ns. Three recorded steps (Design failures, section Cost of a whole-sensor clock) leave a clock above the 5 s aimed at. The main cost is the forced 1 ns timepoints from 60 to 400 ns after each clock edge, which correct comparator decisions need at every corner and temperature, so the whole-sensor benches carry the minutes they need and CI takes 65 to 85 minutes.

## Use

The whole sensor converting at the typical corner, on transistors, with the controller synthesised into XSPICE gates (about 45 minutes on one core):

    make convert

The tests, as CI runs them (build from source, unit tests, then `signoff run` on every configuration in signoff/):

    make test

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine image, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, Yosys, Magic, Netgen, the KLayout Python module (`$PYTHON_EXE`) and the sky130A kit under `$PDK_ROOT`. `make layout` draws the front end's core into build/layout/fe.gds, and `make image` redraws doc/fe_layout.png from it. Only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met, `signoff run` ends in `SIGNOFF OPEN` and the open items are listed, with their reasons, in signoff/pending. The measurement scripts and their tests use numpy and pytest.

## Files

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit for each block, and the top level |
| rtl | the controller in SystemVerilog and its wrapper for d_cosim |
| benches | ngspice testbenches, one for each row, the whole-sensor testbench and the measurement scripts |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| doc | datasheet, design review, design failures, crossed corners, layout picture |
| layout | the KLayout script that draws the front end's core |
| tests | unit tests of the measurement and netlist scripts, their cases, planted faults |
| tb, mk, scripts | controller testbenches, make rules for the controller, synthesis scripts |
