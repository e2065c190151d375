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

1.9 Start-up fault not seen under a ramp at fast and hot
--------------------------------------------------------

With the start-up kick disconnected, the core stays dead when the enable
rises at every corner, and under a supply ramp at typical and at slow and
cold. At fast and hot the 100 ns supply ramp couples enough charge into the
core to start it without the kick. This is a property of the core, not of the
bench, so the planted fault is checked against row ``wakeup`` at every corner
and against row ``startup`` where the ramp does not start the core.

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

The soa bench gives the figures below at every corner with the supply at
3.6 V (schematic). Rows soa_pair and soa_pmos_length are met, and the
shortest PMOS above 3.3 V is 0.5 um at every corner.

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

- The VDTA cascode xn1cas is an NMOS of 0.5 um with its drain at vdda and its
  body at vssa, 3.6 V apart, which fails row soa_nmos_length.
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

2 Crossings
===========

The benches were run once outside CI at the crossings that the
specification's ranges allow, by ``make crossings`` (scripts/crossings.sh) on
commit bdf89aa, on the schematic and without mismatch. The crossings are slow
and hot (ss, 2.7 V, 125 C, passives high), fast and cold (ff, 3.6 V, -40 C,
passives low) and fast and hot at low supply (ff, 2.7 V, 125 C, passives
low). Passives against the transistor corners were not run, because
``signoff sim`` sets the passive corner with the process corner. The table
below gives the figures that moved most.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow and hot
     - Fast and cold
     - Fast and hot, 2.7 V
   * - fc at code 0, 1, 2, 3 (MHz)
     - 1.363, 2.731, 5.489, 11.18
     - 2.641, 5.256, 10.40, 20.58
     - 2.018, 4.016, 7.958, 15.79
   * - Worst THD over the codes (%)
     - 0.374
     - 0.208
     - 0.350
   * - Least saturation margin (mV)
     - 93
     - 244
     - 163
   * - Wake-up, start-up (us)
     - 0.45, 0.42
     - 0.19, 0.17
     - 0.37, 0.37
   * - Buffer UGB (MHz), phase margin (deg)
     - 92, 77.7
     - 137, 76.4
     - 115, 76.7
   * - Passband error, stopband loss (dB)
     - 0.67, 35.3
     - 0.44, 24.9
     - 0.59, 28.3
   * - Supply current (uA), power-down current (nA)
     - 299, 5.0
     - 310, 0.2
     - 393, 22.5
   * - Noise at code 3 (uVrms)
     - 209
     - 158
     - 219

Every row holds at the crossings except the corner frequency, which leaves the
30 % window at slow and hot (0.68 of nominal at code 0) and at fast and cold
(1.32 of nominal at code 0), with the stretch noise goal missed at two
crossings. Between -40 and 125 C the corner falls by 16 % at slow process and
by 19 % at fast process, where rppd's temperature coefficient accounts for
about 3 %. The rest is gm tracking 1/R poorly over temperature, because the
FCS input devices run at four times the core device's current density and at
half its length. The spread is 1.94 from the lowest to the highest corner
against 1.86 for the window, so centring alone cannot recover it. The fix
belongs to the corner work: FCS input devices at the core's density and
length, or a core device matched to them. The case stays in
``signoff/pending``.
