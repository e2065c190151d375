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
