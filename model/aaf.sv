`timescale 1ns / 1fs
// Anti-aliasing prefilter: two unity-gain Sallen-Key lowpass sections, a (the higher Q) then b,
// stepped in continuous time by a fixed number of fourth-order Runge-Kutta steps a clock. The
// input is read at every half step, on a grid timed from the last clock's period, and the state is
// carried to the end of each phase 1 when the switched-capacitor part samples it. Each section
// holds the voltage v1 on C1 (middle node less the section's output), y on C2 (the amplifier's
// input) and its output o, all less agnd:
//
//   x = v1 + o,   i1 = (u - x) / R1,   i2 = (x - y) / R2
//   C1 dv1/dt = i1 - i2,   C2 dy/dt = i2,   do/dt = wt (y - o)
//
// u is the source voltage for section a, whose R1 takes the source's resistance in series, and
// a's output for b. The amplifier is a follower with one pole at its unity-gain frequency wt;
// with wt = 0 it is ideal and o = y.
module aaf (input real in);
  localparam real PI = 3.141592653589793;
  localparam int MAX_SAMPLES = 4096;

  // values in the fast mode, section a at index 0 and b at 1 (Ohm, fF)
  real r1 [0:1];
  real r2 [0:1];
  real c1 [0:1];
  real c2 [0:1];
  real r_scale = 1.0;       // the corner's resistors against nominal
  real c_scale = 1.0;       // the corner's capacitors against nominal
  real r_source = 0.0;      // the source's resistance at in (Ohm)
  real ft [0:1];            // amplifier's unity-gain frequency (Hz), fast and slow mode; 0: ideal
  int  steps = 64;          // Runge-Kutta steps a clock

  real x [0:5];             // v1, y, o of section a, then of section b
  real out = 0.0;           // b's output after the last advance: ins
  real trial [0:5];
  real k [0:3][0:5];

  // input samples since the last advance, time rising (s, V)
  real sample_t [0:MAX_SAMPLES-1];
  real sample_u [0:MAX_SAMPLES-1];
  int  samples = 0;
  int  found = 0;           // segment of the last interpolation
  real t_last = 0.0;
  real period = 0.0;        // between the last two advances (s)
  int  started = 0;
  int  generation = 0;
  int  seen = 0;

  initial begin
    for (int i = 0; i < 6; i++) x[i] = 0.0;
    ft[0] = 0.0;
    ft[1] = 0.0;
  end

  task automatic record(input real t, input real u);
    if (samples >= MAX_SAMPLES) $fatal(1, "aaf: more than %0d input samples in a clock", MAX_SAMPLES);
    if (samples > 0 && t <= sample_t[samples-1]) return;
    sample_t[samples] = t;
    sample_u[samples] = u;
    samples = samples + 1;
  endtask

  // Half-step samples of the clock that has just begun. A sample whose time has passed is left
  // out, which happens only when the clock's period changes; in is read after every other change
  // at the same instant.
  initial forever begin
    wait (generation != seen);
    seen = generation;
    if (period > 0.0)
      for (int j = 1; j < 2 * steps && seen == generation; j++) begin
        if (t_last + j * period / (2 * steps) > $realtime * 1e-9) begin
          #((t_last + j * period / (2 * steps)) * 1e9 - $realtime);
          #0;
          if (seen == generation) record($realtime * 1e-9, in);
        end
      end
  end

  // in at time t, linear between samples and held beyond them
  function automatic real input_at(input real t);
    if (t <= sample_t[0]) return sample_u[0];
    if (t >= sample_t[samples-1]) return sample_u[samples-1];
    while (found > 0 && sample_t[found] > t) found = found - 1;
    while (found < samples - 2 && sample_t[found+1] <= t) found = found + 1;
    return sample_u[found] + (t - sample_t[found]) * (sample_u[found+1] - sample_u[found])
                             / (sample_t[found+1] - sample_t[found]);
  endfunction

  // derivatives of the trial state into k[stage]
  task automatic slope(input int stage, input real u, input logic slow);
    real m, w, u_section, node, i1, i2;
    int b;
    m = c_scale * (slow ? 2.0 : 1.0) * 1.0e-15;
    w = 2.0 * PI * ft[slow];
    for (int s = 0; s < 2; s++) begin
      b = 3 * s;
      if (w == 0.0) trial[b+2] = trial[b+1];
      u_section = (s == 0) ? u : trial[2];
      node = trial[b] + trial[b+2];
      i1 = (u_section - node) / (r1[s] * r_scale + (s == 0 ? r_source : 0.0));
      i2 = (node - trial[b+1]) / (r2[s] * r_scale);
      k[stage][b] = (i1 - i2) / (c1[s] * m);
      k[stage][b+1] = i2 / (c2[s] * m);
      k[stage][b+2] = (w == 0.0) ? k[stage][b+1] : w * (trial[b+1] - trial[b+2]);
    end
  endtask

  task automatic rk4_step(input real h, input real u0, input real u_mid, input real u1,
                          input logic slow);
    for (int i = 0; i < 6; i++) trial[i] = x[i];
    slope(0, u0, slow);
    for (int i = 0; i < 6; i++) trial[i] = x[i] + 0.5 * h * k[0][i];
    slope(1, u_mid, slow);
    for (int i = 0; i < 6; i++) trial[i] = x[i] + 0.5 * h * k[1][i];
    slope(2, u_mid, slow);
    for (int i = 0; i < 6; i++) trial[i] = x[i] + h * k[2][i];
    slope(3, u1, slow);
    for (int i = 0; i < 6; i++)
      x[i] = x[i] + h / 6.0 * (k[0][i] + 2.0 * k[1][i] + 2.0 * k[2][i] + k[3][i]);
  endtask

  // Carry the state from the last advance to now in `steps` steps. The first advance starts the
  // prefilter at rest.
  task automatic advance(input logic slow);
    real now, h, t;
    now = $realtime * 1.0e-9;
    record(now, in);
    if (started) begin
      h = (now - t_last) / steps;
      if (2.0 * PI * ft[slow] * h > 2.5)
        $fatal(1, "aaf: step %g s too long for an amplifier of %g Hz", h, ft[slow]);
      found = 0;
      for (int n = 0; n < steps; n++) begin
        t = t_last + n * h;
        rk4_step(h, input_at(t), input_at(t + 0.5 * h), input_at(t + h), slow);
      end
      period = now - t_last;
    end
    out = x[5];
    started = 1;
    t_last = now;
    sample_t[0] = now;
    sample_u[0] = sample_u[samples-1];
    samples = 1;
    generation = generation + 1;
  endtask
endmodule
