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
design. Findings R17 to R25 came from a review of the first cut on
transistors, and R26 to R31 from the review of the second plan. Findings R32
to R37 came from a reading of the degenerated VDTA and its cascoded core,
with the specification, by a helper who had no part in that change, backed by
its own runs on the schematic. R38 came from building the real-number model, and R39 to R46 from a reading of the model, logic, flow and datasheet, with the specification, by a helper who had no part in them. R47 came from a last reading of the same change.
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
     - Rail-to-rail gates see 3.6 V, above the kit's 3.3 V rating.
     - minor
     - The kit rates its thick-oxide MOS at 3.3 V maximum at 27 C for a gate
       of at least 0.6 um (NMOS) or 0.5 um (PMOS), and a longer gate does not
       raise it. The filter runs them at 3.6 V, as the kit's IO library does,
       and every device above 3.3 V keeps those lengths (R31).
     - The datasheet's rating paragraph; rows ``soa_*`` (R17).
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
     - The VDTA is drawn, and ``signoff/aaf.toml`` names its layout, so
       every bench of the filter runs on the extracted VDTA at every corner,
       under the same corner limits. ``signoff/vdta.toml`` signs off the
       drawn cell itself.
     - Rows ``fc_code*`` and ``ratio_*`` with 30 samples at every corner,
       extracted.
   * - R16
     - The wake-up and start-up benches read a bypassed filter as settled
       while the precharge still ties the output to the input.
     - major
     - The filter also counts as woken only if rdy is high and pc low at the
       end of the window, and the time is the later of rdy rising and the
       output's last entry into the 2 mV band.
     - Rows ``wakeup`` and ``startup``; unit tests of the settling script.
   * - R17
     - The rating was read as 3.6 V for the longer gates. At fast and hot the
       start-up kick reached 3.83 V gate to drain, and the series nodes of the
       weak 10 um stacks in the bias reached +11 V and -9.8 V for about 1 ns
       at each enable edge.
     - major
     - The soa bench holds every MOS to the rule of R10 over power-up,
       wake-up, a code walk and power-down at 3.6 V. The weak stacks are
       single long devices with their gates on the rails, the kick is
       switched by ena, and the decoder's floating stack nodes are gone
       (design notes 1.11 to 1.14).
     - Rows ``soa_gate``, ``soa_pair``, ``soa_over``, ``soa_nmos_length``
       and ``soa_pmos_length`` at every corner at 3.6 V; unit tests of the
       scan. Rows ``soa_gate`` and ``soa_over`` are open, listed in
       ``signoff/pending``, while the bank switches and the gate overshoots
       of design notes 1.27 exceed them.
   * - R18
     - A drawn vdta would have split every tail mirror and the core pair
       between a drawn and a schematic cell.
     - major
     - The drawn cell holds the whole constant-gm core with the tails it
       sets.
     - LVS of the drawn cell in its kind-analog configuration,
       ``signoff/vdta.toml``.
   * - R19
     - With the settling band at 4 mV or 1 mV every unit test still passed.
     - major
     - A test of an exponential settle whose time depends on the band.
     - Unit test ``test_settle_band_is_2_mv``.
   * - R20
     - With the supply current's sign reversed and a 50 uA leak, row ipd read
       -50 uA and was met, because the bench took anything above -1 A.
     - major
     - The bench prints the current out of the supply. A current that reads
       more negative than its own spread over the window and 1 pA is printed
       as its size, so the reversed leak reads 50 uA and fails the row.
     - Planted fault ``pd_reversed`` against row ``ipd``.
   * - R21
     - A 200 ns enable-low pulse at typical, code 0, stopped ngspice at the
       rising edge with "timestep too small", while 20 ns and 2 us pulses
       returned.
     - major
     - The weak bias stacks were the cause (design notes 1.12). Their
       replacement under R17 removes it.
     - Row ``rewake``, a second wake-up after a 200 ns pulse, at every
       corner.
   * - R22
     - The swing bench read each replica's Vdsat as its last point, because
       the vdss vectors were not saved.
     - minor
     - The vdss vectors are saved.
     - Row ``stack_swing``; unit test with a Vdsat that moves over the
       period.
   * - R23
     - The crossings script started every bench at once whatever the cores,
       and passed a log with a missing row.
     - minor
     - Runs are held to the cores. An unreadable log, a run with no figure
       and a row not measured fail the script. The crossings are corners of
       a configuration that the script writes into ``build/``.
     - ``make crossings``.
   * - R24
     - The comment of the start-up fault claimed that row startup fails at
       every corner, but the fault passes it at fast and hot.
     - minor
     - The comment states where each row fails (design notes 1.9), and the
       patch is made against today's bias.
     - Planted faults ``startup_open_ramp`` and ``startup_open_enable``.
   * - R25
     - No row bounds THD with a 200 mV tone at the corner (2.9 to 3.1 % and
       3.5 dB of compression at slow and cold), the output offset (+11.5 mV
       mean and 7.6 mV sigma at typical) or the supply current at fast and
       hot (431 uA). The figures are from the review of the first cut.
     - minor
     - None, because the specification bounds none of them. The datasheet
       states them as measured again with the VDTA redesigned and extracted
       (runs outside the project on commit 372da03).
     - The datasheet.
   * - R26
     - With no mismatch the corner at code 0 was 0.682 of nominal at slow and
       hot and 1.321 at fast and cold (0.638 and 1.414 over 100 samples),
       because gm R fell by 20 % from -40 to 125 C.
     - blocker
     - Slow and hot and fast and cold are corners, and the corner rows run 30
       samples at each. The VDTA carries split-source degeneration and a
       cascoded core (R27 to R29, design notes 1.18).
     - Rows ``fc_code0`` to ``fc_code3`` at five corners with 30 samples,
       extracted.
   * - R27
     - The corner budget left out the per-code terms, and with them restored
       no typical centre fitted the window.
     - major
     - The centre is 0.955 of nominal at typical on the extracted core, with
       code 0 at 0.762 (slow and hot) and 1.197 (fast and cold) of nominal
       before mismatch. The per-code term across the corners came to +-2.5 %,
       above its 2 % line, because the filter nodes' parasitics do not follow
       cap_cmim (R33); it moves code 3 towards the window's centre.
     - Rows ``fc_code*`` and ``ratio_*`` at five corners with 30 samples.
   * - R28
     - Moving the references into the drawn cell could not bring the
       mismatch spread under 1 %; the core pair needed about five times its
       area.
     - major
     - K = 8 by NMOS area, 2 um mirror units (core pair of 80 and 640 um2,
       references of 160 um2) and the degeneration. The spread at code 0 is
       0.39 to 0.64 % over the five corners (design notes 1.19).
     - Rows ``fc_code*`` with 30 samples at every corner.
   * - R29
     - FCS pairs at the core's inversion level would track but distort.
     - major
     - Split-source degeneration on rppd, at factors of 2.15 (PMOS) and 2.3
       (NMOS, 2.6 with the body term), with 113 uA in the VDTA and its core.
       THD is 0.26 % or less at every code and corner (0.252 % at fast and
       hot, code 3, in the CI run on commit dd1d341).
     - Rows ``thd_code*`` and ``fc_code*``.
   * - R30
     - An off segment's bottom plate follows its top plate, so a switch that
       closes with a tone on the filter sees its drain below ground.
     - major
     - The soa bench walks the codes with a 400 kHz tone, each segment
       opening on a peak and closing on a trough, and powers down on a
       trough. The bank switches are open (design notes 1.27).
     - Rows ``soa_pair`` and ``soa_over``.
   * - R31
     - A device shorter than the rated lengths has no rating at all.
     - minor
     - Every device above 3.3 V keeps 0.6 um (NMOS) or 0.5 um (PMOS), and
       the soa bench prints the shortest gate among them. The VDTA cascode
       xn1cas is 0.6 um since the VDTA redesign.
     - Rows ``soa_nmos_length`` and ``soa_pmos_length``.
   * - R32
     - The NMOS pairs miss the 2 % line for gm R over the five corners: the
       FCS1 NMOS pair is 0.974 of typical at slow and hot, because its gm
       carries the body factor n, which the degeneration does not divide
       out (review of the degenerated VDTA).
     - minor
     - None. Each FCS holds 0.980 to 1.016 with both its pairs, and the
       corner rows hold with 7 % of margin. A 2 um NMOS would hold +-1.4 %
       but double the gate load on lp (design notes 1.18).
     - Rows ``fc_code*`` at five corners.
   * - R33
     - The per-code term is 2.5 times its budget: code 3 over code 0,
       normalised to typical, is 1.050 at slow and hot and 0.955 at fast and
       cold, and ratio_3_2 lies 2 % inside its limits.
     - minor
     - Ratio_3_2 is trimmed to 1.99 at typical, which centres its range over
       the corners (1.935 to 2.058 over 150 samples, extracted).
     - Row ``ratio_3_2`` at five corners with 30 samples, extracted.
   * - R34
     - Noise at code 3 is 204 uVrms against the 200 uVrms goal, 54 % of it
       from the core reaching every tail through pb and nb.
     - minor
     - None yet. A low-pass on pb and nb inside the drawn cell would take the
       core's share out (about 140 uVrms by hand), at a cost in wake-up time
       that is not yet checked. The stretch row is printed unmet.
     - Stretch row ``noise_code3``.
   * - R35
     - Three statements of the change did not hold: the unit current moves
       1 % (not 0.1 %) from 2.7 to 3.6 V, itl1=500 still needs gmin
       stepping at slow and cold, and the references' mismatch was quoted
       as under 0.2 % each.
     - minor
     - The netlist's comments and the design notes carry the measured
       figures (fc at code 0 moves 0.6 % over the supply range, the core
       pair and mirror give 0.44 % and 0.26 % at fast and cold).
     - The design notes.
   * - R36
     - Each FCS PMOS well sits on a source node, and neither the schematic
       nor the kit's extraction holds its junction to the substrate (about
       20 fF on each FCS1 source).
     - minor
     - The top level carries the kit's well diode on each well island's
       source net, sized from the drawn islands. With them the corner at
       code 3 falls 2 % before the trim.
     - Every row of ``signoff/aaf.toml``; listed in ``signoff/pending`` as a
       tool item.
   * - R37
     - At fast and hot the enable rise drives alive to -33 mV for 28 ns, so
       xinv1p sees 3.63 V gate to source.
     - minor
     - None beyond the charge cancellation of design notes 1.15. The excess
       is one of the gate overshoots that keep row ``soa_gate`` open
       (design notes 1.27).
     - Row ``soa_gate``, listed in ``signoff/pending``.
   * - R38
     - The bias lines pb and nb carry the filter's signal through the tails'
       gate-drain capacitance. At code 3, typical, they lower the corner
       from 20.0 to 15.2 MHz, and a model of the two filter nodes alone
       reads 22.6 % high (design notes 1.29).
     - major
     - The bank trim takes up the typical share. The model holds both lines
       as nodes of their own. Decoupling the lines in the circuit (20 pF
       each in a scratch run with ideal capacitors) is not built, because it
       needs a re-trim of both banks and slows the wake-up.
     - Rows ``model_code0`` to ``model_code3`` at every corner; open item
       ``budget-per-code``.
   * - R39
     - An enable glitch (high 100 ns, low 150 ns, high) let the model's rdy
       rise 27 ns after the last edge, because the forked waits shared one
       variable.
     - major
     - Each edge of en has its own numbered wait (design notes 1.32).
     - ``tests/test_logic.py``: the testbench fails the model with the edge
       check removed; the glitch is a check of the testbench.
   * - R40
     - The logic testbench passed a model that holds rdy through a 200 ns
       power-down pulse, and one with no bias delay after a glitch.
     - major
     - rdy must fall within 100 ns of en and rise at least 100 ns after the
       last rise, checked after the pulse and after a glitch.
     - ``tests/test_logic.py``, three wrong models.
   * - R41
     - The model's wake-up was 25 to 44 % shorter than the transistors',
       because it released the filter with the bias already settled.
     - major
     - The bias lines follow the core's measured recovery after the release
       (design notes 1.32).
     - Bench ``model``: wake_model_us beside wake_transistor_us at every
       corner. No row bounds their difference.
   * - R42
     - With the buffer's tail at a fifth (fault ``buffer_tail``), the
       model's one-pole buffer puts code 3's corner 4.4 % below the
       transistors' at typical; unpatched, the worst is -2.43 % at fast and
       hot, 0.6 % inside the row.
     - minor
     - None kept. The output held as a fifth node read +2.7 % at code 3 at
       typical, worse than the pole, and the pole matches the buffer's gain
       at 16 MHz within 1.2 degrees, so the cause was not found.
     - Rows ``model_code0`` to ``model_code3``.
   * - R43
     - Fault ``buffer_tail`` is caught by row ``buffer_ugb``, a transistor
       row, so no model row shows the model's buffer pole moving.
     - minor
     - None. The patched circuit also fails ``model_code3`` (R42), which is
       not counted as a catch. A fault on FCS1's tails would move the model's
       corner out of its window, but the FCS is drawn, and that patch would
       have to change the layout script as well.
     - Fault ``buffer_tail``.
   * - R44
     - The flow's report took any path count above zero, so an SDC that left
       six outputs unconstrained would pass.
     - minor
     - One setup and one hold path to each of the seven outputs is required.
     - ``tests/test_flow.py``.
   * - R45
     - The model's distortion comes from the FCS transfer alone and reads
       0.01 % at a tenth of the corner against 0.08 % on the transistors.
     - minor
     - None; the datasheet gives both side by side and says so.
     - ``make records``, datasheet section 10.1.
   * - R46
     - records.py took the parameter file even when the model bench had
       failed, and characterise.py keeps each run's exit status without
       reading it.
     - minor
     - records.py stops unless the model bench ran and printed every code.
       characterise.py is unchanged: it takes the figures of each run and
       fails on a missing one, and a missed row there is not an error.
     - ``make records``, ``make characterise``.
   * - R47
     - The model bench's wake-up times gave a figure for an output that
       never rose (dead buffer, out held at 0 V), a failed measure printed
       no error line, and a deck that stopped before its wrdata left an
       earlier run's file to be read.
     - minor
     - Both wake-up times need the output to end within 30 mV of the DC
       input, a failed measure is an error, and the decks' output files are
       removed before each run.
     - ``tests/test_model.py``.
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
