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
those tolerances were withdrawn after the bs latch was seen to move before
ckc in such a run. The whole-sensor decks use the default tolerances. The
steps that brought the cost down are under Cost of a whole-sensor clock.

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

bs moved before ckc in a whole-sensor run
-----------------------------------------

In a 46-clock whole-sensor run at tt, bs took the new decision during phi2,
between 0.2 and 4.1 µs after the strobe and before ckc rose, because the bs
latch of the first comparator was transparent while ckc was high and held
by its own feedback otherwise. It was first replaced by a master-slave
flip-flop of transmission gates on ckc inside the comparator. In 30-clock
whole-sensor runs at tt that flip-flop still changed state 2 to 260 ns
before ckc in 6 of 8 transitions, each time inside one timestep in which
ckc had not moved, which no path in the circuit allows, so the simulator
had settled on the other state of the latch (see below). The decision
register now lives in the controller, whose flip-flops are standard cells:
the controller takes the SR latch output d on ckc and returns bs to the DAC
and the front end through an output cell. The gap-order count of the
whole-sensor benches (bs moving only between ckc and phi1, swap only with
phi2) then read 0.

The clock generator stopped in a whole-sensor run
-------------------------------------------------

A 47-clock whole-sensor run at tt stopped with phi2 and phi2e low and ckc
following clk, after the tap t2, a logic output, rose to 4.29 V and stayed
at 2.98 V on a 1.8 V supply. Only the next stage's res_xhigh_po, whose body
is a voltage-dependent behavioural resistor, could drive that node there.
The clock generator was redone without any resistor: five delay stages
discharge small MIM capacitors through native nfets (nfet_05v0_nvt,
L = 25 µm, gate on vdd, about 1.7 µA within 25 % over the corners), each
followed by a restoring inverter. It has 61 MOSFETs in place of 98, draws
40 nA at tt with its real loads in place of 222 nA, and its bench counts
no missing or extra edge over 200 clocks at any corner.

Leaking restoring pmos at ss_cold
---------------------------------

The first cut of the new clock generator drew 186 nA at ss_cold, 223 nA of
it static while clk was low. pfet_01v8_hvt at w = 0.42 µm and l = 0.5 µm
conducts 45 nA with its gate on vdd in the ss model at -15 °C, while other
lengths at that width stay below 1 fA. The restoring pmos is now
l = 0.8 µm.

Delay stages switched inside one timestep
-----------------------------------------

With the whole-sensor step limit of 1 µs, ngspice took 20 to 25 ns steps on
the clock generator's delay ramps and switched a stage inside one step, so
edges came out up to 25 ns early. A stage with a snapping feedback device
was the worst and was dropped. The clock generator's bench forces a
timepoint every 20 ns around each clock edge, which matches a 1 ns step
within about 3 ns. In whole-sensor runs the spacings move by about 15 ns,
well inside their margins.

StrongARM held at its metastable point by the integration method
-----------------------------------------------------------------

With the new gap order, a 30-clock whole-sensor run at tt took 5 wrong
decisions out of 8, and the integrator output walked away. During the strobe
ngspice took 10 to 16 ns steps, and oa and ob sat together at 0.72 V for
the whole strobe with 60 mV at the input. The StrongARM regenerates in well
under 1 ns, and an implicit integration step much longer than that damps
an unstable mode in place of following it, so the latch stays at its
metastable point, nothing moves, and the truncation-error control sees no
reason for a shorter step. At the end of the strobe the reset then decided
the SR latch. The same happened in a small bench of the clock generator and
comparator alone (19 wrong of 38 at 5 mV). Forced timepoints every 1 ns from
60 to 180 ns after each rising clk edge, which covers the strobe and the
decision at every corner, gave 0 wrong of 38 at tt, ss_cold and ff_hot;
1.25 ns left 14 wrong at ff_hot. Every whole-sensor deck included those
timepoints until they were keyed to the decision (Cost of a whole-sensor
clock). The first cut's "timestep race"
above was most likely the same effect.

Decisions lost at the end of the strobe
---------------------------------------

