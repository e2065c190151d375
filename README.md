# AAF: Selectable-Corner Anti-Alias Filter

The AAF is a second-order Butterworth low-pass filter for the SAR ADC input of
a mixed-signal microcontroller on IHP SG13G2. A 2-bit code selects a corner of
2, 4, 8 or 16 MHz, held within 30 % of nominal without trimming. It runs from
one analog supply of 2.7 to 3.6 V over -40 to 125 C, draws about 312 uA at
typical, takes a single-ended input at a 1.35 V common mode and drives a 2 pF
sampling capacitor. A power-down pin parks every node and gives a defined
wake-up.

The filter is a single-VDTA Gm-C biquad whose two transconductors are
Arbel-Goldminz floating current sources in sg13_hv MOS, each pair degenerated
on rppd and biased by a constant-gm core on the same rppd, so the corner
follows 1/(R C) of the kit's passives. Every tail of the transconductors has
a cascode and the buffer has a bias line of its own, so the bias lines carry
almost none of the filter's signal. Two cap_cmim banks, switched at their
ground ends by a 3.3 V gate decoder, set the corner, and a single-stage OTA
in unity feedback drives the output.

```
 code0 code1 en --> decoder --> sw1 sw2 sw4, pc pcb, ena enb
                       ^ rdy        |
 ena enb --> bias (start-up, lines vcn vcnt vcp nbuf, ready flag, clamps)
                                    |
 in --> VDTA (FCS1, FCS2, constant-gm core: pb nb)
          bp --- bank C2            lp --- bank C1 --> buffer --> out (2 pF)
```

## Results

The table below gives the worst figure of each group of the specification's
locked rows over the five corners (tt, slow_cold, fast_hot, slow_hot,
fast_cold), from `bash .ci/run` on commit a62f752 with the VDTA extracted
from its layout and every other block on its SPICE netlist. The corner and
ratio rows hold on 30 fixed-seed mismatch samples at each corner. The
datasheet gives every row at every corner.

| Rows | Worst figure | Limit | Corner |
|---|---|---|---|
| fc_code0 to fc_code3 | code 0: 1.503 to 2.425 MHz; code 3: 12.46 to 18.72 MHz | within 30 % of 2, 4, 8, 16 MHz | slow_hot, fast_cold |
| ratio_1_0 to ratio_3_2 | 1.956 to 2.044 (ratio_3_2) | 1.9 to 2.1 | fast_cold, slow_hot |
| peaking_code0 to peaking_code3 | 0 dB | at most 0.5 dB | every corner |
| thd_code0 to thd_code3 | 0.276 % (code 3) | at most 1 % | fast_hot |
| idd_code0 to idd_code3 | 311.5 uA | at most 400 uA | tt |
| ipd | 0.046 uA | at most 1 uA | fast_hot |
| wakeup, startup | 0.669 us, 0.792 us | at most 2 us | slow_cold |
| stack_swing | 20.1 mV | at least 0 mV | slow_cold |
| buffer_ugb, buffer_pm | 80.6 MHz, 74.2 deg | at least 50 MHz, 60 deg | slow_hot, fast_cold |
| function_typical_pass, function_typical_stop | 0.160 dB, 30.6 dB | at most 1 dB, at least 20 dB | tt |
| function_pass, function_stop | 0.215 dB, 26.5 dB | at most 1 dB, at least 20 dB | slow_hot, fast_cold |
| model_code0 to model_code3 | 0.905 % (code 1) | within 3 % | fast_hot |
| logic_failures, logic_checks, logic_reset | 0, 113, 0 | 0, at least 8, 0 | no corner |
| flow rows | 0 violations, slack 3.36 / 0.29 ns slow, 3.74 / 0.12 ns fast | none, at least 0 ns | the flow's own corners |
| noise_code3 (stretch) | 190.4 uVrms | at most 200 uVrms | fast_hot |

Every locked row is met. Of the project's own rows, soa_gate (3.653 V against
3.6 V) and soa_over (130.1 ns against 20 ns) are missed and stand in
`signoff/pending` with three recorded attempts each; the datasheet lists them
with every other open item. `signoff run signoff/vdta.toml` ends SIGNOFF
PASS on the same commit.

