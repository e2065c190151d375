.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met while building the filter
.. ----------------------------------------------------------------------------

=====================================
AAF Design Notes
=====================================

1 Failures and Fixes
====================

Each entry gives what failed, its cause and its fix. Figures are from
``signoff sim`` runs of the named bench on the schematic, or from the block
testbenches used while the leaf cells were drawn up.

1.1 Bias ready flag held low
----------------------------

The first weak pull-down on the sense node (two 10 um by 0.5 um NMOS gated at
3.3 V) sank about 5 uA, as much as the mirrored core current, so rdy never
rose. The pull-down is now a stack of eight 0.3 um by 10 um devices that sinks
about 1.3 uA against one mirrored unit.

1.2 False ready during a supply ramp
------------------------------------

With the sense PMOS driven from pb, its drain-to-well capacitance lifted the
sense node during the 100 ns supply ramp while the weak sink was still off,
and rdy rose about 200 ns before the core ran. The core current is now sensed
through a local PMOS diode driven by an nb unit, and an accumulation-mode PMOS
of about 150 fF holds the sense node low during the ramp.

1.3 FCS1 offset from channel-length modulation
----------------------------------------------

FCS1's input branch returns its drains to the opposite rails, so its devices
saw a much larger Vds than the output branch. The current left over at equal
inputs was about 3 uA, which gave 22 mV of offset on lp and a gm1/gm2 ratio
of 1.77. Cascodes gated by the opposite source node now hold the dumped drains
(dp1, dn1) near the output level. The offset fell to 1 to 2 mV and the ratio
rose to 1.97.

1.4 THD over 1 % at slow and cold with the planned tails
--------------------------------------------------------

With tails of four and two units (45 uA in the VDTA) the filter's THD at slow
and cold was 1.06 % at code 0 and 1.10 % at code 3, mostly third harmonic.
The tails are now six and three units at a higher input overdrive for the same
gm, which brought the block-level THD to 0.41 to 0.44 % at 60 uA. Split-source
degeneration was not needed.

1.5 Input devices at 1 um coupled the input onto lp
---------------------------------------------------

At 1 um the gate capacitance of FCS1's output branch (about 50 fF) coupled
the input through the shared source nodes straight onto lp, a floor of 5 to
10 % against the 1 pF unit. The input devices are 0.5 um long, which cuts that
capacitance by four and moves the gm tracking by under 0.5 %.

1.6 Buffer gain and offset
--------------------------

The first buffer pair (120 um by 0.5 um) with a 60 um mirror gave 33 dB of
loop gain and 19 to 25 mV of offset. A 160 um by 0.7 um pair with a 20 um by
1 um mirror gives 37 dB and about 10 mV.

1.7 Node parasitics five times the estimate
-------------------------------------------

The bank was first trimmed for 40 fF of node parasitic. On the whole filter
the ratios came to 1.94, 1.90 and 1.83 at typical (``ac``), because the VDTA
gates and drains and the buffer input add about 0.27 pF to each filter node
on average (lp carries more than bp). The fixed unit was cut to match the
mean of the two nodes. The two nodes differ by about 0.1 pF, which moves Q by
under 0.5 % because Q has no first-order sensitivity to the C1/C2 ratio.

1.8 Buffer tail rippling the shared sink line
---------------------------------------------

THD at code 3, slow and cold, was 1.09 % with the buffer in place and 0.24 %
with it replaced by an ideal follower (``thd``, code 3 alone). The buffer's
tail drain follows the input, and its gate-drain capacitance (380 um wide)
rippled nb by several millivolts at 3.2 MHz. Every VDTA sink hangs on nb, so
the FCS tails were modulated at the signal frequency, which also cost gain at
the higher codes. Three fixes were tried:

- A local tail line copied from nb through a PMOS mirror gave 0.28 %, but
  raised the supply current by 60 uA, because the copy ran at a Vds far from
  its reference.
- An RC low-pass (50 to 100 kohm of rhigh, 1 to 2 pF of cap_cmim) between nb
  and the tail gate gave 0.4 to 0.7 %, but loaded nb during start-up and
  stretched the wake-up at slow and cold from 0.4 to 1.6 to 3.3 us.
- The bias core's nb diode and the PMOS leg that feeds it were widened to
  four units each. The diode keeps its current density, so nb keeps its
  voltage and every mirror its ratio, while the line's impedance falls by
  four. THD is now at most 0.49 % over the codes and corners, wake-up stays
  under 0.25 us, and the supply current rose by 15 uA.

The last fix was kept.

1.9 Start-up fault under a supply ramp
--------------------------------------

With the start-up kick disconnected, the first cut's notes said that a 100 ns
supply ramp at fast and hot starts the core without the kick. The CI runs
show otherwise. The fault reads the whole 10 us window in rows ``startup``
and ``wakeup`` at every corner, and at fast and hot the core only creeps up
on leakage (0.3 uA at 1 us, 254 uA at 10 us, design review R52). With the
quiet bias lines of note 1.33 the kick's fault still leaves the core dead at
every corner (``wakeup`` 10 us at tt and fast_hot, ``startup`` 10 us at tt
and 9.1 us at fast_hot, schematic runs). The planted fault is aimed at both
rows.

1.10 Bench guard refused a working filter
-----------------------------------------

The ac bench first refused any code whose DC gain was off by more than
0.5 dB, as a guard against a filter latched to a rail or left in bypass. At
2.7 V and 125 C the DC gain is -0.50 dB while the filter works, and the bench
printed no corner at all. The guard now takes the passband limit of the
function rows, 1 dB, as the bound of a filter doing its job.

1.11 Spikes in the weak bias stacks
-----------------------------------

The weak pull-up on dead (four PMOS of 0.3 by 10 um in series) and the weak
sink on alive (eight NMOS of that size) were gated by enb and ena. At each
enable edge their series nodes swung to between -9.8 V and +11 V for about
1 ns (soa, fast and hot at 3.6 V), and during the 100 ns supply ramp they fell
to -3.8 V while the supply was still near 1 V.

