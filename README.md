# AAF: Selectable-Corner Anti-Alias Filter

The AAF is a second-order Butterworth low-pass filter for the SAR ADC input of
a mixed-signal microcontroller on IHP SG13G2. A 2-bit code selects a corner of
2, 4, 8 or 16 MHz, held within 30 % of nominal without trimming. It runs from
one analog supply of 2.7 to 3.6 V over -40 to 125 C, takes a single-ended
input at a 1.35 V common mode and drives a 2 pF sampling capacitor.

## 1 Design

The filter is a single-VDTA Gm-C biquad. Both transconductors are
Arbel-Goldminz floating current sources (FCS) in sg13_hv MOS. FCS1 compares
the input with the low-pass node and drives the band-pass node from the branch
gated by the low-pass node. FCS2 returns each branch's drains to its own gate
and acts as a floating conductance between the band-pass and low-pass nodes.
With equal banks C and gm1 = 2 gm2 the response is

    H(s) = gm1 gm2 / (s^2 C^2 + 2 s gm2 C + gm1 gm2),   w0 = sqrt(2) gm2 / C,   Q = 0.707

Each of the four FCS pairs (PMOS and NMOS of FCS1 and FCS2) has split-source
degeneration on rppd: two half tails, with an rppd between the two sources,
so no DC falls across it. The pair's transconductance is 1/(Rs + 2/gm), and
both terms follow 1/R of the kit's rppd. The degeneration factor is 2.15 for
the PMOS pairs and 2.3 for the NMOS pairs, which divides what is left of the
MOS's temperature, process and mismatch terms and widens the linear range by
the same factor. Each FCS PMOS sits in an n-well tied to its own source.

A constant-gm core in the VDTA sets every tail. It is a beta multiplier with
K = 8 set by the NMOS areas, a 1:1 PMOS mirror, and NMOS cascodes that fix
both core drains, so the unit current follows 1/R of the same rppd and not
the supply. The mirror units are 2 um long, which gives the core and the two
references the area that holds the corner's mismatch spread under 1 %. Both
banks hold a fixed unit plus segments of 1, 2 and 4 units of cap_cmim,
switched at their ground ends, and a 3.3 V gate decoder sets 1, 2, 4 or 8
units in both at once. A single-stage NMOS-input OTA in unity feedback drives
the output.

    code0 code1 en --> decoder --> sw1 sw2 sw4, pc pcb, ena enb
    ena enb --> bias (start-up, cascode line, clamps) --> vcn, rdy --> decoder
    in --> vdta.p        bp = vdta.z = vdta.xn ----- bank C2 (pre = in)
                         lp = vdta.n = vdta.zr = vdta.xp ----- bank C1 (pre = in)
    vdta (constant-gm core) --> pb nb --> buffer tail
    lp --> buffer.inp    out = buffer.out = buffer.inn --> 2 pF

In power-down the bias lines and the cascode line are clamped, every segment
is on, the precharge gates hold both filter nodes at the input, and out is
pulled to vssa. When en rises, the start-up kicks the core, rdy rises once the
core carries current, and only then do the precharge gates open and the code
take over the switches.

The blocks are hand-written SPICE subcircuits, one a file in `circuits/`. The
VDTA is also drawn, by `layout/vdta.py` on the kit's PCells, and every bench
of the filter simulates that layout extracted.

| File | Cell | Function |
|---|---|---|
| vdta.sp | vdta | FCS1 and FCS2 with split-source degeneration, their tails, and the cascoded constant-gm core; inner nets sp1i, sp1o, sn1i, sn1o, sp2n, sp2p, sn2n, sn2p, dp1, dn1, nr, nl, degen |
| bias.sp | bias | level-sensitive start-up of the core, cascode line vcn, ready flag, power-down clamps |
| bank.sp | bank | cap_cmim fixed unit and switched segments, precharge gate |
| buffer.sp | buffer | NMOS-input OTA, out pulled to vssa in power-down |
| decoder.sp | decoder | sg13_hv static CMOS gates for the code table |
| aaf.sp | aaf | top level with estimated wire loads and the VDTA's well junctions |

## 2 Pins