## 1 Datasheet

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives the pins,
the code table, the power-down and wake-up sequence, every row of the
specification at every corner with its limit, its figure and its source, the
characterisation beyond the rows, the main curves and the open items. Its
row tables and open items are written by `doc/datasheet.py` from a sign-off
run, and its characterisation by `doc/characterise.py`. The design review and
the design notes kept while building are also in `doc/`.

## 2 Files

The blocks are hand-written SPICE subcircuits, one a file in `circuits/`.
The VDTA is also drawn, by `layout/vdta.py` on the kit's PCells, and every
bench of the filter simulates that layout extracted.

| File | Cell | Function |
|---|---|---|
| vdta.sp | vdta | FCS1 and FCS2 with split-source degeneration, their cascoded tails, and the cascoded constant-gm core |
| bias.sp | bias | start-up of the core, cascode lines vcn, vcnt and vcp, the buffer's line nbuf, ready flag, power-down clamps |
| bank.sp | bank | cap_cmim fixed unit and switched segments, precharge gate |
| buffer.sp | buffer | NMOS-input OTA, out pulled to vssa in power-down |
| decoder.sp | decoder | sg13_hv static CMOS gates for the code table |
| aaf.sp | aaf | top level with estimated wire loads and the VDTA's well junctions |

The control logic and the real-number model are SystemVerilog.

| File | Module | Function |
|---|---|---|
| rtl/aaf_ctrl.sv | aaf_ctrl | decoder table, the reference for decoder.sp and the model's code path |
| model/aaf_model.sv | aaf_model | real-number model: code, enable, wake-up timing and the biquad's two-node equations |
| model/corner_tb.sv | corner_tb | the model's corner at each code, as the ac bench measures it |
| model/records_tb.sv | records_tb | distortion and code-walk records from the model |
| benches/logic/*.sv | logic_tb, reset_tb | self-checking testbench around the model and the RTL, and the reset test |

The model bench (`benches/model.py`) simulates the filter's blocks at each
corner with the VDTA extracted, writes the model's parameters, and compares
the model's corner with the transistors'. `flow/run.sh` takes the control
logic through the stock OpenROAD flow on the sg13g2 platform.

## 3 Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout,
Magic, netgen, Icarus Verilog, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off command
installed on the machine.
The test command is

    make test

which draws the VDTA, runs the unit tests of the post scripts, the
generators and the layout, then the whole sign-off of both configurations,
and prints the open items. `bash .ci/run` installs the Python packages that
the tests import and runs the same command.

The following targets serve while designing and for the datasheet. They are
not run in CI.

| Command | Action |
|---|---|
| `make typical` | draws the VDTA and prints the corner of each code at typical |
| `make bench BENCH=thd CORNER=slow_cold` | runs one bench at one corner |
| `make crossings` | runs every bench at the corner crossings |
| `make model CORNER=fast_hot` | runs the model bench at one corner |
| `make logic`, `make flow` | run the logic benches, and the stock flow into build/flow |
| `make records` | writes `doc/records.csv`: the model's distortion against amplitude and frequency, and a 200-cycle code walk |
| `make lines` | code 3's corner with each bias line held at AC ground by an ideal capacitor, at tt, slow_hot and fast_cold |
| `make capacitance` | each filter node's capacitance at code 3 by contributor, at typical |
| `make characterise` | runs the characterisation of `doc/characterise.toml` and writes `doc/characterisation.csv` |
| `make plots` | redraws the datasheet curves from those runs (needs matplotlib) |
| `make plot-layout` | redraws the picture of the drawn VDTA |
| `python3 doc/datasheet.py COMMIT` | rewrites the datasheet's tables after `signoff run` of both configurations on COMMIT |

## 4 Sign-off

Two configurations are signed off:

- `signoff run signoff/aaf.toml` runs every bench in `benches/` that it names
  on the whole filter, with the VDTA extracted from `build/gds/vdta.gds`, at
  the five corners, with 30 fixed-seed mismatch samples at each corner for
  the corner and ratio rows. It plants the faults in `tests/faults/` in a copy
  and holds every figure to the specification's limits in
  `signoff/aaf.limits.toml` and to the project's own rows in
  `signoff/aaf.toml`.
- `signoff run signoff/vdta.toml` checks the drawn VDTA itself: DRC on the
  kit's deck, LVS against `circuits/vdta.sp`, the gm bench on the extracted
  cell, and a planted layout fault.

Only the last line `SIGNOFF PASS` of each is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, and the datasheet
lists those items with their reasons.