With the forced timepoints ending at 180 ns, 162-clock sensor runs at tt and
85 °C took 34 wrong decisions out of 110, and runs at ss_cold 18 to 27, while
the runs at tt at -15 and 25 °C and at ff_hot took 0 or 1. A 30-clock run at
tt and 85 °C showed the strobe from 99 to 210 ns. The StrongARM had decided correctly within the strobe,
but in the large steps after 180 ns its reset let oa and ob jump, and the
SR latch followed. Forcing timepoints up to 320 ns cost 8.1 s a clock. The
comparator now has a capture window: the SR latch takes oa and ob only for
about 80 ns from the strobe (a native nfet of about 1.7 µA discharging
134 fF), longer than the slowest decision of 58 ns, so nothing after the
decision can reach d. With forced timepoints from 60 to 200 ns after the
clock edge, 30-clock runs at tt and 85 °C, tt and -15 °C and ss_cold and
85 °C took no wrong decision, and the sign-off's ten whole-sensor runs took
3 wrong decisions out of the 1184 with more than 5 mV at the integrator
output, all at ss_cold (with -117, -64 and -34 mV
before the decision), where the capture window is longer and closed 210 to 222 ns
after the clock edge, outside the forced timepoints. The forced timepoints
now run to 250 ns.

The first capture window gated the SR latch's input nands with a third
input stacked under oa and ob. The floating middle node of each nand kept
the level of the previous decision and coupled it into oa or ob when the
window opened, which gave 13.7 mV of offset that followed the previous
decision (0.35 mV before). oa and ob now drive only the static nands of
the SR latch, and the window gates the stage behind them.

Route latch stuck in a wrong operating point
--------------------------------------------

A ten-device route cell with a cross-coupled latch pulling down into vcas
settled in a stuck DC solution (vcas at 1.14 V, cascode gates half-way,
about 10 nA in the loop), because its off side floated and the leakage of
the half-on pull-up held the weak vcas node high. Each route cell now
drives both ends of its pass network (a and b) from sel and sel_b through
static pull-up and pull-down pairs, so no node floats (12 MOSFETs a unit,
124 for the route logic in place of 280).

Route freeze raced sel
----------------------

The route logic holds every route while swap and the shared swap_off line
are both low, which covers the ordering delay after pre falls. A freeze
derived from run alone lost the race to a sel edge 0.5 ns early, so a route
moved while the hold switch was opening. A 3 ns RC of res_high_po on each
sel raises the tolerance to 1.5 ns at all five corners tried (2 ns fails at
ff_hot). Widening the swap_off gate slowed its rising edge and let an a
node lift the previously-on gate before its partner turned on (2.4 mV at
ss_cold), so the gate stays at minimum size.

vcas chain without res_xhigh_po
-------------------------------

The 8 MΩ res_xhigh_po string that set vcas was replaced by eight pfet
segments with their gates on vcas, above the same cascode replica. A pfet
source follower to stiffen vcas had no headroom (its gate must sit about
0.9 V below vcas, which is only 0.25 to 0.3 V at ss_cold). Equal segments
pinched near vcr and left rc4 to rc7 up to 0.14 V from their nodesets, and
the first Newton pass then overflowed R_BIAS's res_xhigh_po model in 1 of
20 dem samples and 14 of 520 operating points. Segments tapered from 17 to
1 µm gave 0 of 520 operating points and 0 of 120 dem samples. The unit
sources keep 0.33 to 0.49 V across them at tt, ss_cold, ff_hot and both
crossings of process and temperature.

Controller gates miscounted on the kit's transistors
----------------------------------------------------

The controller's gate netlist on sky130_fd_sc_hd transistors miscounted,
with a dfstp_1 flop setting on a falling ckc. ngspice stepped across each
5 ns ckc ramp in about 1.6 ns steps, so the clock, every flop and the logic
behind them were solved in one timepoint: master latches took the D their
neighbours had just changed, and slave latches passed D on falling edges.
The gate bench and the power bench now drive ckc with 100 ps ramps and
force timepoints every 20 ps from 0.1 to 0.56 ns after each edge (about 30
errors in 30 clocks before, 0 in 52 clocks after). An Icarus run of the same
mapped netlist with the kit's Verilog models had matched the RTL, and the
operating point had converged without help. The RTL reference in the gate
bench is clocked 5 µs after the gates, because d_cosim clocked twice when
its ckc edge fell on the gates' own edges.

Waveform times repeated
-----------------------

wrdata printed 11 digits, so gate-run timepoints closer than 0.1 ps came out
with equal times and the power bench's reader refused the file. The bench
sets numdgt = 15.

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

Kick residue in the closed-loop order
-------------------------------------

