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
its own runs on the schematic. R38 came from building the real-number model, and R39 to R46 from a reading of the model, logic, flow and datasheet, with the specification, by a helper who had no part in them. R47 came from a last reading of the same change. R48 to R56 came from a reading of the built specification, and R57 to R61 from the review of the third plan, each by a helper who had no part in the work it read. B5 to B7 came from building the quiet bias lines.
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
       Superseded by R53: the bench now prints the current as simulated.
     - Planted fault ``pd_reversed`` against row ``ipd``, replaced by
       ``pd_foot`` (R53).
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
   * - R48
     - Code 3's corner at typical is 15.21 MHz, and 20.02 MHz with pb and nb
       held at AC ground, while code 0 moves from 1.910 to 1.978 MHz. The
       tails' gate-drain capacitance couples the filter nodes onto the lines,
       so a quarter of code 3's corner follows the MOS corner.
     - high
     - Every FCS tail has a cascode (NMOS on vcnt, PMOS on vcp, each line with
       1 pF), and the buffer's tail has its own two-unit line nbuf. The lines'
       share of code 3's corner is 0.30 to 0.55 % at tt, slow_hot and
       fast_cold. Banks and core resistor re-trimmed.
     - Rows ``lines_pb`` to ``lines_nbuf`` at every corner; ``make lines``
       outside CI (design notes 1.33); rows ``fc_code*``
       and ``ratio_*``.
   * - R49
     - The pending row on the per-code budget named the bias lines as a main
       cause, while the ideal-line run barely changed the spread (1.046 and
       0.952 against 1.060 and 0.949).
     - medium
     - The row's reason names the filter nodes' parasitics, which do not
       follow cap_cmim, and the frequency terms of the buffer and the source
       nodes.
     - ``signoff/pending``; design notes 1.36.
   * - R50
     - Row soa_over reads 131.1 ns at slow and hot, set by a closed bank
       switch, and the recorded attempts stopped at the wide switches.
     - medium
     - Deferred to the drawn bank and its switches. The row stays open in
       ``signoff/pending`` (aaf:spec:soa_over) with its figure.
     - Row ``soa_over``.
   * - R51
     - Row soa_gate is set by the decoder's node any and by rdy at slow and
       cold, which no recorded attempt touched.
     - medium
     - Deferred to the work on the drawn bank, with an analysis of overshoot
       against edge rate and attempts on those nodes. The row stays open in
       ``signoff/pending`` (aaf:spec:soa_gate) with its figure.
     - Row ``soa_gate``.
   * - R52
     - The start-up fault's comments said that the supply ramp starts the
       core by itself at fast and hot. The fault reads 10 us at every corner
       and the core only creeps up on leakage.
     - low
     - The patch, the configuration and design note 1.9 say so.
     - Faults ``startup_open_ramp`` and ``startup_open_enable``.
   * - R53
     - Fault ``pd_reversed`` planted two slips, and the bench printed the
       absolute value, so the sign slip tested nothing.
     - low
     - The bench prints the current as simulated. The sign slip alone cannot
       fail the row, because the leakage is 0.05 uA and reads -0.05 uA, so
       the fault is now one slip in the circuit: the foot switch of vcp's
       diode gated by the wrong enable, which draws about 90 uA in
       power-down.
     - Fault ``pd_foot``, row ``ipd``.
   * - R54
     - No planted circuit fault moved a figure of the model; buffer_tail
       failed only row buffer_ugb.
     - low
     - Rows ``model_window_code0`` to ``model_window_code3`` hold the model's
       own corner within the specification's window. Fault
       ``bank_sw4_gate`` gates the segment-4 switch by sw2, and the model's
       block runs carry the extra units into its corner at code 1 (1.47 to
       2.40 MHz over the five corners). Half of FCS1's degeneration moved the
       corner by about 34 % and stayed inside the window at slow and hot, so
       it was not used.
     - Fault ``bank_sw4_gate``, row ``model_window_code1``.
   * - R55
     - The well test paired diodes with islands by size only, and the in- and
       out-devices of each FCS PMOS pair had unlike islands (226 against 172
       um2, 172 against 119 um2).
     - low
     - Both devices of each pair have two islands of one size (203 um2 for
       FCS1, 149 um2 for FCS2). The test traces each island's net from its
       ties to the labels and matches every diode by net and size, with a
       case of a diode on the wrong net that must fail.
     - ``tests/test_layout.py``, LVS of ``signoff/vdta.toml``.
   * - R56
     - The decoder's stand-in for the 'tool:' row ran at tt and 3.3 V only.
     - low
     - It runs at the five corners of the sign-off.
     - ``tests/test_decoder.py``.
   * - R57
     - NMOS tail cascodes on vcn at xncasr's density keep about 12 mV at slow
       and cold, and a wider cascode keeps less.
     - major
     - Cascodes at four times xncasr's density on their own line vcnt, whose
       diode splits the stack between tail and cascode. The swing bench takes
       each tail and cascode separately. Least margin 20.1 mV at slow and
       cold and 12.3 mV at slow and hot (6.3 mV with the worst of 30
       samples), with vcnt's diode at four times its first area.
     - Row ``stack_swing``; swing at slow_hot outside CI (design notes 1.35).
   * - R58
     - Code 3's node is about 0.6 parasitic, and a larger unit does not
       dilute it.
     - major
     - Capacitance budget by contributor (design notes 1.36); after the
       re-trim the node is 0.37 parasitic and ratio_3_2 reads 1.956 to 2.044
       with 30 samples. A smaller buffer pair was tried and not kept. The 2 %
       per-code budget stays open.
     - Rows ``ratio_*`` at five corners with 30 samples; ``scripts/capacitance.py``.
   * - R59
     - A series trim ladder in the degeneration needs millimetre switches.
     - blocker for the trimmed variant
     - Deferred to the trimmed variant, open in ``signoff/pending``
       (trimmed-variant).
     - Rows of the variant.
   * - R60
     - The trimmed residual does not fit 5 %.
     - major
     - Deferred to the trimmed variant, open in ``signoff/pending``
       (trimmed-variant).
     - Rows of the variant.
   * - R61
     - The noise claim rested on ideal lines, which removed the core's own
       noise on them as well as the signal.
     - minor
     - Scratch runs with the cascodes alone. A series resistor into the
       tails' gates made the noise worse (kT/C of the gates, 324 to 344 uVrms
       at slow and hot), so the core's nb branch is twelve units wide
       instead, and the code-3 noise is under 200 uVrms at every corner.
     - Row ``noise_code3`` (stretch); design notes 1.37.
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
   * - B5
     - With the NMOS tail cascodes on vcn, the operating point at slow and cold
       fell to ngspice's transient fallback, and a state with vcn low and nb
       floating at 0.7 V read as running to the start-up, which sensed nb.
     - major
     - The tail cascodes take vcnt, a copy of vcn. Dead and rdy sense nbuf,
       which only a current out of pb lifts, and a weak follower lifts vcn
       while dead is high.
     - Every bench's operating point at slow_cold; rows ``startup`` and
       ``wakeup``.
   * - B6
     - After a supply ramp vcnt charged its 1 pF from half a unit, and row
       startup read 1.57 us at slow and cold.
     - minor
     - A weak follower lifts vcnt while dead is high (0.27 to 0.79 us in
       the CI run on commit a62f752).
     - Row ``startup``.
   * - B7
     - The twelve-unit xncasr pulled nb 0.13 V below vssa as vcn fell at
       wake-up, 3.73 V across xkicken's gate and source at fast and cold.
     - minor
     - A weak foot on vcn's diode slows the fall to about 100 ns.
     - Row ``soa_gate`` (3.645 to 3.654 V, set again by the decoder).
