// gustia front end

module frontend_model (
  input  logic                        clk,
  input  logic                        settle,
  input  real                         dt,
  input  frontend_pkg::model_params_t p,
  input  logic [31:0]                 seed,
  input  real                         vd0,
  input  real                         i_pd,
  output real                         v_out,
  output real                         vd
);
  real i_noise;
  real i_inj;
  real i_eff;
  real v_tia;

  // input current after the injection pair
  assign i_eff = i_pd + i_noise - i_inj;

  noise_source noise (
    .clk, .settle, .seed, .rms(p.noise_rms), .i_noise
  );

  tia_pair_model tia_pair (
    .clk, .settle, .dt, .z0(p.tia_z0), .f0(p.tia_f0), .q(p.tia_q), .i_eff, .v_tia
  );

  postamp_model postamp (
    .clk, .settle, .dt, .gain(p.pa_gain), .fp(p.pa_fp), .out_limit(p.out_limit), .v_tia, .v_out
  );

  offset_loop_model offset_loop (
    .clk, .settle, .dt, .ota_fp(p.ota_fp), .ota_gm(p.ota_gm), .ota_imax(p.ota_imax), .ota_go(p.ota_go),
    .cint(p.cint), .inj_gm(p.inj_gm), .inj_range(p.inj_range), .vd0, .v_out, .vd, .i_inj
  );

endmodule