With the strobe fired while C_int still closed the loop, the loop had 3.4 to
7.1 µs to absorb the comparator's kick before phi2e opened C_int. The
closed-loop time constant is 2.8 to 3.4 µs, so 30 to 42 % of the kick was
still on C_int at ss_cold, and a kick left unabsorbed moved the ΔVBE step
from 136.3 to 148.6 mV and the VBE step from -121.1 to -126.6 mV, about
2 counts over 230 cycles. Seven time constants do not fit in the clock. The
comparator now reads the lower plates of C_int (intp, intn) and fires after
phi2e has opened them. Those plates then float with C_int, so the kick's
charge stays on that island and returns when the comparator resets, and the
OTA output is no longer part of the decision. In the settle bench, which runs
the same steps with the strobe firing and idle, the kick leaves 0.012 % of a
DAC step at tt, 0.008 % at ss_cold and 0.002 % at ff_hot (schematic, signoff
sim settle at each corner). The clock
generator no longer needs a kick-recovery delay.

Cost of a whole-sensor clock
----------------------------

Each step below was timed on the same 30-clock whole-sensor deck at tt
(20 warm-up clocks and 9 conversion clocks), run alone, with the CPU seconds,
accepted timepoints and Newton iterations that ngspice's rusage reports.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU a clock
     - Timepoints a clock
     - Iterations a point
   * - first circuit, 636 MOSFETs, default solver
     - 11.8 s
     - 558
     - 5.3
   * - KLU solver (20-clock run)
     - 8 % less
     -
     -
   * - step limit 5 µs in place of 1 µs (20-clock run)
     - no change
     -
     -
   * - clock generator without RC taps (61 MOSFETs), route logic cut to
       124 MOSFETs, decision register in the controller
     - 4.5 s
     - 448
     - 4.6
   * - forced 1 ns timepoints over the strobe, which correct decisions need
     - 5.6 s
     - 955
     - 3.4
   * - controller output cells as single inverters (413 MOSFETs)
     - 5.1 s
     - 961
     - 3.4

In the first circuit about 330 of the 558 timepoints a clock fell within
1 µs of the clock generator's RC taps, whose slow edges crossed the Schmitt
triggers, and only about 45 in the quiet 45 µs, where the 1 µs step limit
held, which is why the step limit changed nothing. The forced timepoints
cost about 500 timepoints a clock, because ngspice starts each interval
after a breakpoint with a tenth of it. With the capture window of the
comparator (21 more MOSFETs) and the forced timepoints widened to 200 ns,
the rows run in CI's sign-off, eight runs at a time on eight cores, where the
CPU time a clock is higher than alone. At that stage three recorded steps
had left a clock above the 5 s then aimed at.

The forced window was later widened to 60 to 400 ns after every rising edge
(Decisions lost at ss and 85 °C) and cost 1890 timepoints a clock. It was
then replaced by timepoints keyed to the comparator's decision. The steps
below were timed on 30-clock convert decks at tt (20 warm-up clocks and 7
modulator cycles) and, where a corner is named, on 60-clock decks (34
modulator cycles), all on the schematic with the extracted core fe. Four to
nine simulations shared the eight cores, so CPU seconds compare only within
one batch, while timepoints and iterations do not depend on the load. Wrong
decisions were counted by benches/whole_sensor.py.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU a clock
     - Timepoints a clock
     - Iterations a point
     - Wrong decisions
   * - 1 ns steps forced 60 to 400 ns after each rising edge
     - 9.2 s
     - 1890
     - 2.7
     - 0 of 7
   * - no forced steps
     - 4.5 s
     - 459
     - 4.6
     - 1 of 7
   * - a breakpoint every 2 ns while the comparator fires
     - 5.2 s
     - 537
     - 4.3
     - 0 of 7
   * - the same, xtrtol = 7
     - 1.7 s
     - 202
     - 4.9
     - 3 of 7
   * - a breakpoint every 2 ns from the first delay ramp at 1.3 V until the
       latch has decided
     - 5.8 s
     - 479
     - 4.5
     - 0 of 7
   * - the same, chgtol = 1e-13, abstol = 1e-10, vntol = 1e-5
     - 2.8 s
     - 253
     - 5.1
     - 0 of 7, 1 of 34 at ff_hot
   * - the same, method = gear
     - 7.3 s
     - 674
     - 3.9
     - 0 of 7
   * - the same, xtrtol = 2
     - 4.1 s
     - 321
     - 4.6
     - 0 of 7, 0 of 34 at ss_cold and ff_hot, 3 of 384 in 163-clock sensor
       runs at tt
   * - every 2 ns from the ramp at 1.0 V until decided, then every 6 ns
       until the latch is reset (taken), 60 clocks
     - 5.7 s alone, 6.6 s with six other runs
     - 552
     - 4.4
     - 0 of 34 at tt, ss_cold and ff_hot, 0 of 65 at tt and 85 °C

