Woodamp design
==============

Woodamp damps a triaxial accelerometer whose proof mass rings with Q = 2000. Every sample period
(33.3 us, 30 kHz) the shared C2V reads x, y and z in turn. After each read the axis's derivative
block and gain stage form Vctrl from the change S[n] - S[n-1] with a gain kd = 4, where S[n] is the correlated
double-sampled C2V output of that axis, and the excitation block puts VB + Vctrl on plate 1 and
VB - Vctrl on plate 2. The plates of an axis keep their Vctrl in every phase except the axis's own
read, so the three axes are damped at the same time.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply, temperature
     - 1.62 to 1.98 V, -40 to 85 C, 1.8 V devices only
   * - VB (from the testbench, 1 kOhm source)
     - 1.2 V, held to 2 % over the corners, 20 pF on chip
   * - Vm, vmq
     - VB/2 from a poly divider; vm buffered for the plates and clamps, vmq filtered for the C2V input
   * - Clock
     - 2.16 MHz, 12 ticks a phase, six phases a period
   * - Transducer
     - C0 = 0.495 pF a plate, 4.5 fF/g a side, 15.45 nm/g, 5.4 fC/g read charge
   * - C2V
     - Cfb = 500 fF, 10.8 mV/g, inverting, output common mode 0.6 V
   * - kd
     - 4, with plates about 1.0 to 1.4 V for 1 g to 6 g of ringing

Sequencer
---------

The sequencer (rtl/sequencer.sv) counts ticks and phases and registers one 31-bit control
vector. Each control line reaches its switches through a kit inverter, and every switch cell has
its own enable inverter. Phases 0, 2 and 4 read x, y and z, and phases 1, 3 and 5 are the reset
phases that follow them. In the table, R is an axis's read phase and D the reset phase after it,
and a tick number is the tick at whose start the switch moves.

.. list-table::
   :header-rows: 1

   * - Bits
     - Signal
     - Closed
   * - 8a + 0
     - g: plates to the gain-stage outputs
     - from D.t3 to the next R.t0
   * - 8a + 1
     - m: both plates to vm
     - R.t1 to R.t3
   * - 8a + 2
     - vb1: plate 1 to VB
     - R.t5 (read step) to D.t2
   * - 8a + 3
     - vb2: plate 2 to VB
     - D.t1 to D.t2
   * - 8a + 4
     - gnd2: plate 2 to ground
     - R.t5 (read step) to D.t0
   * - 8a + 5
     - clamp: derivative node to vm
     - R.t2 to R.t4 (baseline sample ends)
   * - 8a + 6
     - conn: derivative hold joined to the sample node
     - R.t3 to R.t11 (signal sample ends)
   * - 8a + 7
     - az: gain-stage autozero
     - R.t1 to R.t3
   * - 24
     - ref: CMFB refresh, every gain stage
     - D.t3 to D.t11 of every reset phase
   * - 25
     - force: start-up state of the derivative and gain stages
     - reset, power-down and the first period after release
   * - 26
     - gnd1: plate 1 to ground
     - reset and power-down
   * - 27
     - rst: C2V reset
     - every reset phase and ticks 0 and 1 of each read
   * - 28 + a
     - merge: derivative hold joined to the gain-stage input
     - D.t1 to the next R.t2, and throughout the forced state

Plate 1 stays on VB from the read step through the VB ticks of the reset phase, since both
connections are the same switch. After reset or power-down release the first period has no reads,
and the plates sit on VB. x takes its gain stage at D.t3 of the fifth period, y one period later and
z two periods later, each at its own D.t3, so no plate moves from VB to the gain stage on one edge
and the two samples behind each axis's first Vctrl see the other axes' plates held alike.

The CMFB refresh runs from D.t3 to D.t11 of every reset phase, for all three gain stages at once.
It must end only after the mass has settled from the C2V reset. At D.t0 the reset joins the C2V
output, still at its end-of-read level, to the mass, and at D.t1 plate 2 of the axis just read
returns from ground to VB. Every plate on a gain stage carries that kick to its stage's outputs.
The C2V takes most of the reset phase to bring the mass back. At ss_cold it swings from about
0.72 V down to 0.32 V and is within 5 mV of rest only at D.t11, while at ff_hot it has settled by
D.t5. An earlier table refreshed from D.t0 to D.t2 to share those switching instants, and each
stage then stored a common mode that depended on the reads of the other axes
(doc/notes/gain-cmfb-refresh-ticks.md). The refresh now closes with the plates' return at D.t3
and adds one switching instant, D.t11, to each reset phase, five ticks ahead of the next
baseline sample.