The top cell `aaf` has the following pins. Code and enable are at the analog
supply level.

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | 2.7 to 3.6 V |
| vssa | ground | |
| in | input | single-ended, 1.35 V common mode, 200 mV peak |
| out | output | drives 2 pF, held at vssa in power-down |
| code0 | input | corner select, LSB |
| code1 | input | corner select, MSB |
| en | input | high for operation, low for power-down |

The decoder sets the segments from the code once en and rdy are both high.

| code1 code0 | Corner | Units per bank |
|---|---|---|
| 0 0 | 2 MHz | 8 |
| 0 1 | 4 MHz | 4 |
| 1 0 | 8 MHz | 2 |
| 1 1 | 16 MHz | 1 |

## 3 Results

The table below holds every row that has a figure. The VDTA is simulated from
its drawn layout, extracted with its wiring capacitance, with the kit's well
diode added on each FCS well island (section 5). The bias, bank, buffer and
decoder are simulated from their netlists with the kit's junction areas and
estimated wire and plate loads. Supply current is bounded at typical and
power-down current at fast and hot only, so those rows have no other corner.
The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C,
passives high), fast_hot (ff, 3.6 V, 125 C, passives low), slow_hot (ss,
2.7 V, 125 C, passives high) and fast_cold (ff, 3.6 V, -40 C, passives low).
The soa rows run at 3.6 V at every corner. The rows of the drawn VDTA
(`signoff/vdta.toml`) run at the three corners of its own configuration,
tt, slow_cold and fast_hot.

<!-- results: written by doc/results.py -->
Figures from `signoff run` of signoff/aaf.toml and signoff/vdta.toml on commit b217204 (.ci/run on a clean clone, 950 s, SIGNOFF OPEN for aaf and SIGNOFF PASS for vdta; the run on dd1d341 gave the same figures). A range is the spread over 30 mismatch samples. The netlist column is the label that signoff writes beside each figure: schematic where any block ran from its netlist, layout where the drawn cell ran alone. In every row of signoff/aaf.toml the VDTA ran extracted from build/gds/vdta.gds and the decoder, bias, bank and buffer from their netlists, as the run's notes say. Row gm_ratio is the drawn VDTA alone, at the three corners of its own configuration.

