`timescale 1ns / 1ps

// Real-number model of the converter's analog loop, cycle by cycle, for the calibration logic
// and for records too long for the transistors. At each falling clock edge (phase 2) the
// driven plates move and the integrator takes their charge through CI, less what the summing
// node keeps because the OTA's gain is finite and what phase 2 leaves unsettled; at each
// rising edge the comparator decides on the integrator output. x is the integrator output
// against vcom, in volts, with the sign for which the comparator gives a one.

module sabel_loop #(
    parameter real VDDA = 1.2,            // V
    parameter real CI = 5.0e-12,          // F
    parameter real CQ = 0.5e-12,          // F
    parameter real C_UNIT = 31.25e-15,    // F, DAC unit
    parameter real C_HALF = 15.6e-15,     // F, half unit of the search
    parameter real C_SUM = 5.5e-12,       // F, summing node less CI and the sensor
    parameter real GAIN_DB = 72.0,        // OTA gain at vcom
    parameter real GAIN_DB_SLOPE = 0.0,   // dB/V, odd part over the swing
    parameter real GAIN_DB_CURVE = 0.0,   // dB/V^2, even part over the swing
    parameter real UNSETTLED = 0.0,       // fraction of the phase-2 step left at its end
    parameter real COMP_OFFSET = 0.0,     // V, at the comparator input
    parameter real COMP_NOISE = 0.0,      // V rms, decision noise
    parameter real Q1_NOISE = 0.0,        // C rms, sampled at the end of phase 1
    parameter real Q2_NOISE = 0.0,        // C rms, sampled at the end of phase 2
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       en,
    input  logic       int_rst,
    input  logic       cq_en,
    input  logic       half,
    input  logic [6:0] code,
    output logic       comp_bit = 1'b0
);

  // Sensor, set by the bench: CS - CR as cdiff plus offset, and CS + CR with the stray of sense
  real cdiff = 0.0;
  real offset = 0.0;
  real c_sensor = 6.5e-12;
  real noise_scale = 1.0;

  real x = 0.0;
  logic bit_held = 1'b0;
  integer seed = SEED;

  function automatic real gain_at(input real v);
    return 10.0 ** ((GAIN_DB + GAIN_DB_SLOPE * v + GAIN_DB_CURVE * v * v) / 20.0);
  endfunction

  // Standard normal draw from the seeded generator
  function automatic real normal();
    integer draw;
    draw = $dist_normal(seed, 0, 1_000_000);
    return draw / 1.0e6;
  endfunction

  // Charge of the driven plates in one phase 2: CS - CR, the DAC code (bit 6 weighs -64
  // units), the half unit, and CQ like CR after a one, like CS after a zero
  function automatic real plate_charge();
    real q;
    q = cdiff + offset - $signed(code) * C_UNIT;
    if (half)
      q = q + C_HALF;
    if (cq_en)
      q = q + (bit_held ? -CQ : CQ);
    return q * VDDA;
  endfunction

  // Phase 2: CI takes the plates' charge, and the summing node, which moves by x/(A+1) from
  // where phase 1 left it, keeps C_SUM times that.
  always @(negedge clk) begin
    real gain, kept;
    if (!en || int_rst)
      x = 0.0;
    else begin
      gain = gain_at(x);
      kept = 1.0 + (C_SUM + c_sensor) / (CI * (gain + 1.0));
      x = (x + (1.0 - UNSETTLED) * plate_charge() / CI + noise_scale * (Q1_NOISE * normal() +
          Q2_NOISE * normal()) / CI) / kept;
    end
  end

  // Decision at the rising edge, which the front end's latch holds for the next phase 2
  always @(posedge clk) begin
    real seen;
    if (en) begin
      seen = x / (1.0 + 1.0 / gain_at(x)) - COMP_OFFSET + noise_scale * COMP_NOISE * normal();
      comp_bit = seen > 0.0;
      bit_held = comp_bit;
    end
  end

endmodule