The spikes do not depend on the time step. A maximum step of 10 ps,
trapezoidal integration and reltol=1e-6 gave the same peaks within 4 % in a
wake-up deck at typical. The junctions cannot clamp them, because every
excursion reverse-biases the node's own junction, and the drain of one device
carries only about 0.14 fF of its own. Against that, its drain charge in
saturation moves with its gate at 3.9 fF and with its source at 5.7 fF (the
kit's operating point at typical), so a gate edge or a step on the next node
reaches the series node about forty times larger. With 10 fF on every series
node the nodes stayed within the rails, and with the kit's non-quasi-static
model (rfmode=1) on the stack devices the peaks fell to -1.2 V and +3.2 V. The
spikes therefore come from the quasi-static charge model applied to channels
slower than their edges (about 1 ns transit for the NMOS, 5 ns for the PMOS),
and even the non-quasi-static model leaves the nodes beyond the rails.

The stacks were replaced rather than explained, because the soa bench and an
extracted netlist both use the kit's standard model. Each is now a single
device of the same total length (0.3 by 40 um PMOS, 0.3 by 80 um NMOS) with
its gate tied to its rail, so no series node is left and no enable edge
reaches a long gate. Their DC currents moved by under 5 %. Dead now stays high
in power-down, so the kick is switched off there instead (1.13).

1.12 Simulator stopped after a short power-down pulse
-----------------------------------------------------

At typical, code 0, a 200 ns enable-low pulse stopped ngspice at the rising
edge with "timestep too small", while pulses of 20 ns and 2 us returned. In a
sweep outside signoff the run failed for pulses of 200 to 500 ns and returned
for 20 to 100 ns and for 1 and 2 us. The disable edge left the PMOS stack's
series nodes of 1.11 about 0.48 V above vdda, where their junctions conduct
and take microseconds to discharge. A rising edge inside that time drove the
stack's charge into junctions that were already conducting, and the step
control failed. The PMOS stack was the cause: 10 fF on its three series nodes,
or the non-quasi-static model on the stack devices, let the 200 ns case run,
and 10 fF on the NMOS stack's nodes did not.

With the single long devices every pulse from 20 ns to 2 us runs at typical
and at fast and hot. Row rewake keeps the 200 ns case. It reads 0.055 us at
typical, 0.078 us at slow and cold and 0.080 us at fast and hot (wakeup).

1.13 Start-up kick above the supply
-----------------------------------

The kick device (drain pb, gate dead) reached 3.83 V gate to drain, above the
supply for 52 ns after the wake-up edge (soa, first cut, slow and hot at
3.6 V). The PMOS stack's charge at the edge pulled dead below vssa while pb was
still near vdda. With the single pull-up of 1.11, dead stays high in
power-down, and an NMOS gated by ena in series with the kick opens its path
into nb only while enabled, so the clear of dead was removed.

A kick of the old size (1 by 1 um) at full gate drive then drew 1.3 mA for
about 20 ns at each wake-up and stretched the wake-up to 0.28 us at typical.
At 0.5 by 4 um the wake-up is 0.06, 0.12 and 0.07 us and the start-up 0.11,
0.19 and 0.29 us at typical, slow and cold and fast and hot (wakeup and
startup).

1.14 Floating stack nodes in the decoder
----------------------------------------

Three inner nodes of the decoder left the rails (soa at 3.6 V):

- Mid0 of the run NAND fell to -0.38 V when rdy turned off after en, and held
  3.98 V across xnrunn1 through the final 0.6 us of power-down (first cut,
  slow and hot). En now sits at the foot of the stack, so mid0 follows nrun up through
  the rdy device before rdy falls.
- The shared node of the NOR's series PMOS rose 0.23 V above vdda when both
  codes rose at once, and held 3.83 V across the lower PMOS for the 1.25 us of
  code 3 (first cut, slow and hot). The NOR and its inverter became a pass
  gate that passes code0 while code1 is low, with a pull-up while code1 is
  high, which has no series node.
- A code edge coupled through the switch stacks' inner nodes into run, 0.1 V
  above vdda for about 2 ns (fast and hot). With run at the foot of each
  stack the inner nodes were left 0.14 V below vssa through power-down, so the
  order was kept and run's driver widened from 1 to 4 um (PMOS), which leaves
  27 mV.

1.15 Charge from the ready-flag clear
-------------------------------------

As xaliveclr turned off at each wake-up, its channel charge pulled alive
28 mV below vssa for about 25 ns, until the core ran (soa, typical at 3.6 V).
A half-width NMOS on alive, with source and drain joined and its gate on ena,
takes the charge back as ena rises one gate later.

1.16 Device voltages left open
------------------------------

The soa bench gave the figures below at every corner with the supply at
3.6 V (schematic, commit d98334d, before the VDTA redesign). Rows soa_pair and
soa_pmos_length were met, and the shortest PMOS above 3.3 V was 0.5 um at
every corner. Note 1.27 gives the figures after the redesign.

.. list-table::
   :header-rows: 1

   * - Corner
     - gate_max_v
     - gate_held_v
     - pair_max_v
     - over_supply_ns
     - nmos_l_min_um
   * - tt
     - 3.648
     - 3.606
     - 3.766
     - 132.5
     - 0.5
   * - slow_cold
     - 3.656
     - 3.607
     - 3.725
     - 151.5
     - 0.5
   * - fast_hot
     - 3.645
     - 3.609
     - 3.726
     - 105.0
     - 0.5
   * - slow_hot
     - 3.650
     - 3.615
     - 3.716
     - 166.1
     - 0.5
   * - fast_cold
     - 3.648
     - 3.604
     - 3.762
     - 101.1
     - 0.5

The remaining excess lies in three places:

- The VDTA cascode xn1cas was an NMOS of 0.5 um with its drain at vdda and
  its body at vssa, 3.6 V apart, which failed row soa_nmos_length. It is
  0.6 um in the redesigned VDTA.
- The bank switches close on a trough with their drains at -0.33 to -0.44 V,
  but the gate edge pulls the drains back near ground, so gate to drain peaks
  at 3.65 V rather than the 4.0 V that was expected. While the closed switch
  then carries the tone, its drain stays 1 to 30 mV below vssa for 40 to
  166 ns, and gate to drain is above the supply for that long (xsw2 of the
  low-pass bank, 166 ns at slow and hot), which fails row soa_over. The
  inner node of the decoder's sw4 stack also sits 6 mV below vssa for 100 to
  120 ns after the supply ramp at fast and hot and at slow and hot.
- The gates driven by the decoder (sw1 to sw4, pc, pcb, ena, enb, run, any,
  code1b) and by the ready flag (alive, alivebar, rdy) overshoot their rail
  by up to 56 mV at each edge, for 3 ns at most (14 ns on pc at start-up),
  through the gate-drain capacitance of the driver before it responds. A
  static gate with nanosecond edges cannot stay within the supply at every
  point, so row soa_gate fails. Held for 1 ns the largest gate
  voltage is 3.604 to 3.615 V (gate_held_v, printed beside for reference).

The scan prints volts to 1 mV and counts a level as above the supply only when
it exceeds the supply by more than 0.5 mV, since reltol=1e-4 leaves about
0.4 mV of error at 3.6 V. Without that margin, pairs that sit at the supply (a
gate at vdda over a source at vssa) read as above it for microseconds.

1.17 Stale Vdsat in the swing bench
-----------------------------------

The replicas' vdss was read in the transient without being saved, so each
Vdsat column held its last point for the whole run. Saved, Vdsat moves over
the tone period (0.146 to 0.182 V for the PMOS input at code 0), and the
least margin at slow and cold moved from 117.11 to 117.00 mV (swing).

1.18 Corner frequency out of its window at slow and hot and fast and cold
---------------------------------------------------------------------------

The first cut put the corner at code 0 at 0.68 of nominal at slow and hot
and 1.32 at fast and cold (section 2). A block bench of the VDTA alone
(``gm``, which holds the filter nodes and gives the corner that gm1, gm2 and
one bank unit imply at code 0) traced it to three causes, each taken out in
turn in runs outside the project before commit 6abb17d:

- The FCS inputs ran at four times the core's current density, so their gm
  did not follow the core's over temperature. Split-source degeneration on
  rppd, at a factor of 2.1 to 2.3, cut the spread of gm2 R over the five
  corners from +-10 % to +-5 %.
- The core's unit current rose 12.5 % from 2.7 to 3.6 V at -40 C, from
  channel-length modulation in its 1 um devices, and the slow corners sit at
  2.7 V and the fast ones at 3.6 V. NMOS cascodes on both core NMOS drains
  took that to under 1 % and gm2 R to +-2.3 %. PMOS cascodes on the mirror
  were tried as well and gave nothing further, so the core has none.
- NMOS FCS devices of 0.5 um left their pairs at +-2.9 % over the corners,
  because their gm carries the body factor n, which the degeneration does
  not divide out. At 1 um the NMOS pairs hold +-1.9 % and the PMOS pairs
  +-1.3 %. At 2 um the NMOS pairs would hold +-1.4 %, but the gate area
  doubles the VDTA's load on lp.

The table below gives the block bench's corner at code 0, as a share of
nominal, for the three process corners at -40, 27 and 125 C (``signoff sim
signoff/aaf.toml gm --corner C --at temp=-40,27,125``, schematic, commit
6abb17d; ss is at 2.7 V with high passives and ff at 3.6 V with low
passives, as ``signoff sim`` sets them). The first cut's figures come from
the same bench run outside signoff on the cells of commit ac7e41c. The
block bench takes the bank unit as exactly 8 units, so its typical value
sits above the filter's.

.. list-table::
   :header-rows: 1

   * - Process
     - First cut, -40 / 27 / 125 C
     - Now, -40 / 27 / 125 C
   * - ss, 2.7 V, passives high
     - 0.827 / 0.760 / 0.697
     - 0.872 / 0.855 / 0.827
   * - tt, 3.3 V
     - 1.064 / 0.966 / 0.874
     - 1.060 / 1.040 / 1.005
   * - ff, 3.6 V, passives low
     - 1.355 / 1.221 / 1.098
     - 1.314 / 1.289 / 1.246

At typical process the corner now falls 5.2 % from -40 to 125 C, of which
rppd's temperature coefficient takes 2.8 %, against 18 % in the first cut.

1.19 Mismatch spread of the corner
----------------------------------

In the first cut the corner's spread from mismatch was 2.7 % (sigma over
mean, 30 samples) at fast and cold, common to every code. Runs of the block
bench with the mismatch of one group of devices at a time (every other
device with ``mm_ok=0``, 30 fixed seeds each, outside signoff) gave the
figures below. The core pair and the core mirror set most of it, because a
threshold step across either moves every tail at once, and the first cut
held them in 10 to 40 um2 each.

