Design failures
===============

Each entry gives what failed in simulation, its cause and the fix. Figures
name the bench and corner that showed them, and all come from schematic
simulation unless an entry says otherwise.

Controller lost its reset release under d_cosim
-----------------------------------------------

The first whole-circuit runs carried the controller through d_cosim and
Icarus. In a 20-clock run at tt the controller never left reset (pre stayed
low while ckc toggled), and in a 62-clock run it left the start sequence
after 28 clocks in place of 40. The same deck with one more bridge on the
digital nets ran correctly. d_cosim cannot abandon a timestep: when ngspice
rejects an analog step after the co-simulator has advanced, an input edge
inside the retried interval lies in the co-simulator's past and is dropped.
The controller is now synthesised by Yosys into generic gates and flip-flops
and written as XSPICE digital primitives (scripts/xspice_netlist.py), whose
events roll back with a rejected step. A standalone ngspice run of that
netlist gives the same sequence as the Icarus run of the RTL.

Whole-circuit run time
----------------------

The first 20-clock whole-circuit run took 13.5 minutes (40 s a clock) with
reltol = 1e-4, and 14 s a clock with the default reltol, against 2 to 3 s
planned. Matrix loading of about 690 MOSFETs took 70 % of the time and the
clock edges about 400 timepoints a clock. With trtol = 10, chgtol = 1e-13,
abstol = 1e-10 and vntol = 1e-5 a three-clock run fell from 38 s to 22 s, but
those tolerances were withdrawn from the whole-sensor decks after the bs
latch was seen to move before ckc in such a run (below). The whole-sensor
runs are therefore make targets (make convert, make sensor, make power) and
not yet part of the sign-off, which must finish within the CI time.

Unit sources in triode at ff_hot
--------------------------------

vcas first came from a pfet diode and an lvt diode in series. At ff_hot the
lvt diode's VSG fell to 0.22 V and left 0.23 V across each unit source. vcas
is now vdd less the drop of one unit current in 8 MΩ of res_xhigh_po less
the VSG of a cascode replica, so each unit keeps VSD = I·R (0.40 V at tt,
0.34 V at ss_cold, 0.49 V at ff_hot).

Route drivers starved vcas when hot
-----------------------------------

The minimum-length last stages of the route drivers leaked about 5 nA each
into vcas at ff_hot and cut its branch from 65 to 26 nA. They are now
L = 1 µm.

False operating point of res_xhigh_po
-------------------------------------

Two of 20 dem seeds, and a settle run at tt, stopped with an overflow in the
voltage coefficient expression of the poly resistor during the operating
point search. Every deck that holds the front end now gives .nodeset values
near the pre-charge state.

Supply move within a hold
-------------------------

The supply bench gave 42.6 mK when the supply moved within a hold, because
the estimated 20 fF of wire on vg went to vss. vg is routed over a vdd shield,
so that load goes to vdd, and the figure fell to about 5 mK. The layout must
keep the shield.

Hold switch opened too late
---------------------------

The first ordering delay opened the hold switch only 8 ns before the routes
changed when pre fell. Two inverters of L = 12 µm now give 50 to 100 ns.

Loop amplifier too weak
-----------------------

The first loop amplifier had 47 dB and an 80 nA tail and crossed unity at
5.5 kHz at ss_cold. It is now a symmetric OTA with a 200 nA tail and
L = 20 µm mirrors, 55.5 to 58.0 dB. That is below the 60 dB of the plan, but
its output tracks vdd, and the loop input error moves by at most 0.18 mV over
the supply range against 0.5 mV.

Ripple moved the bias current
-----------------------------

The ripple bench read 123 mK. The well of the loop amplifier's lvt pair sat
on vdd, so 1 MHz steps moved I_B by 0.6 %. The pair's well now sits on its
source and a 0.2 pF MIM holds the output mirror gate to vdd (6.8 mK). That
change first broke the dem row (+0.2 % on all 20 seeds), because the floating
source and well node of the idle amplifier leaked gate charge into the
emitters. While the amplifier is off that node is now grounded and the
output mirror parked at vdd (0.014 % worst seed).

Start-up bench read the wrong current
-------------------------------------

With the trapezoidal rule the start-up bench's ammeter current alternated
between 40.7 and 36.1 nA around 38.4 nA and read 1049 µs at ss_cold. The
front-end benches use gear integration and measure ib1 into a fixed 0.5 V.

OTA mirror ratios set by width
------------------------------

In the first OTA a w = 4 tail gave 40 nA in place of 100 nA and a w = 0.5
CMFB tail 37 nA in place of 12.5 nA. The output common mode fell to 0.05 V at
ss_cold, because the threshold of SKY130 devices depends strongly on width.
Every ratio is now built from equal unit devices.

OTA gain and transconductance
-----------------------------

A0 was 68.7 to 69.3 dB with short cascodes and a small input pair, and gm was
0.94 µS at ss_cold with a 100 nA tail. Cascodes are now L = 1 µm, the input
pair 16/2 µm and the sinks L = 8 µm (A0 75.2 to 75.8 dB), and the tail six
units of 25 nA (1.36 µS at ss_cold).

Comparator kick on the integrator
---------------------------------

