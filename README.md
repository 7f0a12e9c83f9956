# noaquad

noaquad is the IF-to-DC coherent detector of a dielectric-spectroscopy
receiver in IHP SG13G2. The 1 MHz differential IF is amplified by 0, 6, 12 or
18 dB, multiplied by the square-wave LO of the selected phase in a passive
transmission-gate mixer, and filtered by a 10 kHz first-order active-RC
lowpass. The DC output is K·A·cos(φ − θ) in I mode and K·A·sin(φ − θ) in Q
mode, with K = (2/π)·8 = 5.09 V/V at 18 dB. The mixer chops the IF
amplifier's offset up to 1 MHz, where the lowpass removes it, so the DC
offset comes only from the lowpass amplifier and from charge-injection
mismatch in the mixer.

Every block is transistor level on the kit's 1.2 V devices (sg13_lv_nmos,
sg13_lv_pmos, rppd, rhigh, cap_cmim). The lowpass amplifier ota_lp and the
mixer quad are drawn and extracted. The lowpass input resistor R1 is split in
halves with 0.37 pF across the midpoints, a pole at 0.3 to 0.8 MHz that takes
most of the 1 and 2 MHz ripple and adds at most 1.9° and 0.005 dB at 10 kHz.

```
 iref ---> [bias] ---> bias currents to ota_if and ota_lp; vcm

           ifamp                                     lpf
         +---------------------+   ifp   +-------+   mxp   +----------------------+
 inp --->| ifgain: Rin, ladder |-------->|       |-------->| R1, R2 || C (rhigh,  |---> outp
 inn --->| ota_if              |-------->| mixer |-------->| cap_cmim), ota_lp    |---> outn
 g1, g0 >| gain_decoder        |   ifn   +-------+   mxn   +----------------------+
         +---------------------+             ^ lo, lob
 lo_i, lo_q, iq -------------------------> [lodrv]
```

## Results

The figures below come from `signoff run signoff/noaquad.toml` in a run of
.ci/run on a clean clone of commit 3b28f36, whose verdict was SIGNOFF OPEN with
every built row met (signoff/mixer.toml and signoff/ota_lp.toml: SIGNOFF
PASS). CI reruns the same commands on every landing. ota_lp and the mixer are
simulated from their extracted layouts (capacitance only), every other cell
from its schematic with estimated wire loads; signoff's own table calls this
mix "schematic", because not every cell is drawn. Corners are typ (tt,
1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C, resistors and capacitors worst
case) and fast (ff, 1.32 V, 85 °C, best case). The settling row is the worse
of the input at 0° and at 45°, which later commits run as two benches
(settling and settling_45) with the same decks.

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| input-referred offset at 18 dB, mean ± 3σ of 30 samples (mV) | ±3 | −1.10 to +1.03 |  |  |
| gain step error, worst step (dB) | 0.5 | 0.083 | 0.057 | 0.128 |
| phase spread at 1 MHz over the four steps (deg) | 5 | 0.40 | 0.16 | 0.69 |
| nonlinearity, 2 to 40 mV at 18 dB (% FS) | 1 | 0.0074 | 0.0084 | 0.0217 |
| settling error 150 us after a 20 to 40 mV step (%) | 1 | 0.090 | 0.242 | 0.082 |
| power at full scale (mW) | 1.6 | 0.74 |  |  |
| detect, worst residual of the joint I/Q cosine fit (% FS) | 1 | 0.012 | 0.012 | 0.039 |
| detect_typ, settled pins against the mixer average (% FS) | 1 | 0.075 |  |  |
| IF loop phase margin, worst code (deg) | ≥ 45 | 60.5 | 57.1 | 62.3 |
| IF common-mode loop phase margin (deg) | ≥ 45 | 83.2 | 85.2 | 81.2 |
| lowpass loop phase margin (deg) | ≥ 45 | 89.2 | 96.1 | 83.4 |
| lowpass common-mode loop phase margin (deg) | ≥ 45 | 94.5 | 85.1 | 103.4 |
| start-up, common modes settled after the ramp (us) | 20 | 0.47 | 1.29 | 0.43 |
| input-referred noise in the filter band, stretch (uVrms) | 15 | 12.13 | 9.94 | 14.44 |
| 1 and 2 MHz ripple at 40 mV, stretch (mV p-p) | 5 | 0.73 | 0.33 | 1.78 |