.. list-table::
   :header-rows: 1

   * - Group with mismatch, fast and cold
     - First cut (ac7e41c)
     - Now (6abb17d)
   * - Every device
     - 2.73 %
     - 0.69 %
   * - Core pair (xnref, xnres)
     - 1.50 %
     - 0.44 %
   * - Core PMOS mirror (xpref, xpmir)
     - 1.57 %
     - 0.26 %
   * - FCS tails
     - 0.48 %
     - 0.07 % (NMOS), 0.06 % (PMOS)
   * - FCS pairs
     - 0.17 %
     - 0.05 to 0.06 %
   * - Core and degeneration resistors
     - 0.08 %
     - 0.06 %, 0.08 %
   * - Cascodes, bias cell
     - not run
     - 0.03 to 0.05 %

K = 8 by NMOS area, 2 um mirror units (the core pair 80 and 640 um2, each
reference 160 um2) and the degeneration together bring it under 1 %. Mirror
units of 4 um gave 0.39 %, but their drains put 160 to 180 fF more on the
filter nodes through the degenerated pairs.

1.20 Power-down operating point of the cascoded core
----------------------------------------------------

With the core cascodes gated by a line made inside the VDTA, that line and
the nodes under the cascodes floated in power-down, and the operating point
needed gmin or source stepping at most codes and failed at some (idd, tt and
fast and cold). The line vcn now comes from ``bias``: a half pb unit into a
long diode whose foot opens in power-down while a clamp holds vcn at vdda.
The cascodes then conduct and nr and nl are held. The operating point still
needed more than ngspice's 100 Newton iterations at some codes and corners,
so the project's options set itl1=500.

