// Offset loop with its injection pair

module offset_loop_model (
  input  logic clk,
  input  logic settle,
  input  real  dt,
  input  real  ota_fp,
  input  real  ota_gm,
  input  real  ota_imax,
  input  real  ota_go,
  input  real  cint,
  input  real  inj_gm,
  input  real  inj_range,
  input  real  vd0,
  input  real  v_out,
  output real  vd,
  output real  i_inj
);
  import frontend_pkg::*;

  real v_f;
  real filter_share;
  real hold;
  real charge_gain;

  // Step the pre-filter and the leaky integrator with exact zero-order-hold updates, and the injection pair
  // with the new vd. The integrator's step gain falls back to dt / cint when ota_go is zero.
  always_ff @(posedge clk) begin
    real i_ota, vd_next;
    i_ota = limit(v_f, ota_gm, ota_imax);
    if (settle) begin
      filter_share <= one_minus_exp(2 * PI * ota_fp * dt);
      hold <= $exp(-ota_go * dt / cint);
      charge_gain <= ota_go > 0 ? one_minus_exp(ota_go * dt / cint) / ota_go : dt / cint;
      v_f <= v_out;
      vd_next = vd0;
    end else begin
      v_f <= v_f + filter_share * (v_out - v_f);
      vd_next = hold * vd + charge_gain * i_ota;
    end
    vd <= vd_next;
    i_inj <= limit(vd_next, inj_gm, inj_range);
  end

endmodule