ngspice sets trtol to 1 in any circuit that holds XSPICE elements, and the
controller's gates are such elements. Only the control variable xtrtol
overrides that, so trtol in .options does nothing in these decks, and the
looser tolerances of the earlier trial had changed only chgtol, abstol and
vntol.

Keyed to the comparator's fire signal, the window opened only once a
timepoint had passed the strobe's edge. With xtrtol = 7 that step was 9 ns,
and the StrongARM decided inputs of 16 to 157 mV wrongly because the pair's
steering was lost inside it. The window now opens when the clock
generator's first delay ramp falls through 1.0 V, ahead of the strobe. The
adc bridges first had a 10 mV band between their 0 and 1 levels. A ramp
sample inside the band made the window unknown, the ring of ticks then
stayed unknown through the strobe, and in a run at ss_cold 19 of 34 cycles
had no fine steps and one decided wrongly. The bridges now switch at one
level.

A window that closed once the latch had decided let the steps grow to
several ns before the strobe ended. The 163-clock sensor runs at tt with
xtrtol = 2 took 3 wrong decisions of 384, with 37 to 103 mV on the plates,
and a 94-clock run at tt and 85 °C with the default trtol took 1 of 65, with
153 mV. Read step by step, the one at 85 °C with 37 mV and the one of the
94-clock run show a latch that had decided correctly and flipped within one
step as the strobe fell, and d followed it. The capture window meant to keep
the reset away from d was still at 0.64 to 0.82 V when the strobe ended in
the 60-clock runs at all three corners and at tt and 85 °C, where its nand3
gates are not yet closed, so a wrong step in the reset reaches d. In steps
of at most 0.8 ns the reset pulls both outputs down and d holds. The window
now runs on with a breakpoint every 6 ns until the strobe has ended and the
latch is reset, and the 94-clock run at tt and 85 °C then decides every
cycle correctly, with the default trtol and with xtrtol = 2.

With the looser chgtol, abstol and vntol, a decided StrongARM at ff_hot
flipped in the same way, within one 0.35 ns step that followed an 8.5 ns
step. The StrongARM holds itself by feedback during the strobe and the SR
latch always does, so those tolerances are not used. method = gear cost
more timepoints, and itl4 = 30 changed nothing, because no timepoint
reached the iteration limit.

xtrtol = 2 matched the default trtol over 34 cycles at ss_cold and ff_hot
(the same bitstream, the front end's ratio within 0.003 %, each integrator
output within 2.2 mV). In the 163-clock sensor runs, however, it stepped
over phi2's rising edge and the swap in one 29 ns step at ss_cold and
-15 °C, which the gap-order count took as a swap ahead of phi2, and in the
60-clock run at ff_hot the state gain fitted over consecutive cycles read
+1.01 ± 0.06 % against +0.87 ± 0.05 % with the default trtol (circuit
before the dummy switches on the C_int plates). xtrtol = 3 moved outputs by
up to 5.3 mV. The decks therefore keep ngspice's default, and a
whole-sensor clock costs about 5.7 s of CPU alone, 6 to 7 s with the
machine full, above the 3 s aimed at. With the dummy switches, the state
gain fitted over 30 consecutive cycles of the 60-clock runs is +0.011,
+0.018 and +0.007 % at tt, ss_cold and ff_hot (standard error 0.012 to
0.026 %).

A conversion clock falls into these events at tt, from ngspice's rusage
read at stops placed at each event over 8 clocks of a deck with the window
up to the decision and xtrtol = 2:

