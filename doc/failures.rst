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
clock edges about 400 timepoints a clock. The whole-circuit decks now set
trtol = 10, chgtol = 1e-13, abstol = 1e-10 and vntol = 1e-5, which took
a three-clock run from 38 s to 22 s. Block benches keep the default
tolerances.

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
