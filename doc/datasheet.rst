bhatherm datasheet
==================

bhatherm is an on-die temperature sensor for SKY130. Two pnp_05v5 transistors
are biased at a 1:7 current ratio by a dual-mode front end, and a first-order
charge-balancing ΔΣ modulator converts μ = αΔVBE / (VBE + αΔVBE) into a
ones-count over a conversion of 4096 clocks. The host reads T = A·μ + B from
dout, with one offset trim at 25 °C (section Reading). The front end follows
"A 210nW BJT-based Temperature Sensor with an Inaccuracy of ±0.15 °C (3σ) from
−15 °C to 85 °C" (Someya et al., Symposium on VLSI Technology and Circuits,
2022), section Proposed Design: one reconfigurable circuit first runs as a
PTAT bias loop and samples its gate voltage on a capacitor, then becomes the
BJT core that makes VBE and ΔVBE from the held currents.

Every figure below names the run that produced it and whether it comes from
the schematic, the extracted layout or the model. The front end's core is
drawn, and every row that holds it simulates its extracted layout. The other
blocks are schematics with estimated wire loads, and the model is not built
yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, shared with switching logic
   * - clk
     - in
     - 20 kHz clock, 50 % duty cycle
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - conversions run while high, power-down at once while low
   * - trim[7:0]
     - in
     - static signed offset in counts
   * - dout[11:0]
     - out
     - ones-count of the last conversion plus trim, saturated to 0 to 4095
   * - valid
     - out
     - high for one clock at the end of every conversion
   * - bs
     - out
     - bitstream, for test

Operation
---------

Every clock is one modulator cycle of two phases, phi1 while clk is high and
phi2 while clk is low, both delayed by the clock generator. At the rising clk
edge phi2e falls and opens the integration capacitors, whose lower plates
(intp, intn) then float with the integrated charge. About 80 ns later a strobe
pulse of about 90 ns fires the comparator on those plates. Its kick lands on
the isolated plates and returns when the comparator resets, so it leaves no
charge on C_int. phi2 then falls and undoes the front end's current swap,
ckc rises, the controller takes the decision d from the comparator's SR latch
and returns it as bs to the DAC and the front end, and phi1e and phi1 rise.
Every control signal therefore changes while all phi2 switches are open. The
comparator fires only at the end of a modulator cycle.

After reset, or when en rises, the front end runs in pre-charge for 20 clocks
while the integrator is held in reset. A conversion then lasts 4096 clocks.
Clock k of a conversion is a pre-charge clock when k mod 10 = 0, so a
conversion holds 410 pre-charges and 3686 modulator cycles. Clock 0 also
empties the integrator, so every conversion is incremental. In a pre-charge
clock the front end runs as its bias loop with the hold switch closed, and
the DAC and integrator are idle.

While rst_n is asserted or en is low, the controller holds pd high. en acts
without a clock, as rst_n does. When en falls, pd rises and the controller
returns to idle at once, with every output at its reset value (dout cleared),
so a host may stop clk as soon as it lowers en. When en rises, the controller
stays idle until the next ckc edge, which lowers pd and raises pre together
and starts the warm-up, so every warm-up starts as at power-up. pd pulls vg to
vdd through two pfets in series, turns the loop amplifier and the start-up
off, and so turns off every branch fed from vg, the OTA's bias included.
Without pd, vg would leak towards vss during a long idle time and the disabled
sensor would draw tens of µA. While pd is low, the node between the two
pull-up pfets is held at the follower's output, so the inner pfet, in its own
n-well on that node, stands off nothing against vg.

For bs = 0 the front end swaps its currents while phi2 is high. e_r steps down
and e_l up by ΔVBE, and the 27 unit capacitors on each side move
2·27·C_u·ΔVBE into the integrator. For bs = 1 the two VBE units on each side
move −2·2·C_u·VBE, with VBE that of Q_L at the single unit current. α = 27/2.

Reading
-------

The controller counts the ones of bs over the 3686 modulator cycles of a
conversion, and the pre-charge clocks carry no decision. dout is that count
plus the signed trim code, saturated to 0 to 4095, so each step of trim moves
dout by one count. The host forms the reading as

::

    μ = dout / 3686
    T = A·μ + B,  A = 589.9 K,  B = -287.7 °C

One count is A / 3686, or 160 mK. The trim is set once, at a known 25 °C.
With trim = 0 the host reads dout there and sets

::

    trim = round(3686·(25 °C − B) / A) − dout

