`timescale 1ns / 1fs
// Anti-aliasing prefilter: two unity-gain Sallen-Key lowpass sections, a (the higher Q) then b,
// stepped in continuous time by fourth-order Runge-Kutta steps, at least `steps` a clock. The
// input is read at every half step, on a grid timed from the last clock's period, and the state is
// carried to the end of each phase 1 when the switched-capacitor part samples it. Each section
// holds the voltage v1 on C1 (middle node m less the section's output o), y on C2 (the amplifier's
// input), the output o, and the amplifier's own states q and w, all less agnd. Its nodes m, y and o
// carry a capacitance matrix: C1 from m to o, Cb from m to y (across R2), Cm from m, C2 from y and
// CL from o to agnd:
//
//   m = v1 + o,   i1 = (u - m) / R1,   i2 = (m - y) / R2
//   (C1 + Cm + Cb) dm/dt - Cb dy/dt - C1 do/dt = i1 - i2
//   -Cb dm/dt + (C2 + Cb) dy/dt                = i2
//   -C1 dm/dt + (C1 + CL) do/dt                = ia
//   e = q + a0 (y - o),   dq/dt = wt (y - o),   ia = (e - w - o) / Rout,   Cout dw/dt = ia
//
// u is the source voltage for section a, whose R1 takes the source's resistance in series, and
// a's output for b. The amplifier is an op-amp of gain wt / s + a0 (a0 = wt / wz, its zero) with
// an output impedance Rout + 1 / (s Cout), wired as a follower. With wt = 0 the follower is ideal:
// o = y, and the amplifier supplies o's current, so only the first two rows hold, with do/dt =
// dy/dt. With CL = 0 (and Cm = Cb = 0) the output is solved from the other states at each instant
// (ia = i2 - i1). C2 takes the amplifier's input capacitance and the input's wiring (cin). In the
// slow mode an equal copy of each array is switched in: C1's copy and its wiring (c1sw) join C1,
// its switch node's load (cs1) joins Cm, and C2's copy and its wiring (c2sw) join C2. In the fast
// mode each copy's free plate floats on its switch node (cs1, cs2), so the copy of C1 loads the
// output and the copy of C2 the amplifier's input, each in series with its switch node. The wiring
// of the drawn block (c1w beside C1, cmid, cbr, cload, cin and the switch nodes' loads) comes from
// its extraction (truldi.aafparts, benches/aaf_wires.inc). A clock takes more than `steps` steps
// when the stiffest rate of the equations asks a shorter one.
module aaf (input real in);
  localparam real PI = 3.141592653589793;
  localparam int MAX_SAMPLES = 4096;

  // values in the fast mode, section a at index 0 and b at 1 (Ohm, fF)
  real r1 [0:1];
  real r2 [0:1];
  real c1 [0:1];
  real c2 [0:1];
  real cin [0:1];           // on the amplifier's input besides C2 (fF)
  real cload [0:1];         // on the section's output (fF); 0: the output is solved, not stepped
  real cs1 [0:1];           // the copies' switch nodes in the fast mode (fF); 0: no copy there
  real cs2 [0:1];
  real cmid [0:1];          // the middle node's wiring to agnd (fF)
  real cbr [0:1];           // wiring from the middle node to the amplifier's input, across R2 (fF)
  real c1w [0:1];           // wiring beside C1, middle node to output (fF)
  real c1sw [0:1];          // wiring beside the copy of C1, its switch node to output (fF)
  real c2sw [0:1];          // wiring beside the copy of C2, amplifier's input to its switch node (fF)
  real r_scale = 1.0;       // the corner's resistors against nominal
  real c_scale = 1.0;       // the corner's capacitors against nominal
  real r_source = 0.0;      // the source's resistance at in (Ohm)
  // the amplifier in the fast and the slow mode
  real ft [0:1];            // unity-gain frequency (Hz); 0: an ideal follower
  real fz [0:1];            // zero (Hz); 0: none
  real rout [0:1];          // output resistance (Ohm)
  real cout [0:1];          // output capacitance in series with it (fF); 0: none
  real camp [0:1];          // input capacitance (fF), beside C2
  int  steps = 64;          // Runge-Kutta steps a clock

  localparam int STATES = 10;
  real x [0:STATES-1];      // v1, y, o, q, w of section a, then of section b
  real out = 0.0;           // b's output after the last advance: ins
  real trial [0:STATES-1];
  real k [0:3][0:STATES-1];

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
    for (int i = 0; i < STATES; i++) x[i] = 0.0;
    for (int m = 0; m < 2; m++) begin
      ft[m] = 0.0; fz[m] = 0.0; rout[m] = 0.0; cout[m] = 0.0; camp[m] = 0.0;
      cin[m] = 0.0; cload[m] = 0.0; cs1[m] = 0.0; cs2[m] = 0.0;
      cmid[m] = 0.0; cbr[m] = 0.0; c1w[m] = 0.0; c1sw[m] = 0.0; c2sw[m] = 0.0;
    end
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

  // the sections' elements in the mode of the advance under way (Ohm, F), and the amplifier's
  real re1 [0:1];
  real re2 [0:1];
  real ce1 [0:1];
  real ce2 [0:1];
  real cel [0:1];
  real cem [0:1];
  real ceb [0:1];
  real mi [0:1][0:2][0:2];  // each section's inverse capacitance matrix (1/F)
  bit  stepped [0:1];       // the output is a state, else it is solved
  real wt, a0, ro, co;
  logic ideal;

  // a in series with b (fF), 0 when either is 0
  function automatic real series(input real a, input real b);
    return (a > 0.0 && b > 0.0) ? a * b / (a + b) : 0.0;
  endfunction

  // The inverse of section s's capacitance matrix: over m, y and o when its output is stepped, over
  // m and y (with o = y) when the follower is ideal.
  task automatic invert(input int s);
    real a11, a12, a13, a21, a22, a23, a31, a32, a33, det;
    for (int r = 0; r < 3; r++) for (int c = 0; c < 3; c++) mi[s][r][c] = 0.0;
    if (ideal) begin
      a11 = ce1[s] + cem[s] + ceb[s];  a12 = -(ce1[s] + ceb[s]);
      a21 = -ceb[s];                   a22 = ce2[s] + ceb[s];
      det = a11 * a22 - a12 * a21;
      mi[s][0][0] = a22 / det;  mi[s][0][1] = -a12 / det;
      mi[s][1][0] = -a21 / det; mi[s][1][1] = a11 / det;
    end
    else if (stepped[s]) begin
      a11 = ce1[s] + cem[s] + ceb[s]; a12 = -ceb[s];           a13 = -ce1[s];
      a21 = -ceb[s];                  a22 = ce2[s] + ceb[s];   a23 = 0.0;
      a31 = -ce1[s];                  a32 = 0.0;               a33 = ce1[s] + cel[s];
      det = a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31)
            + a13 * (a21 * a32 - a22 * a31);
      mi[s][0][0] = (a22 * a33 - a23 * a32) / det;
      mi[s][0][1] = (a13 * a32 - a12 * a33) / det;
      mi[s][0][2] = (a12 * a23 - a13 * a22) / det;
      mi[s][1][0] = (a23 * a31 - a21 * a33) / det;
      mi[s][1][1] = (a11 * a33 - a13 * a31) / det;
      mi[s][1][2] = (a13 * a21 - a11 * a23) / det;
      mi[s][2][0] = (a21 * a32 - a22 * a31) / det;
      mi[s][2][1] = (a12 * a31 - a11 * a32) / det;
      mi[s][2][2] = (a11 * a22 - a12 * a21) / det;
    end
  endtask

  // Elements in the mode (see above). Returns the fastest rate of the equations (1/s).
  task automatic prepare(input logic slow, output real rate);
    real m;
    m = c_scale * 1.0e-15;
    wt = 2.0 * PI * ft[slow];
    a0 = fz[slow] > 0.0 ? ft[slow] / fz[slow] : 0.0;
    ro = rout[slow];
    co = cout[slow] * 1.0e-15;
    ideal = (ft[slow] == 0.0);
    rate = wt;
    for (int s = 0; s < 2; s++) begin
      re1[s] = r1[s] * r_scale + (s == 0 ? r_source : 0.0);
      re2[s] = r2[s] * r_scale;
      ceb[s] = cbr[s] * m;
      if (slow) begin
        ce1[s] = (2.0 * c1[s] + c1w[s] + c1sw[s]) * m;
        ce2[s] = (2.0 * c2[s] + c2sw[s] + cin[s] + camp[1]) * m;
        cel[s] = cload[s] * m;
        cem[s] = (cmid[s] + cs1[s]) * m;
      end
      else begin
        ce1[s] = (c1[s] + c1w[s]) * m;
        ce2[s] = (c2[s] + series(c2[s] + c2sw[s], cs2[s]) + cin[s] + camp[0]) * m;
        cel[s] = (cload[s] + series(c1[s] + c1sw[s], cs1[s])) * m;
        cem[s] = cmid[s] * m;
      end
      stepped[s] = !ideal && ro > 0.0 && cel[s] > 0.0;
      if (!ideal && !stepped[s] && (cem[s] > 0.0 || ceb[s] > 0.0))
        $fatal(1, "aaf: section %0d has wiring on its middle node but no load on its output", s);
      invert(s);
      if (stepped[s] && (1.0 + a0) / (ro * cel[s]) > rate) rate = (1.0 + a0) / (ro * cel[s]);
    end
  endtask

  // The outputs that are not stepped, from the other states and the input u (the equations above
  // with CL = 0; ideal: y)
  task solve_outputs(input real u);
    real u_section;
    int b;
    for (int s = 0; s < 2; s++) begin
      b = 5 * s;
      u_section = (s == 0) ? u : trial[2];
      if (ideal) trial[b+2] = trial[b+1];
      else if (!stepped[s])
        trial[b+2] = (trial[b+3] + a0 * trial[b+1] - trial[b+4]
                      + ro * ((u_section - trial[b]) / re1[s] - (trial[b] - trial[b+1]) / re2[s]))
                     / (1.0 + a0 + ro / re1[s] + ro / re2[s]);
    end
  endtask

  // derivatives of the trial state into k[stage]
  task slope(input int stage, input real u);
    real u_section, node, i1, i2, e, ia, dm, dy, dout;
    int b;
    solve_outputs(u);
    for (int s = 0; s < 2; s++) begin
      b = 5 * s;
      u_section = (s == 0) ? u : trial[2];
      node = trial[b] + trial[b+2];
      i1 = (u_section - node) / re1[s];
      i2 = (node - trial[b+1]) / re2[s];
      if (ideal) begin
        dm = mi[s][0][0] * (i1 - i2) + mi[s][0][1] * i2;
        dy = mi[s][1][0] * (i1 - i2) + mi[s][1][1] * i2;
        k[stage][b] = dm - dy;
        k[stage][b+1] = dy;
        k[stage][b+2] = 0.0;
        k[stage][b+3] = 0.0;
        k[stage][b+4] = 0.0;
      end
      else begin
        e = trial[b+3] + a0 * (trial[b+1] - trial[b+2]);
        if (stepped[s]) begin
          ia = (e - trial[b+4] - trial[b+2]) / ro;
          dm = mi[s][0][0] * (i1 - i2) + mi[s][0][1] * i2 + mi[s][0][2] * ia;
          dy = mi[s][1][0] * (i1 - i2) + mi[s][1][1] * i2 + mi[s][1][2] * ia;
          dout = mi[s][2][0] * (i1 - i2) + mi[s][2][1] * i2 + mi[s][2][2] * ia;
          k[stage][b] = dm - dout;
          k[stage][b+1] = dy;
          k[stage][b+2] = dout;
        end
        else begin
          ia = i2 - i1;
          k[stage][b] = (i1 - i2) / ce1[s];
          k[stage][b+1] = i2 / ce2[s];
          k[stage][b+2] = 0.0;
        end
        k[stage][b+3] = wt * (trial[b+1] - trial[b+2]);
        k[stage][b+4] = co > 0.0 ? ia / co : 0.0;
      end
    end
  endtask

  task rk4_step(input real h, input real u0, input real u_mid, input real u1);
    for (int i = 0; i < STATES; i++) trial[i] = x[i];
    slope(0, u0);
    for (int i = 0; i < STATES; i++) trial[i] = x[i] + 0.5 * h * k[0][i];
    slope(1, u_mid);
    for (int i = 0; i < STATES; i++) trial[i] = x[i] + 0.5 * h * k[1][i];
    slope(2, u_mid);
    for (int i = 0; i < STATES; i++) trial[i] = x[i] + h * k[2][i];
    slope(3, u1);
    for (int i = 0; i < STATES; i++) begin
      x[i] = x[i] + h / 6.0 * (k[0][i] + 2.0 * k[1][i] + 2.0 * k[2][i] + k[3][i]);
      trial[i] = x[i];
    end
    solve_outputs(u1);
    x[2] = trial[2];
    x[7] = trial[7];
  endtask

  // Carry the state from the last advance to now in `steps` steps, or in more where the stiffest
  // rate asks a step of at most RATE_STEP / rate (RK4 is stable to 2.78 on the real axis). The first
  // advance starts the prefilter at rest.
  localparam real RATE_STEP = 2.5;
  localparam int MAX_STEPS = 100000;
  task automatic advance(input logic slow);
    real now, h, t, rate;
    int n_steps;
    now = $realtime * 1.0e-9;
    record(now, in);
    if (started) begin
      prepare(slow, rate);
      n_steps = steps;
      if (rate * (now - t_last) / steps > RATE_STEP)
        n_steps = $rtoi(rate * (now - t_last) / RATE_STEP) + 1;
      if (n_steps > MAX_STEPS)
        $fatal(1, "aaf: %0d steps a clock for the amplifier of %g Hz and its load", n_steps, ft[slow]);
      h = (now - t_last) / n_steps;
      found = 0;
      for (int n = 0; n < n_steps; n++) begin
        t = t_last + n * h;
        rk4_step(h, input_at(t), input_at(t + 0.5 * h), input_at(t + h));
      end
      period = now - t_last;
    end
    out = x[7];
    started = 1;
    t_last = now;
    sample_t[0] = now;
    sample_u[0] = sample_u[samples-1];
    samples = 1;
    generation = generation + 1;
  endtask
endmodule
