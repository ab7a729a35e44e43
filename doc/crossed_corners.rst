Crossed corners
===============

The three locked corners move process, supply, temperature and the passives
together. tt is typical at 1.8 V and 25 °C, ss_cold has slow transistors at
1.62 V and -15 °C with res and cap high, and ff_hot has fast transistors at
1.98 V and 85 °C with res and cap low. The specification's ranges also allow
the opposite pairings, so the shortest bench of each block was run once at
four crossed corners. These runs are outside CI, and no row of
signoff/bhatherm.toml is judged at them. The drawn core fe is simulated from
its extracted layout (capacitance only), and every other block from its
schematic with estimated wire loads. Only the comparator_offset runs have
mismatch, over the row's 20 seeds.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - supply
     - res and cap
   * - ss_cold_hv
     - ss
     - -15 °C
     - 1.98 V
     - high
   * - ff_hot_lv
     - ff
     - 85 °C
     - 1.62 V
     - low
   * - ss_rc_low
     - ss
     - -15 °C
     - 1.62 V
     - low
   * - ff_rc_high
     - ff
     - 85 °C
     - 1.98 V
     - high

Slow and cold at 1.62 V is ss_cold itself and is covered by CI. The benches
are hold, supply, bias_loop and startup for the front end, and ota_loop,
settle, comparator, comparator_offset and clkgen for the modulator.

Running a crossing
------------------

The supply crossings start from a locked corner and replace its supply::

    signoff sim signoff/bhatherm.toml settle --corner ss_cold --at vdd=1.98 -j 1

signoff sets res and cap for each corner, but the locked corners fix them, so
the passives crossings are two extra corners in a configuration of their own,
kept outside signoff/ so that CI does not pick it up:

.. code-block:: toml

    include = "signoff/bhatherm.toml"

    [[corner]]
    name = "ss_rc_low"
    process = "ss"
    vdd = 1.62
    temp = -15
    res = "low"
    cap = "low"

    [[corner]]
    name = "ff_rc_high"
    process = "ff"
    vdd = 1.98
    temp = 85
    res = "high"
    cap = "high"

A bench then runs with ``--corner ss_rc_low`` or ``--corner ff_rc_high``, and
signoff writes the kit's parameters_res_low, parameters_cap_low and
res_low__cap_low files (or the high ones) into the run header beside the
transistor corner. Each run is one ngspice thread, named after its bench and
crossing (for example settle_ss_rc_low).

Two benches need a note. hold keeps the 85 °C of its row at every crossing,
so its ss crossings run at 85 °C with slow transistors. supply sets its own
static supplies (1.62, 1.8 and 1.98 V) and its ±0.18 V steps, so a supply
crossing changes only the level of its bench drivers.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - hold_droop
     - ≤ 1 %
     - 0.0038
     - 0.0054
     - 0.0054
     - 0.0041
   * - supply_shift
     - ≤ 100 mK
     - 15.5
     - 20.5
     - 15.2
     - 18.9
   * - bias_loop_stability
     - ≥ 45 deg
     - 85.2
     - 85.3
     - 85.2
     - 84.7
   * - bias_startup
     - ≤ 1000 µs
     - 52.1
     - 67.3
     - 45.7
     - 44.0
   * - integrator_settling
     - ≤ 0.1 %
     - 0.033
     - 0.011
     - 0.0040
     - 0.012
   * - ota_stability
     - ≥ 60 deg
     - 100
     - 97.8
     - 98.2
     - 99.6
   * - cmfb_stability
     - ≥ 45 deg
     - 84.2
     - 80.3
     - 81.1
     - 83.5
   * - comparator_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_logic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkgen_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkgen_order
     - 0
     - 0
     - 0
     - 0
     - 0
   * - strobe_after_phi2e
     - ≥ 50 ns
     - 75.5
     - 81.4
     - 87.8
     - 84.7
   * - strobe_before_phi2
     - ≥ 50 ns
     - 84.0
     - 84.3
     - 98.5
     - 93.3
   * - phi2e_before_phi2
     - ≥ 50 ns
     - 247
     - 260
     - 286
     - 281
   * - strobe_low_before_ckc
     - ≥ 50 ns
     - 162
     - 166
     - 192
     - 177
   * - integration_window
     - ≥ 23500 ns
     - 24616
     - 24618
     - 24255
     - 24750
   * - ckc_after_phi2
     - ≥ 50 ns
     - 78.2
     - 81.5
     - 93.2
     - 83.3
   * - phi1_after_ckc
     - ≥ 100 ns
     - 153
     - 158
     - 178
     - 172
   * - gap_length
     - 300 to 1000 ns
     - 481
     - 500
     - 560
     - 537
   * - phi1e_before_phi1
     - ≥ 50 ns
     - 125
     - 128
     - 250
     - 82.3
   * - phi1_phi2_nonoverlap
     - ≥ 100 ns
     - 245
     - 240
     - 473
     - 156
   * - ckc_low_before_phi2
     - ≥ 50 ns
     - 375
     - 372
     - 735
     - 241
   * - comparator_offset, 20 seeds
     - ≤ 20 mV
     - 7.66
     - 8.20
     - 7.60
     - 8.59

Some figures have no row but show how close a crossing comes to a plan value.

.. list-table::
   :header-rows: 1

   * - figure
     - plan value
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - bias loop DC gain (bias_loop.dc_gain_db)
     - ≥ 60 dB, or input error moving < 0.5 mV
     - 57.1 dB
     - 54.7 dB
     - 55.3 dB
     - 57.9 dB
   * - bias loop input error move over supply (bias_loop.input_error_shift_mv)
     - < 0.5 mV
     - 0.002 mV
     - 0.18 mV
     - 0.017 mV
     - 0.052 mV
   * - comparator decision at 5 mV overdrive (comparator.delay_ns)
     - inside the 80 ns capture window
     - 5.9 ns
     - 7.7 ns
     - 58 ns
     - 4.5 ns
   * - held current after the pre-charge of conversion clock 10 (startup.precharge_shift_pct)
     - ≤ 0.5 % (own row precharge_settling)
     - 0.16 %
     - 0.0001 %
     - 0.060 %
     - 0.020 %

Findings
--------

Every row holds at every crossing. No block was changed for a crossing, and
no crossing was added to the configuration.

The smallest margins are in the clock generator at ff_rc_high, where phi1e
leads phi1 by 82 ns against 50 ns and phi1 and phi2 are 156 ns apart against
100 ns. Both are about two thirds of their tt values. The comparator takes
58 ns to decide on 5 mV at ss_rc_low, as it does at ss_cold, because the low
supply sets its regeneration time and the passives do not.

The bias loop's DC gain is 54.7 to 57.9 dB at the crossings, against 55.5 to
58.0 dB at the locked corners, and its input error moves by at most 0.18 mV
over the supply range (ff_hot_lv), the same as at the locked corners. Design
failures, section Loop amplifier too weak, gives the reason it is accepted.

The loop amplifier's turn-on and the logic's pfets changed after the first
runs at the crossings (Design failures, sections Held current after a
pre-charge in a conversion and Idle current at ff_hot). hold, supply,
bias_loop, startup and settle were run again at every crossing on the changed
circuits, and the table gives those runs. ota_loop, comparator,
comparator_offset and clkgen keep the figures of the first runs, because
neither their circuits nor their bench loads changed. In the first runs the
current held after the pre-charge of conversion clock 10 differed from the
end of the warm-up by 2.8 % at ss_cold_hv and by 3.4 % at ss_cold. It is now
0.16 % at ss_cold_hv.
