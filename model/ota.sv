`timescale 1ns / 1fs
// Integrator OTA: the differential input that holds a given output, linear or from its DC curve.
module ota;
  localparam int MAX_POINTS = 2048;

  real gain = 1.0e7;             // low-frequency open-loop gain
  real bandwidth [1:2];          // unity-gain frequency (Hz) with its load in phase 1 and 2
  int  use_curve = 0;            // 1: vd from the curve, 0: vd = out / gain
  int  points = 0;
  real curve_out [0:MAX_POINTS-1];   // output less agnd, rising
  real curve_vd  [0:MAX_POINTS-1];   // v(inp) - v(inn) that holds that output
  int  last = 0;                     // segment found by the last search

  initial begin
    bandwidth[1] = 1.0e15;
    bandwidth[2] = 1.0e15;
  end

  // Curve segment that holds out; the end segments reach beyond the curve. The search starts
  // from the last segment found, since the output moves little from one call to the next.
  function automatic int segment(input real out);
    while (last > 0 && curve_out[last] > out) last = last - 1;
    while (last < points - 2 && curve_out[last+1] <= out) last = last + 1;
    return last;
  endfunction

  function automatic real input_for(input real out);
    int i;
    if (!use_curve) return out / gain;
    i = segment(out);
    return curve_vd[i] + (out - curve_out[i]) * (curve_vd[i+1] - curve_vd[i])
                         / (curve_out[i+1] - curve_out[i]);
  endfunction

  function automatic real slope_at(input real out);
    int i;
    if (!use_curve) return 1.0 / gain;
    i = segment(out);
    return (curve_vd[i+1] - curve_vd[i]) / (curve_out[i+1] - curve_out[i]);
  endfunction

  task automatic add_point(input real out, input real vd);
    if (points >= MAX_POINTS) $fatal(1, "ota: curve longer than %0d points", MAX_POINTS);
    if (points > 0 && (out <= curve_out[points-1] || vd <= curve_vd[points-1]))
      $fatal(1, "ota: curve not rising at point %0d", points);
    curve_out[points] = out;
    curve_vd[points] = vd;
    points = points + 1;
  endtask
endmodule