which must lie within -128 to 127.

A and B are the straight line through the front end's own μ at -15 and 85 °C
at tt. The sensor bench reads that μ from the VBE and ΔVBE packets on e_l and
e_r as 0.46231, 0.53002 and 0.63183 at -15, 25 and 85 °C (``signoff sim
signoff/bhatherm.toml sensor --corner tt`` on the circuits of commit dce9346,
extracted fe, the other blocks schematic). At 25 °C that line reads 59 mK
low, so after the trim tt reads 59 mK high at -15 and 85 °C. A and B at
the other corners, and the error after trim, come from the model, which is not
built yet.

Controller
----------

The controller is clocked by ckc and holds the decision register. rst_n low
or en low clears one flip-flop, started, at once, and started holds every
other flip-flop in reset at the values of the first warm-up clock, with pre
masked low and pd high. The next ckc edge sets started, and the other
flip-flops leave reset a clock-to-q delay after that edge, a whole clock ahead
of their first active edge. A release close to a ckc edge can therefore delay
the warm-up by one clock, but it never leaves part of the state behind.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckc
     - in
     - controller clock from the clock generator, one rising edge a clock
   * - rst_n, en, trim[7:0]
     - in
     - as the pins
   * - d
     - in
     - comparator decision of the cycle that just ended
   * - pre
     - out
     - front end in bias mode, hold switch closed
   * - run
     - out
     - modulator cycle
   * - int_rst
     - out
     - integrator reset
   * - bs
     - out
     - decision applied in this cycle, to the DAC and the front end
   * - sel[7:0]
     - out
     - one-hot single unit of the DEM rotation
   * - pd
     - out
     - power-down, high at once in reset and while en is low
   * - dout[11:0], valid
     - out
     - as the pins

Bias current
------------

In pre-charge the single unit current I_B flows through R_BIAS into Q_L, and
seven units flow into Q_R. The loop amplifier drives the unit gates until
n_l equals e_r, which sets I_B·R_BIAS = VT·ln 7. R_BIAS is four strips of
res_xhigh_po, about 1.0 MΩ, so I_B is about 50 nA at 25 °C (50.97 nA held at
tt in the startup bench of the sign-off run of commit af20232, extracted fe).
The original design used 5 nA and 10 MΩ. A
tenfold current was chosen because the emitter of the single-unit branch
must charge about 1.5 pF of DAC capacitance through r_e = VT/I_B. At 50 nA,
r_e is about 0.5 MΩ and τ about 0.75 µs, so a 25 µs phase is more than 30 τ.
A larger current also keeps leakage into the emitters at 85 °C small against
I_B.

Hold capacitor
--------------

Each unit source runs at gm/I of about 8 /V, so a 1 % change of the held
current is 1.25 mV on vg. C_s is a 5 pF MIM capacitor (50 × 50 µm) from vg to
vdd, about 6.5 pF with the gates on vg. The charge budget for a 1 % change
over a 0.5 ms hold is therefore 8 fC, or 16 pA of leakage, and 8 pA is
allotted. C_s goes to vdd rather than to vss so that a supply step within a
hold leaves the VSG of every source unchanged.

The hold switch S_h follows the original's passive bootstrap. It is a minimum
nfet (l = 1 µm) in its own p-well over deep n-well, between vg and the loop
amplifier's output va. While S_h is open, the follower of vg drives va through
a second nfet, and the p-well is tied to the follower's output. Neither the
channel nor a junction of S_h then stands off more than the follower's offset
against vg, so the switch adds almost no leakage to the hold. The bootstrap
holds the switch's terminals and body, not its gate drive. The gate swings
from vss to vdd, so the charge injected on opening moves a little with the
supply, and that change is inside the supply shift. There is no bootstrap
capacitor, so S_h closes from the first pre-charge after power-up.

Characteristics
---------------

