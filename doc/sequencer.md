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
| I and Q injection | +115 mV to +176 mV | 0.72 to 1.1 of 8 × 20 mV: up to 20% of IF filtering and 10% of level and gain error; positive, the sign of two inverting stages. The transistor chain reads 140.2 mV at fast and 168.1 mV at slow (doc/testmode.md). |

## Verification

| bench | what it runs | figure |
|---|---|---|
| sequencer | Icarus, the sequencer around the real-number model: order, pins, settle counts and sample width over two sequences; two good parts and four bad ones (lo_i held, lo_q held, a dead Q injection switch, an offset 5% over its limit) against the windows | sequencer.failures |
| sequencer_reset | Icarus, outputs unknown in reset and after it | sequencer_reset.unknowns |
| cosim_offset, cosim_dc_i, cosim_dc_q | ngspice at every corner, the sequencer built with FIRST_STEP at 0, 1 and 2 in d_cosim driving the transistor chain to one sample each: the pins during the sample, the settle time and the reading against its window | cosim_*.misses |
| flow | the kit's stock OpenROAD flow at slow and fast | flow.* |

The co-simulation holds reset across the first clock edge and starts the
sequencer at the edge at 1.75 us, with the tester clock on lo_i's edges. Every
reading at typ, slow and fast lies within 0.05 mV of zero (schematic with
the extracted ota_lp and mixer, no mismatch), with the pins and the 200 us
settling as built (doc/notes/sequencer-cosim-cost.md has the runs
and their cost). The planted fault tests/faults/sequencer_iq_held.patch gives
the last step the pins of the step before, and the sequencer bench must fail.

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

| figure | value |
|---|---|
| routing violations (detailed-route markers, antenna, slew, capacitance and fanout) | 0 |
| setup slack, slow / fast | 6.782 ns / 7.531 ns |
| hold slack, slow / fast | 0.451 ns / 0.187 ns |
| cells after the flow | 166, of which 25 flip-flops (sg13g2_dfrbpq_1) |
| cell area | 2575 um² |
| die | 125.66 × 125.66 um (15 790 um²), 30% core utilization |

These figures come from `signoff sim signoff/noaquad.toml flow --corner typ`,
which runs `tclsh flow/run.tcl` (2.5 minutes on two cores), at commit
6d32841. rtl/ and flow/ have not changed since.
