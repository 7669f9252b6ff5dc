`timescale 1ns / 1fs
// One LDI integrator: its capacitor Ck, its virtual-ground node and its OTA, settled once a phase.
module integrator;
  localparam real PI = 3.141592653589793;

  real ck = 1.0;            // integrating capacitor (fF)
  real cpar = 0.0;          // rest of the virtual-ground node, to agnd: OTA and buffer gates, wiring (fF)
  real t_usable = 0.0;      // time of a phase left for settling (s)
  real vg = 0.0;            // virtual ground at the end of the last phase, less agnd
  real out = 0.0;           // output at the end of the last phase, less agnd

  ota amp();

  // Settle the node once the phase's switches have closed. With every other plate voltage known,
  // the node's charge reads
  //   c_node * vg - c_feedback * out = q
  // and the OTA holds vg = -vd(out). The output covers all but eps of its way from the last
  // phase's value to that solution, with eps = exp(-2 pi B t / (1 + k)) (eq. 19c of "Monolithic
  // IF filter in SC technique", section 3.1), 1 + k = c_loop / c_feedback and c_loop all that is
  // switched onto the node; vg then follows from the charge, which holds at every instant.
  task automatic settle(input int phase, input real c_node, input real c_feedback,
                        input real c_loop, input real q);
    real target;
    real eps;
    target = equilibrium(c_node, c_feedback, q);
    eps = $exp(-2.0 * PI * amp.bandwidth[phase] * t_usable * c_feedback / c_loop);
    out = target + eps * (out - target);
    vg = (q + c_feedback * out) / c_node;
  endtask

  // Output at which -c_node vd(out) - c_feedback out = q. On the curve the left side falls
  // with out, so Newton's steps are kept inside a bracket of the root.
  function automatic real equilibrium(input real c_node, input real c_feedback, input real q);
    real x, r, step, lo, hi;
    int n;
    if (!amp.use_curve) return -q / (c_feedback + c_node / amp.gain);
    lo = -10.0;
    hi = 10.0;
    x = out;
    for (n = 0; n < 200; n++) begin
      r = -c_node * amp.input_for(x) - c_feedback * x - q;
      if (r > 0.0) lo = x;
      else hi = x;
      step = r / (c_node * amp.slope_at(x) + c_feedback);
      if ((step < 0.0 ? -step : step) < 1.0e-13) return x + step;
      if (x + step <= lo || x + step >= hi) step = 0.5 * (lo + hi) - x;
      x = x + step;
    end
    $fatal(1, "integrator: no solution for q = %g", q);
  endfunction
endmodule
