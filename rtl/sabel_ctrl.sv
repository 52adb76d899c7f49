`timescale 1ns / 1ps

// Calibration sequencer of the converter. A rising edge of cal starts a seven-step
// successive-approximation search of the DAC code, one step in eight cycles: the
// integrator is reset in the first, integrates the residual in the next six, and the
// comparator's decision, registered as dout, keeps or clears the trial bit at the end of
// the eighth. One more eight-cycle step then integrates with the kept code, with no half
// unit, so that the residual can be read from the integrator, and busy falls at its end.
// The result stays in trim until rst_n. While en is low the sequencer waits with the
// integrator held in reset, and a calibration that en interrupts runs again from its first
// step once the circuit has been awake for three cycles. An en low that starts and ends
// between two rising edges counts as a wake-up too.

module sabel_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cal,
    input  logic       rst_n,
    input  logic       comp_bit,
    output logic       dout,
    output logic       busy,
    output logic [6:0] trim,
    output logic [6:0] code,
    output logic       half,
    output logic       int_rst,
    output logic       cq_en
);

  localparam logic [6:0] MIDDLE = 7'b100_0000;

  logic [1:0] awake_cycles;
  logic       cal_last;
  logic       searching;
  logic       checking;
  logic [2:0] step;
  logic [2:0] cycle;
  logic [6:0] trial;
  logic       settling;
  logic       en_was_low;

  // Search control
  logic       request, awake, start, decide;
  logic [6:0] probe, kept;

  assign request = cal && !cal_last && !busy;
  assign awake = awake_cycles == 2'd3;
  assign start = en && awake && !searching && !checking && (busy || request);
  assign decide = (searching || checking) && cycle == 3'd7;
  assign probe = MIDDLE >> step;
  assign kept = dout ? trial : trial & ~probe;

  // Set at once while en or rst_n is low, cleared at the first rising edge with both high, so
  // the sequencer sees every en low however short.
  logic en_and_reset;
  assign en_and_reset = en && rst_n;

  always_ff @(posedge clk or negedge en_and_reset) begin
    if (!en_and_reset)
      en_was_low <= 1'b1;
    else
      en_was_low <= 1'b0;
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      awake_cycles <= 2'd0;
      // cal held high through reset is not a request; only a rising edge is
      cal_last <= 1'b1;
      busy <= 1'b0;
      searching <= 1'b0;
      checking <= 1'b0;
      step <= 3'd0;
      cycle <= 3'd0;
      trial <= 7'd0;
      trim <= 7'd0;
      settling <= 1'b0;
    end else begin
      cal_last <= cal;
      if (request)
        busy <= 1'b1;

      // A calibration cut short by en is dropped, so the next one starts from the top.
      if (!en) begin
        awake_cycles <= 2'd0;
        searching <= 1'b0;
        checking <= 1'b0;
        settling <= 1'b0;
      end else if (en_was_low) begin
        // the first rising edge after any en low: the first cycle awake
        awake_cycles <= 2'd1;
        searching <= 1'b0;
        checking <= 1'b0;
        settling <= 1'b0;
      end else begin
        if (!awake)
          awake_cycles <= awake_cycles + 2'd1;
        settling <= 1'b0;

        if (start) begin
          searching <= 1'b1;
          step <= 3'd0;
          cycle <= 3'd0;
          trial <= MIDDLE;
        end else if (searching) begin
          cycle <= cycle + 3'd1;
          if (decide) begin
            if (step == 3'd6) begin
              searching <= 1'b0;
              checking <= 1'b1;
              trim <= {~kept[6], kept[5:0]};
            end else begin
              step <= step + 3'd1;
              trial <= kept | (probe >> 1);
            end
          end
        end else if (checking) begin
          cycle <= cycle + 3'd1;
          if (decide) begin
            checking <= 1'b0;
            busy <= 1'b0;
            settling <= 1'b1;
          end
        end
      end
    end
  end

  // Bit register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      dout <= 1'b0;
    else if (en)
      dout <= comp_bit;
  end

  // Outputs
  assign code = searching ? {~trial[6], trial[5:0]} : trim;
  assign half = searching;
  assign cq_en = !searching && !checking;
  assign int_rst = !rst_n || !en || awake_cycles < 2'd2 || ((searching || checking) && cycle == 3'd0) ||
      settling;

endmodule
