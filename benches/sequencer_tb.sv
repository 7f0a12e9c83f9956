`timescale 1ns / 1ps

module sequencer_tb #(
  parameter int unsigned CLOCK_HZ = 1_000_000,
  parameter int unsigned SETTLE_US = 200
);

  // the settling runs to the next whole clock
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam real SETTLE_NS = $ceil(SETTLE_US * 1.0e-6 * CLOCK_HZ - 1.0e-6) * PERIOD_NS;
  localparam int STEPS = 6;

  // pins {tshort, tinj, tq, iq} of each step, in order
  function automatic logic [3:0] step_pins(input int step);
    case (step)
      0: return 4'b1000;
      1: return 4'b1100;
      2: return 4'b1101;
      3: return 4'b0100;
      4: return 4'b0111;
      default: return 4'b0110;
    endcase
  endfunction

  // Tester windows at 18 dB (code 11), on outp - outn in volts. The two
  // injections are judged after the part's own offset read is taken off,
  // every other step as read. The chain gain there is (2/pi)*8 = 5.09, so
  // the offset row's 3 mV input-referred limit reads 15.3 mV. A held LO
  // passes the 20 mV DC step at 8 x 20 mV = 160 mV, and a full injection
  // reads the same less the IF's filtering. The near-zero window is a
  // quarter of those 160 mV, which leaves a good part its largest offset and
  // 25 mV more.
  //
  // The injection window is set from the transistor chain's readings, which
  // follow the rppd sheet resistance of the test reference: 154.2 mV at typ,
  // 168.1 mV at slow and 140.2 mV at fast (test_inject, no mismatch), with
  // sigma 1.56 mV over 8 mismatch samples at typ (1.0%). Each edge is the
  // extreme corner less or plus 4 sigma, scaled to that corner, and 5% of
  // the reading as margin for later changes to the chain: 140.2 - 5.6 - 7.0 = 127.6
  // and 168.1 + 6.7 + 8.4 = 183.2, rounded out to 125 and 185 mV. The
  // window holds every reading that the test_inject rows accept (±15% of the
  // expected 151.9 to 155.6 mV, 129.1 to 178.9 mV), and it still rejects a
  // chain that reads at 12 dB (half) or with a lost harmonic response.
  localparam real CHAIN_GAIN = 2.0 / 3.14159265358979 * 8.0;
  localparam real OFFSET_LIMIT = 3.0e-3 * CHAIN_GAIN;
  localparam real NEAR_ZERO = 40.0e-3;
  localparam real INJECTION_LOW = 125.0e-3;
  localparam real INJECTION_HIGH = 185.0e-3;

  function automatic real window_low(input int step);
    case (step)
      0: return -OFFSET_LIMIT;
      3, 4: return INJECTION_LOW;
      default: return -NEAR_ZERO;
    endcase
  endfunction

  function automatic real window_high(input int step);
    case (step)
      0: return OFFSET_LIMIT;
      3, 4: return INJECTION_HIGH;
      default: return NEAR_ZERO;
    endcase
  endfunction

  // parts: three good ones, then the bad ones and the step that must fail each
  localparam int PARTS = 9;
  function automatic string part_name(input int part);
    case (part)
      0: return "good";
      1: return "good_low";
      2: return "good_high";
      3: return "lo_i_stopped";
      4: return "lo_q_dead";
      5: return "tq_stuck";
      6: return "offset_high";
      7: return "inject_low";
      default: return "inject_high";
    endcase
  endfunction

  function automatic int must_fail(input int part);
    case (part)
      3: return 1;
      4: return 2;
      5: return 4;
      6: return 0;
      7: return 3;
      8: return 3;
      default: return -1;
    endcase
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic tshort, tinj, tq, iq, busy, done, sample;

  noaquad_sequencer #(.CLOCK_HZ(CLOCK_HZ), .SETTLE_US(SETTLE_US)) dut (
    .clk(clk), .rst_n(rst_n), .start(start),
    .tshort(tshort), .tinj(tinj), .tq(tq), .iq(iq), .busy(busy), .done(done), .sample(sample)
  );

  // tester clock, rising a quarter period into each LO cycle
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // LO as in benches/fixture.spice: lo_i high for the half period centred on
  // each whole microsecond, lo_q a quarter period earlier
  logic lo_i = 1'b0;
  logic lo_q = 1'b0;
  initial begin
    #750;
    forever begin
      lo_i = ~lo_i;
      #500;
    end
  end
  initial begin
    #500;
    forever begin
      lo_q = ~lo_q;
      #500;
    end
  end

  // parts at 18 dB with the input source at rest
  real amp = 0.0;
  real phase = 0.0;
  real vout [PARTS];
  real offset_read [PARTS];

  noaquad_model part_good (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[0])
  );

  // inside every window: offset just under its limit, slow, and an injection
  // reading of 128 mV, 3 mV over the window's floor
  noaquad_model #(.V_OUT0(-0.95 * 3.0e-3 * CHAIN_GAIN), .TAU(25.7e-6), .K_INJ(0.8), .K_INJ_Q(0.1)) part_good_low (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[1])
  );

  // inside every window: offset just under its limit the other way, and a
  // reference 14% high that reads 182.4 mV, 2.6 mV under the ceiling
  noaquad_model #(.V_OUT0(0.95 * 3.0e-3 * CHAIN_GAIN), .TAU(25.7e-6), .V_INJ(22.8e-3)) part_good_high (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[2])
  );

  noaquad_model part_lo_i_stopped (
    .amp(amp), .phase(phase), .lo_i(1'b1), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[3])
  );

  noaquad_model part_lo_q_dead (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(1'b0), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[4])
  );

  // the Q injection switch never closes, so the I one injects instead
  noaquad_model part_tq_stuck (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(1'b0), .vout(vout[5])
  );

  noaquad_model #(.V_OUT0(1.05 * 3.0e-3 * CHAIN_GAIN)) part_offset_high (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[6])
  );

  // injection readings just outside the window: 120 mV and 188 mV
  noaquad_model #(.K_INJ(0.75)) part_inject_low (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[7])
  );

  noaquad_model #(.V_INJ(23.5e-3)) part_inject_high (
    .amp(amp), .phase(phase), .lo_i(lo_i), .lo_q(lo_q), .iq(iq), .g1(1'b1), .g0(1'b1),
    .tshort(tshort), .tinj(tinj), .tq(tq), .vout(vout[8])
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, message);
  endtask

  // every output known once reset has been applied
  always @(posedge clk)
    if ($realtime > PERIOD_NS && (^{tshort, tinj, tq, iq, busy, done, sample}) === 1'bx)
      fail("an output is unknown");

  // a step starts when its pins change, and its pins hold until its sample ends
  realtime step_start = 0.0;
  logic [3:0] pins_now;
  assign pins_now = {tshort, tinj, tq, iq};
  always @(pins_now) begin
    step_start = $realtime;
    if (sample)
      fail("pins changed during a sample");
  end

  int samples = 0;
  logic [STEPS-1:0] flagged [PARTS];

  always @(posedge sample) begin
    int step;
    realtime settled;
    step = samples;
    samples++;
    settled = $realtime - step_start;

    if (step >= STEPS) begin
      fail("a sample beyond the last step");
    end else begin
      if (pins_now !== step_pins(step))
        fail($sformatf("step %0d has pins %b, not %b", step, pins_now, step_pins(step)));
      if (!busy)
        fail($sformatf("step %0d samples while not busy", step));
      if (settled < 180.0e3 || settled < SETTLE_NS - 1.0 || settled > SETTLE_NS + 1.0)
        fail($sformatf("step %0d settles %0.3f us", step, settled / 1.0e3));

      // the tester strobes half a clock into the sample
      #(PERIOD_NS / 2.0);
      if (sample !== 1'b1)
        fail($sformatf("step %0d sample shorter than half a clock", step));
      for (int part = 0; part < PARTS; part++) begin
        real reading;
        if (step == 0)
          offset_read[part] = vout[part];
        reading = (step == 3 || step == 4) ? vout[part] - offset_read[part] : vout[part];
        flagged[part][step] = !(reading >= window_low(step) && reading <= window_high(step));
        $display("step %0d pins %b part %-12s reads %9.3f mV, window %8.3f to %8.3f mV%s", step, pins_now,
                 part_name(part), reading * 1.0e3, window_low(step) * 1.0e3, window_high(step) * 1.0e3,
                 flagged[part][step] ? "  out" : "");
      end
      #(PERIOD_NS / 2.0 - 1.0);
      if (sample !== 1'b1)
        fail($sformatf("step %0d sample shorter than one clock", step));
      #2.0;
      if (sample !== 1'b0)
        fail($sformatf("step %0d sample longer than one clock", step));
    end
  end

  // verdict on the parts once a sequence is through
  task automatic judge_parts();
    for (int part = 0; part < PARTS; part++) begin
      if (must_fail(part) < 0 && flagged[part] != '0)
        fail($sformatf("good part %s fails steps %b", part_name(part), flagged[part]));
      if (must_fail(part) >= 0 && !flagged[part][must_fail(part)])
        fail($sformatf("bad part %s passes step %0d", part_name(part), must_fail(part)));
    end
  endtask

  task automatic run_sequence(input int pass);
    samples = 0;
    foreach (flagged[part])
      flagged[part] = '0;

    // start for one clock
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0)
      fail($sformatf("sequence %0d: busy %b done %b after start", pass, busy, done));

    // a start while busy is ignored
    if (pass == 1) begin
      #(100.0e3);
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
    end

    fork
      begin
        @(negedge busy);
      end
      begin
        #(STEPS * (SETTLE_NS + 10.0 * PERIOD_NS));
        fail($sformatf("sequence %0d: busy never fell", pass));
      end
    join_any
    disable fork;

    @(negedge clk);
    if (samples != STEPS)
      fail($sformatf("sequence %0d: %0d samples, not %0d", pass, samples, STEPS));
    if (done !== 1'b1 || sample !== 1'b0 || pins_now !== 4'b0000)
      fail($sformatf("sequence %0d: done %b sample %b pins %b after the last step", pass, done, sample, pins_now));
    judge_parts();

    // done holds, and nothing moves, until the next start
    repeat (20) @(negedge clk);
    if (done !== 1'b1 || busy !== 1'b0 || samples != STEPS || pins_now !== 4'b0000)
      fail($sformatf("sequence %0d: idle moved", pass));
  endtask

  initial begin
    foreach (flagged[part])
      flagged[part] = '0;

    // reset, then idle with every pin low
    #(3.3 * PERIOD_NS);
    if ({tshort, tinj, tq, iq, busy, done, sample} !== 7'b0)
      fail("outputs not low in reset");
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    if ({tshort, tinj, tq, iq, busy, done, sample} !== 7'b0 || samples != 0)
      fail("outputs not low in idle");

    run_sequence(1);
    run_sequence(2);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