| Row | Limit | Unit | Netlist | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|---|
| fc_code0 | >= 1.4 and <= 2.6 | MHz | schematic | 1.888 to 1.931 | 1.596 to 1.639 | 2.236 to 2.275 | 1.51 to 1.537 | 2.363 to 2.423 |
| fc_code1 | >= 2.8 and <= 5.2 | MHz | schematic | 3.779 to 3.859 | 3.223 to 3.307 | 4.429 to 4.502 | 3.048 to 3.102 | 4.679 to 4.792 |
| fc_code2 | >= 5.6 and <= 10.4 | MHz | schematic | 7.57 to 7.707 | 6.56 to 6.707 | 8.742 to 8.863 | 6.212 to 6.309 | 9.208 to 9.39 |
| fc_code3 | >= 11.2 and <= 20.8 | MHz | schematic | 15.07 to 15.29 | 13.28 to 13.5 | 17.28 to 17.49 | 12.76 to 12.92 | 17.92 to 18.2 |
| ratio_1_0 | >= 1.9 and <= 2.1 |  | schematic | 1.999 to 2.001 | 2.017 to 2.019 | 1.978 to 1.981 | 2.018 to 2.019 | 1.977 to 1.98 |
| ratio_2_1 | >= 1.9 and <= 2.1 |  | schematic | 1.997 to 2.003 | 2.028 to 2.035 | 1.968 to 1.974 | 2.034 to 2.038 | 1.959 to 1.968 |
| ratio_3_2 | >= 1.9 and <= 2.1 |  | schematic | 1.98 to 1.997 | 2.009 to 2.03 | 1.97 to 1.982 | 2.045 to 2.059 | 1.932 to 1.954 |
| peaking_code0 | <= 0.5 | dB | schematic | 0 | 0 | 0 | 0 | 0 |
| peaking_code1 | <= 0.5 | dB | schematic | 0 | 0 | 0 | 0 | 0 |
| peaking_code2 | <= 0.5 | dB | schematic | 0 | 0 | 0 | 0 | 0 |
| peaking_code3 | <= 0.5 | dB | schematic | 0 | 0 | 0 | 0 | 0 |
| thd_code0 | <= 1 | % | schematic | 0.1181 | 0.1621 | 0.0975 | 0.1286 | 0.1042 |
| thd_code1 | <= 1 | % | schematic | 0.1234 | 0.159 | 0.1424 | 0.1412 | 0.1063 |
| thd_code2 | <= 1 | % | schematic | 0.1453 | 0.1706 | 0.1981 | 0.1624 | 0.126 |
| thd_code3 | <= 1 | % | schematic | 0.1724 | 0.1749 | 0.2515 | 0.1787 | 0.1572 |
| idd_code0 | <= 400 | uA | schematic | 296.7 | - | - | - | - |
| idd_code1 | <= 400 | uA | schematic | 296.7 | - | - | - | - |
| idd_code2 | <= 400 | uA | schematic | 296.7 | - | - | - | - |
| idd_code3 | <= 400 | uA | schematic | 296.7 | - | - | - | - |
| ipd | <= 1 | uA | schematic | - | - | 0.03272 | - | - |
| wakeup | <= 2 | us | schematic | 0.6833 | 0.8769 | 0.608 | 0.9005 | 0.5672 |
| startup | <= 2 | us | schematic | 0.535 | 0.8438 | 0.5684 | 0.9475 | 0.2355 |
| stack_swing | >= 0 | mV | schematic | - | 68.56 | - | - | - |
| buffer_ugb | >= 50 | MHz | schematic | 107 | 98.42 | 114.8 | 89.53 | 127.4 |
| buffer_pm | >= 60 | deg | schematic | 74.11 | 74.72 | 73.34 | 75.21 | 72.74 |
| function_typical_pass | <= 1 | dB | schematic | 0.7196 | - | - | - | - |
| function_typical_stop | >= 20 | dB | schematic | 29.65 | - | - | - | - |
| function_pass | <= 1 | dB | schematic | 0.7196 | 0.8143 | 0.6665 | 0.8245 | 0.6581 |
| function_stop | >= 20 | dB | schematic | 29.65 | 33.2 | 26.25 | 33.81 | 25.62 |
| noise_code3 (stretch) | <= 200 | uVrms | schematic | 205.7 | 182.6 | 236.3 | 237.7 | 181.6 |
| rewake | <= 2 | us | schematic | 0.6584 | 0.8238 | 0.6069 | 0.9026 | 0.5345 |
| soa_gate | <= 3.6 | V | schematic | 3.647 | 3.657 | 3.644 | 3.65 | 3.644 |
| soa_pair | <= 4.05 | V | schematic | 3.614 | 3.614 | 3.64 | 3.745 | 3.612 |
| soa_over | <= 20 | ns | schematic | 99.85 | 108.5 | 81.01 | 131.1 | 73.52 |
| soa_nmos_length | >= 0.6 | um | schematic | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| soa_pmos_length | >= 0.5 | um | schematic | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| gm_ratio | >= 1.9 and <= 2.1 |  | layout | 1.983 | 1.984 | 1.98 | - | - |
<!-- end of results -->

The peaking rows read 0 dB because the response has no peak: the
conductances that load the filter nodes leave the pole Q a little under
0.707. The passband error of the function rows is mostly DC gain, from the
VDTA's tails and the buffer's loop gain, and it grows at code 3, where the
capacitance of the FCS source nodes shunts the degeneration (design notes
1.25).

The benches were also run at five crossings outside CI (`make crossings`,
section 2 of the design notes), with the passives set against the transistor
corners and the supply at its other end. The corner frequency holds its 30 %
window there (code 0 from 0.776 to 1.178 of nominal), and every row holds
except soa_gate and soa_over, which miss as they do at the five corners, and
the stretch goal for noise.

Figures that the specification does not bound, from runs outside the project
with the VDTA extracted (commit 372da03):

- Supply current at fast and hot: 428 uA, and 422 to 427 uA at the hot
  crossings with low passives. The unit current follows 1/R, and the
  specification bounds supply current at typical only.
- THD with a 200 mV tone at the corner frequency of the code: 1.18 to 1.49 %
  at slow and cold, with 0.57 to 1.13 dB of compression, and 0.67 to 0.91 %
  at typical, with 0.23 to 0.54 dB.
