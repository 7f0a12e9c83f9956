# Test-mode sequencer

The sequencer (rtl/noaquad_sequencer.sv) steps noaquad's test pins through six
settled states on the tester clock and marks each point at which the tester
reads the output pins. It is synthesisable SystemVerilog with one asynchronous,
active-low reset. Every output comes straight from a flip-flop, so the test
pins never glitch, and every output is low in reset and in idle.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | tester clock, rising edge |
| rst_n | input | asynchronous reset, active low |
| start | input | sampled on the rising clock edge; starts a sequence while busy is low |
| tshort | output | noaquad test pin: inputs disconnected and tied to vcm |
| tinj | output | noaquad test pin: 20 mV injection on |
| tq | output | noaquad test pin: injection in the lo_q phase |
| iq | output | noaquad mode pin: 0 reads I, 1 reads Q |
| busy | output | high from the edge that takes start until the last sample ends |
| done | output | high after the last sample until the next start |
| sample | output | high for one clock at the end of each step's settling |

## Steps

| step | tshort | tinj | tq | iq | a good part reads |
|---|---|---|---|---|---|
| 0 offset read | 1 | 0 | 0 | 0 | its output offset, a few mV |
| 1 DC step, I | 1 | 1 | 0 | 0 | near zero (a held lo_i reads about ±160 mV) |
| 2 DC step, Q | 1 | 1 | 0 | 1 | near zero (a held lo_q reads about ±160 mV) |
| 3 I injection | 0 | 1 | 0 | 0 | about 8 × 20 mV, less the IF's filtering |
| 4 Q injection | 0 | 1 | 1 | 1 | the full reading of step 3 |
| 5 Q injection, I read | 0 | 1 | 1 | 0 | near zero |

## Timing

| parameter | default | meaning |
|---|---|---|
| CLOCK_HZ | 1_000_000 | tester clock frequency in Hz, up to 100 MHz |
| SETTLE_US | 200 | settling time of each step in us; elaboration stops below 180 |
| FIRST_STEP | 0 | step that a start enters; other values serve the co-simulation only |

The settle count is SETTLE_CYCLES = ceil(CLOCK_HZ × SETTLE_US / 10^6) clocks,
200 at the defaults. The clock edge that takes start raises busy and applies
the pins of the first step. The sample rises SETTLE_CYCLES clocks later and
stays high for one clock, and the edge that ends it applies the next step's
pins. Each step therefore lasts SETTLE_CYCLES + 1 clocks (201 us at the
defaults, 1.206 ms for the sequence). After the last sample, the same edge
drops busy, raises done and returns every test pin to low. A start while busy
is ignored, and a start held high after done begins the next sequence.

The lower bound of 180 us is seven time constants of the lowpass at the slow
corner. The default of 200 us leaves the previous state at about 0.04% at
slow and allows the tester clock to run 10% fast.

## Tester windows

The tester judges each sample on outp − outn at 18 dB (g1 = g0 = 1), averaged
over the sample's clock. The two injection readings are taken after the
part's own offset read has been subtracted, every other reading as it is.

| step | window | origin |
|---|---|---|
| offset read | ±15.3 mV | the 3 mV input-referred offset limit times the chain gain (2/π)·8 |
| DC steps and Q injection, I read | ±40 mV | a quarter of the 160 mV that a held LO or a full injection reads |
| I and Q injection | +125 mV to +185 mV | the transistor chain's reading over corners and mismatch, with margin (below); positive, the sign of two inverting stages |

The injection reading follows the rppd sheet resistance of the test cell's
reference. The test_inject bench reads 154.2 mV at typ, 168.1 mV at slow
(+9%) and 140.2 mV at fast (−9%), and over 8 mismatch samples at typ 150.6
to 154.8 mV with σ 1.56 mV, 1.0% of the reading (`signoff sim
signoff/noaquad.toml test_inject --corner typ --samples 8 -j 2`, schematic
with the extracted ota_lp and mixer). Each edge of the window is the extreme
corner widened by 4σ at that corner's reading and by a further 5% of it for
changes still being made to ota_lp, ota_if, bias, testmode and ifgain:
140.2 − 5.6 − 7.0 = 127.6 mV and 168.1 + 6.7 + 8.4 = 183.2 mV, rounded out
to 125 and 185 mV. The window contains every reading that the test_inject
rows accept (±15% of the expected 151.9 to 155.6 mV, so 129.1 to 178.9 mV)
and still rejects a chain that reads at half its gain. The windows are
defined in benches/sequencer_tb.sv, and the co-simulation decks carry the
same values.

## Verification