.. list-table::
   :header-rows: 1

   * - Events, time after the rising edge
     - Timepoints tried
     - Iterations
   * - phi2e falls, first delay ramp (0 to 70 ns)
     - 73
     - 260
   * - strobe and decision (70 to 170 ns)
     - 93
     - 424
   * - phi2 falls (170 to 300 ns)
     - 70
     - 370
   * - ckc rises, bs moves (300 to 420 ns)
     - 68
     - 346
   * - phi1 rises (0.42 to 1 µs)
     - 48
     - 217
   * - rest of phi1 (1 to 25 µs)
     - 33
     - 81
   * - clk falls, phi1 falls (25 to 25.2 µs)
     - 70
     - 394
   * - phi2 rises, swap (25.2 to 25.6 µs)
     - 46
     - 245
   * - rest of phi2 (25.6 to 50 µs)
     - 42
     - 136

Timepoints tried include the rejected ones, about a quarter of them.
Taking the node with the largest change of slope at each accepted
timepoint, the clock generator's delay stages set about 40 % of the
timepoints (most at the first stage's floating pmos source and at the last
two stages), the comparator 16 %, the DAC's switch drivers 13 %, the
integrator's switch drivers 13 % and the front end's route logic 7 %. The
same events with the default trtol cost 771 timepoints tried and 3419
iterations a clock. Warm-up clocks, with no strobe, cost about 450
timepoints with the default trtol, like the rest of a conversion clock. The
warm-up already starts from node sets near the pre-charge state and the
operating point takes under 1 s, so starting it nearer its settled state
saves nothing. The clock generator's slow delay ramps are the next lever if
a clock must cost less.

Hold switch on the substrate
----------------------------

The first hold switch was a minimum nfet with its body on vss. Its drain
junction stood off vg (0.45 to 0.95 V) against the substrate for the whole
hold, which was most of the held charge's loss: the hold bench at 85 °C gave
0.071 % at tt and 0.087 % at ff_hot. The switch now sits in its own p-well
over deep n-well, tied to the follower's output, so its junctions see only
the follower's offset. The same benches give 0.003 % and 0.005 %. A pfet in
its own n-well, the other choice, cannot close at ss_cold, because vg sits
only about 0.45 V above vss there and a gate at vss leaves no overdrive.

Idle current at ff_hot
----------------------

With pd holding vg at vdd, the idle bench read 47 nA at tt and 37 nA at
ss_cold, but 1053 nA at ff_hot against the 200 nA of its row. Nothing that
pd should turn off still conducted. The rest was leakage at 85 °C: the
thirteen controller output cells gave 649 nA, the front end 187 nA, the
integrator 113 nA, the clock generator 63 nA and the DAC 56 nA. In an
operating point at ff and 85 °C, a single off device 1 µm wide leaks 80 nA
as a pfet_01v8 of L = 0.15 µm, 0.4 nA as a pfet_01v8_hvt of the same length,
4 pA as a pfet_01v8 of L = 0.35 µm, and 65 pA as an nfet_01v8 of L = 0.15
µm. The hand-written logic of the route drivers, the integrator's switch
decoder, the DAC and the output cells used the standard-threshold pfet,
while the kit's own standard cells, the clock generator and the comparator
use pfet_01v8_hvt. Every minimum-length logic pfet is now pfet_01v8_hvt. The
whole-sensor deck also ran the controller as XSPICE gates, which draw no
current, so the idle bench now runs a second deck with the controller's
gates on the kit's transistors, held in reset with en low, and adds their
supply current. `signoff sim` of the idle bench gives 44 nA at tt, 39 nA at
ss_cold and 95 nA at ff_hot, of which the controller draws 3.2, 2.3 and 29.5
nA (schematic of every block but fe, extracted fe).

Sensor stayed on with clk stopped after en
------------------------------------------

The controller raised pd and returned to idle only at a ckc edge after en
fell. The idle bench's clock-stopped deck stops clk 10 µs after en falls in
the eighth warm-up clock. Run in plain ngspice at tt with the previous
controller netlist, it kept pd low and the front end in its warm-up: vg
stayed at 0.67 V, 1.13 V below vdd, the bias loop kept running and the sensor
drew 1406 nA against the 200 nA of its row, so the deck printed its error.
en low now clears one flip-flop at once, which holds the rest of the
controller in reset with pd high, and the first ckc edge after en rises
starts the warm-up. `signoff sim` of the idle bench then holds vg at vdd with
clk stopped at every corner (schematic of every block but fe, extracted fe).

Held current after a pre-charge in a conversion
-----------------------------------------------

