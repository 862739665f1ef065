// Post-amplifier

module postamp_model (
  input  logic clk,
  input  logic settle,
  input  real  dt,
  input  real  gain,
  input  real  fp,
  input  real  out_limit,
  input  real  v_tia,
  output real  v_out
);
  import frontend_pkg::*;

  real share;

  // limiting gain stage into the output pole, exact zero-order-hold update
  always_ff @(posedge clk) begin
    real v_pa;
    v_pa = limit(v_tia, gain, out_limit);
    if (settle) begin
      share <= one_minus_exp(2 * PI * fp * dt);
      v_out <= v_pa;
    end else begin
      v_out <= v_out + share * (v_pa - v_out);
    end
  end

endmodule