1.21 Buffer bench without its bias
----------------------------------

When the core moved into the VDTA, the buffer bench kept only ``bias`` and
gave a loop gain of 27 MHz at typical, with the tail biased by the start-up
alone. The bench now holds the VDTA with its nodes at the common mode, which
also loads nb as in the filter.

1.22 Buffer current with the longer nb unit
-------------------------------------------

With the nb unit at 20u/2u, the buffer's 1 um tail on nb carried 146 uA
instead of 190 uA, and the buffer's loop gain crossed 0 dB at 78 MHz at slow
and hot. The tail is now 500u/1u.

1.23 Core cascodes without headroom at the hot corners
------------------------------------------------------

The first cascode line came from a 1u/4u diode, and left xncasr 44 mV into
saturation at fast and hot while xnref had 187 mV, and the PMOS cascodes
tried at the same time 21 mV (swing replicas of the core, fast and hot).
A long diode follows neither the cascode's threshold nor the core's overdrive
over temperature. Diodes from 0.3u/0.6u to 1.5u/4u were compared at the five
corners, and 1.2u/3u was kept. The review of the change found xncasr at
least 51 mV and xnres at least 74 mV into saturation over the five corners
and eight crossings (its own runs on the schematic).

1.24 Simulator stop with a strong run driver
--------------------------------------------

With run driven by 2u/4u devices, the idd bench stopped at typical, code 3,
with "timestep too small" at node in, at the edge where rdy rises and the
precharge opens. Drivers of 1u/2u and 1.5u/3u run at every corner, so the
driver is 1.5u/3u.

1.25 Passband loss at code 3
----------------------------

The passband error of the function rows is 0.3 dB larger at code 3 than at
code 0 (0.82 dB against 0.5 dB at slow and hot, extracted). The capacitance
of the FCS source nodes (tail drains, well junctions and wiring, 40 to 90 fF
each after extraction) shunts the degeneration at high frequency. The VDTA's
admittances at 5 MHz account for 0.2 to 0.3 dB of droop in a block
calculation. Shorter tails (1 um) would halve it but double the DC gain loss
and the references' mismatch, so the loss stands with a margin of 0.18 dB.

1.26 Extracted nodes and the centring
-------------------------------------

The extracted VDTA put about 0.2 pF more on each filter node than the
schematic, and ratio_3_2 fell to 1.82 at typical. The fixed unit went from
0.52 to 0.35 pF and segments 2 and 4 were trimmed again. Because the node's
parasitics do not follow cap_cmim's corner, ratio_3_2 moves from 1.95 at
fast and cold to 2.07 at slow and hot, so it is trimmed to 1.99 at typical
to centre that range in its window. The core resistor went from 62 to 65 um
(8.05 to 8.45 kohm) to put the corner at 0.955 of nominal at typical, where
code 0 lies 8.8 % above its lower limit at slow and hot and 8.6 % below its
upper limit at fast and cold.

1.27 Device voltages after the redesign
---------------------------------------

With the degenerated VDTA extracted and the VDTA cascode at 0.6 um, the soa
bench still misses rows soa_gate and soa_over (commit 372da03, decoder, bias,
bank and buffer on the schematic, 3.6 V): gate_max_v 3.655 and 3.650 V,
gate_held_v 3.615 and 3.623 V, over_supply_ns 108.7 and 244.4 ns at slow and
cold and at slow and hot. Two mends were tried on soa_over, after the
decoder's stacks of note 1.14:

- The node under the run device of the sw4 stack floated while run and any
  were both low after the supply ramp. The ramp left it 5 mV below vssa, and
  junction leakage took 244 ns to bring it back (slow and hot). A keeper
  NMOS of 0.5u/0.6u on nrun now holds each node under a run device (mid2,
  mid4, mid5) at vssa while run is low. The figure at slow and hot fell to
  131.1 ns, and the longest time above the supply moved to the bank
  switch xsw2 (soa at slow and cold and at slow and hot, run outside the
  project on the working tree).
- A closed bank switch carries the filter node's tone current, about 2 uA
  at 400 kHz on the 2.1 pF segment, and its drain then sits 0.5 to 1 mV
  below vssa, which counts as above the supply at the bench's 0.5 mV
  resolution. Bank switches three times as wide (30u, ng=6) in a copy cut
  the figure at slow and cold from 108.7 to 32.0 ns; what is left is the
  discharge of the bottom plates when every switch closes at power-down on
  a trough. The width was not kept: it still misses the row, triples each
  switch's drain junction on its bottom plate and its gate load on the
  decoder, and the bank would have to be trimmed again.

Row soa_gate is set by the overshoot of every gate driven by the decoder or
the ready flag, through the gate-drain capacitance of the driver before it
responds (note 1.16). The widened run driver (note 1.14), the charge
cancellation on alive (note 1.15) and a stronger run driver (note 1.24) have
been tried; the last one stopped the simulator. Both rows stay in
``signoff/pending`` with their best figures. With the keepers in, the CI run
on commit dd1d341 gives gate_max_v 3.644 to 3.657 V and over_supply_ns 73.5
to 131.1 ns over the five corners (131.1 ns at slow and hot, on the bank
switch).

1.28 Planted power-down fault no longer applied
-----------------------------------------------

