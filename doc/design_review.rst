.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the filter plan
.. ----------------------------------------------------------------------------

=====================================
AAF Design Review
=====================================

1 Scope
=======

The plan of the filter was reviewed before design by reading and hand
calculation. Each finding below names a case in which the plan fails, its
severity, the fix now in the design (or the reason for none), and the run that
covers it. Findings R1 to R14 came from the first review, findings R15 and R16
from a second reading of the plan, and findings B1 to B4 from building the
design.
A run that is named but not yet built is stated as such, and its item is
listed in ``signoff/pending``.

2 Findings
==========

The table below lists each finding with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply ramp with enable tied high: only the FCS2 tail charges 8.8 pF
       from 0 V, about 2.6 us against the 2 us limit.
     - major
     - The bias raises rdy, and the precharge holds both filter nodes at the
       input until enable and rdy are both high. The start-up senses the
       core's level and is off in power-down.
     - Row ``startup`` at every corner, code 0, 100 ns ramp.
   * - R2
     - A dead bias core leaves the output at 0 V, which reads as settled at
       once.
     - major
     - The filter counts as woken only if the output ends within 30 mV of
       the input's DC level and the supply current is above half its typical
       value; otherwise the bench reports the whole 10 us window, which fails
       the row.
     - Planted fault ``startup_open`` (start-up kick disconnected) against
       rows ``startup`` and ``wakeup``.
   * - R3
     - Vds - Vdsat by device name cannot be read once the VDTA is extracted.
     - blocker
     - Vds from the named nets sp1, sn1, sp2 and sn2; Vdsat from replicas of
       the kit's devices at the same bias, in the bench.
     - Row ``stack_swing``; unit test of the margin script with a device in
       triode.
   * - R4
     - Off segments and the buffer pole pull ratio_3_2 down to 1.87 to 1.90.
     - major
     - Each segment carries its own off-state load, the fixed unit is trimmed
       for the node's parasitics, and the buffer aims at 80 MHz or more.
     - Rows ``ratio_1_0`` to ``ratio_3_2`` with 30 samples at every corner.
   * - R5
     - PMOS source headroom at slow and cold with the n-well at vdda.
     - major
     - Each FCS PMOS pair sits in its own n-well tied to its common source.
     - Row ``stack_swing`` at slow and cold.
   * - R6
     - THD at slow and cold close to 1 %.
     - major
     - THD budgeted there with a 0.5 % target; split-source degeneration on
       rppd is the remedy if the first cut misses.
     - Rows ``thd_code0`` to ``thd_code3`` at every corner.
   * - R7
     - The combinational control logic has no timed path in the flow.
     - major
     - A virtual clock with input and output delays from a 20 ns budget; the
       flow script fails on no timed path or a slack that is not finite.
     - Rows ``flow_*``; not built yet.
   * - R8
     - The buffer could not be powered down cleanly, and its loop was closed
       inside the cell.
     - minor
     - Ports inn and enb; feedback wired at the top; out pulled to vssa by
       enb.
     - Rows ``buffer_ugb``, ``buffer_pm`` and ``ipd``.
   * - R9
     - ngspice's inoise_total multiplies the buffer floor by (f/fc)^4 beyond
       the corner.
     - minor
     - The row's figure is the integrated output noise over the passband
       gain; inoise_total is printed beside it.
     - Noise bench, stretch row ``noise_code3``.
   * - R10
     - Rail-to-rail gates see 3.6 V, above the 3.3 V rating of short gates.
     - minor
     - Those gates use at least 0.6 um (NMOS) and 0.5 um (PMOS) of length.
     - The datasheet's absolute ratings.
   * - R11
     - One transient over every code would run 8 to 15 minutes.
     - minor
     - THD runs one transient a code with its own step. The function bench
       keeps one transient, because the code must change during it, with
       the step of its fastest tone.
     - CI run time.
   * - R12
     - Code changes were tested in one direction only.
     - minor
     - The function bench walks the codes 0, 3, 1, 2, so that segments
       reconnect after floating and both code bits move at once.
     - Rows ``function_*``.
   * - R13
     - The VDTA current did not follow from its overdrive.
     - minor
     - One overdrive stated and the currents derived from it.
     - Rows ``idd_code0`` to ``idd_code3``.
   * - R14
     - Taking FCS1's output from the input's branch latches the loop.
     - minor
     - The output is the branch gated by the low-pass node.
     - Rows ``fc_code*`` and ``function_*``.
   * - R15
     - The corner rows can pass on the schematic VDTA while the extracted one
       with 50 fF more on bp and lp falls to 0.69 of nominal at code 3.
     - major
     - A second configuration of kind analog runs the ac bench on the whole
       filter with the extracted VDTA at every corner, under the same corner
       limits. It comes with the VDTA layout.
     - Not built yet; listed in ``signoff/pending``.
   * - R16
     - The wake-up and start-up benches read a bypassed filter as settled
       while the precharge still ties the output to the input.
     - major
     - The filter also counts as woken only if rdy is high and pc low at the
       end of the window, and the time is the later of rdy rising and the
       output's last entry into the 2 mV band.
     - Rows ``wakeup`` and ``startup``; unit tests of the settling script.
   * - B1
     - The whole filter's ratios came to 1.94, 1.90 and 1.83 at typical,
       because the filter nodes carry about 0.27 pF of VDTA and buffer
       capacitance against the bank's 40 fF estimate.
     - major
     - The fixed unit is trimmed for the mean node parasitic of bp and lp,
       taken from the whole filter.
     - Rows ``ratio_1_0`` to ``ratio_3_2`` with 30 samples at every corner.
   * - B2
     - THD at code 3, slow and cold, reached 1.09 %, because the buffer's
       tail rippled the shared nb line through its gate-drain capacitance
       and modulated every VDTA sink.
     - major
     - The nb diode of the bias core is four units wide, which lowers the
       line's impedance by four at the same voltage.
     - Rows ``thd_code0`` to ``thd_code3`` at every corner.
   * - B3
     - A dead bias core gave no figure at all, which the faults check counts
       as an error rather than a catch.
     - minor
     - A filter that has not woken reports the whole window as its time.
     - Planted fault ``startup_open``; unit tests of the settling script.
   * - B4
     - With the start-up kick disconnected, a 100 ns supply ramp at fast and
       hot starts the core by itself, so row ``startup`` cannot catch that
       fault at that corner.
     - minor
     - None in the circuit, because the core starting is correct behaviour.
       The fault is also aimed at row ``wakeup``, which catches it at every
       corner.
     - Planted faults ``startup_open_ramp`` and ``startup_open_enable``.
