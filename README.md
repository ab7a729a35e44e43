# bhatherm

bhatherm is an on-die temperature sensor IP for SKY130. It reads the die temperature over -15 to 85 °C from a 1.62 to 1.98 V supply that it shares with switching logic, and it needs a single offset trim at 25 °C. A dual-mode BJT front end, after the design in "A 210nW BJT-based Temperature Sensor with an Inaccuracy of ±0.15 °C (3σ) from −15 °C to 85 °C" (Someya et al., Symposium on VLSI Technology and Circuits, 2022), first runs as a PTAT bias loop and holds its gate voltage on a MIM capacitor, then becomes the BJT core that makes VBE and ΔVBE from the held currents. A first-order charge-balancing ΔΣ modulator converts the ratio μ = αΔVBE / (VBE + αΔVBE) into a ones-count over 4096 clocks of 20 kHz.

```
            pre sel[7:0]                        bs
   ctrl ─────────────┐                ┌──────────────────────────┐
   (SV)              ▼                │                          │
            ┌─────────────────┐  e_l  ▼   ┌────────────┐  outp    │
  vdd ──────┤ fe: 8 DEM units ├──────►dac─┤ integrator ├──────► comparator ─► ctrl ─► dout
            │ Q_L Q_R R_BIAS  │  e_r      │ CDS, ota,  │  outn      ▲
            │ C_s, S_h, amps  │──────►    │ C_int      │            │
            └───────┬─────────┘           └────────────┘       clkgen ◄── clk 20 kHz
                    └── ib1, ib2 ─► bias ─► vcm, ota bias      (phi1 phi2 phi1e phi2e ckc strobe)
```

## Results

Figures from `signoff run signoff/bhatherm.toml` as CI runs it (the run of this revision), all on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet. The worst case over the corners tt, ss_cold and ff_hot is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| held bias current change, 0.5 ms hold at 85 °C | ≤ 1 % | 0.085 % | ff_hot | met (schematic) |
| front-end shift over 1.62 to 1.98 V | ≤ 100 mK | 21 mK | ff_hot | met (schematic) |
| DEM-averaged 1:7 ratio error, 20 seeds | ≤ 0.05 % | 0.014 % | tt, seed 6 | met (schematic) |
| shift under 50 mV of 1 MHz supply ripple (stretch) | ≤ 100 mK | 6.8 mK | tt | met (schematic) |
| integrator settling error at the end of integration | ≤ 0.1 % | 0.014 % | ss_cold | met (schematic) |
| integrator phase margin, differential / common mode | ≥ 60° / ≥ 45° | 98° / 81° | ff_hot | met (schematic) |
| bias loop phase margin | ≥ 45° | 80° | tt | met (schematic) |
| bias loop start-up | ≤ 1000 µs | 171 µs | ss_cold | met (schematic) |
| whole sensor, ones-count error, 256 clocks at tt | ≤ 2 counts | not measured | | open |
| whole sensor, ones-count error, 128 cycles at each corner | ≤ 2 counts | not measured | | open |
| total power at 1.8 V, 25 °C | ≤ 4 µW | not measured | | open |
| error after trim, resolution, model agreement | | not measured | | open, model not built |
| controller bench, reset test, flow | | not measured | | open |

The whole-sensor rows are open. Whole-sensor runs at tt converted, but the decisions of the modulator were wrong in the runs made so far and the last run stopped in the clock generator (Design failures, sections Comparator decided by a timestep race to Open: the clock generator stopped in a whole-sensor run), and a 297-clock run takes 60 to 77 minutes on one core, so these runs are make targets and not yet part of the sign-off. Every open item is listed with its reason in signoff/pending, which CI prints.

## Use

The whole sensor converting at the typical corner, on transistors, with the controller synthesised into XSPICE gates (about an hour on one core):

    make convert

The tests, as CI runs them (build from source, unit tests, then `signoff run` on every configuration in signoff/):

    make test

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine image, together with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met, `signoff run` ends in `SIGNOFF OPEN` and the open items are listed, with their reasons, in signoff/pending. The Python model and measurements use numpy and scipy.

## Files

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit for each block, and the top level |
| rtl | the controller in SystemVerilog and its wrapper for d_cosim |
| benches | ngspice testbenches, one for each row, and their measurement scripts |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| sweeps | the configuration of the whole-sensor runs behind make convert, make sensor and make power |
| doc | datasheet, design review, design failures |
| tests | unit tests of the measurement and netlist scripts, their cases, planted faults |
| tb, mk, scripts | controller testbench in Icarus, make rules for the controller, synthesis scripts |