With the strobe firing while C_int was still in the loop, the comparator's
kick changed the charge on C_int by an amount that depended on the decision.
The ΔVBE step at tt grew from 136.3 to 148.6 mV and the VBE step from -121.1
to -126.6 mV. A resistor or a series nfet between the OTA and the comparator
either broke the operating point search or the settling row at ss_cold. The
event order in the gap was changed instead: phi2e opens C_int, the strobe
fires on the held OTA output, then phi2 undoes the swap. The kick now lands
only on the open-loop OTA output.

Logic leakage and crowbar current in the clock generator
--------------------------------------------------------

pfet_01v8 at L = 0.15 µm leaks about 57 nA/µm at ff_hot, so the clock
generator and comparator drew 0.96 µA there. Logic pull-ups are now hvt.
The first Schmitt triggers on the RC delays drew 1.3 pC a cycle each (185 nA
in all at tt). L = 4 µm stacks with L = 8 µm feedback cut that to 75 nA.

Comparator offset
-----------------

With a 4/0.5 µm input pair the worst of 20 seeds was 29 mV against 20 mV. The
pair is now 16/1 µm (13.4 mV worst seed). Its bench uses reltol = 1e-5 and a
0.5 ns step, because at the default tolerance the simulated offset without
mismatch was 12 mV.

Comparator decided by a timestep race
-------------------------------------

In the first whole-sensor runs the integrator settled about 0.3 to 0.4 V
away from zero, and decisions followed the previous strobe's input. The
StrongARM's tail device (2/0.15 µm) charged the tail within about 1 ns and
pulled xa and xb nearly to vdd before oa and ob moved, so the latch rather
than the input chose the result, and the choice depended on the time step (a
bench with a 0.5 ns step and reltol = 1e-5 decided correctly, the loose
whole-circuit tolerances did not). The floating tail also kept a level set by
earlier inputs. The tail is now a weak hvt device (1/1 µm) and is reset to
vss with the internal nodes, which gives correct decisions with 10 ns and
1 ns steps at every corner. The decision takes 4.3 ns at tt and 10.7 ns at
ss_cold.

Decision on the open-loop OTA output
------------------------------------

With the strobe fired after phi2e had opened C_int, a 46-clock whole-sensor
run at tt decided wrongly whenever the integrator output was below about
0.45 V. At the strobe the comparator's kick moved the common mode of the
open-loop OTA output by 0.2 V and halved the differential (0.41 V became
0.22 V), because only about 0.2 pF loads that node once C_int is open. The
strobe now fires while C_int still closes the loop, and a second, symmetric
RC delay of two inverting stages holds phi2e for 3.4 to 7.1 µs after the
strobe so that the loop absorbs the kick before C_int opens. The next
46-clock run at tt decided correctly (vo of +0.137, -0.043, +0.150 and
-0.027 V gave decisions 1, 0, 1, 0). The longer delay raised the clock
generator's current from 75 to 222 nA at tt, mostly crowbar current in the
Schmitt triggers on the slow RC edges.

Strobe at the end of a pre-charge clock
---------------------------------------

The comparator fired at the end of every clock, including pre-charge clocks,
in which the OTA runs in unity gain and its output holds no decision. The
cycle after every pre-charge therefore applied an arbitrary packet. The
comparator now takes run and fires only at the end of a modulator cycle, so
d keeps the last valid decision through a pre-charge clock.

Open: bs moved before ckc in a whole-sensor run
-----------------------------------------------

In the last 46-clock whole-sensor run at tt, bs took the new decision during
phi2, between 0.2 and 4.1 µs after the strobe and before ckc rose, so the
VBE units switched within the integration and disturbed the summing node by
0.14 V. The saved points are 4 µs apart there, so the moment is not
resolved. The comparator alone, with the same tolerances, holds bs until
ckc. The run used trtol = 10, which lets the simulator take steps of several
microseconds across a latch whose neighbours are still moving, and the
loose tolerances are suspected. They have been removed from the whole-sensor
decks, but no whole-sensor run has been repeated since, so the whole-sensor
rows stay open.

Open: the clock generator stopped in a whole-sensor run
-------------------------------------------------------

A 47-clock whole-sensor run at tt with the default tolerances, made after the
kick-recovery delay was added, ran with phi2 and phi2e low throughout and
ckc following clk, so the delay chain had stopped with t3 high. Its
operating point was correct (every tap low). An earlier integrator bench
that used the clock generator had also stopped after one run cycle, with the
tap t2 at 3.1 V, above the supply, which points at the voltage-dependent
body expression of res_xhigh_po in the RC delays rather than at the logic.
The clock generator's own bench, with the same loads, runs correctly at all
three corners. The cause is not found yet, and the whole-sensor rows stay
open.

Devices outside the model bins
------------------------------

The start-up pull-up of the front end was first one pfet of L = 40 µm,
beyond the kit's pfet length range of about 20 µm. It is now four L = 20 µm
devices in series. An nfet of w = 0.42 µm and l = 20 µm in the first OTA
stopped the ss model check (negative Pclm), so OTA devices are L = 8 µm or
shorter.

Loop break of the OTA bench
---------------------------

In the first ota_loop bench, `alter … acmag` reset the 180° phase of one
injection, so the differential test became a common-mode one, and a shorted
loop break still held its node to AC ground through the 1 F. Both were
corrected before the figures above were taken.