At the end of each pre-charge clock inside a conversion, the held current
sat 0.2 % (tt) and 3.4 % (ss_cold) above its warm-up value, as the startup
bench's precharge_shift_pct showed in the sign-off run of commit e87da5b. A
`signoff sim` run at ss_cold of a copy of the startup deck that saved the
loop amplifier's nodes (extracted fe, the rest schematic, not committed)
showed two causes. The tail's enable switch moved the gate of the 40 µm tail
pfet from vdd to the vb line, so the shared charge lifted vb by about 0.5 V,
and only the 20 nA of the vb branch pulled it back, which took about 20 µs.
After that, the output sink acted about 10 µs ahead of the source, because
the parked output mirror (apm) had to fall from vdd with its 0.2 pF
capacitor, and vg fell 19 mV through the closed hold switch. The loop had
not recovered when the clock ended. The tail's gate now stays on vb and its
switch sits in the drain, and the apm capacitor is gone, since the
diode-connected mirror already follows vdd. The startup bench in the
sign-off run of commit 9f708f8 gives 0.010 % at tt, 0.21 % at ss_cold and
0.0005 % at ff_hot (schematic of fe_amp and fe_route, extracted core), the
bias loop's phase margin rose from 81 to 85 degrees, and the own row
precharge_settling holds the shift to 0.5 % at every corner.

Start-up figure read the clock edges
------------------------------------

With the controller in the startup bench, every start-up first read 1050 µs.
The settling window ended on the ckc edge that opens the hold switch, and
each route change passes about 10 ns of displacement current through the bias
copy's gate, which crossed the 1 % band. The window now ends 5 µs before that
edge, and the band skips 0.5 µs after each ckc edge.

Stale controller co-simulation deck
-----------------------------------

tb/ctrl_cosim.sp reported 13 errors on an unchanged controller. Its output
list had 24 nodes for the wrapper's 25-bit vector (bs was missing), and its
check times assumed 40 warm-up clocks. The list and the times now follow the
wrapper and the 20 warm-up clocks, and the deck reports no error.

Layout: first DRC and LVS passes
--------------------------------

KLayout and Magic first found psdm spacing between the unit rows and their
cascodes, li enclosure at contact rows, the vg landing on met3 too close to
the C_s bottom plate (capm.2b, capm.11) and the xhigh_po strips too close to
the tap row (poly.9). The contact rows were too short at their ends and the
implants had been placed by eye. The cascode column's psdm was merged, li
runs 0.08 µm past the end contacts, vg rises below the plate and the tap row
moved up. LVS then found the follower's output gate off vf, because the li
strap from its gate stopped short of the drain stripe. The strap was
lengthened and LVS matched.

Supply shift after extraction
-----------------------------

At tt the supply shift rose from 3.5 mK on the schematic without wire loads to
19.5 mK on the first extracted core. The cause is about 8 fF from vg to the
substrate, which Magic places mostly on the C_s top plate. Extending the met3
bottom plate 3 µm past the top plate cut it to 6.5 fF and the shift to
16.7 mK. Removing that one capacitor from the extracted netlist gives 5.5 mK,
so it is the main remaining term.

DEM ammeters at 85 °C
---------------------

The dem bench read 0.088 to 0.115 % over 20 seeds at ff_hot (0.096 % without
mismatch), while tt and ss_cold stayed under 0.016 %. Its ammeters held e_l
and e_r at 0.3 and 0.35 V, where at 85 °C the transistors still take 0.35 %
of the single unit's current and a smaller share of the seven, so the ratio
read high. The ammeters now sit at 0.2 and 0.25 V, and ff_hot reads -0.013 %
without mismatch. With the ammeters there, seed 10 at ff_hot solves into the
false operating point of res_xhigh_po (rb1 at -242 V, vg at 0.18 V) and reads
99.9 %. That seed solved correctly with the ammeters at 0.3 V, so the front
end's operating point is marginal there. This is open. The dem_ratio row is
judged at tt, where all 20 seeds solve.

Comparator seeds voided
-----------------------

The comparator bench voided every seed whose offset exceeded its 5 mV delay
overdrive, so the offset over 20 seeds was never measured. A separate bench
now bisects the plate difference over ±40 mV to 0.08 mV at the integrator's
common mode, reading the latch outputs at the end of the strobe, and voids no
seed. The worst of 20 seeds is 8.6 mV at ff_hot.

Decisions lost at ss and 85 °C
------------------------------

