// TIA pair

module tia_pair_model (
  input  logic clk,
  input  logic settle,
  input  real  dt,
  input  real  z0,
  input  real  f0,
  input  real  q,
  input  real  i_eff,
  output real  v_tia
);
  import frontend_pkg::*;

  // Second-order low-pass z0 w0^2 / (s^2 + s w0/q + w0^2) as the states v_tia and rate = v_tia' / w0,
  // stepped with its exact zero-order-hold update, so any q and any dt are exact for a held input.
  real rate;
  real p11, p12, p22;

  // find exp(A dt) from the damping alpha and the ringing frequency beta
  task automatic set_coefficients();
    real w0, alpha, beta2, beta, decay_cos, decay_sin, grow, fall;
    w0 = 2 * PI * f0;
    alpha = w0 / (2 * q);
    beta2 = w0 * w0 - alpha * alpha;
    if (beta2 > 0) begin
      beta = $sqrt(beta2);
      decay_cos = $exp(-alpha * dt) * $cos(beta * dt);
      decay_sin = $exp(-alpha * dt) * $sin(beta * dt) / beta;
    end else begin
      // Combine the exponentials of the overdamped case before they can overflow at large alpha * dt.
      beta = $sqrt(-beta2);
      grow = $exp((beta - alpha) * dt);
      fall = $exp(-(beta + alpha) * dt);
      decay_cos = (grow + fall) / 2;
      decay_sin = beta * dt < 1e-8 ? dt * grow : (grow - fall) / (2 * beta);
    end
    p11 = decay_cos + alpha * decay_sin;
    p12 = w0 * decay_sin;
    p22 = decay_cos - alpha * decay_sin;
  endtask

  // settle to DC, then step
  always_ff @(posedge clk) begin
    if (settle) begin
      set_coefficients();
      v_tia <= z0 * i_eff;
      rate <= 0;
    end else begin
      v_tia <= v_tia + (1 - p11) * (z0 * i_eff - v_tia) + p12 * rate;
      rate <= p22 * rate + p12 * (z0 * i_eff - v_tia);
    end
  end

endmodule