Derivative and gain stage
-------------------------

The derivative samples the C2V output onto a hold capacitor that is referred to vm, and keeps its
memory as the charge of that hold merged with the gain stage's input capacitor. A 1.2 pF
capacitor Cs couples the C2V output to node X, a 2 pF capacitor CH holds node H against vm, and the
gain stage's 0.5 pF input capacitor C1 joins its summing node to its input plate Z. In an axis's
read:

1. The gain stage autozeroes from R.t1 to R.t3. H is still merged with Z, so the merged node
   settles with the summing node at the stage's virtual ground. Its voltage there is the memory
   M[n-1].
2. At R.t2 merge opens (the split) while the autozero still holds the summing node, and X is
   clamped to vm. Z keeps M[n-1] on C1.
3. At R.t3 samp joins H to the clamped X, which empties it. The clamp opens at R.t4 (the
   baseline).
4. The read step moves the C2V output by S[n], and X and H follow by a S[n], where
   a = Cs / (Cs + CH + parasitics) is about 0.37.
5. samp opens at R.t11, and at D.t1 merge joins H to Z again. Charge sharing gives the summing
   node C1 b (vm + a S[n] - M[n-1]) with b = CH / (CH + C1) of about 0.8, and the feedback
   capacitor of about 17 fF turns it into Vctrl at the outputs.

H and Z then float together through the other five phases. The stage may clip and its summing
node may move, but no switch opens on the merged node until the next autozero has brought the
summing node back, so the memory becomes M[n] = b (vm + a S[n]) + (1 - b) M[n-1] whatever the
stage did. In the z domain

    Vctrl = kd (1 - z^-1) / (1 - (1 - b) z^-1) S

which has no gain at DC and a pole at 1 - b, about 0.2. kd = 4 is the response to the first
step, and a fifth of each period's Vctrl carries into the next (kd_tran prints it as memory_mv).
At the 4.01 kHz ring frequency the pole adds about 10 deg of lag and a gain of 1.15, and at the
Nyquist rate it lowers the gain from 2 kd to 1.67 kd. The lag matters, because the held force
already lags the velocity by the half period of its hold. With CH of 1 pF (b = 0.67) the channel
decayed at 0.79 a ring cycle instead of about 0.65, and no kd recovered it. The switch charge at the split
and the merge repeats every period and settles into a constant that the dummy half, with its Cs
on vm, cancels to its mismatch. The stage is pseudo-differential with its common mode held at VB
by switched-capacitor CMFB. Outside its axis's read X floats and follows the C2V output, which
touches neither H nor Z.

The first design kept S[n-1] on C1 against the summing node and lost it whenever the stage
clipped at R.t11 (doc/notes/derivative-memory-saturation.md). With the memory independent of the
stage, the stage also has an output limit. Two diode-connected lvt pfets across the outputs
conduct once they differ by about |Vt|, which keeps Vctrl within about 0.21 to 0.36 V and keeps
the clipped output off its rail, so the CMFB holds the common mode in overload.

The stage's output holds through the other five phases, because nothing touches the summing
nodes. It drives the plates from D.t3 on, after they have been put on VB at D.t1 so that it moves
them only by Vctrl.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - c2v_core
     - vdd vss mass out vmq rst ibias
     - folded cascode with a pfet_01v8_lvt input pair, common-source second stage, Miller
       compensation, 500 fF feedback, reset switch, extra compensation switched in during reset
   * - bias
     - vdd vss vb pd vm vmq ib_c2v ib_gx ib_gy ib_gz
     - beta-multiplier reference with start-up and power-down, 0.5 uA outputs, the gain stages'
       copies behind a 3 kHz filter that a copy of the core precharges at start-up, Vm divider and
       buffer, vmq filter
   * - derivative
     - vdd vss in vm clamp conn merge outp outn
     - Cs, CH, clamp, samp and merge switches, signal and dummy halves
   * - gain_stage
     - vdd vss ibias inp inn vb az ref force outp outn trim4 ... trim0
     - single-stage fully differential OTA, C1 and Cf, autozero, CMFB, output limit, start-up force,
       offset trim
   * - excitation
     - vdd vss vb vm gp gn g m vb1 vb2 gnd1 gnd2 p1 p2
     - plate multiplexer, with matched drivers for the read step and a 1.06 pF capacitor, emptied
       during the step and joined to vm with the plates, that takes back the charge the plates
       bring to vm at R.t1
   * - tgate
     - a b en vdd vss
     - transmission gate with its own inverter