All figures come from the sign-off run of commit af20232 (``signoff run
signoff/bhatherm.toml``, as CI runs it), worst case over the corners tt
(1.8 V, 25 °C), ss_cold (1.62 V, -15 °C, res and cap high) and ff_hot
(1.98 V, 85 °C, res and cap low). The front end's core is the extracted
layout (capacitance only), and the rest is schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - held current change over a 0.5 ms hold at 85 °C
     - 1 %
     - 0.0072 %
     - ff_hot
   * - front-end shift over 1.62 to 1.98 V
     - 100 mK
     - 21 mK
     - ff_hot
   * - DEM-averaged 1:7 ratio error, 20 mismatch seeds
     - 0.05 %
     - 0.016 %
     - tt
   * - front-end shift under 50 mV of 1 MHz supply ripple (stretch)
     - 100 mK
     - not met with the ripple locked to the clock
     - tt
   * - integrator settling error at phi2e, comparator kick included
     - 0.1 %
     - 0.021 %
     - ss_cold
   * - integrator state gain a cycle
     - ±0.1 %
     - -0.073 %
     - ss_cold
   * - differential leakage into sp and sn, and into intp and intn
     - 0.2 pA
     - 1 fA, 1 fA
     - ss_cold
   * - integrator phase margin, differential and common mode, fed by the front end
     - 60°, 45°
     - 99°, 80°
     - ff_hot
   * - bias loop phase margin
     - 45°
     - 85°
     - tt
   * - bias loop start-up, from power-up and after en
     - 1000 µs
     - 62 µs
     - ss_cold
   * - ones-count error of the whole sensor, 256 clocks
     - 2 counts
     - 0.097 counts
     - tt
   * - ones-count error of the whole sensor, 128 cycles at -15, 25, 85 °C
     - 2 counts
     - 0.18 counts
     - tt, -15 °C
   * - total power at 1.8 V, 25 °C
     - 4 µW
     - 1.91 µW
     - tt
   * - comparator offset, 20 mismatch seeds
     - 20 mV
     - 7.6 mV
     - tt
   * - held current after an in-conversion pre-charge, against the warm-up's
     - 0.5 %
     - 0.21 %
     - ss_cold
   * - supply current with en low, clock running or stopped, controller's gates
       included with ckc stopped (with the clock running, the controller's clock
       load is left out)
     - 200 nA
     - 98 nA
     - ff_hot

The ripple bench's 11 mK is e_l and e_r averaged over two ripple periods
(22.5 to 24.5 µs into each half of the clock), which the DAC does not see,
since it holds the emitters of one instant, and with the ripple locked to the
clock the sampled emitters move by more than the row's 100 mK. A copy of the
ripple deck that reads them at one instant, 23.6 to 24.35 µs into each half of
the clock, gave
-494 to +515 mK at tt over four places in the ripple period, with the bench's
575 K a unit of μ (circuits of commit dce9346, extracted fe).

The state gain and the leakage rows come from the settle bench of the same
run. The state gain is the slope of equal VBE packets, at the normal
clock timing with the comparator firing, against the state they start from
(about -0.24 to +0.28 V). It is -0.032 % at tt and +0.038 % at ff_hot, and the
fit's standard error is 0.014 to 0.028 %. The leakage is read as drift on 1 pF
to about 1 fA, sp and sn in a held phi2, intp and intn in a held phi1.

The idle bench runs the whole sensor with en low twice, once with clk running
and once with clk stopped 10 µs after en falls, and its row takes the larger
current. The controller's gates are simulated on the kit's transistors with
en low and ckc stopped, and their current is added to both cases. The table
gives the idle bench of the same run (schematic of every block but fe,
extracted fe).

.. list-table::
   :header-rows: 1

   * - Corner
     - clk running
     - clk stopped
     - of which the controller's gates
   * - tt
     - 44.2 nA
     - 4.8 nA
     - 3.2 nA
   * - ss_cold
     - 38.9 nA
     - 3.8 nA
     - 2.3 nA
   * - ff_hot
     - 98.3 nA
     - 35.7 nA
     - 31.6 nA

With clk stopped, vg is at vdd and pd is high at every corner. The
clock-running figures leave out the controller's own clock load. A separate
ngspice run of the gates alone at tt, with ckc running and en low, drew
18.9 nA against 3.2 nA with ckc stopped.

The hold switch leaves a pedestal of -0.19 to -0.26 mV on vg when it opens,
so the held current sits about 0.2 % above its value in the pre-charge. The
accuracy after trim and the resolution come from the model, which is not
built yet.

Block currents
--------------

The power bench runs the whole sensor for 20 clocks with one pre-charge at
tt and 1.8 V. The analog part draws 1040 nA (1.87 µW) averaged over those
clocks, and the controller, as the kit's standard-cell transistors over the
same clocks, draws 23 nA (0.042 µW). Of the analog current the clock
generator takes about 40 nA with its switch loads, the OTA with CMFB about
225 nA and its bias branches about 50 nA (operating points of the clkgen and
ota_loop benches).

Clock phases
------------

