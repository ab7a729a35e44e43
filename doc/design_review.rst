Design review
=============

The plan was reviewed by reading, before any circuit existed, against the
requirements alone. Each finding below was worked as a concrete case. The
table keeps the failing case, its severity, the fix taken and the test or run
that covers it. A finding whose test is not built yet names the open item in
the pending list that holds it. Findings R1 to R12 come from the first
review, S1 and S2 from a second reading of the plan and the specification,
T1 to T5 from a review of the revised plan against the first circuit, and U1
to U7 from a review of the built sensor after its front-end core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top plates reset to vcm, every active unit carries C_u times the
       OTA offset. About 1.6 °C per mV at 25 °C, and 1.3 °C after trim for
       the worst of 20 seeds at 85 °C.
     - serious
     - The integrator keeps correlated double sampling. The OTA runs in unity
       gain in phi1 with the top plates on its inputs and C_int floating.
     - the model's OTA offset from mismatch runs and trimmed_error over 20
       seeds (pending: model)
   * - R2
     - The hold switch's outer terminal is undriven in core mode and stands
       off about 0.8 V. A minimum nfet leaks about 0.1 nA at 85 °C, a 5 %
       current change in one hold.
     - serious
     - A follower of vg drives the middle node of the hold switch while it
       is open and holds the switch's isolated p-well (T3). The start-up
       device is long-channel.
     - hold_droop at 85 °C at every corner, loop amplifier off
   * - R3
     - A single-stage loop amplifier of 40 to 45 dB leaves 2 to 6 mV at its
       input across the supply range, 0.25 to 0.9 °C against 0.1 °C.
     - serious
     - Loop amplifier gain of 60 dB or more at every corner.
     - supply_shift at every corner, bias_loop printing the gain and the
       input error at 1.62 and 1.98 V
   * - R4
     - Controller outputs changed on the edge that ends phi2, a few ns before
       the capacitors opened, about 0.1 °C per ns.
     - serious
     - The controller runs on ckc, which rises in the gap after phi2 and
       phi2e fall. Inside the front end the hold switch opens before the
       bypass and the routes change.
     - clkgen bench (order and spacing at every corner), gap_order_convert
       and gap_order_sensor, and function_corners
   * - R5
     - OTA stability was benched only in phi2. With feedback factors up to 1
       in phi1, reset and VBE cycles, a design tuned for phi2 falls to about
       20 degrees.
     - serious
     - Compensation for a feedback factor of 1.
     - ota_loop, worst of phi1, phi2 with bs = 0 and 1, and reset, for the
       differential and common-mode loops
   * - R6
     - Summing-node leakage integrates over the whole conversion. 1 pA
       differential is 1.6 counts (0.26 °C), only when hot.
     - serious
     - Long-channel T-switches whose middle node sits at vcm when open.
     - settle printing the summing-node leakage at every corner
   * - R7
     - The trimmed-error budget used wrong factors for errors that scale with
       VT, for the curvature and for quantisation.
     - serious
     - Budget redone with linear addition, alpha = 27/2.
     - trimmed_error over 20 seeds at every corner (pending: model)
   * - R8
     - ngspice drops the temperature coefficient of res_xhigh_po, so A and B
       fitted on simulation read -1.3 °C at 85 °C on silicon.
     - serious
     - The model restores the coefficient for the accuracy rows and leaves it
       out when it replays a transistor run.
     - a resistor bench at two temperatures and the model (pending: model)
   * - R9
     - A 1024-clock whole-circuit run would take 30 to 90 minutes.
     - serious
     - 256 clocks at tt and 128 modulator cycles at the corners. The
       controller runs as XSPICE gates synthesised by Yosys, because
       d_cosim drops input events inside a rejected step.
     - the convert and sensor benches in the sign-off, which print their CPU
       seconds, timepoints and iterations a clock, and CI's printed wall
       time (see T4)
   * - R10
     - A drawn front end needs DRC, LVS and extraction, which a configuration
       of kind models does not run.
     - serious
     - signoff/fe.toml, of kind analog, holds the drawn core fe with DRC in
       the kit's KLayout deck and in Magic, LVS in netgen and
       capacitance-only extraction.
     - drc, lvs and pex of signoff/fe.toml, and the planted layout fault
       rbias_via_missing, caught by lvs
   * - R11
     - valid pulsed only when dout changed, so a host could stall at a steady
       temperature.
     - minor
     - valid pulses at the end of every conversion.
     - the controller bench (pending: logic_bench)
   * - R12
     - The BJT's 1/f noise and the length of the resolution record were not
       fixed.
     - minor
     - Resolution is the rms of 64 conversions, with the BJT's 1/f noise from
       .noise.
     - resolution (pending: model)
   * - S1
     - The comparator fired after phi2 fell. The swap was already undone and
       C_int disconnected, so about 100 mV of emitter step reached an
       open-loop OTA and moved its output by a DAC step or more before the
       decision.
     - serious
     - The comparator reads the lower plates of C_int, not the OTA output,
       and fires after phi2e has opened C_int and before phi2 undoes the
       swap. ckc then clocks the decision into the bs flip-flop. Two earlier
       orders were simulated in the whole sensor and failed: a strobe on the
       open-loop OTA output after phi2e (the kick halved that output before
       the decision) and a strobe while C_int closed the loop (the kick was
       not absorbed in time, T1).
     - own rows strobe_after_phi2e, strobe_before_phi2, phi2e_before_phi2,
       clkgen_order and clkgen_edges at every corner, the comparator rows,
       gap_order_convert and gap_order_sensor on the whole sensor, and
       function_typical and function_corners
   * - S2
     - Two binding rows (hold droop and supply shift) and the ripple row are
       stated on the extracted front end, but the plan put one row in the
       configuration of kind analog. 5 fF of route coupling to vg would take
       the held current past 1 % with only the schematic row judged.
     - serious
     - signoff/fe.toml holds hold_droop and supply_shift at every corner
       and ripple_shift at tt, and fe has its layout key in
       signoff/bhatherm.toml, so every row on fe simulates the extracted
       core.
     - hold_droop and supply_shift in signoff/bhatherm.toml on the
       extracted core at every corner. In signoff/fe.toml the sign-off
       judges them on the schematic, because their benches also hold the
       schematic leaves fe_amp and fe_route, so they stay open there with
       a reason that starts with 'tool:'
   * - T1
     - The loop had 3.4 to 7.1 µs to absorb the comparator's kick before
       phi2e, against a closed-loop time constant of up to 3.4 µs, so 30 to
       42 % of the kick stayed on C_int, about 2.6 °C before trim.
     - serious
     - The comparator reads the floating lower plates of C_int after phi2e,
       so its kick charge returns when it resets (0.012 % of a step at tt in
       the settle bench).
     - integrator_settling, whose figure adds the kick residue from a
       second run with the strobe idle, at every corner, and the settle
       bench's printed kick_residue_pct
   * - T2
     - In idle the hold switch stays open with the units conducting, vg
       leaks towards vss, and the disabled sensor draws tens of µA.
     - serious
     - A controller output pd pulls vg to vdd while en is low or in reset,
       and turns the loop amplifier and the start-up off.
     - the own row idle_current at every corner, with the controller's
       gates on the kit's transistors, and the startup bench, which
       restarts the loop through en after 2 ms low
   * - T3
     - A capacitor-bootstrapped hold switch cannot close at start-up, and the
       hold switch of the first circuit is a plain nfet on the substrate.
     - serious
     - The passive bootstrap of the original. The hold switch is an nfet in
       its own p-well over deep n-well, whose outer terminal and p-well the
       follower holds at vg while it is open. No bootstrap capacitor is
       needed.
     - hold_droop at every corner (0.005 % at ff_hot in a hold bench run
       of this revision, against 0.087 % before), the hold bench's printed
       pedestal, and bias_startup through the controller's reset sequence
   * - T4
     - A whole-sensor clock cost 12 to 16 s of CPU, so the whole-sensor rows
       did not fit the CI time.
     - serious
     - The clock generator's slow RC edges and the front end's route logic
       were cut, KLU is used, and every whole-sensor run prints its CPU
       seconds, timepoints and iterations a clock.
     - the figures printed by the convert and sensor benches, and CI's
       printed wall time
   * - T5
     - A gate-bootstrapped hold switch makes its injection follow the
       supply and boosts its gate to about 3.2 V at ff_hot.
     - minor
     - The passive bootstrap of T3 has no boosted gate.
     - supply_shift at every corner
   * - U1
     - When phi2e opens the C_int switches, the plate-side device leaves its
       channel charge on the floating plate, and that charge follows the
       plate's voltage. The state grew by +0.69 to +0.88 % a cycle in
       whole-sensor runs, about +3.7 counts at 85 °C over a conversion.
     - serious
     - Runs with one cause changed at a time showed the channel charge, and
       nearly all of it lands on the plate. A full-size dummy on each plate,
       gated by the complement, cancels it (Design failures, Integrator
       state gain).
     - the own row state_gain (at most 0.1 % either way) from the settle
       bench at every corner, and the model's trimmed_error once the model
       takes the state gain (pending: model)
   * - U2
     - pd followed en only at a ckc edge, so a host that stopped clk with en
       low left the units on and vg leaking, tens of µA against 200 nA.
     - serious
     - en low clears one flip-flop at once, which raises pd and holds the
       rest of the controller in reset. Only that flip-flop is released by
       ckc.
     - idle_current at every corner with clk running and with clk stopped
       10 µs after en falls, the controller testbench's case of en low with
       no ckc, and the XSPICE netlist test of the same sequence
   * - U3
     - A whole-sensor clock cost 12 to 15 s of CPU, and CI ran close to its
       120 minutes.
     - serious
     - Fine timepoints only from the first delay ramp to the comparator's
       reset in run cycles, keyed by bench-side XSPICE elements that load no
       node. Looser tolerances and xtrtol were tried and not kept (Design
       failures, Cost of a whole-sensor clock).
     - the CPU seconds, timepoints and iterations a clock that every
       whole-sensor run prints, decisions_convert, decisions_sensor and the
       gap-order rows at 0, and the wall and CPU minutes that CI prints
   * - U4
     - signoff/fe.toml judges hold_droop and supply_shift on the schematic
       while fe_amp and fe_route are not drawn, and their pending rows
       blamed the tool.
     - serious
     - The pending rows say plainly that those two cells are not drawn. The
       same rows in signoff/bhatherm.toml run on the extracted core.
     - hold_droop and supply_shift in signoff/fe.toml once fe_amp and
       fe_route are drawn (pending: fe:spec:hold_droop, fe:spec:supply_shift)
   * - U5
     - The OTA loop bench fed the emitters and the bias from ideal sources,
       and its phi2 states sat on summing nodes that a dc solution left near
       0 V.
     - minor
     - The integrator is fed by the front end and the bias block after a
       pre-charge transient, whose held states are tied in for the ac runs.
     - ota_stability and cmfb_stability at every corner
   * - U6
     - The settle bench's leakage covered only the summing nodes, not the
       C_int plates, which float more than half of each clock.
     - minor
     - The settle bench also holds phi1 and reads the drift of intp and intn.
     - the settle bench's printed leak_fa, plate_leak_fa and island_leak_fa
       at every corner
   * - U7
     - The ripple bench averages e_l and e_r over two ripple periods, but the
       DAC samples once, so ripple locked to the clock shifts tt by up to
       515 mK (datasheet).
     - minor
     - The row is given as not met.
     - pending: ripple_locked_to_clock
