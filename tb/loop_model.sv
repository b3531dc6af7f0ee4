`timescale 1ns / 1ps

module loop_model (
  input  logic [5:0] code,
  input  logic       round,
  input  logic       strobe,
  input  real        quadrature_code,       // fractional code at which the error is zero
  input  real        step_deg,              // phase error per code step
  input  real        gain_mv_per_deg,
  input  real        detector_offset_mv,
  input  real        comparator_offset_mv,
  input  real        latch_delay_ns,        // strobe rise to comp valid
  input  logic       oscillating,           // low leaves det at its offset alone
  output logic       comp
);

  localparam real TIME_STEP_NS = 0.1;
  localparam real POLE_NS      = 5.0;

  real error_deg;
  real target_mv;
  real first_pole_mv;
  real second_pole_mv;
  real det_mv;
  real alpha;

  // PHASE ERROR
  // round moves the I-Q difference half a step toward a lower code
  always_comb error_deg = step_deg * (quadrature_code - (real'(code) - 0.5 * real'(round)));
  always_comb target_mv = oscillating ? gain_mv_per_deg * error_deg : 0.0;
  always_comb det_mv = detector_offset_mv + second_pole_mv;

  // DETECTOR LOW-PASS
  initial begin
    alpha          = 1.0 - $exp(-TIME_STEP_NS / POLE_NS);
    first_pole_mv  = 0.0;
    second_pole_mv = 0.0;
    forever begin
      #(TIME_STEP_NS);
      first_pole_mv  = first_pole_mv + alpha * (target_mv - first_pole_mv);
      second_pole_mv = second_pole_mv + alpha * (first_pole_mv - second_pole_mv);
    end
  end

  // COMPARATOR AND SR LATCH
  // det_p drives in_n, so comp is high when the error is negative
  initial comp = 1'b0;

  always @(posedge strobe)
    comp <= #(latch_delay_ns) ((-det_mv) - comparator_offset_mv > 0.0);

endmodule
