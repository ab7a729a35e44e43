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

Figures from `signoff run signoff/bhatherm.toml` as CI ran it on this revision (`.ci/run` on a clean clone, 39 minutes of wall time on 8 cores), all on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet. The worst case over the corners tt, ss_cold and ff_hot is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| held bias current change, 0.5 ms hold at 85 °C | ≤ 1 % | 0.087 % | ff_hot | met (schematic) |
| front-end shift over 1.62 to 1.98 V | ≤ 100 mK | 21 mK | ff_hot | met (schematic) |
| DEM-averaged 1:7 ratio error, 20 seeds | ≤ 0.05 % | 0.014 % | tt, seed 6 | met (schematic) |
| shift under 50 mV of 1 MHz supply ripple (stretch) | ≤ 100 mK | 5.3 mK | tt | met (schematic) |
| integrator settling error, comparator kick residue included | ≤ 0.1 % | 0.020 % | ss_cold | met (schematic) |
| integrator phase margin, differential / common mode | ≥ 60° / ≥ 45° | 98° / 81° | ff_hot | met (schematic) |
| bias loop phase margin | ≥ 45° | 80° | tt | met (schematic) |
| bias loop start-up | ≤ 1000 µs | 173 µs | ss_cold | met (schematic) |
| whole sensor, ones-count error, 256 clocks at tt | ≤ 2 counts | 0.10 counts | tt | met (schematic) |
| whole sensor, ones-count error, 128 cycles at -15, 25 and 85 °C | ≤ 2 counts | 0.18 counts | ss_cold, 25 °C | met (schematic) |
| total power at 1.8 V, 25 °C (analog 1.89 µW, controller on the kit's cells 0.043 µW) | ≤ 4 µW | 1.93 µW | tt | met (schematic) |
| error after trim, resolution, model agreement | | not measured | | open, model not built |
| controller bench, reset test, flow | | not measured | | open |

The project's own rows on the event order in the gap (clock generator spacings, no missing or extra edge over 200 clocks, comparator decisions and latch, and no clock of a whole-sensor run in which bs or swap moved outside the gap order) are met at every corner in the same run. Every open item is listed with its reason in signoff/pending, which CI prints.

### Whole-sensor runs

The whole-sensor benches run in CI's sign-off. Each prints the CPU time, accepted timepoints and Newton iterations a clock from ngspice's rusage. These figures gate nothing.

| run | clocks | CPU a clock | timepoints a clock | iterations a point |
|---|---|---|---|---|
| convert, tt | 277 | 7.1 s | 1091 | 3.4 |
| sensor, nine runs (three corners at -15, 25 and 85 °C) | 163 | 6.2 to 7.6 s | 1040 to 1109 | 3.3 to 3.5 |
| power, whole sensor | 41 | 7.0 s | | |

The figures were taken with eight runs at a time on eight cores. The same deck run alone for 30 clocks costs about 4.9 s a clock. Three recorded steps (Design failures, section Cost of a whole-sensor clock) leave a clock above the 5 s aimed at, mostly because correct comparator decisions need forced 1 ns timepoints over each strobe, so the whole-sensor benches carry the minutes they need and CI takes about 40 minutes.

## Use

The whole sensor converting at the typical corner, on transistors, with the controller synthesised into XSPICE gates (about 35 minutes on one core):

    make convert

The tests, as CI runs them (build from source, unit tests, then `signoff run` on every configuration in signoff/):

    make test

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine image, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met, `signoff run` ends in `SIGNOFF OPEN` and the open items are listed, with their reasons, in signoff/pending. The measurement scripts and their tests use numpy and pytest.

## Files

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit for each block, and the top level |
| rtl | the controller in SystemVerilog and its wrapper for d_cosim |
| benches | ngspice testbenches, one for each row, the whole-sensor testbench and the measurement scripts |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| doc | datasheet, design review, design failures |
| tests | unit tests of the measurement and netlist scripts, their cases, planted faults |
| tb, mk, scripts | controller testbenches, make rules for the controller, synthesis scripts |
