`timescale 1ns / 1ps

module noaquad_sequencer #(
  parameter int unsigned CLOCK_HZ = 1_000_000,
  parameter int unsigned SETTLE_US = 200,
  parameter int unsigned FIRST_STEP = 0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  output logic tshort,
  output logic tinj,
  output logic tq,
  output logic iq,
  output logic busy,
  output logic done,
  output logic sample
);

  localparam int unsigned LAST_STEP = 5;

  // rounded up, so that the settling time is never shorter than SETTLE_US
  localparam longint unsigned SETTLE_CYCLES = (longint'(CLOCK_HZ) * SETTLE_US + 999_999) / 1_000_000;
  localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES);

  // seven lowpass time constants at the slow corner
  if (SETTLE_US < 180) begin : settle_check
    $error("SETTLE_US must be at least 180");
  end
  if (FIRST_STEP > LAST_STEP) begin : first_step_check
    $error("FIRST_STEP must be 0 to 5");
  end

  // test pins of each step as {tshort, tinj, tq, iq}
  function automatic logic [3:0] step_pins(input logic [2:0] step);
    case (step)
      3'd0: step_pins = 4'b1000;  // offset read
      3'd1: step_pins = 4'b1100;  // DC step, I
      3'd2: step_pins = 4'b1101;  // DC step, Q
      3'd3: step_pins = 4'b0100;  // I injection
      3'd4: step_pins = 4'b0111;  // Q injection
      3'd5: step_pins = 4'b0110;  // Q injection, I read
      default: step_pins = 4'b0000;
    endcase
  endfunction

  logic [2:0] step;
  logic [COUNT_BITS-1:0] count;

  // the pins come straight from flip-flops, so that they never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= '0;
      count <= '0;
      {tshort, tinj, tq, iq} <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      sample <= 1'b0;
    end else if (!busy) begin
      if (start) begin
        step <= 3'(FIRST_STEP);
        count <= '0;
        {tshort, tinj, tq, iq} <= step_pins(3'(FIRST_STEP));
        busy <= 1'b1;
        done <= 1'b0;
      end
    end else if (sample) begin
      sample <= 1'b0;
      count <= '0;
      if (step == 3'(LAST_STEP)) begin
        {tshort, tinj, tq, iq} <= '0;
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        step <= step + 3'd1;
        {tshort, tinj, tq, iq} <= step_pins(step + 3'd1);
      end
    end else if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
      sample <= 1'b1;
    end else begin
      count <= count + 1'b1;
    end
  end

endmodule