The top level (cells/woodamp.spice) gives each group of blocks its own supply pin (bias, C2V, gain
stages, switches), so that the testbench measures their currents apart. Every OTA, the
gain stages' included, takes its current from the bias block through an ibias pin.

Layout
------

The C2V core is drawn by layout/c2v_core.py with klayout.db (make layout), from the netlist in
cells/c2v_core.spice, which is written in the fingers and units that are drawn. The nfet and pfet
unit arrays, the input pair (eight fingers a side, AABBBBAA over BBAAAABB, with end dummies) and
the other device groups sit in rows, each in its own tap ring, under a row of MIM capacitors
(the Miller capacitor, the reset compensation as eight 24.65 um units and Cfb). The block is
253.5 um by 185.8 um. signoff/c2v_core.toml checks DRC and LVS and judges the margin row on the
extracted core, and every testbench of the channel that holds the core simulates its extracted
netlist (capacitance only), so the core carries no wire-load estimates. The placement and the
checks are in doc/notes/c2v-layout.md. The derivative's 31.4 um hold is over the 30 um that the
kit's MIM generator allows and must become an array of units when the derivative is drawn.

Trim
----

trim4 to trim0 is a 5-bit offset code for each axis, with trim4 as the sign. A set bit moves the
gate-overlap charge of a small device onto a summing node at autozero release, onto one node for
the magnitude bits and onto the other for a clear sign bit. Each gate charges from VB during
autozero, so no trim device conducts while the offset is stored, and the charge moves only when
the gate falls after autozero. Code 00000 raises Vctrl and 11111 lowers it. One LSB is 1.3 to
2.5 mV of Vctrl and the range 26 to 39 mV each way over the corners (trim, signoff sim, schematic,
stage current from the bias cell, 2026-12-21). The channel ties the code to 10000, where nothing
large moves.

Testbenches
-----------

The channel testbench (benches/channel.py) writes one ngspice deck with the whole channel, the
transducer model (benches/mems.va, compiled by OpenVAF) and the sequencer co-simulated through
d_cosim and Verilator. The sequencer runs its own 2.16 MHz clock inside the co-simulation. Each
control bit leaves it through a DAC bridge with 2 ns edges and a kit inverter
(sky130_fd_sc_hd__inv_1), so the switch cells see transistor edges. The supply ramps in 1 us
through 10 Ohm, VB comes through 1 kOhm, and the mass node carries 2 pF of pad and bond
capacitance besides the transducer. Every block group has its own supply pin, so the bench
reports the bias, C2V, gain-stage, switch and driver currents apart.

The run starts from zero with every node discharged, releases reset at 40 us, and applies a 1 g x
step at the start of period 8, two periods after the last gain stage took its plates. It then runs
for 100 sample periods. ring_shrink is half the peak-to-peak displacement over the first ring
cycle after the step divided by the same over the last whole cycle, with the ring period measured
from the first zero crossings. The offset deck (benches/offset.sp, written by the same driver)
holds the mass at rest on a spring 100 times stiffer and reads x's held Vctrl at the end of its
first damping phase.

Two numerical settings matter. S is the difference of two C2V samples near 0.6 V, and ngspice
converges node voltages to reltol times their value, so S jitters by about reltol x 0.6 V and the
held Vctrl by kd times that. The step runs use reltol = 2e-3 to stay under 1000 time points a
period and carry up to about 17 mV of that jitter on Vctrl. The rest, hold and wake runs use 1e-4,
below which nothing changes. Every channel deck sets gmin = 1e-15, because the default puts about
1 pA on each held summing node and moves a held Vctrl by 1 mV a period
(doc/notes/channel-rest-jitter.md).

