// ============================================================================
// nasbiquad_loop_model.sv  behavioural replica integrator and comparator
// ============================================================================

`timescale 1ns / 1ps

module nasbiquad_loop_model (
  input  logic       clk,
  input  logic [4:0] code,
  input  logic       int_rst,
  input  logic       ph1,
  input  logic       ph2,
  input  logic       strobe,
  input  real        true_code,
  output logic       cmp
);

  // --------------------------------------------------------------------------
  // Replica integrator
  // --------------------------------------------------------------------------

  // Gm in DAC units is 24 + code, and the charge on Cr grows by Gm every
  // clock cycle in which ph1 or ph2 is asserted. A wrong phase length or a
  // missing reset therefore moves the answer, as it would on the replica.
  localparam real PHASE_TOTAL_CYCLES  = 32.0;
  localparam real DAC_OFFSET_UNITS    = 24.0;
  localparam real COMPARATOR_DELAY_NS = 200.0;

  real charge = 0.0;
  real threshold;

  assign threshold = (DAC_OFFSET_UNITS + true_code) * PHASE_TOTAL_CYCLES;

  always @(posedge clk) begin
    if (int_rst)
      charge = 0.0;
    else if (ph1 || ph2)
      charge = charge + DAC_OFFSET_UNITS + real'(code);
  end

  // --------------------------------------------------------------------------
  // Comparator and SR latch
  // --------------------------------------------------------------------------

  // cmp high means VC stayed at or above VTH, so the trial Gm is at or
  // below the target and the bit is kept
  initial cmp = 1'b0;

  logic decision;

  always @(posedge strobe) begin
    decision = (charge <= threshold);
    #(COMPARATOR_DELAY_NS);
    cmp = decision;
  end

endmodule
