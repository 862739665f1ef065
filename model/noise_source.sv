// Seeded white Gaussian noise current

module noise_source (
  input  logic        clk,
  input  logic        settle,
  input  logic [31:0] seed,
  input  real         rms,
  output real         i_noise
);
  import frontend_pkg::*;

  // xorshift32 draws and Box-Muller pairs, the second value of each pair kept for the next step
  logic [31:0] state;
  real spare;
  logic have_spare;

  // scramble the seed so that neighbouring seeds start far apart (murmur3 finalizer, never zero for seed > 0)
  function automatic logic [31:0] scramble(logic [31:0] value);
    logic [31:0] mixed;
    mixed = value ^ (value >> 16);
    mixed = mixed * 32'h85ebca6b;
    mixed = mixed ^ (mixed >> 13);
    mixed = mixed * 32'hc2b2ae35;
    return mixed ^ (mixed >> 16);
  endfunction

  function automatic logic [31:0] xorshift(logic [31:0] value);
    logic [31:0] next;
    next = value ^ (value << 13);
    next = next ^ (next >> 17);
    return next ^ (next << 5);
  endfunction

  // draw one sample a step
  always_ff @(posedge clk) begin
    logic [31:0] first, second;
    real radius, angle;
    if (settle) begin
      state <= scramble(seed);
      have_spare <= 0;
      i_noise <= 0;
    end else if (have_spare) begin
      i_noise <= rms * spare;
      have_spare <= 0;
    end else begin
      first = xorshift(state);
      second = xorshift(first);
      radius = $sqrt(-2 * $ln(real'(first) / 4294967296.0));
      angle = 2 * PI * real'(second) / 4294967296.0;
      i_noise <= rms * radius * $cos(angle);
      spare <= radius * $sin(angle);
      have_spare <= 1;
      state <= second;
    end
  end

endmodule
