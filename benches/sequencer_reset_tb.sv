`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic tshort, tinj, tq, iq, busy, done, sample;

  noaquad_sequencer dut (
    .clk(clk), .rst_n(rst_n), .start(start),
    .tshort(tshort), .tinj(tinj), .tq(tq), .iq(iq), .busy(busy), .done(done), .sample(sample)
  );

  always #500 clk = ~clk;

  // an output counts once if it is unknown at any check
  logic [6:0] unknown = '0;

  task automatic check();
    logic [6:0] outputs;
    outputs = {tshort, tinj, tq, iq, busy, done, sample};
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
  endtask

  initial begin
    // reset asserted before any clock edge, then a few edges with start unknown
    #10;
    rst_n = 1'b0;
    #1;
    check();
    #3200;
    check();

    // out of reset with start low
    start = 1'b0;
    #300;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check();

    $display("unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
