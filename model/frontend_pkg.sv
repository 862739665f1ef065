// Front-end model types and helpers

package frontend_pkg;

  typedef struct {
    real tia_z0;
    real tia_f0;
    real tia_q;
    real pa_gain;
    real pa_fp;
    real out_limit;
    real inj_gm;
    real inj_range;
    real ota_gm;
    real ota_imax;
    real ota_go;
    real ota_fp;
    real cint;
    real noise_rms;
  } model_params_t;

  localparam real PI = 3.14159265358979323846;

  // tanh limiter with small-signal gain and ceiling
  function automatic real limit(real x, real gain, real ceiling);
    return ceiling * $tanh(gain * x / ceiling);
  endfunction

  // 1 - exp(-x), kept accurate for tiny x
  function automatic real one_minus_exp(real x);
    if (x < 1e-5) return x * (1 - x / 2 * (1 - x / 3));
    return 1 - $exp(-x);
  endfunction

endpackage