| bench | what it runs | figure |
|---|---|---|
| sequencer | Icarus, the sequencer around the real-number model: order, pins, settle counts and sample width over two sequences; three good parts (nominal, and two with the offset near its limit and the injection reading about 3 mV inside the window's floor or ceiling) and six bad ones (lo_i held, lo_q held, a dead Q injection switch, an offset 5% over its limit, injection readings of 120 and 188 mV) against the windows | sequencer.failures |
| sequencer_reset | Icarus, outputs unknown in reset and after it | sequencer_reset.unknowns |
| cosim_offset, cosim_dc_i, cosim_dc_q, cosim_inject_q | ngspice at every corner, the sequencer built with FIRST_STEP at 0, 1, 2 and 4 in d_cosim driving the transistor chain to one sample each: the pins during the sample, the settle time and the reading against its window | cosim_*.misses |
| flow | the kit's stock OpenROAD flow at slow and fast | flow.* |

The co-simulation holds reset across the first clock edge and starts the
sequencer at the edge at 1.75 us, with the tester clock on lo_i's edges. Each
deck runs 203 us of chain time to the one sample of its step, with the pins
and the 200 us settling as built, on the schematics with the extracted
ota_lp and mixer and without mismatch. The offset read and the two DC steps
start from the chain at rest and read near zero, as the chain does with every
test pin low, so they alone would not show a tshort or tinj that never reaches
the chain. The Q injection is the step that only a chain receiving tinj, tq
and iq reads away from zero. Its deck starts from the chain at rest too, so
that its sample also shows the full 200 us settling of a 154 mV step, which
is larger than the change from the I injection before it in the sequence.

| bench | typ | slow | fast | window | runs |
|---|---|---|---|---|---|
| cosim_offset | 0.0003 mV | 0.0005 mV | 0.0002 mV | ±15.28 mV | doc/notes/sequencer-cosim-cost.md |
| cosim_dc_i | 0.015 mV | 0.029 mV | 0.008 mV | ±40 mV | doc/notes/cosim-time-step.md, trapezoidal rule |
| cosim_dc_q | 0.0146 mV | 0.0241 mV | −0.0493 mV | ±40 mV | doc/notes/sequencer-cosim-cost.md |
| cosim_inject_q | 153.91 mV | 167.35 mV | 140.03 mV | 125 to 185 mV | this branch, trapezoidal rule, 1 pF on iref (doc/notes/cosim-inject-time-step.md) |

These are runs of single benches (`signoff sim signoff/noaquad.toml BENCH
--corner CORNER`). In the CI run of 228d9ab, from which the first release's
datasheet was made, cosim_dc_i stopped with "timestep too small" at typ and
slow and that run ended SIGNOFF FAIL. Its readings above come from the deck
as changed afterwards to the trapezoidal rule, and no whole CI run with all
four co-simulations had been made when this was written. The planted fault
tests/faults/sequencer_iq_held.patch gives the last step the pins of the step
before, and the sequencer bench must fail.

With tests/cases/cosim_tinj_open.patch applied to a copy (a deliberate test
bug: the tinj pin is driven by the sequencer, but the chain's tinj input is
held low, as an open bond with a pull-down would leave it), cosim_inject_q
read 0.0003 mV at typ with every pin right, one miss, and its row failed
(`signoff sim signoff/noaquad.toml cosim_inject_q --corner typ` on the copy,
242 s). The other three decks would pass on such a part.

cosim_inject_q reads 0.2 to 0.8 mV under the test_inject bench (154.2, 168.1
and 140.2 mV), which averages the mixer output at the project's own
tolerances. It took 275, 282 and 343 s of wall time at typ, slow and fast,
each alone on one thread with one other ngspice run beside it on a machine
with a load of about 8, and about the same in CPU time. This is within the
200 to 370 s that the other three decks take a run.

## Flow

flow/run.tcl takes the sequencer through the OpenROAD flow of $FLOW_HOME for
ihp-sg13g2 into build/flow (`make flow`), with CLOCK_HZ at 100 MHz so that the
counter is at its widest. The SDC constrains a 10 ns clock, the fastest tester
clock supported, with 2 ns input and output delays and a 5% derate on both
edges. The flow repairs the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C)
corners together with a hold margin of 0.1 ns. Its slacks come from the
platform's Liberty files in $FLOW_HOME/platforms/ihp-sg13g2/lib, an older
revision than the kit's own set, on the routed design with the parasitics
extracted in the final stage.

flow/timing.tcl also writes the clock period and the number of timing
endpoints that no clock constrains (OpenSTA's check_setup
-unconstrained_endpoints). An endpoint without a clock has no slack, and
OpenSTA then reports its infinity, 1e39 ns, as the worst slack. flow/run.tcl
therefore prints unconstrained_endpoints in every case, and exits non-zero
without printing any slack if that count is not zero or if any worst slack is
as large as the clock period. On the routed design with the clock declared
without its source pin, OpenSTA counts 32 unconstrained endpoints (the data
inputs of the 25 flip-flops and the 7 outputs) and a worst slack of
1.0e39 ns, and with the project's SDC none.

| figure | value |
|---|---|
| routing violations (detailed-route markers, antenna, slew, capacitance and fanout) | 0 |
| unconstrained endpoints | 0 |
| setup slack, slow / fast | 6.782 ns / 7.531 ns |
| hold slack, slow / fast | 0.451 ns / 0.187 ns |
| cells after the flow | 166, of which 25 flip-flops (sg13g2_dfrbpq_1) |
| cell area | 2575 um² |
| die | 125.66 × 125.66 um (15 790 um²), 30% core utilization |

The violations, unconstrained endpoints and slacks come from `signoff sim
signoff/noaquad.toml flow`, which runs `tclsh flow/run.tcl` (3.0 minutes of
wall time, 2.9 minutes of CPU on two cores), at commit eedcbff. The cell
counts and the die come from the run at commit 6d32841. rtl/ has not changed
since that run.