In the sign-off's sensor run at the ss_cold corner's process and supply but
85 °C, 6 decisions of the 128 cycles kept the previous value although the
integrator output was 15 to 137 mV from zero (decision_errors,
whole_sensor.py). The clock generator is slowest there. Its bench at that
condition puts the strobe 134 ns after phi2e, so the capture window closed
after the 250 ns over which the decks forced 1 ns timepoints. The StrongARM then
regenerated under long steps, which damp it. The forced timepoints now run
from 60 to 400 ns after each rising clk edge, and a 40-cycle run at that
condition gives no wrong decision. The cost is about 650 more timepoints a
clock but fewer iterations a point. The clock generator bench at ss and
85 °C gives a gap of 860 ns against its 1000 ns limit, which no locked
corner shows. Own rows now hold the wrong decisions of every whole-sensor
run at 0.

Decision count read the OTA output
----------------------------------

The wrong-decision count first compared each bs with the sign of the OTA
output 1 µs before the clock ended, for outputs at least 5 mV from zero. The
sensor run at ff_hot and 85 °C in the sign-off run of commit e87da5b counted
2 wrong decisions, in cycles whose output was -5.55 and -5.23 mV. The
comparator reads the floating lower plates of C_int after phi2e, not the
output. The decks now also save the strobe and the plate difference at every
timepoint, and the count reads the plates as the strobe starts to rise (20 %
of the supply). A `signoff sim` rerun of that bench at ff_hot and 85 °C on
the same circuits (extracted fe, the rest schematic), with the plates saved,
reproduced those two cycles. The plates sat 5.0 to 5.2 mV above the output
in every cycle printed, with either sign of the output, and those two cycles
had -0.58 and -0.26 mV on the plates. The cause of that shift was not
traced then. With the dummy switches that cancel the plate switches'
channel charge (Integrator state gain), the plates sat within -3.4 to
+2.4 mV of the output (mean -0.2 mV) over the 113 pairs of consecutive
modulator cycles of the sensor run at ff_hot and 85 °C in the sign-off run
of commit af20232, so that charge was most likely the shift.
Decisions on less than 5 mV at the plates are not judged, which is
14 times the comparator's offset without mismatch (0.35 mV). The recount of
that rerun gives no wrong decision, and so does every sensor run of the
sign-off run of commit 9f708f8.

Planted fault that stops a bench
--------------------------------

The first planted circuit fault exchanged the loop amplifier's inputs. The
bias loop then latches with vg at a rail, and the bias-loop bench finds no
unity crossing and prints no phase margin. The sign-off counts a run that
gives no value as an error rather than as the row failing, so the fault is
not caught. It stays listed as a miss. A second fault, phi2e taken from the
clock generator's first delay tap, moves a figure that the sign-off reads
and fails clkgen_order.

Held states in the OTA loop bench
---------------------------------

The ota_loop bench first fed the emitters and the bias block from ideal
PTAT sources and took each state's operating point from a plain dc
solution. In phi2 the summing nodes have no dc path but the open CDS
switches, so gmin against their off channels put the nodes at 5 mV
(ss_cold), 49 mV (tt) and 104 mV (ff_hot) in plain ngspice runs of that
deck (schematic), where a transient holds them at 0.61 to 0.68 V. At
ff_hot the phi2 loop then crossed unity at 124 kHz against 200 kHz in
phi1 and had 26 dB of loop gain at 0.1 Hz, although its margin was 98.1°
against 99.3° from the held state.

The bench now feeds the integrator from the front end and the bias block,
runs four pre-charge clocks and then the measured states in a transient,
and ties vg and, in phi2, the summing nodes through 1e15 H to the values
the transient left there, so each ac run starts from the held state. With
those ties and the 1 F loop breaks the sparse solver lost the ac solution
to rounding: in a trial deck at tt it gave a 127° margin in place of 105°,
and with a tighter pivot threshold a common-mode loop gain that crossed
unity several times at ss_cold. The bench uses KLU, whose margins at ss_cold
and ff_hot stayed within 0.001° when the ties were made 100 times smaller
and the breaks' capacitors 1000 times smaller, and it voids its figures
when a loop gain crosses unity more than once.

Integrator state gain
---------------------

When phi2e opens the C_int switches, each leaves part of its channel charge on
its floating plate (intn, intp), and that charge follows the plate's voltage, so
the state grows by a fraction ε of itself every cycle. The settle bench now
measures ε from VBE packets at the normal clock timing, with the comparator
firing on the plates, as the slope of each packet's step against the state it
starts from (states from about -0.24 to +0.28 V). On the first cut it read
+0.74 % at tt, +0.59 % at ss_cold and +0.91 % at ff_hot (`signoff sim` of the
settle bench of commit 73f006a with the integrator before that commit,
schematic, extracted fe).

