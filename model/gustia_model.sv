// Front-end model bench

module gustia_model;
  import frontend_pkg::*;

  localparam int SETTLE_STEPS = 8;

  typedef enum {ANY, NOT_NEGATIVE, POSITIVE} bound_t;

  logic clk = 0;
  logic settle = 1;
  real dt;
  model_params_t p;
  logic [31:0] seed;
  real vd0;
  real i_pd;
  real v_out;
  real vd;

  // run file values by name, and the PWL points
  real settings[string];
  real pwl_time[$];
  real pwl_current[$];
  int pwl_index = 0;

  frontend_model frontend (.clk, .settle, .dt, .p, .seed, .vd0, .i_pd, .v_out, .vd);

  // split a line at blanks
  function automatic void split(string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      bit blank = i == line.len() || line[i] inside {" ", "\t", "\n", "\r"};
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endfunction

  // accept a plain decimal or exponent form only, so that trailing garbage is never half read
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && text[i] inside {"+", "-"}) i++;
    while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && text[i] inside {"e", "E"}) begin
      i++;
      if (i < text.len() && text[i] inside {"+", "-"}) i++;
      while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_comment(string words[$]);
    return words.size() == 0 || words[0][0] == "#";
  endfunction

  // reject the infinity that an exponent such as 1e999 reads as
  function automatic bit is_finite(real value);
    return value - value == 0;
  endfunction

  // read name and value pairs
  task automatic read_run_file(string path);
    string line;
    string words[$];
    string known[$];
    int fd;
    int number = 0;
    split({"tia_z0 tia_f0 tia_q pa_gain pa_fp out_limit inj_gm inj_range ota_gm ota_imax ota_go ota_fp cint ",
           "noise_rms dt t_stop vd0 seed t_record t_sample"}, known);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gustia_model: cannot open run file '%s'", path);
    while ($fgets(line, fd) > 0) begin
      number++;
      split(line, words);
      if (is_comment(words)) continue;
      if (words.size() != 2)
        $fatal(1, "gustia_model: %s line %0d: expected 'name value', read '%s'", path, number, words[0]);
      if (known.find_first_index(name) with (name == words[0]).size() == 0)
        $fatal(1, "gustia_model: %s line %0d: unknown name '%s'", path, number, words[0]);
      if (settings.exists(words[0]))
        $fatal(1, "gustia_model: %s line %0d: '%s' is given twice", path, number, words[0]);
      if (!is_number(words[1]))
        $fatal(1, "gustia_model: %s line %0d: '%s' is not a number", path, number, words[1]);
      settings[words[0]] = words[1].atoreal();
    end
    $fclose(fd);
    foreach (known[i])
      if (!settings.exists(known[i])) $fatal(1, "gustia_model: %s: '%s' is missing", path, known[i]);
  endtask

  // read one setting and check its bound
  function automatic real setting(string name, bound_t bound);
    real value = settings[name];
    if (!is_finite(value)) $fatal(1, "gustia_model: %s must be finite, read %g", name, value);
    if (bound == POSITIVE && !(value > 0)) $fatal(1, "gustia_model: %s must be above 0, read %g", name, value);
    if (bound == NOT_NEGATIVE && value < 0) $fatal(1, "gustia_model: %s must not be negative, read %g", name, value);
    return value;
  endfunction

  // read rising time and current pairs
  task automatic read_pwl(string path);
    string line;
    string words[$];
    int fd;
    int number = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gustia_model: cannot open PWL file '%s'", path);
    while ($fgets(line, fd) > 0) begin
      number++;
      split(line, words);
      if (is_comment(words)) continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]) ||
          !is_finite(words[0].atoreal()) || !is_finite(words[1].atoreal()))
        $fatal(1, "gustia_model: %s line %0d: expected 'time current'", path, number);
      if (pwl_time.size() > 0 && words[0].atoreal() < pwl_time[$])
        $fatal(1, "gustia_model: %s line %0d: time falls", path, number);
      pwl_time.push_back(words[0].atoreal());
      pwl_current.push_back(words[1].atoreal());
    end
    $fclose(fd);
    if (pwl_time.size() == 0) $fatal(1, "gustia_model: %s holds no points", path);
  endtask

  // interpolate the photocurrent, for times that never fall
  function automatic real pwl_at(real t);
    real fraction;
    while (pwl_index + 1 < pwl_time.size() && pwl_time[pwl_index + 1] <= t) pwl_index++;
    if (t <= pwl_time[0]) return pwl_current[0];
    if (pwl_index + 1 == pwl_time.size()) return pwl_current[pwl_index];
    fraction = (t - pwl_time[pwl_index]) / (pwl_time[pwl_index + 1] - pwl_time[pwl_index]);
    return pwl_current[pwl_index] + fraction * (pwl_current[pwl_index + 1] - pwl_current[pwl_index]);
  endfunction

  // hold the input for half a step, then clock every block once
  task automatic step_clock();
    #1 clk = 1;
    #1 clk = 0;
  endtask

  initial begin
    string run_path, pwl_path, out_path;
    real t_stop, t_record, t_sample, seed_value;
    longint last_step, sample_step;
    longint samples;
    int out;

    // read the plusargs and both input files
    if (!$value$plusargs("run=%s", run_path)) $fatal(1, "gustia_model: +run=RUNFILE is missing");
    if (!$value$plusargs("pwl=%s", pwl_path)) $fatal(1, "gustia_model: +pwl=PWLFILE is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "gustia_model: +out=OUTFILE is missing");
    read_run_file(run_path);
    read_pwl(pwl_path);

    // check the settings
    p.tia_z0 = setting("tia_z0", NOT_NEGATIVE);
    p.tia_f0 = setting("tia_f0", POSITIVE);
    p.tia_q = setting("tia_q", POSITIVE);
    p.pa_gain = setting("pa_gain", NOT_NEGATIVE);
    p.pa_fp = setting("pa_fp", POSITIVE);
    p.out_limit = setting("out_limit", POSITIVE);
    p.inj_gm = setting("inj_gm", NOT_NEGATIVE);
    p.inj_range = setting("inj_range", POSITIVE);
    p.ota_gm = setting("ota_gm", NOT_NEGATIVE);
    p.ota_imax = setting("ota_imax", POSITIVE);
    p.ota_go = setting("ota_go", NOT_NEGATIVE);
    p.ota_fp = setting("ota_fp", POSITIVE);
    p.cint = setting("cint", POSITIVE);
    p.noise_rms = setting("noise_rms", NOT_NEGATIVE);
    dt = setting("dt", POSITIVE);
    t_stop = setting("t_stop", NOT_NEGATIVE);
    t_record = setting("t_record", NOT_NEGATIVE);
    t_sample = setting("t_sample", POSITIVE);
    seed_value = setting("seed", POSITIVE);
    vd0 = setting("vd0", ANY);
    if (seed_value != $floor(seed_value) || seed_value > 4294967295.0)
      $fatal(1, "gustia_model: seed must be a whole number from 1 to 4294967295, read %g", seed_value);
    if (t_sample < dt) $fatal(1, "gustia_model: t_sample %g is shorter than dt %g", t_sample, dt);
    if (t_record > t_stop) $fatal(1, "gustia_model: t_record %g is after t_stop %g", t_record, t_stop);
    seed = 32'(longint'(seed_value));
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "gustia_model: cannot write '%s'", out_path);

    // settle every block at the first input, with vd at vd0
    i_pd = pwl_at(0);
    repeat (SETTLE_STEPS) step_clock();
    settle = 0;

    // Step from t = 0 to t_stop, writing each sample at the step nearest its time, with that step's time.
    last_step = longint'(t_stop / dt);
    sample_step = longint'(t_record / dt);
    samples = 0;
    for (longint step = 0; step <= last_step; step++) begin
      i_pd = pwl_at(step * dt);
      while (sample_step <= step) begin
        $fdisplay(out, "%.9e %.9e %.9e %.9e", step * dt, v_out, vd, i_pd);
        samples++;
        sample_step = longint'((t_record + samples * t_sample) / dt);
      end
      step_clock();
    end
    $fclose(out);
    $display("gustia_model: %0d steps of %g s, %0d samples in %s", last_step + 1, dt, samples, out_path);
    $finish(0);
  end

endmodule
