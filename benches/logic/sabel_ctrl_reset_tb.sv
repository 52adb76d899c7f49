`timescale 1ns / 1ps

// Reset test of sabel_ctrl: inputs unknown until reset, then every output bit must be known
// from 1 ns after rst_n falls, through reset, wake-up, a calibration and conversion
module sabel_ctrl_reset_tb;

  logic clk = 1'b0;
  logic en = 1'bx, cal = 1'bx, rst_n = 1'bx;
  wire comp_bit, dout, busy, half, int_rst, cq_en;
  wire [6:0] trim, code;

  sabel_ctrl dut (
      .clk, .en, .cal, .rst_n, .comp_bit,
      .dout, .busy, .trim, .code, .half, .int_rst, .cq_en
  );

  sabel_loop loop (
      .clk, .en, .int_rst, .cq_en, .half, .code, .comp_bit
  );

  always #500 clk = ~clk;

  logic [18:0] unknown = '0;
  logic [18:0] outputs;
  bit watching = 1'b0;
  int samples = 0;

  // every 50 ns, each output bit on its own, since a reduction would hide which
  always #50 begin
    if (watching) begin
      outputs = {dout, busy, trim, code, half, int_rst, cq_en};
      for (int k = 0; k < 19; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
          unknown[k] = 1'b1;
      samples++;
    end
  end

  int count;

  initial begin
    #2330;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    #3000;
    en = 1'b0;
    cal = 1'b0;
    @(negedge clk);
    #5;
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    #5;
    en = 1'b1;
    loop.offset = 0.7e-12;
    repeat (5) @(negedge clk);
    #5;
    cal = 1'b1;
    repeat (80) @(negedge clk);
    #5;
    cal = 1'b0;
    loop.cdiff = 0.2e-12;
    repeat (40) @(negedge clk);
    count = 0;
    for (int k = 0; k < 19; k++)
      count += unknown[k];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
