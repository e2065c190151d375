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
