// Real-number model of the kitemirror LNTA in differential small signal, at one fixed time step.

`timescale 1fs / 1fs

package kitemirror_pkg;

`ifndef KITEMIRROR_DT_FS
`define KITEMIRROR_DT_FS 500
`endif

  localparam int DT_FS = `KITEMIRROR_DT_FS;  // time step, fs
  localparam real DT = DT_FS * 1.0e-15;      // time step, s
  localparam real PI = 3.141592653589793;

  // NUMBERS
  // atoreal reads a valid prefix and drops the rest ("1.4e-3x" gives 1.4e-3), so every number
  // is checked against the plain decimal form before it is read.
  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len() && is_finite(text.atoreal());
  endfunction

  function automatic bit is_finite(real value);
    return value - value == 0.0;
  endfunction

endpackage


module kitemirror (
    output real inp, inn,        // pin voltages
    input  real inp_i, inn_i,    // current into the macro at each input pin
    output real outp, outn,
    input  real outp_i, outn_i,  // current into the macro at each output pin (the load draws -outp_i)
    input  logic range_hi,       // 1: both output branches
    input  real iref,            // reference current, A
    input  real vdd              // supply, V
);
  import kitemirror_pkg::*;

  localparam real IREF_MIN = 50e-6;  // A
  localparam real VDD_MIN = 1.0;     // V

  // PARAMETERS
  localparam int COUNT = 18;

  string names [COUNT];
  real values [COUNT];

  real c_pad, c_in, g_in;                          // input node, a side
  real av, f_int, av3;                             // gm_in and its load at int
  real k_cc, f_hp;                                 // Cc-Rg coupling
  real g2, g2_3, g3a, g3b, g3_3;                   // gm2 and gm3
  real c_out_hi, g_out_hi, c_out_lo, g_out_lo;     // output node, a side
  real noise_v;                                    // V/sqrt(Hz), differential

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  task automatic read_params(string file);
    int fd, line_number, position, index, fields;
    string line, name, text, extra;
    bit seen [COUNT];

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "kitemirror: cannot open the parameter file %s", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      position = 0;
      while (position < line.len() && line[position] != "#") position++;
      line = line.substr(0, position - 1);
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0) continue;
      if (fields == 1) $fatal(1, "kitemirror: %s:%0d: %s has no value", file, line_number, name);
      if (fields > 2) $fatal(1, "kitemirror: %s:%0d: text after the value of %s (%s)", file, line_number, name, extra);
      index = index_of(name);
      if (index < 0) $fatal(1, "kitemirror: %s:%0d: unknown parameter %s", file, line_number, name);
      if (seen[index]) $fatal(1, "kitemirror: %s:%0d: %s is given twice", file, line_number, name);
      if (!is_number(text)) $fatal(1, "kitemirror: %s:%0d: the value of %s (%s) is not a number", file, line_number, name, text);
      values[index] = text.atoreal();
      seen[index] = 1;
    end
    $fclose(fd);
    for (int missing = 0; missing < COUNT; missing++)
      if (!seen[missing]) $fatal(1, "kitemirror: %s: the parameter %s is missing", file, names[missing]);
  endtask

  // NOISE SOURCE
  // xorshift64 seeded through splitmix64, then Box-Muller, so that the sequence depends only on
  // the seed and never on the simulator's $random. Each pair of draws gives two samples.
  longint unsigned state;
  real spare;
  bit spare_ready;

  function automatic longint unsigned scramble(longint unsigned seed);
    longint unsigned z;
    z = seed + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return z == 0 ? 64'd1 : z;
  endfunction

  function real uniform();  // in (0, 1]
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return ((state >> 11) + 1) * 2.0 ** -53;
  endfunction

  function real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // SECTIONS
  // Each first-order section c dv/dt = i - g v takes one trapezoidal step, v_next = keep v + take i,
  // with i the mean over the step. The currents from outside (inp_i, outp_i) and the feedback
  // current i2 are those of the previous step, held over the step.
  real in_keep, in_take;            // input node
  real int_keep, int_take;          // pole at int, dv/dt = w (x - v)
  real hp_keep, hp_take;            // Cc-Rg high pass, dv/dt = dx/dt - w v
  real out_keep [2], out_take [2];  // output node, by range_hi

  task automatic trapezoid(input real c, input real g, output real keep, output real take);
    keep = (2.0 * c - g * DT) / (2.0 * c + g * DT);
    take = 2.0 * DT / (2.0 * c + g * DT);
  endtask

  // SETUP
  real noise_sigma;  // V, one sample a step
  real noise;        // e of the present step

  initial begin
    string file, text;
    real number, w_int, w_hp;
    longint unsigned seed;
    bit noise_on;

    names = '{"c_pad", "c_in", "g_in", "av", "f_int", "av3", "k_cc", "f_hp", "g2", "g2_3",
              "g3a", "g3b", "g3_3", "c_out_hi", "g_out_hi", "c_out_lo", "g_out_lo", "noise_v"};
    if (!$value$plusargs("params=%s", file)) $fatal(1, "kitemirror: no parameter file, give +params=FILE");
    read_params(file);
    c_pad = values[0];
    c_in = values[1];
    g_in = values[2];
    av = values[3];
    f_int = values[4];
    av3 = values[5];
    k_cc = values[6];
    f_hp = values[7];
    g2 = values[8];
    g2_3 = values[9];
    g3a = values[10];
    g3b = values[11];
    g3_3 = values[12];
    c_out_hi = values[13];
    g_out_hi = values[14];
    c_out_lo = values[15];
    g_out_lo = values[16];
    noise_v = values[17];
    if (c_pad + c_in <= 0 || c_out_hi <= 0 || c_out_lo <= 0 || f_int <= 0 || f_hp <= 0)
      $fatal(1, "kitemirror: %s: capacitances and frequencies must be positive", file);
    if (noise_v < 0) $fatal(1, "kitemirror: %s: noise_v must not be negative", file);

    w_int = 2.0 * PI * f_int;
    w_hp = 2.0 * PI * f_hp;
    trapezoid(c_pad + c_in, g_in, in_keep, in_take);
    trapezoid(1.0 / w_int, 1.0, int_keep, int_take);
    trapezoid(1.0 / w_hp, 1.0, hp_keep, hp_take);
    hp_take = hp_take / (w_hp * DT);  // it takes the change over the step, not the mean
    trapezoid(c_out_lo, g_out_lo, out_keep[0], out_take[0]);
    trapezoid(c_out_hi, g_out_hi, out_keep[1], out_take[1]);

    seed = 1;
    if ($value$plusargs("seed=%s", text)) begin
      number = is_number(text) ? text.atoreal() : -1.0;
      if (number < 0 || number != $floor(number) || number >= 2.0 ** 53)
        $fatal(1, "kitemirror: +seed=%s is not a whole number", text);
      seed = longint'(number);
    end
    noise_on = 1;
    if ($value$plusargs("noise=%s", text)) begin
      if (text != "0" && text != "1") $fatal(1, "kitemirror: +noise=%s is neither 0 nor 1", text);
      noise_on = text == "1";
    end
    state = scramble(seed);
    noise_sigma = noise_on ? noise_v * $sqrt(1.0 / (2.0 * DT)) : 0.0;
    noise = noise_sigma * gaussian();
  end

  // CUBIC STAGE
  // A compressive cubic turns back beyond 1/sqrt(3|c|). The stage holds its peak there instead, as
  // a saturating amplifier does, so that a strong blocker compresses the gain and never folds it.
  function automatic real cubic(input real value, input real c);
    real peak;
    if (c < 0.0) begin
      peak = 1.0 / $sqrt(-3.0 * c);
      if (value > peak) return 2.0 * peak / 3.0;
      if (value < -peak) return -2.0 * peak / 3.0;
    end
    return value + c * value * value * value;
  endfunction

  // STEP
  real x, v_int, v_g, i2, i3;
  bit on, high;

  always #(DT_FS) begin : step
    real inp_next, inn_next, noise_next, u_next, x_next, v_int_next, v_g_next, i2_next, i3_next, g3;

    high = range_hi === 1'b1;
    if (!high && range_hi !== 1'b0) $fatal(1, "kitemirror: range_hi is %b at %0t", range_hi, $time);
    on = iref >= IREF_MIN && vdd >= VDD_MIN;
    g3 = high ? g3a + g3b : g3a;

    // input nodes, gm2 drains out of each pin
    inp_next = in_keep * inp + in_take * (inp_i - i2 / 2.0);
    inn_next = in_keep * inn + in_take * (inn_i + i2 / 2.0);

    // gm_in, pole at int
    noise_next = noise_sigma == 0.0 ? 0.0 : noise_sigma * gaussian();
    u_next = inp_next - inn_next + noise_next;
    x_next = on ? av * cubic(u_next, av3) : 0.0;
    v_int_next = int_keep * v_int + int_take * (x + x_next) / 2.0;

    // Cc-Rg high pass
    v_g_next = hp_keep * v_g + hp_take * k_cc * (v_int_next - v_int);

    // gm2 and gm3
    i2_next = on ? g2 * cubic(v_g_next, g2_3) : 0.0;
    i3_next = on ? g3 * cubic(v_g_next, g3_3) : 0.0;

    // output nodes, gm3 drains into the loads
    outp <= out_keep[high] * outp + out_take[high] * ((i3 + i3_next) / 4.0 + outp_i);
    outn <= out_keep[high] * outn + out_take[high] * (-(i3 + i3_next) / 4.0 + outn_i);

    inp <= inp_next;
    inn <= inn_next;
    noise <= noise_next;
    x <= x_next;
    v_int <= v_int_next;
    v_g <= v_g_next;
    i2 <= i2_next;
    i3 <= i3_next;
  end

endmodule