The cause was found with copies of the tt run, each with one change (plain
ngspice, not committed).

.. list-table::
   :header-rows: 1

   * - Change
     - ε at tt
   * - none
     - +0.740 %
   * - plate-side device of each C_int switch at half width (w = 0.5 µm)
     - +0.319 %
   * - 100 fF more wire load on each plate
     - +0.666 %
   * - comparator inputs on vcm in place of the plates
     - +0.771 %
   * - strobe idle
     - +0.746 %
   * - gmin at ngspice's default of 1e-12 S
     - +0.748 %

Halving the plate-side device removed 0.42 %, so nearly all of that device's
channel charge lands on the plate and makes ε. The remainder, about -0.1 % by
extrapolation, was not traced. More capacitance on a plate dilutes the charge,
and the comparator's gates do the same, so neither the wire load nor the
comparator's load is a cause. Its kick residue adds -0.006 %.

Each plate now carries a dummy nfet_01v8_lvt of the switch device's full size
(w = 1 µm, l = 1 µm) with source and drain on the plate and its gate on close_b,
so it takes up a channel as the switch lets one go. The usual half-size dummy
assumes that the charge splits evenly, which it does not here. A dummy of
l = 0.75 µm left +0.16 % at tt. `signoff sim` of the settle bench on commit
73f006a gives the following (schematic, extracted fe).

.. list-table::
   :header-rows: 1

   * - Corner
     - ε before
     - ε after
     - Fit error after
     - Settling error after
   * - tt
     - +0.740 %
     - -0.032 %
     - 0.016 %
     - 0.0056 %
   * - ss_cold
     - +0.589 %
     - -0.073 %
     - 0.028 %
     - 0.021 %
   * - ff_hot
     - +0.913 %
     - +0.038 %
     - 0.014 %
     - 0.0064 %

The own row state_gain holds ε within ±0.1 % at every corner. ota_loop at tt
gives 100.1° and 82.4° of phase margin before and after, and ota_offset no
change.

Four traps of the measurement were met on the way.

- The first version of the deck read +0.29 to +0.31 % at tt. Without
  event-driven elements in the deck, ngspice crossed the gate edge that opens
  C_int in one 2.5 ns step, with trapezoidal ringing after it, and split the
  channel charge wrongly. The same deck with XSPICE elements, or with
  reltol = 1e-4, takes steps of about 50 ps over that edge and gives +0.73 to
  +0.75 %, which agrees with the whole-sensor fits of the design review. The
  deck's other figures moved with it. At tt, on the first cut, the kick residue
  fell from 0.008 to 0.005 % and the settling error from 0.009 to 0.006 %.
- A fixed bs pattern drove the state to +0.80 V at ff_hot and into the OTA's
  limit at ss_cold, because the VBE and ΔVBE packets change in opposite
  directions with temperature. bs of those cycles now follows the state with
  hysteresis at ±0.25 V.
- Over a range of ±0.5 V the OTA's output common mode rose by up to 120 mV at
  the ends, and e_l, which follows sp through the DAC capacitors, varied by
  1.9 mV from cycle to cycle at the end of phi1. Each packet then depended on
  the states before it. The range is now ±0.25 V and only VBE packets that
  follow a VBE packet are fitted. The fit's standard error, which the bench
  prints, is 0.013 to 0.033 %, and reltol = 1e-4 lowers it only from 0.018 to
  0.012 % at tt.
- ngspice's gmin of 1e-12 S across the plate-side junction alone read as 70 to
  116 fA of plate leakage at tt. The deck sets gmin to 1e-15 S.

The settle bench's leakage figure covered only sp and sn. It now also holds
phi1 of its last cycle for 375 µs, in which intp and intn float while the OTA
holds sp and sn, and prints the plates' differential drift on 1 pF as
plate_leak_fa, beside leak_fa (sp and sn) and their sum island_leak_fa. The
drift of a plate against sp or sn reaches the output one to one when phi2e
closes. Both figures read to about 0.3 fA. At ff_hot they are -0.03 and -0.33 fA
before the dummies and the same after, against the 0.2 pA allotted.