The offset row takes its 30 mismatch samples at typ. At slow and fast it is
recorded, not gated (`make offset-corners`). The noise figure is an estimate
from .noise with the LO static: the IF amplifier's baseband share is taken
out and its density at the LO's odd harmonics is folded back in, and the
source resistors' noise is counted.

The drawn blocks' own rows come from `signoff run signoff/ota_lp.toml` and
`signoff run signoff/mixer.toml` on this tree, on their extracted layouts at
typ over 30 mismatch samples, with both benches loading the cell with the
lowpass network of spice/lpf.spice: ota_lp's input-referred offset in its
lowpass loop is −2.67 to +2.72 mV (limit ±3 mV), and the mixer's DC output
from charge injection, referred to the chain input, is under 1 uV (limit
±300 uV). The ota_lp figure read −1.86 to +1.71 mV in the run above, when its
bench drew R1 as one unit; the extra instances of the network change every
later mismatch draw, so the two are different sets of 30 samples, and the
row keeps only a thin margin.

The real-number model (model/noaquad_model.sv, doc/model.md) takes its
parameters from block simulations at each corner. In `make model-run`, on the
tree of the commit that adds that record, it stayed within 0.53, 0.85 and
0.41% of full scale of the chain at typ, slow and fast, against 2% for the
`model` row.

Items that are not met or not built yet are listed in `signoff/pending`,
which CI prints. Among them: ota_if's output stage keeps less than 50 mV of
vds − vdsat at full scale at fast (doc/notes/ota-output-headroom.md), and at
one crossed corner (ss, 1.08 V, −40 °C, best-case passives) ota_lp's output
common mode settled 26 mV above vcm in the recorded run, made before the
CMFB sinks were widened to 5.6 um, which lowered the output common mode by
about 4 mV at the sign-off corners (doc/notes/crossed-corners.md).

## Use

The kit and the tools must be installed first. The versions below are those
that the figures above were made with.

| tool | version | used for |
|---|---|---|
| IHP SG13G2 kit, under `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) | 0.3.0 | models, xschem symbols, Magic technology, KLayout DRC and LVS decks |
| signoff | 1.6c | simulation of every bench at the corners, DRC, LVS, extraction and the verdict |
| ngspice | 45 | every bench |
| xschem | 3.4.7 | netlists of the leaf cells |
| Magic | 8.3.629 | the layout scripts and extraction |
| Netgen | 1.5.321 | LVS, through signoff |
| KLayout, with its Python module under `$PYTHON_EXE` | 0.30.8 | DRC, the resistor marks of the layout scripts and the layout pictures |
| Tcl (tclsh) | 8.6 | post scripts, measurement code and its tests |
| GNU make, patch | 4.4, 2.8 | the targets below and the planted faults |
| Icarus Verilog (iverilog, vvp) | 13.0 | the real-number model and its bench, the sequencer's benches and its co-simulation in ngspice |
| OpenROAD flow scripts, with OpenROAD and Yosys, under `$FLOW_HOME` | OpenROAD 26Q2, Yosys 0.69 | the sequencer's flow |

Two commands do all the set-up on a fresh machine with these installed:

| command | what it does |
|---|---|
| `make typ` | netlists the schematics, draws the core, and runs every bench of signoff/noaquad.toml at the typical corner, one at a time, with a progress line each and one table of rows at the end. The typical-corner runs of the CI run below add up to 31 minutes on a loaded 8-core machine, most of it in the settling benches, so `make typ` takes about half an hour. |
| `make test` | runs the tests of the project's own measurement code |

Other targets:

| target | what it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make layout` | runs layout/ota_lp.tcl and layout/mixer.tcl in Magic, into build/layout |
| `make signoff` | `signoff run` on the chain's configuration, every corner and the mismatch run |
| `make headroom` | output-stage vds − vdsat of both OTAs at full scale, every corner (doc/runs/headroom.log) |
| `make crossed` | the short benches and the drawn blocks' own benches at five corners off the sign-off grid (doc/runs/crossed.log) |
| `make timestep` | each averaging bench at typ with its time step as built and halved (doc/runs/timestep.log) |
| `make offset-corners` | the offset mismatch run at slow and fast (doc/runs/offset-corners.log) |
| `make gain-mismatch` | gain steps and phase spread over 30 mismatch samples at slow and fast (doc/runs/gain-mismatch.log) |
| `make source-cm` | gain, linearity and detect at slow with the source common mode at 0.38 V (doc/runs/source-cm.log) |
| `make gain-change` | gain-code change transients at slow and fast (doc/runs/gain-change.log) |
| `make sequencer` | Icarus builds of the sequencer's benches and of the sequencer for the co-simulation, into build/logic; the co-simulation benches need them |
| `make flow` | the sequencer through the stock OpenROAD flow at slow and fast, into build/flow (doc/sequencer.md) |
| `make model-run` | the model bench at every corner, into build/model-run (doc/runs/model.log) |
| `make model-records` | the model's curves and test-mode readings for the datasheet, from the parameters that a model bench run printed (`RUN=`, default build/model-run/spec), into doc/runs/model-*.txt |
| `make model-window` | the model bench's one-cycle mixer average against later windows, every corner (doc/runs/model-window.log) |
| `make model-fault` | the model bench at typ on a copy with tests/faults/decoder_port_order.patch applied (doc/runs/model-fault.log) |
| `make testmode-supply` | test-mode injection at typ with the supply at 1.08 and 1.32 V (doc/runs/testmode-supply.log) |

