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

RESULTS

## Use

The whole sensor converting at the typical corner, on transistors with the controller in Icarus:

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
| doc | datasheet, design review, design failures |
| tests | unit tests of the measurement scripts, planted faults |