The patch of fault pd_reversed adds its leak after the bias cell's last
clamp, and the clamp on vcn added with the cascoded core (commit 6abb17d)
changed that context, so the patch stopped applying and the faults check
reported an error (CI run on commit dd1d341). The patch now takes the new
last clamp as its context, and row ipd catches the fault again (``signoff
run signoff/aaf.toml --only faults``, 3 of 3 caught).

1.29 Two-node model far from the transistors at code 3
-----------------------------------------------------

The first cut of the real-number model held only the two filter nodes: gm1,
gm2 and the node conductances from the held-node admittances at 100 kHz, and
each node's capacitance at the code's nominal corner. Its corner lay 1.7 %
above the transistors' at code 0 and 22.6 % above at code 3 (typical, VDTA
extracted). Exact admittances at 16 MHz gave the right corner, so the block
runs were right and the model's frequency dependence was missing: the real
part of the transfer from lp into bp rose from 72 uS at 100 kHz to 90 uS at
16 MHz. The cause is the bias lines. The buffer tail and the FCS tails couple
the filter nodes onto nb and pb through their gate-drain capacitance, and the
lines move every tail at once. With both lines held at AC ground by an ideal
1 uF (a scratch test, not a circuit), the two-node model came within 1.1 to
-1.7 % of the transistors, and the transistors' corner at code 3 rose from
15.2 to 20.0 MHz. The bias lines therefore lower code 3's corner by about a
quarter, which the bank trim of note 1.26 took up, and their share follows
the MOS corner rather than cap_cmim, which adds to the per-code spread
(design review R33).

The model now holds pb and nb as nodes of their own. The block run holds
each line at its operating point, found first through 1 Gohm, and reads the
admittances between all four nodes and the input. Its corner lies within
-2.49 to 1.70 % of the transistors' over the five corners (``signoff sim
signoff/aaf.toml model``, all corners). Decoupling the lines in the circuit
was tried in scratch runs with ideal capacitors only: 5 pF on each line moved
code 3 to 18.4 MHz and left the two-node model 6.4 % high, 20 pF left it
within 2.9 %. It was not built, because it needs a re-trim of the banks and
slows the wake-up by the lines' charge; design review R38 keeps it.

1.30 String cases in Icarus
---------------------------

The model's parameter reader first matched names in a ``case`` on a string.
Icarus 13 compares the literals at a wrong width and stops at run time
(``%cmp/u operand width mismatch``). The names are now compared with ``==``
in a chain of ``if``. A ``foreach`` over all three dimensions of the
parameter arrays inside a loop over the codes also cleared the codes set
before it, so the capacitance matrix at 8 units was singular; the arrays are
now cleared once, before the loop.

1.31 Stock flow floorplan too small for the power grid
------------------------------------------------------

With an 80 um die the stock flow stopped at PDN-0185, with no room for the
TopMetal1 straps of the platform's grid. The die is now 130 um with a 90 um
core, which the seven cells of the control logic leave mostly empty. In the
reset test, Icarus 13 reports a variable bit-select as unknown under
``$isunknown`` even when it is known, so each output bit is copied out and
compared with 0 and 1.

1.32 Model wake-up a third short of the transistors'
---------------------------------------------------

With the bias lines released at rest, the model settled into the 2 mV band
0.44 us after en at typical against 0.68 us on the transistors, and 25 to
44 % short at the five corners (a reading of the change, its own testbench).
At the precharge release the core is still starting: nb is 33 mV below and
pb 26 mV above their final levels at typical, and both recover with a time
constant of 104 ns, which the filter's output follows. The model bench now
reads both steps and the time constant from its enable transient, and the
model holds the bias lines on that recovery for ten time constants after
the release. Its wake-up is 0.575 to 0.92 us against 0.567 to 0.902 us on
the transistors over the five corners (``signoff sim signoff/aaf.toml
model``, figures wake_model_us and wake_transistor_us).

The same reading found rdy rising 27 ns after the last edge of an enable
glitch, because the forked waits of every edge shared one static variable.
Each edge now has a numbered wait, and the logic testbench checks the bias
delay after a glitch and after a 200 ns power-down pulse. Three wrong models
(rdy at once, rdy held through the pulse, the edge check removed) are kept
in tests/test_logic.py as cases that the testbench must fail.

1.33 Quiet bias lines
---------------------

The FCS tails and the buffer's tail coupled the filter nodes onto pb and nb
through their gate-drain capacitance, and code 3's corner rose from 15.21 to
20.02 MHz with both lines held at AC ground (design review R48). Every FCS
tail now has a cascode, so that its drain faces a node that hardly moves, and
the buffer's tail has a line of its own (nbuf). Several steps of the design
failed on the way, on the schematic with the VDTA as schematic, on the working
tree before commit ebe3128:

- The NMOS tail cascodes on vcn itself left the operating point at slow and
  cold to ngspice's transient fallback (8 of 8 operating points in ``ac``).
  With the cascodes' gates on an ideal source the operating point converged
  directly. The NMOS tail cascodes now take a line of their own, vcnt, from a
  copy of vcn's generator, which also keeps the signal off the core's
  cascodes. Gated by vcnt at four times xncasr's current density, they leave
  each stack in saturation at every corner (note 1.35).
- The start-up sensed the core through nb. A state with vcn low, both core
  cascodes off and nb floating at 0.7 V read as running, so the kick stayed
  off, and the operating point settled there at slow and cold (3.7 uA of
  supply current). Dead and rdy now sense nbuf, a diode that only a current
  out of pb can lift, and while dead is high a weak follower lifts vcn so that
  the kick into nb finds the core's branches open.
- vcn and vcp, lines of about 50 kohm, carried 8 % and 12 % of lp at code 3's
  corner through the cascodes' gate-drain capacitance, and the cascodes then
  moved the tails' drains with them. A 1 pF cap_cmim on vcnt and on vcp holds
  them. The diodes set both lines from their clamped rails with their own
  strong current, so the wake-up is not slowed.
- A one-unit nbuf diode left nbuf at 6 % of lp at 20 MHz, which alone moved
  code 3's corner by 1.6 %. The leg is two units (11 uA at typical before the
  re-trim).

