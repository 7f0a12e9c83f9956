# Test-mode sequencer

The sequencer (rtl/noaquad_sequencer.sv) steps noaquad's test pins through six
settled states on the tester clock and marks each point at which the tester
reads the output pins. It also searches the offset trim code with the chain's
comparator and holds it on the trim pins, on which every later sequence runs.
It is synthesisable SystemVerilog with one asynchronous, active-low reset.
Every output comes straight from a flip-flop, so the test pins never glitch,
and every output is low in reset. In idle every output but done and the trim
pins is low.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | tester clock, rising edge |
| rst_n | input | asynchronous reset, active low |
| start | input | sampled on the rising clock edge; starts a sequence while busy is low |
| trim_start | input | sampled on the rising clock edge; starts the offset trim search while busy and start are low |
| trim_load | input | sampled on the rising clock edge; writes trim_in to the trim pins while busy, start and trim_start are low |
| trim_in[7:0] | input | a stored trim code, in the form of the trim pins |
| dec | input | noaquad's comparator decision, through a two-flip-flop synchroniser |
| tshort | output | noaquad test pin: inputs disconnected and tied to vcm |
| tinj | output | noaquad test pin: 20 mV injection on |
| tq | output | noaquad test pin: injection in the lo_q phase |
| iq | output | noaquad mode pin: 0 reads I, 1 reads Q |
| busy | output | high from the edge that takes start or trim_start until the sequence or search ends |
| done | output | high after the last sample or the end of a search until the next start or trim_start |
| sample | output | high for one clock at the end of each step's settling |
| trim[7:0] | output | noaquad's trim7 to trim0: sign (1 lowers outp − outn) and magnitude; all low is no trim |
| cen | output | noaquad's comparator enable, high for each decision of the search |
| cswap | output | noaquad's comparator input swap, high for the crossed search |

The outputs are declared in the order of the table, and d_cosim takes them in
that order (see Verification).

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
| SETTLE_US | 200 | settling time of each step, and of the first decision of each search, in us; elaboration stops below 180 |
| HALVING_US | 20 | time in which the lowpass's tail halves at slow, in us (τ·ln 2 = 17.7 us at τ = 25.6 us); elaboration stops below 18 |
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

Every step runs with the trim code that the pins hold, and the trim pins,
cen and cswap do not move during a sequence.

## Offset trim search

The search runs with tshort high and tinj, tq and iq low throughout, so the
chain is in its offset read, and consists of two successive approximations of
eight decisions each. They work on the trim code as a signed number from −127
to +127, which the trim pins carry as sign and magnitude. A code one higher
raises outp − outn by one DAC step.

| search | cswap | strobe | the comparator's dec is high when | ends on |
|---|---|---|---|---|
| straight | 0 | rising edge of lo_i | outp − outn > +V_c | c0, the highest code with dec low |
| crossed | 1 | falling edge of lo_i | outp − outn < −V_c | c1, the highest code with dec high |

Each search starts at code 0 and moves by 64, 32, 16, 8, 4, 2 and 1 steps, up
when its decision finds the code below the crossing (dec low in the straight
search, high in the crossed one) and down otherwise. After the eighth
decision it ends on the code decided if that was below, or on the code one
lower. Both searches thus end below their crossings. A search whose every
decision went down ends on −128, which is held as −127, so an offset beyond
the range leaves both ends and the kept code at −127 or +127, and the offset
read of the next sequence shows the remainder.

The kept code is the mean of the two ends rounded half up,
floor((c0 + c1 + 1) / 2). It is up to one step below and half a step above
the code where outp − outn is zero, a quarter step below on average. The
ripple that the chopped offset leaves at the pins has opposite signs at the
two strobes, so it cancels in the mean, and so does the comparator's offset.
After the second search the same clock edge puts the kept code on the trim
pins, drops cswap and the test pins, drops busy and raises done. The code is
held until the next search, load or reset.

Each decision runs as follows:

