`timescale 1ns / 1ps

// Host around the loop model and the calibration logic, driven by a command file:
//   reset | enable | disable | noise SCALE | input CDIFF OFFSET | cal | run CYCLES
// Capacitances in farads. run prints the dout bits of each cycle, cal the trim it leaves.
// The fitted parameters come in as the macro SABEL_LOOP_PARAMS from sabel_loop_params.svh.

`include "sabel_loop_params.svh"

module sabel_host_tb;

  logic clk = 1'b1;
  logic en = 1'b0, cal = 1'b0, rst_n = 1'b0;
  wire comp_bit, dout, busy, half, int_rst, cq_en;
  wire [6:0] trim, code;

  sabel_loop #(`SABEL_LOOP_PARAMS) loop (
      .clk, .en, .int_rst, .cq_en, .half, .code, .comp_bit
  );

  sabel_ctrl ctrl (
      .clk, .en, .cal, .rst_n, .comp_bit,
      .dout, .busy, .trim, .code, .half, .int_rst, .cq_en
  );

  // clk falls on whole microseconds and rises half way
  always #500 clk = ~clk;

  task automatic falling_edges(input integer count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  // Icarus reads a word into a vector, not into a string
  logic [8*16-1:0] command;
  string file_name;
  integer file, found, cycles, limit;
  real value, second;

  initial begin
    if (!$value$plusargs("commands=%s", file_name)) begin
      $display("ERROR: no +commands=FILE");
      $finish(1);
    end
    file = $fopen(file_name, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", file_name);
      $finish(1);
    end
    falling_edges(1);

    while (!$feof(file)) begin
      found = $fscanf(file, "%s", command);
      if (found != 1)
        break;
      if (command == "reset") begin
        rst_n = 1'b0;
        falling_edges(2);
        rst_n = 1'b1;
      end else if (command == "enable")
        en = 1'b1;
      else if (command == "disable")
        en = 1'b0;
      else if (command == "noise") begin
        found = $fscanf(file, "%e", value);
        if (found != 1) begin
          $display("ERROR: noise needs a scale");
          $finish(1);
        end
        loop.noise_scale = value;
      end else if (command == "input") begin
        found = $fscanf(file, "%e %e", value, second);
        if (found != 2) begin
          $display("ERROR: input needs cdiff and offset");
          $finish(1);
        end
        loop.cdiff = value;
        loop.offset = second;
      end else if (command == "cal") begin
        cal = 1'b1;
        falling_edges(1);
        cal = 1'b0;
        limit = 200;
        falling_edges(2);
        while (busy && limit > 0) begin
          falling_edges(1);
          limit = limit - 1;
        end
        if (busy) begin
          $display("ERROR: the search did not end");
          $finish(1);
        end
        $display("trim %0d", $signed(trim));
      end else if (command == "run") begin
        found = $fscanf(file, "%d", cycles);
        if (found != 1 || $isunknown(cycles) || cycles < 1) begin
          $display("ERROR: run needs a number of cycles");
          $finish(1);
        end
        $write("bits ");
        repeat (cycles) begin
          falling_edges(1);
          $write("%b", dout);
        end
        $write("\n");
      end else begin
        $display("ERROR: unknown command %0s", command);
        $finish(1);
      end
    end
    $display("done");
    $finish;
  end

endmodule
