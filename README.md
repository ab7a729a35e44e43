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

Figures from `signoff run signoff/bhatherm.toml` as CI ran it on this revision (`.ci/run` on a clean clone of commit af20232 beside the shared files, with an empty HOME and nothing else running on the machine: 2604 s of wall time on 8 cores and 285 CPU-minutes of its test command). Only comments and documents changed after that commit. The front end's drawn core fe is simulated from its extracted layout (capacitance only) in every row that holds it. The other blocks are schematics with estimated wire loads. The model is not built yet. The worst case over the corners tt, ss_cold and ff_hot is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| held bias current change, 0.5 ms hold at 85 °C | ≤ 1 % | 0.0072 % | ff_hot | met (extracted fe) |
| front-end shift over 1.62 to 1.98 V | ≤ 100 mK | 21 mK | ff_hot | met (extracted fe) |
| DEM-averaged 1:7 ratio error, 20 seeds | ≤ 0.05 % | 0.016 % | tt, seed 20 | met (extracted fe) |
| shift under 50 mV of 1 MHz supply ripple (stretch) | ≤ 100 mK | over 100 mK with e_l and e_r read at one instant, 11 mK averaged over two ripple periods | tt | not met with the ripple locked to the clock (the datasheet, section Characteristics) |
| integrator settling error, comparator kick residue included | ≤ 0.1 % | 0.021 % | ss_cold | met (schematic, extracted fe) |
| integrator phase margin, differential / common mode, real front end as source | ≥ 60° / ≥ 45° | 99° / 80° | ff_hot | met (schematic, extracted fe) |
| bias loop phase margin | ≥ 45° | 85° | tt | met (extracted fe) |
| bias loop start-up, through the controller's reset and after en | ≤ 1000 µs | 62 µs | ss_cold | met (extracted fe) |
| whole sensor, ones-count error, 256 clocks at tt | ≤ 2 counts | 0.097 counts | tt | met (extracted fe) |
| whole sensor, ones-count error, 128 cycles at -15, 25 and 85 °C | ≤ 2 counts | 0.18 counts | tt, -15 °C | met (extracted fe) |
| total power at 1.8 V, 25 °C (analog 1.87 µW, controller on the kit's cells 0.042 µW) | ≤ 4 µW | 1.91 µW | tt | met (extracted fe) |
| error after trim, resolution, model agreement | | not measured | | open, model not built |
| controller bench, reset test, flow | | not measured | | open |

The front end's own configuration, signoff/fe.toml, finds no DRC error in the kit's KLayout deck or in Magic and an LVS match of its 40 devices, and catches its planted layout fault with LVS. It judges hold_droop and supply_shift on the schematic, because their benches also hold fe_amp and fe_route, which are not drawn yet, so those two stay open there.

The project's own rows are met at every corner in the same run. They cover the clock generator's spacings and edges, the comparator's decisions, its latch and its offset over 20 seeds (worst 7.6 mV at tt against 20 mV), the held current after each in-conversion pre-charge (worst 0.21 % at ss_cold against 0.5 %), the integrator's state gain a cycle (-0.032, -0.073 and +0.038 % at tt, ss_cold and ff_hot against ±0.1 %, from the settle bench), the idle current with en low (worst 98 nA at ff_hot against 200 nA, the larger of clk running and clk stopped 10 µs after en fell, the controller's gates included with ckc stopped, so with the clock running the controller's clock load is left out), and the gap order of bs and swap and the wrong decisions of every whole-sensor run (none). The settle bench reads the leakage of both sides of the floating island (sp and sn, intp and intn) as below 1 fA at every corner. One planted circuit fault makes its bench print no value, so the sign-off does not count it as caught. Every open item is listed with its reason in signoff/pending, which CI prints. The blocks' shortest benches were also run outside CI at four crossed corners (doc/crossed_corners.rst), where every row held, on the circuits before the dummy switches on the C_int plates and the new controller reset.

### Whole-sensor runs

The whole-sensor benches run in CI's sign-off. Each prints the CPU time, accepted timepoints and Newton iterations a clock from ngspice's rusage. These figures gate nothing. The run of af20232 above, with eight simulations at a time on eight cores, gave:

| run | clocks | CPU a clock | timepoints a clock | iterations a point |
|---|---|---|---|---|
| convert, tt | 277 | 6.5 s | 600 | 4.4 |
| sensor, nine runs (three corners at -15, 25 and 85 °C) | 163 | 5.7 to 6.9 s | 534 to 664 | 4.2 to 4.5 |
| power, whole sensor | 41 | 5.3 s | | |

Averaged over those runs a clock costs 6.3 s, against 12 to 15 s before, and the convert deck cut to 30 clocks, run alone at tt by `signoff sim` on the circuits of af20232 (schematic, extracted fe), cost 5.5 s. The comparator gets fine timepoints only from the clock generator's first delay ramp to the latch's reset in run cycles, keyed by bench-side XSPICE elements (benches/decision_steps.spice) that load no node of the sensor. The budget of 6 s a clock is missed by about 5 % in CI. Three recorded attempts to go lower (looser chgtol, abstol and vntol; xtrtol of 2 and 3; fine timepoints that stop once the latch has decided) each cost a wrong decision or moved a figure, and are written up in Design failures, section Cost of a whole-sensor clock, with where the remaining timepoints go. The clock generator's slow delay ramps set about 40 % of them.

## Use

The whole sensor converting at the typical corner, on transistors, with the controller synthesised into XSPICE gates (about 25 minutes on one core):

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