The same driver runs the channel under other inputs. ``--event`` gives each axis a step or a
half-sine shock at the start of period 8. The range testbench puts an 8 g step on y for 60
periods, and the overload testbench a 16 g step on x and a 24 g, 100 us shock on z at the same
instant, for 80 periods. Both print each driven axis's ring shrink and decay per ring cycle, the
largest excursion of the undriven axes, the plate levels while the plates sit on their gain
stages, the gain-stage output levels, the held Vctrl and its common-mode error at every phase
end, and the largest displacement as a share of the 1.7 um gap. The hold testbench keeps the mass
at rest and prints every axis's S and held Vctrl for the ten periods after all plates have their
gain stages (periods 8 to 17), with the largest change from one period to the next, the drift
over the held phases and the change at the period in which z's plates joined. Its rows run on
four mismatch samples at tt, and the drift runs once more at ff_hot without mismatch, where
leakage off the held nodes is largest. ngspice prints "XSPICE time is behind vtime" some ten times a period where it rejects
a time step after the sequencer has moved on. The control edges were measured in a channel run and
land within 1 ns of their ticks.

The gain-stage testbenches (gain_ac, kd_tran, trim and gain_overload) run one axis's derivative
and gain stage alone. All four take the stage's current from the bias cell
(benches/bias_source.spice), so the stage runs on 0.36 uA at ss_cold and 0.69 uA at ff_hot as in
the channel. kd_tran, trim and gain_overload also take vm from the bias cell's own Vm buffer, with
the other two axes' share of its load, and drive the plates through the axis's own excitation
block. Its plates are two 0.495 pF capacitors to a mass node that carries the 2 pF of pad and bond
capacitance, and the top level's 20 pF holds VB. The sequencer and the C2V output are PWL
stand-ins, which tools/block_controls.py writes into benches/controls/ tick by tick from the logic
of rtl/sequencer.sv for the axis read in phase 0. The build writes them again and the sign-off
compares the two. Note that merge closes at D.t1, one tick after the C2V stand-in
returns to rest. The C2V stand-in is a source through 1 kOhm
that carries S from R.t5 to D.t0, and rst joins it to the mass through a copy of the C2V's reset
switch. Outside rst the mass floats, where the channel's C2V holds it at virtual ground, and
the kick that the C2V's reset gives the mass after a read of nearly full range is left out.

gain_overload steps S by up to 1 V (+0.5, -0.5, +0.5 and -0.5 V in periods 4 to 7) and reads the
outputs during the other axes' reads. Its recovery_mv judges the memory that the overdrive leaves
for period 8, the first period after S has returned to rest. The merged memory (the derivative's
output pair at R.t2, where the autozero holds the summing node) is compared with the memory of a
second run of the same deck in which az stays closed from R.t1 of period 4 to R.t3 of period 8.
With the summing node held, the same capacitors form the linear recursion
m[n] = b S[n] + (1 - b) m[n-1]. The difference is what the overdrive did to the memory, either
charge that the merged node gained or lost while the stage was clipped or a shift of the sample
on the hold (printed as sample_shift_mv). It is turned into Vctrl with the memory gain
from the 15 mV step of period 13. The expected value does not depend on b, so the figure is
well conditioned, and the reference run also prints the carry 1 - b.

The C2V testbenches (c2v_ac and c2v_settle) load the core as the channel does in x's read. The y
and z plates sit on holding gain stages through their excitation blocks, with the stages biased
from the bias cell, and the derivative inputs and the pad load the output and the mass. c2v_ac
takes the loop gain in place in three configurations: read, reset, and reset with the reference
input at 0.77 V, the top of the output's excursion after the plate moves at D.t0 and D.t1. Its
held stages get their operating point from DC-only paths that open above a few Hz. c2v_settle
reads x at phase 10, runs the reset phase on the tick table and reads x again at phase 12, and
judges every 8 g read against the charge that the x plates moved (see the note "C2V testbenches
with held plates and a read after a reset").