| phase | length in clocks | what happens |
|---|---|---|
| settle | SETTLE_CYCLES for the first decision of each search, (7 − d) × HALVING_CYCLES after decision d | the trial code is on the trim pins, cen is low |
| decide | DECIDE_CYCLES + 2 | cen is high; the comparator decides on its strobe and holds dec |
| read | the last edge of the decide phase | dec is taken from the synchroniser, cen falls and the next code goes out |

HALVING_CYCLES = ceil(CLOCK_HZ × HALVING_US / 10^6) and DECIDE_CYCLES =
ceil(CLOCK_HZ × 1.2 us). Half of a move of N steps reaches the pins at once
and the other half decays with the lowpass time constant τ, so a quarter step
is left after τ·ln(2N). The move after decision d (0 to 6) is 2^(6−d) steps,
which settles in 7 − d halvings: 140, 120, 100, 80, 60, 40 and 20 us at the
default, which cover τ up to 28.8 us. The first decision of each search
starts from an arbitrary state (the step before, or the other search's end)
and waits the full settle count. The first synchroniser flip-flop samples dec
DECIDE_CYCLES after cen rose, at least 1.2 us later at any clock: one LO
period to the strobe and 100 ns for the decision. The code is held while cen
is high.

A search takes 2 × (SETTLE_CYCLES + 28 × HALVING_CYCLES) + 16 × (DECIDE_CYCLES
+ 2) clocks from the edge that takes trim_start to the edge that drops busy:
1584 us at 1 MHz and 1539.5 us at 100 MHz with the defaults.

trim_load writes trim_in to the trim pins at the next edge, so that a code
stored after a search can be written back after power-up. It changes neither
busy nor done. When start, trim_start and trim_load are high together, start
wins, and trim_start wins over trim_load. All three are ignored while busy.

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
reference. It is proportional to iref, so the injection window holds with
iref at 10 uA. The window was set at commit 1213318 from test_inject
readings of 154.2 mV at typ, 168.1 mV at slow (+9%) and 140.2 mV at fast
(−9%), and over 8 mismatch samples at typ 150.6 to 154.8 mV with σ 1.56 mV,
1.0% of the reading (`signoff sim signoff/noaquad.toml test_inject --corner
typ --samples 8 -j 2`, schematic with the extracted ota_lp and mixer). Each edge of the window is the extreme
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
| sequencer | Icarus, the sequencer around the real-number model: order, pins, settle counts and sample width over two sequences; three good parts (nominal, and two with the offset near its limit and the injection reading about 3 mV inside the window's floor or ceiling) and six bad ones (lo_i held, lo_q held, a dead Q injection switch, an offset 5% over its limit, injection readings of 120 and 188 mV) against the windows; ten trim parts, each with a sequencer of its own, through a search, a sequence and a load (below) | sequencer.failures |
| sequencer_reset | Icarus, every output unknown in reset and after it, with every input unknown until reset | sequencer_reset.unknowns |
| cosim_offset, cosim_dc_i, cosim_dc_q, cosim_inject_q | ngspice at every corner, the sequencer built with FIRST_STEP at 0, 1, 2 and 4 in d_cosim driving the transistor chain to one sample each: the pins during the sample, the trim pins, cen and cswap low throughout, the settle time and the reading against its window | cosim_*.misses |
| flow | the kit's stock OpenROAD flow at slow and fast | flow.* |

### Trim parts

Each trim part runs a search from reset, with a start, a trim_start and a
trim_load 50 us into it, which must be ignored, then a sequence, whose offset
read gives the residual, then a load of code −5. benches/trim_search_monitor.sv
follows every search with a successive approximation of its own, on the
signed code with a stride that halves at each decision where the RTL works
on the code plus 128 bit by bit, and fails on any difference. It checks each
trial code against the decisions before it, the pins and cswap of each
decision, the first decision of each search 200 us after its start, every
later one at least τ·ln(2N) at τ = 25.6 us after a move of N steps, cen high
for at least 1.2 us with the code and cswap held, the kept code against the
two ends, and the pins, cswap, cen and done after the search. The sequence
must hold the code on the trim pins. Three checks judge the part:

| check | flags a part when |
|---|---|
| residual | the offset read after the search is more than 1.5 steps from zero |
| range end | the kept code is −127 or +127 |
| end spread | c0 and c1 are further apart than the comparator's ±5 mV offset row allows, 10 mV plus 4 steps |

Steps and time constants at the pins are those of typ (0.222 mV, 15.9 us),
slow (0.189 mV, 25.6 us) and fast (0.260 mV, 9.46 us). A good part must pass
all three checks and a bad part must be flagged by its own. Every part runs
at CLOCK_HZ, and the first three also at 100 MHz (FAST_CLOCK_HZ, 0 leaves
them out), where a read of dec soon after cen would find the comparator
undecided. `make sequencer-check` at commit cdf82d2 gave:

| part | steps, τ | V_os, V_c | noise, ripple at rise / fall | c0, c1, code | residual | flagged |
|---|---|---|---|---|---|---|
| threshold_plus_5mv | typ | +2.5, +5 mV | 0.05 mV, ±0.16 mV | 10, −33, −11 | +0.26 step | none |
| threshold_minus_5mv | slow | −4.1, −5 mV | 0.05 mV, ∓0.16 mV | −4, 47, 22 | +0.31 step | none |
| ripple | fast | +1.3, +2 mV | 0.05 mV, ±0.5 mV | 0, −11, −5 | 0.00 step | none |
| offset_near_top | typ | −26.7, +1 mV | 0.05 mV, ±0.16 mV | 124, 116, 120 | −0.40 step | none |
| offset_near_bottom | slow | +22.4, −1 mV | 0.05 mV, ±0.16 mV | −125, −113, −119 | −0.40 step | none |
| dac_bit5_stuck (bit 5 held low) | typ | +9, +0.5 mV | 0.05 mV, 0 | −64, −64, −64 | −23.5 steps | residual |
| comparator_stuck_high (dec held high) | typ | +0.3, +1 mV | 0, 0 | −127, 127, 0 | +1.35 step | end spread |
| comparator_stuck_low (dec held low) | typ | −0.3, +1 mV | 0, 0 | 127, −127, 0 | −1.35 step | end spread |
| offset_beyond_top | typ | −35, +2 mV | 0.05 mV, 0 | 127, 127, 127 | −30.7 steps (−6.81 mV) | residual, range end |
| offset_beyond_bottom | fast | +40, −2 mV | 0.05 mV, 0 | −127, −127, −127 | +26.9 steps (+6.98 mV) | residual, range end |

The three parts at 100 MHz give the same codes as at 1 MHz. The ripple part
carries three times the chain's ripple, 1.9 steps at fast, which a crossed
search strobed on the same edge as the straight one would leave in the kept
code. With tests/cases/sequencer_dec_early.patch (dec taken from the
synchroniser three clocks after cen) the 1 MHz parts pass and the 100 MHz
parts fail, 51 failures in all (tests/sequencer_test.tcl). The bench takes
about 12 CPU-seconds, most of it in the 100 MHz parts.

### Trim search harness

benches/trim_search_tb.sv runs one search of the sequencer's RTL against the
model for the trim bench, at a 1 MHz clock, and takes its part from a file
named by `+parameters=FILE`, one `name value` a line:

| name | meaning |
|---|---|
| offset | outp − outn at code 0 in the offset read (V) |
| threshold | the comparator's threshold V_c at the pins (V) |
| noise | the comparator's noise, rms at the pins (V) |
| ripple_rise, ripple_fall | the ripple at the pins at a rising and at a falling edge of lo_i, against the cycle mean (V) |
| tau | the lowpass time constant (s) |
| seed | the seed of the comparator noise (integer) |
| dac CODE VALUE | the pin shift at CODE against code 0 (V), one line for each code from −127 to 127 but 0 |

`make trim-search` builds it into build/logic/trim_search_tb.vvp, and

    vvp -n build/logic/trim_search_tb.vvp +parameters=tests/cases/trim_search_part.txt

prints c0, c1, code (signed), decisions and search_us as `name = value`. It
stops with a non-zero exit status and without these lines on a missing
plusarg or file, a line that does not parse (a word for a number, a trailing
character, a value of 1 V or more, a code outside −127 to 127 or code 0), an
unknown or repeated name or code, a missing name or code, noise below 0, τ
outside 0 to 1 ms, a search that does not end within 10 ms, or any failure of
the search monitor. A search takes 0.3 CPU-seconds. tests/trim_search_test.tcl
checks the code of the sample part and of variants without noise against the
ends that the part's own table gives (3, −16 and −6 for the sample without
noise), and every refusal above, the last with
tests/cases/sequencer_search_endless.patch.

### Co-simulation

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

d_cosim runs Icarus through ngspice's shim (ivlng.so and ivlng.vpi), which
takes the first top-level module of the vvp file and walks its ports in their
declared order. The bits of every input go into the instance's first vector
and those of every output into its second (inouts into a third), port after
port, each vector port most significant bit first. Names play no part, so the
vectors of benches/sequencer_cosim.spice follow the declaration: clk rst_n
start trim_start trim_load trim_in[7:0] dec, then tshort tinj tq iq busy done
sample trim[7:0] cen cswap. Inputs start at 0. The deck holds trim_start,
trim_load and trim_in low from one 0 V source through the tester's
adc_bridge, reads dec from the net dec through the same bridge, and drives
the nets trim7 to trim0, cen and cswap through dac_bridges and 100 Ω. A
sample counts a miss when any of those ten pins rises above 0.1 V. Until the
chain's instance connects them, the ten nets end at their resistors and dec
floats, which ngspice accepts and reads as low: cosim_offset at typ read
0.0003 mV with every pin right and no miss (`signoff sim
signoff/noaquad.toml cosim_offset --corner typ` on the RTL and deck of
commit cdf82d2, about 2 minutes of wall time). A deck of the sequencer alone (not kept), with trim_start in
place of start and dec held high, showed the mapping: busy at 1.75 us, cen
first at 201.75 us and again 144 us later with the trim pins at −64, cswap at
793.75 us, and done at 1585.75 us with the code at 0, as the two searches
of a comparator stuck high give.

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
counters are at their widest. The SDC constrains a 10 ns clock, the fastest tester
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
as large as the clock period. On the routed design of the sequencer before
the search (25 flip-flops, 7 outputs) with the clock declared without its
source pin, OpenSTA counted 32 unconstrained endpoints (the data inputs of
the flip-flops and the outputs) and a worst slack of 1.0e39 ns, and with the
project's SDC none.

The clock tree is built with a buffer every 20 um (CTS_BUF_DISTANCE), which
puts one at each branch of the H-tree. At 100 um, as before the search, the
root buffer drove all 16 leaf buffers of the 57 flip-flops' tree, one
fanout violation against the Liberty limit of 8.

| figure | value |
|---|---|
| routing violations (detailed-route markers, antenna, slew, capacitance and fanout) | 0 |
| unconstrained endpoints | 0 |
| setup slack, slow / fast | 5.055 ns / 7.238 ns |
| hold slack, slow / fast | 0.286 ns / 0.121 ns |
| cells after the flow, without fill | 596, of which 57 flip-flops (sg13g2_dfrbpq_1) and 31 clock buffers |
| cell area | 8872 um² |
| die | 193.28 × 193.28 um (37 355 um²), 30% core utilization |

The violations, unconstrained endpoints and slacks come from `signoff sim
signoff/noaquad.toml flow --corner typ`, which runs `tclsh flow/run.tcl`, at
commit cdf82d2 (5.5 minutes of wall time, 7.0 minutes of CPU on two cores,
beside other runs on the machine). The cells, the area and the die come
from the same run's build/flow, and a run of `make flow` on the same RTL and
configuration gave the same figures. The search took the cells from 166 (25
flip-flops) to 596 and the setup slack at slow from 6.782 to 5.055 ns.