``python3 scripts/lines.py`` (``make lines``) holds each line at AC ground
with an ideal 1 uF in a copy of the ac bench, alone and all together, and
compares code 3's corner with the circuit as built. On commit a62f752, with
the VDTA extracted and no mismatch, it gives the shares below, in percent of
code 3's corner. The circuit as built is the cascodes alone, and the column
for all lines is the cascodes with the lines also held.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc3 as built (MHz)
     - all lines
     - pb
     - nb
     - vcn
     - vcnt
     - vcp
     - nbuf
   * - tt
     - 15.300
     - 0.36
     - 0.02
     - 0.06
     - 0.00
     - 0.11
     - 0.04
     - 0.12
   * - slow_hot
     - 12.570
     - 0.30
     - 0.02
     - 0.05
     - 0.00
     - 0.11
     - 0.04
     - 0.06
   * - fast_cold
     - 18.581
     - 0.55
     - 0.02
     - 0.08
     - 0.00
     - 0.12
     - 0.04
     - 0.28

The lines' share is under 0.6 % at the three corners, against 24 % before.
Bench ``lines`` prints each line's size over lp at code 3's corner in CI, and
rows ``lines_pb`` to ``lines_vcp`` hold each about 6 dB above the largest of
the five corners. nbuf's size over lp is set by the capacitive divider of the
buffer tail's gate (a review run found it between -26.4 and -23.3 dB for any
leg from two units down to an eighth), so row ``lines_nbuf`` holds the real
part of the line's own admittance instead, at least half the smallest of the
five corners. A one-unit leg halves it and moved code 3 by 0.74 % at typical,
so the lines' share stays under 2 %.

1.34 Start-up slowed by vcnt's capacitor
----------------------------------------

After a supply ramp vcnt starts at 0 V, not at its clamped rail, and its
1 pF charged from half a unit. The NMOS tail cascodes stayed off for 1.2 us,
the output swung to 1.66 V, and row startup read 1.57 us at slow and cold
(limit 2 us). A second weak follower lifts vcnt while dead is high, and its
diode brings it down in tens of nanoseconds. Row startup now reads 0.27 to
0.79 us over the five corners (CI run on commit a62f752).

The twelve-unit nb branch of note 1.37 brought a second failure at wake-up.
vcn fell from vdda in a few nanoseconds as the foot of its diode opened, and
the gate-drain capacitance of the 240 um xncasr pulled nb 0.13 V below vssa,
which put 3.73 V across xkicken's gate and source at fast and cold (soa).
The foot is now a weak 0.5u/4u device, which slows the fall to about 100 ns
and keeps nb within 2 mV of vssa. Its 50 mV drop at the diode's current is
taken back by a wider diode (2u/3u).

1.35 Stack headroom with the tail cascodes
------------------------------------------

A tail and its cascode share what the FCS source node leaves, 0.29 to 0.39 V
on the NMOS side at the tone's negative peak. At slow and cold both devices'
Vdsat is about 0.09 V, and at 125 C about 0.18 V, so at slow and hot the two
NMOS devices have only about 20 mV between them. vcnt's diode splits it. At
1.3u/3u it left 7 mV on xn2castn at slow and hot, about 1.5 sigma of the
diode's and the cascode's mismatch (design review, third reading), so it is
2.6u/6u, the same ratio at four times the area. The swing bench (``signoff
sim signoff/aaf.toml swing``, VDTA extracted, commit a62f752) gives the row's
figure, the least margin over the four codes, below. The PMOS stacks keep
more than 50 mV, with vcp's 0.5u/0.5u diode at the cascodes' length holding
each PMOS tail near Vdsat plus 60 mV over the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - With 30 samples (mV)
     - Device
   * - slow_cold (row stack_swing)
     - 20.1
     - 12.5 to 23.8
     - xn1taili
   * - slow_hot (outside CI)
     - 12.3
     - 6.3 to 18.7
     - xn2castn
   * - tt
     - 27.5
     - not run
     - xn1taili
   * - fast_hot
     - 40.0
     - not run
     - xn2castn
   * - fast_cold
     - 40.8
     - not run
     - xn1taili

The core keeps at least 45 mV on xncasr (fast_hot) and 56 mV on xnres
(slow_cold). Tail cascodes on vcn itself gave the cascodes -34 mV at slow and
hot before the re-trim lowered the unit current.

1.36 Re-trim and the filter nodes' capacitance
----------------------------------------------

With the lines quiet, code 3's corner at typical rose from 15.2 to 21.6 MHz
(VDTA extracted) and the ratios read 2.10, 2.22 and 2.36. The fixed unit went
from 0.35 to 0.62 pF, segments 2 and 4 were trimmed to 1.01 pF a unit, and
the core resistor from 65 to 71 um to put code 0 at 1.91 MHz (0.955 of
nominal). The unit current fell to 4.6 uA.

``python3 scripts/capacitance.py RUN`` splits each filter node's capacitance
at code 3 by contributor. It routes every terminal on bp or lp through its own
0 V source in a copy of a run's cells, holds both nodes and the input, drives
one node at 16 MHz and reads each source's imaginary current, so the figures
include the Miller and bootstrap terms. On commit cc807c8 at typical (run
folder of ``signoff sim signoff/aaf.toml idd --corner tt``, ``make
capacitance`` on commit a62f752 gives the same) it gives the following, in
fF.

.. list-table::
   :header-rows: 1

   * - Contributor
     - bp
     - lp
   * - FCS1 gates (NMOS, PMOS)
     - 0
     - 82.5, 23.6
   * - FCS1 drains (NMOS, PMOS)
     - 20.4, -2.5
     - 0
   * - FCS2 gates (NMOS, PMOS)
     - 34.5, 9.7
     - 34.5, 9.7
   * - FCS2 drains (NMOS, PMOS)
     - 14.5, 35.5
     - 14.5, 27.9
   * - Buffer input
     - 0
     - 154.6
   * - Off segments
     - 52.8
     - 52.8
   * - Precharge gates
     - 3.5
     - 3.5
   * - Wiring, extracted and estimated
     - 70.5
     - 68.0
   * - All but cap_cmim
     - 239.0
     - 471.6
   * - cap_cmim fixed unit
     - 616.9
     - 616.9

