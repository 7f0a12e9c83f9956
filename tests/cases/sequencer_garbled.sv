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