Every clock opens C_int (phi2e falls) at the rising clk edge, then fires the
comparator, then undoes the swap (phi2 falls), then clocks the controller
(ckc rises) and then starts phi1. The clkgen bench runs 200 clocks at each
corner with the whole sensor's loads, finds no missing or extra edge and no
clock out of order, and gives these spacings.

.. list-table::
   :header-rows: 1

   * - Interval
     - Sign-off limit
     - Range over corners
   * - phi2e falling to strobe rising
     - at least 50 ns
     - 72 to 106 ns
   * - strobe falling to phi2 falling
     - at least 50 ns
     - 72 to 122 ns
   * - phi2e falling to phi2 falling
     - at least 50 ns
     - 223 to 349 ns
   * - strobe falling to ckc rising
     - at least 50 ns
     - 140 to 241 ns
   * - phi2 falling to ckc rising
     - at least 50 ns
     - 68 to 119 ns
   * - ckc rising to phi1 rising
     - at least 100 ns
     - 137 to 222 ns
   * - phi2e falling to phi1 rising (gap)
     - 300 to 1000 ns
     - 428 to 695 ns
   * - phi1e falling to phi1 falling
     - at least 50 ns
     - 70 to 294 ns
   * - phi1 falling to phi2 rising
     - at least 100 ns
     - 135 to 561 ns
   * - phi2 rising to phi2e falling (integration window)
     - at least 23500 ns
     - 24119 to 24784 ns

The clock generator is slowest at ss and 85 °C, a condition that no locked
corner holds but the sensor bench's 85 °C run at ss_cold does. Its bench
gives a gap of 860 ns there, and the strobe rises 134 ns after phi2e.

Layout
------

The drawn core fe holds every device whose gate or channel touches vg: the
eight unit sources and their cascodes, the three further units on vg (the
vcas reference and the two bias outputs), Q_L and Q_R, R_BIAS with its
bypass, C_s, the hold switch and its middle-node switch, the inner
power-down pfet and the follower's input pair. layout/fe.py draws it with
the KLayout Python API, and `make layout` writes build/layout/fe.gds.

.. image:: fe_layout.png
   :width: 60 %

The unit sources sit in eight rows of two, with unit i and unit 7 - i
point-symmetric about the centre. The vcas reference and the bias outputs
take the rows above and below the DEM units, and the outer rows are dummies
tied to vdd. Each DEM unit has its two cascodes beside its drain, and the
n_l and e_r buses join under the array. Q_L and Q_R are the kit's fixed
pnp_05v5 cell, placed side by side by reference. R_BIAS is four xhigh_po
strips in series with two dummy strips on each side. C_s (50 × 50 µm) has
vg on its met4 top plate and vdd on its met3 bottom plate, which runs past
the top plate so that the plate's fringe ends on vdd, and a met5 vdd plane
covers C_s, the vg lines and the hold switch. The hold switch sits in its
own p-well over deep n-well. No route or phase line crosses vg or C_s, and
fe_amp and fe_route stay schematic, with estimated wire loads, beside the
core.

The picture leaves out met5 so that the devices under the shield show. It
is drawn from the GDS by scripts/layout_png.py (`make image`).

Departures from the original design
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Original
     - Here
     - Reason
   * - 180 nm BCD at 1.25 V
     - SKY130 at 1.62 to 1.98 V
     - target process and a supply shared with logic
   * - I_B = 5 nA, R_BIAS = 10 MΩ
     - I_B about 50 nA, R_BIAS about 1 MΩ
     - DAC settling at 20 kHz and leakage at 85 °C
   * - one 2 ms pre-charge per conversion
     - 1 ms at start, then one clock in ten
     - SKY130 hold leakage when hot
   * - tracking ΔΣ with K from 1 to 19
     - first-order charge balancing with fixed α = 27/2
     - a fixed ratio keeps the logic small, and the tracking loop can follow
   * - current-reuse OTA
     - fully differential folded cascode with CMFB, CDS kept
     - gain and common-mode control at 1.62 V
   * - PMOS T-switches biased by a replica of VBE
     - T-switches with driven middle nodes, no replica
     - the vg follower and vcm serve the same purpose
   * - passive bootstrap of the hold switch
     - nfet in its own p-well over deep n-well, p-well on the follower
     - vg sits 0.44 V above vss at ss_cold, too low for a pfet hold switch
       gated from vss
   * - 5 kHz clock, 50 ms conversion
     - 20 kHz, 4096 clocks
     - conversion time