The node is about 0.37 parasitic at code 3, against 0.6 before. The buffer's
input is the largest contributor. A pair of half the width (80 um) moved the
fixed unit by only 16 fF after a re-trim, left ratio_3_2 at 2.042 at slow and
hot and 1.957 at fast and cold (unchanged within 0.1 %), and cut the
buffer's bandwidth at slow and hot from 80.7 to 68 MHz, so it was not kept.
The FCS1 NMOS gates need their 1 um for the gm tracking (note 1.18). The off
segments and the bank's wiring move with the drawn bank. Over the five
corners with 30 samples (CI run on commit a62f752), ratio_3_2 reads 1.956 to
2.044, within the 3 % target, and code 3 over code 0, normalised to typical,
is 1.035 at slow and hot and 0.963 at fast and cold, so the 2 % per-code
budget stays missed.

1.37 Noise at code 3
--------------------

With the quiet lines and the re-trim, the code-3 noise was 162 to 235 uVrms
over the five corners (``noise``, VDTA extracted, before the change below).
A breakdown of the schematic at slow and hot gave 51 % of the noise power to
the nb branch of the core (xnref 27 %, xpmir 25 %), 36 % to the FCS tails'
own noise and the rest to the buffer, the resistors and the pairs.

- A series resistor into the tails' gate lines, with the tails' gate
  capacitance as the filter (design review R61), made the noise worse: 324 to
  344 uVrms at slow and hot for 200 kohm to 20 Mohm (ideal resistors, scratch
  runs). The resistor's own noise on the tails' gates is kT/C of about 1 to
  2 pF, about 60 uVrms, which is larger than the core's noise that it
  removes inside the filter's band. It was not built.
- The nb branch was widened from two to twelve units (xpmir and xnref, with
  xncasr at its density). The noise that a tail copies from the branch goes
  as the tail's current squared over the branch's, so the branch's share of
  the noise power falls by six. Four units gave 199 and
  206 uVrms at slow and hot and at fast and hot on the schematic, and twelve
  units 189 and 197. The supply current at typical rose from 266 to 312 uA
  and the cell from 122 to 168 um wide.

With twelve units the code-3 noise is 140.3 to 190.4 uVrms over the five
corners (CI run on commit a62f752), under the 200 uVrms goal at every one.

1.38 Distortion at the corner
-----------------------------

A 200 mV tone at each code's nominal corner gives 0.55 to 1.79 % THD over the
five corners (``signoff sim doc/characterise.toml distortion``, VDTA
extracted, working tree before commit ebe3128). It stays above 1 % at
typical and at both cold corners (1.07 to 1.36 % at tt, 1.50 to 1.79 % at
slow and cold, 1.52 to 1.66 % at fast and cold), so it is a characterised
figure and no row. At the corner FCS1 sees about 1.2 times the input, and a
degenerated weak-inversion pair's linear range scales with n Ut times its
degeneration factor, which is smallest at -40 C.

1.39 Two-node model on quiet bias lines
---------------------------------------

With the FCS tails cascoded and the buffer on its own line, pb and nb no
longer carry the filter nodes' signal, and the real-number model holds the
two filter nodes alone. Its node equations name gm1 (FCS1, in and lp into
bp), gm2 (FCS2, bp into lp), the damping gq of FCS2's output into bp, the
node capacitances c_bp and c_lp, the node conductances g_bp and g_lp and the
input's feed-through cin_bp and cin_lp, each per code from the held-node
admittances of the model bench's block run. The node conductances are the
row sums at 100 kHz, which set the DC gain. The transconductances are read at
the code's nominal corner, where they lie a few tenths of a percent below
their 100 kHz values.

The two nodes alone left code 3 about 3.5 % low. The real part of lp's own
admittance rises as the square of frequency (3.7 uS at 16 MHz, typical,
before the re-trim), because the buffer's input pair sees lp against a tail
that follows the output one pole late. The model therefore couples lp to its
own buffer output through c_buf (0.25 to 0.30 pF, from that rise at code 3)
and steps the buffer's pole with the filter nodes. Without c_buf the model
would sit 1.7 to 1.9 % low at code 3 on the re-trimmed banks.

The wake-up no longer follows the lines. The precharge leaves both nodes off
the input (up to 5 mV at fast and cold), because the core's start-up currents
flow through its switches and the source resistance, and the FCS outputs are
still settling with the core when it opens. The wake deck reads both offsets
2 ns after the release, and a second enable transient with both nodes held
gives the settling currents. Each node keeps its charge from 10 ns on, with
the time constant of the larger one (94 to 138 ns), because at fast and hot
the currents change sign within 30 ns.

On commit cc807c8, with the VDTA extracted, the model's corner lies 0.31 to
0.91 % above the transistors' at every code and corner (``signoff sim`` of
bench model at the five corners, in a configuration that added the window
rows). Its wake-up is 0.209 to 0.658 us against 0.207 to 0.660 us on the
transistors. Rows model_window_code0 to model_window_code3 hold the model's
own corner within the specification's window, and the planted fault
bank_sw4_gate fails row model_window_code1 at every corner (1.47 to 2.40 MHz
at code 1).

1.40 Power-down fault that the bench could not see
--------------------------------------------------

The power-down bench now prints the supply current as simulated (design
review R53). With the sign of the current reversed as the only slip, the
row read -0.046 uA and was met, because the leakage (0.046 uA at fast and
hot) is far below the row's 1 uA whatever its sign. A fault run on a
configuration holding only the power-down bench showed it not caught. The
planted fault is now a circuit slip, the foot switch of vcp's diode gated by
ena, which draws about 90 uA in power-down and fails row ipd.

