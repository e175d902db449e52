// Testbench of the kitemirror model in the fixture of the transistor benches.

`timescale 1fs / 1fs

module kitemirror_tb;
  import kitemirror_pkg::*;

  // FIXTURE
  localparam real R_SOURCE = 50.0;  // a side, 100 ohm differential
  localparam real R_BOND = 1.0;
  localparam real L_BOND = 1.6e-9;
  localparam real R_LOAD = 50.0;
  localparam real C_LOAD = 10e-12;
  localparam real Z_REFERENCE = 100.0;

  // DEFAULTS
  localparam real SETTLE = 30e-9;         // about 30 time constants of the Cc-Rg high pass
  localparam longint PERIODS = 20;
  localparam longint PERIODS_MAX = 9000;  // keeps periods times FS_PER_S within 64 bits
  localparam longint FS_PER_S = 1000000000000000;
  localparam int SAMPLES_PER_CYCLE = 16;  // of the highest frequency projected

  real inp, inn, inp_i, inn_i, outp, outn, outp_i, outn_i, iref, vdd;
  logic range_hi;

  kitemirror dut (
      .inp(inp), .inn(inn), .inp_i(inp_i), .inn_i(inn_i),
      .outp(outp), .outn(outn), .outp_i(outp_i), .outn_i(outn_i),
      .range_hi(range_hi), .iref(iref), .vdd(vdd)
  );

  // PLUSARGS
  function automatic bit given(string name);
    string text;
    return $value$plusargs({name, "=%s"}, text);
  endfunction

  function automatic real real_arg(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "kitemirror_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic longint count_arg(string name, longint fallback);
    real value;
    value = real_arg(name, fallback);
    if (value < 0 || value != $floor(value) || value > 1e12)
      $fatal(1, "kitemirror_tb: +%s=%g is not a whole number from 0 to 1e12", name, value);
    return longint'(value);
  endfunction

  function automatic longint gcd(longint a, longint b);
    longint rest;
    while (b != 0) begin
      rest = a % b;
      a = b;
      b = rest;
    end
    return a;
  endfunction

  // SETUP
  localparam int F1 = 0, F2 = 1, IM3_LOW = 2, IM3_HIGH = 3;  // projected frequencies

  bit source_drive, two_tones, blocker;
  int tones;
  longint noise_steps, settle, window, total;
  real frequency [4];
  real tone_dbm [2];
  real emf_peak [2];   // open circuit, differential
  real emf;            // of the present step
  real drive_peak;     // current drive, differential

  initial begin
    string drive;
    longint range, f1_hz, f2_hz, common_hz, periods;

    range = count_arg("range", 1);
    if (range > 1) $fatal(1, "kitemirror_tb: +range=%0d is neither 0 nor 1", range);
    range_hi = range[0];
    iref = real_arg("iref", 100e-6);
    vdd = real_arg("vdd", 1.2);

    noise_steps = count_arg("dump_noise", 0);
    if (noise_steps > 0) begin
      total = noise_steps;
    end else begin
      if (!$value$plusargs("drive=%s", drive)) drive = "source";
      if (drive != "source" && drive != "current") $fatal(1, "kitemirror_tb: +drive=%s is neither source nor current", drive);
      source_drive = drive == "source";

      if (!given("f1")) $fatal(1, "kitemirror_tb: no tone, give +f1=HZ");
      f1_hz = count_arg("f1", 0);
      if (f1_hz == 0) $fatal(1, "kitemirror_tb: +f1 must be positive");
      two_tones = given("f2");
      f2_hz = count_arg("f2", f1_hz);
      if (two_tones && f2_hz <= f1_hz) $fatal(1, "kitemirror_tb: +f2 must lie above f1");
      // From 2 f1 up, the low IM3 product is not a positive frequency, so f2 is only a blocker.
      blocker = two_tones && f2_hz >= 2 * f1_hz;
      tones = blocker ? 2 : two_tones ? 4 : 1;
      frequency = '{f1_hz, f2_hz, 2 * f1_hz - f2_hz, 2 * f2_hz - f1_hz};

      if (source_drive) begin
        if (!given("p1")) $fatal(1, "kitemirror_tb: source drive needs +p1=DBM");
        tone_dbm[0] = real_arg("p1", 0);
        tone_dbm[1] = real_arg("p2", tone_dbm[0]);
        foreach (emf_peak[tone]) emf_peak[tone] = $sqrt(8.0 * Z_REFERENCE * 1e-3 * 10.0 ** (tone_dbm[tone] / 10.0));
        if (!two_tones) emf_peak[1] = 0.0;
        emf = emf_peak[0] + emf_peak[1];
      end else begin
        if (two_tones) $fatal(1, "kitemirror_tb: current drive takes one tone");
        if (!given("i1")) $fatal(1, "kitemirror_tb: current drive needs +i1=AMPS");
        drive_peak = real_arg("i1", 0);
        inp_i = drive_peak;
        inn_i = -drive_peak;
      end

      // The window holds whole periods of every projected frequency and whole steps.
      common_hz = two_tones ? gcd(f1_hz, f2_hz) : f1_hz;
      periods = count_arg("periods", PERIODS);
      if (periods == 0 || periods > PERIODS_MAX) $fatal(1, "kitemirror_tb: +periods must lie from 1 to %0d", PERIODS_MAX);
      if (periods * FS_PER_S % (common_hz * DT_FS) != 0)
        $fatal(1, "kitemirror_tb: %0d periods of %0d Hz are not a whole number of %0d fs steps", periods, common_hz, DT_FS);
      window = periods * FS_PER_S / (common_hz * DT_FS);
      if (frequency[blocker ? F2 : two_tones ? IM3_HIGH : F1] * DT * SAMPLES_PER_CYCLE > 1.0)
        $fatal(1, "kitemirror_tb: fewer than %0d steps a cycle", SAMPLES_PER_CYCLE);
      settle = count_arg("settle", longint'(SETTLE / DT));
      total = settle + window;
    end
  end

  // LOADS
  // 50 ohm in series with 10 pF from each output pin to ground
  real load_p, load_n;  // capacitor voltages

  assign outp_i = (load_p - outp) / R_LOAD;
  assign outn_i = (load_n - outn) / R_LOAD;

  // PROJECTION
  // Each sum becomes the complex amplitude 2/N sum x exp(-j w t) over the window of N steps.
  localparam int V_PIN = 0, I_PIN = 1, I_LOAD = 2, V_SOURCE = 3;  // differential signals

  real sum_re [4][4];  // [signal][frequency]
  real sum_im [4][4];
  real noise_sum, noise_squares;

  function automatic real magnitude(int signal, int tone);
    return 2.0 / window * $sqrt(sum_re[signal][tone] ** 2 + sum_im[signal][tone] ** 2);
  endfunction

  function automatic real nonzero(int signal, int tone);
    if (magnitude(signal, tone) == 0.0)
      $fatal(1, "kitemirror_tb: signal %0d is exactly 0 at %0.0f Hz", signal, frequency[tone]);
    return magnitude(signal, tone);
  endfunction

  function automatic real phase_deg(int signal, int reference, int tone);  // of signal over reference
    real re, im;
    re = sum_re[signal][tone] * sum_re[reference][tone] + sum_im[signal][tone] * sum_im[reference][tone];
    im = sum_im[signal][tone] * sum_re[reference][tone] - sum_re[signal][tone] * sum_im[reference][tone];
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // REPORT
  task automatic report();
    real z_re, z_im, z_phase, low_dbm, high_dbm, low_v, high_v;

    $display("steps = %0d", total);
    if (noise_steps > 0) begin
      $display("noise_density = %.9g", 2.0 * DT * (noise_squares / noise_steps - (noise_sum / noise_steps) ** 2));
      $display("noise_mean = %.9g", noise_sum / noise_steps);
      return;
    end

    $display("gm_ms = %.9g", 1e3 * magnitude(I_LOAD, F1) / nonzero(V_PIN, F1));
    $display("gm_phase_deg = %.9g", phase_deg(I_LOAD, V_PIN, F1));
    $display("zin_ohm = %.9g", magnitude(V_PIN, F1) / nonzero(I_PIN, F1));
    $display("zin_phase_deg = %.9g", phase_deg(V_PIN, I_PIN, F1));

    if (source_drive) begin
      // impedance at the source side of the bond wires
      z_phase = phase_deg(V_SOURCE, I_PIN, F1) * PI / 180.0;
      z_re = magnitude(V_SOURCE, F1) / nonzero(I_PIN, F1) * $cos(z_phase);
      z_im = magnitude(V_SOURCE, F1) / nonzero(I_PIN, F1) * $sin(z_phase);
      $display("s11_db = %.9g", 10.0 * $log10(((z_re - Z_REFERENCE) ** 2 + z_im ** 2) / ((z_re + Z_REFERENCE) ** 2 + z_im ** 2)));
    end

    if (two_tones && !blocker) begin
      // each side refers its IM3 to the fundamental next to it
      low_dbm = tone_dbm[0] + 10.0 * $log10(magnitude(I_LOAD, F1) / nonzero(I_LOAD, IM3_LOW));
      high_dbm = tone_dbm[1] + 10.0 * $log10(magnitude(I_LOAD, F2) / nonzero(I_LOAD, IM3_HIGH));
      low_v = $sqrt(magnitude(V_PIN, F1) * magnitude(V_PIN, F2) * magnitude(I_LOAD, F1) / magnitude(I_LOAD, IM3_LOW));
      high_v = $sqrt(magnitude(V_PIN, F1) * magnitude(V_PIN, F2) * magnitude(I_LOAD, F2) / magnitude(I_LOAD, IM3_HIGH));
      $display("iip3_dbm = %.9g", low_dbm < high_dbm ? low_dbm : high_dbm);
      $display("iip3_low_side_dbm = %.9g", low_dbm);
      $display("iip3_high_side_dbm = %.9g", high_dbm);
      $display("iip3_vpin = %.9g", low_v < high_v ? low_v : high_v);
    end
  endtask

  // STEP
  // Every state here is updated from the previous step's values, as in the model. The bond wires
  // see the pin voltages of the previous step, held over the step.
  longint step;

  always #(DT_FS) begin : advance
    real v_pin, i_pin, i_load, v_source, angle, cosine, sine, emf_next, time_next;

    // samples of the present step
    v_pin = inp - inn;
    i_pin = (inp_i - inn_i) / 2.0;
    i_load = outn_i - outp_i;
    v_source = emf - R_SOURCE * (inp_i - inn_i);

    if (noise_steps > 0) begin
      noise_sum += dut.noise;
      noise_squares += dut.noise ** 2;
    end else if (step >= settle) begin
      for (int tone = 0; tone < tones; tone++) begin
        angle = 2.0 * PI * frequency[tone] * ((step - settle) * DT);
        cosine = $cos(angle);
        sine = $sin(angle);
        sum_re[V_PIN][tone] += v_pin * cosine;
        sum_im[V_PIN][tone] -= v_pin * sine;
        sum_re[I_PIN][tone] += i_pin * cosine;
        sum_im[I_PIN][tone] -= i_pin * sine;
        sum_re[I_LOAD][tone] += i_load * cosine;
        sum_im[I_LOAD][tone] -= i_load * sine;
        sum_re[V_SOURCE][tone] += v_source * cosine;
        sum_im[V_SOURCE][tone] -= v_source * sine;
      end
    end

    // bond wires, L di/dt = +/-emf/2 - (R_SOURCE + R_BOND) i - v_pin
    time_next = (step + 1) * DT;
    if (source_drive) begin
      emf_next = emf_peak[0] * $cos(2.0 * PI * frequency[F1] * time_next)
               + emf_peak[1] * $cos(2.0 * PI * frequency[F2] * time_next);
      inp_i <= (inp_i * (2.0 * L_BOND - (R_SOURCE + R_BOND) * DT) + DT * (emf + emf_next) / 2.0 - 2.0 * DT * inp)
               / (2.0 * L_BOND + (R_SOURCE + R_BOND) * DT);
      inn_i <= (inn_i * (2.0 * L_BOND - (R_SOURCE + R_BOND) * DT) - DT * (emf + emf_next) / 2.0 - 2.0 * DT * inn)
               / (2.0 * L_BOND + (R_SOURCE + R_BOND) * DT);
      emf <= emf_next;
    end else if (noise_steps == 0) begin
      inp_i <= drive_peak * $cos(2.0 * PI * frequency[F1] * time_next);
      inn_i <= -drive_peak * $cos(2.0 * PI * frequency[F1] * time_next);
    end

    // load capacitors, C dv/dt = (v_out - v) / R
    load_p <= (load_p * (2.0 * C_LOAD * R_LOAD - DT) + 2.0 * DT * outp) / (2.0 * C_LOAD * R_LOAD + DT);
    load_n <= (load_n * (2.0 * C_LOAD * R_LOAD - DT) + 2.0 * DT * outn) / (2.0 * C_LOAD * R_LOAD + DT);

    step <= step + 1;
    if (step + 1 == total) begin
      report();
      $finish;
    end
  end

endmodule