The targets that write to doc/runs gate nothing. Their logs are committed as
they were last run.

ngspice prints `OSDI(debug) ...: WARNING: V(i1,c) voltage is greater than
specified by vmax` for many rppd and rhigh instances. The message comes from
the compiled R3-CMC resistor model, whose model cards in the kit set no vmax.
Every voltage here stays within the 1.32 V supply, the message changes
nothing in the run, and it can be ignored.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine. It runs the benches in `benches/` at every corner, holds each figure
to the locked limits in `signoff/noaquad.limits.toml` and prints a verdict on
its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list, signoff/pending, which CI prints.

There are three configurations. signoff/noaquad.toml holds every locked row
of the chain. signoff/ota_lp.toml and signoff/mixer.toml are the drawn
blocks, each with DRC, LVS, extraction and one row of its own: the
input-referred offset of ota_lp in its lowpass loop, and the DC output of the
quad from charge injection referred to the chain input. Each configuration
plants its own fault: a ladder tap on the wrong unit and the decoder's tap2
and tap4 pins drawn in each other's place (both caught by gain_step), and an
input-pair finger drained into the wrong side (caught by LVS).

## Layout

ota_lp and the mixer quad are drawn by Magic Tcl scripts, each placing the
kit's devices and wiring them at explicit coordinates. Every bench of the
chain simulates their extracted netlists (capacitance only). The other cells
are schematics.

| cell | area | drawn as |
|---|---|---|
| ota_lp | 154.2 × 172.4 um (26 586 um²) | input pair in two rows, ABBA over BAAB, with dummies at both ends of each row; loads and output devices interdigitated; CMFB pair from equal unit fingers; capacitors and resistors mirrored about the vertical axis |
| mixer | 20.8 × 12.8 um (266.7 um²) | two rows of four transmission gates, mirrored about the centre, with end dummies and equal riser lengths |

![ota_lp](doc/images/ota_lp.png)

![mixer](doc/images/mixer.png)

The pictures are generated by layout/picture.py from the GDS that `make
layout` writes.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells: testmode, ota_if, ota_lp, ifgain, gain_decoder, mixer, lodrv, bias |
| spice | hand-written parents: ifamp, lpf, noaquad |
| rtl | the test-mode sequencer (doc/sequencer.md) |
| flow | the sequencer's OpenROAD configuration, constraints and run script |
| layout | Magic scripts of the drawn cells, the GDS resistor-mark step and the picture script |
| benches | ngspice testbenches, with Tcl post scripts in benches/post and the record configurations |
| model | the real-number SystemVerilog model and its case-file testbench (doc/model.md) |
| scripts | measure.tcl (measurement code shared by the post scripts), model.tcl (the model bench's parameter extraction and comparison), model_records.tcl, typ.tcl, timestep.tcl and run_times.tcl |
| signoff | the three configurations, the locked limits and the pending list |
| tests | tests of measure.tcl and model.tcl and of the model, their cases and the planted faults |
| doc | design review, design notes, recorded runs and the layout pictures |