1.41 Output offset after the quiet lines
----------------------------------------

The output offset at typical moved from -0.84 mV (mean of 30 samples,
characterisation on commit e86b6c7) to 8.34 mV (``make characterise`` on
commit a62f752). An operating point at typical (a scratch deck on the working
tree after a62f752) splits it: lp sits 1.8 mV below the input and the buffer
adds 10.7 mV. On the circuits of commit 8af35f6 the same deck gave -11.8 mV
on lp and 10.2 mV from the buffer. The VDTA's own offset came from the tails'
drains following the source nodes, which the cascodes removed, and it used
to cancel the buffer's systematic offset. The buffer's offset stands, as in
note 1.6; no row bounds it, and its sigma over mismatch fell from 4.15 to
1.9 mV.

1.42 Substrate ties out of reach in the drawn VDTA
--------------------------------------------------

Rule LU.b of the kit holds every part of an N+Activ outside NWell within
20 um of a substrate tie. The upper halves of the fingers of the NMOS
cascodes casr and casl, eleven stretches of Activ in the top row, lay
farther than that from both of their tap strips. The second strip of a tall
group stands over its row's gate tracks, which in the top row run over the
40 um PMOS mirror fingers, 23 um above casr's 20 um fingers, and the layout
script held a group's fingers to its bottom strip alone. The kit's deck,
which the sign-off's drc check runs, flags an Activ polygon only when no
part of it is in reach, so it passed them. Fix: an NMOS group whose fingers
reach into the gap between the two strips' reach takes a 1 um ptap column at
each end, its edge 0.5 um from the group's Activ, and the script refuses a
group too wide for its columns. ``tests/test_layout.py`` holds each part of the drawn NMOS Activ
within 20 um of a tie, and runs the script with the columns left out
(``tests/cases/layout_no_ptap_columns.patch``) to show that it sees them.
The cell is 169.4 um wide, 1.2 um more.

2 Crossings
===========

The benches were run once outside CI at the crossings that the
specification's ranges allow, by ``BENCHES="ac thd idd pd wakeup startup
swing buffer function noise soa lines" make crossings`` (scripts/crossings.sh)
on commit 23b9fa8, with the VDTA extracted and without mismatch. The script
writes the crossings as corners of a configuration in ``build/crossings``, so
that the passives can be set against the transistor corner:

- fast and hot at low supply (ff, 2.7 V, 125 C, passives low);
- slow and cold, passives low (ss, 2.7 V, -40 C);
- slow and hot, passives low (ss, 2.7 V, 125 C);
- fast and cold, passives high (ff, 3.6 V, -40 C);
- fast and hot, passives high (ff, 3.6 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff 2.7 V hot
     - ss cold, low
     - ss hot, low
     - ff cold, high
     - ff hot, high
   * - fc at code 0 (MHz)
     - 2.254
     - 2.363
     - 2.222
     - 1.642
     - 1.547
   * - fc at code 3 (MHz)
     - 17.41
     - 18.21
     - 17.17
     - 13.59
     - 12.82
   * - Ratios, lowest and highest
     - 1.961, 1.990
     - 1.956, 1.990
     - 1.961, 1.990
     - 2.010, 2.037
     - 2.010, 2.041
   * - Worst THD over the codes (%)
     - 0.255
     - 0.161
     - 0.214
     - 0.226
     - 0.341
   * - Supply current (uA)
     - 449.0
     - 306.7
     - 453.4
     - 234.0
     - 345.7
   * - Power-down current (nA)
     - 38.9
     - 0.0
     - 11.6
     - 0.5
     - 45.9
   * - Wake-up, re-wake, start-up (us)
     - 0.31, 0.33, 0.52
     - 0.35, 0.50, 0.61
     - 0.41, 0.46, 0.66
     - 0.54, 0.53, 0.59
     - 0.58, 0.58, 0.63
   * - Least saturation margin (mV)
     - 15.8
     - 29.3
     - **-41.2**
     - 27.9
     - 26.7
   * - Buffer UGB (MHz), phase margin (deg)
     - 102.2, 74.5
     - 105.2, 74.8
     - 98.1, 75.2
     - 92.4, 75.4
     - 85.9, 75.8
   * - Passband error, stopband loss (dB)
     - 0.19, 27.1
     - 0.17, 26.7
     - 0.20, 27.3
     - 0.16, 34.2
     - 0.19, 34.6
   * - Noise at code 3 (uVrms)
     - 189.7
     - 146.0
     - 190.9
     - 139.9
     - 183.1
   * - soa gate_max_v (V), over_supply_ns
     - 3.645, 80.0
     - 3.654, 92.1
     - 3.650, 98.9
     - 3.644, 86.4
     - 3.645, 108.3

The swing bench also ran at slow and hot (ss, 2.7 V, 125 C, passives high),
where the least margin is 12.3 mV. The bias lines' transfers and nbuf's
conductance met their rows at every crossing (nbuf at least 119 uS).

The corner holds its 30 % window at every crossing: code 0 lies between
0.774 and 1.182 of nominal and code 3 between 0.801 and 1.138. The ratios,
THD, wake-up and start-up, buffer, function and power-down rows hold at
every crossing, and the noise stays under the 200 uVrms goal. Rows soa_gate
and soa_over miss as they do at the lock's corners (note 1.27).

Row stack_swing misses at slow and hot with low passives: the NMOS tail
cascodes go 41 mV into triode at the tone's negative peak (xn2castn), while
the tails keep 43 mV. Low passives raise every current by about a quarter,
and at 125 C the tail and its cascode then need more than the FCS source node
leaves at 2.7 V, so no split of vcnt holds both (note 1.35). The filter still
works there (THD 0.21 %, corner and ratios within their rows), and the case
stands in ``signoff/pending`` as crossing-swing.

The supply current reaches 449 and 453 uA where the passives are low and the
die is hot. The unit current follows 1/R, and the specification bounds the
supply current at typical only (311.5 uA there), so no row is missed; the
datasheet states the figure.