- Output offset at typical: -1.5 mV mean and 4.0 mV sigma over 30 mismatch
  samples.

The response and a wake-up at typical are shown below (made by
`doc/plots.py`, schematic VDTA, typical corner).

![Response at each code](doc/response.png)

![Wake-up at code 0](doc/wakeup.png)

Rail-to-rail gates and drains (decoder, switches, precharge gates, clamps,
ready flag) see up to 3.6 V. The kit rates its thick-oxide MOS at 3.3 V
maximum at 27 C, for a gate of at least 0.6 um (NMOS) or 0.5 um (PMOS), and a
longer gate does not raise that rating. The filter runs them at 3.6 V, as the
kit's own IO library does. A device shorter than those lengths has no rating,
so every device that sees more than 3.3 V keeps them, which rows
soa_nmos_length and soa_pmos_length hold. Over power-up, wake-up, a code walk
and power-down at 3.6 V (bench soa), gate to source and gate to body must
stay within the supply, and any other pair of terminals within the supply
plus 0.45 V and above the supply for at most 20 ns. The design exceeds the
rating there: the gates driven by the decoder and the ready flag overshoot
the supply by up to 57 mV for a few nanoseconds at their edges (row
soa_gate), and a closed bank switch carrying the filter's signal holds its
drain up to 1 mV below ground, so its gate to drain stays above the supply for
longer than 20 ns (row soa_over). Both rows stand in `signoff/pending`.

### Layout

The VDTA with its constant-gm core and bias mirrors is drawn by
`layout/vdta.py` on the kit's PCells: 102.7 um by 146.5 um, with the FCS pairs
and the core's pair and mirror in common-centroid rows and each FCS PMOS in a
well island on its own source. `signoff/vdta.toml` runs DRC and LVS on it.
The picture is made by `layout/plot.py` from `build/gds/vdta.gds`.

![Drawn VDTA](doc/layout.png)

## 4 Use

Two commands serve a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`,
ngspice, KLayout, Magic, netgen and `signoff` installed. The first draws the
VDTA and runs the filter at typical, printing the corner of each code. The
second installs the Python packages the tests import and runs the tests (the
VDTA drawn, the unit tests of the post scripts and the layout, then the whole
sign-off of both configurations, then the open items).

    make typical
    bash .ci/run

`make test` is the test command itself, `make layout` draws the VDTA into
`build/gds/vdta.gds`, `make bench BENCH=thd CORNER=slow_cold` runs one bench
at one corner, `make crossings` runs every bench at the corner crossings
outside CI, `make plots` redraws the datasheet curves and `make plot-layout`
the layout picture (the plots need matplotlib and scipy from PyPI).

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
Two configurations are signed off:

- `signoff run signoff/aaf.toml` runs every bench in `benches/` on the whole
  filter, with the VDTA extracted from `build/gds/vdta.gds`, at the five
  corners, with 30 fixed-seed mismatch samples at each corner for the corner
  and ratio rows. It plants the faults in `tests/faults/` in a copy and holds
  every figure to the specification's limits in `signoff/aaf.limits.toml`.
- `signoff run signoff/vdta.toml` checks the drawn VDTA itself: DRC on the
  kit's deck, LVS against `circuits/vdta.sp`, the gm bench on the extracted
  cell, and a planted layout fault.

Only the last line `SIGNOFF PASS` of each is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

The kit's extraction gives no junction from an FCS PMOS's own n-well to the
substrate. The top level places the kit's well diode on each well island's
source net, sized from the drawn islands, and a unit test holds those sizes
to the layout; the item stands in `signoff/pending` as a tool item.

## 6 Open items

The design review of the plan, with the reviews of the first cut and of the
degenerated VDTA, and the design notes kept while building are in `doc/`.

The real-number model, the control RTL and its stock-flow script are not
built yet, so the model, logic and flow rows and the logic and model faults
stand in `signoff/pending`, each with its reason. Rows soa_gate and soa_over
are missed after the recorded attempts of the design notes (1.14, 1.15, 1.24
and 1.27) and stand there with their best figures. The stretch goal for noise
is missed with the VDTA extracted and is listed there too.
