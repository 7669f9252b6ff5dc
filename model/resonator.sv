`timescale 1ns / 1fs
// One compensated resonator: the L and C integrators, a buffer on each virtual ground, and Cc.
// The C integrator transfers in phase 1 and the L integrator in phase 2. Every input capacitor's
// top plate rests on its integrator's buffer while that integrator holds; Cc samples the L
// buffer in phase 1 with its bottom plate on agnd, and in phase 2 joins the C virtual ground with
// its bottom plate on the C buffer. Capacitors are in fF, voltages less agnd.
module resonator;
  localparam int C_PHASE = 1;
  localparam int L_PHASE = 2;

  // branches
  real c_loop_l = 0.0;      // L from the C output, inverting
  real c_loop_c = 0.0;      // C from the L output, non-inverting
  real c_term_l = 0.0;      // L's bilinear termination, inverting, from its own output
  real c_term_c = 0.0;      // C's bilinear termination
  real c_in_l = 0.0;        // L from outside, non-inverting (the filter input)
  real c_couple_l = 0.0;    // L from outside, inverting (the other resonator)
  real c_couple_c = 0.0;    // C from outside, non-inverting (the other resonator)

  // compensation
  real cc = 0.0;
  real buffer_gain = 1.0;
  real buffer_offset = 0.0;
  real cc_top = 0.0;        // Cc's plates at the end of the last phase
  real cc_bottom = 0.0;

  integrator l();
  integrator c();

  function automatic real buffer_out(input real vg);
    return buffer_gain * vg + buffer_offset;
  endfunction

  // phase 1: C transfers, L holds, Cc samples the L buffer.
  // couple_prev: the source of c_couple_c at the end of phase 2, when its bottom plate left it.
  task automatic c_transfer(input real couple_prev);
    real rest, q, c_node;
    rest = buffer_out(c.vg);
    q = c.ck * (c.vg - c.out) + c.cpar * c.vg
        + c_loop_c * (rest - l.out) + c_couple_c * (rest - couple_prev) + c_term_c * rest;
    c_node = c.ck + c.cpar + c_loop_c + c_couple_c + c_term_c;
    c.settle(C_PHASE, c_node, c.ck + c_term_c, c_node, q);

    q = l.ck * (l.vg - l.out) + l.cpar * l.vg;
    l.settle(C_PHASE, l.ck + l.cpar, l.ck, l.ck + l.cpar, q);

    cc_top = buffer_out(l.vg);
    cc_bottom = 0.0;
  endtask

  // phase 2, first: C holds while Cc brings in the charge it took from the L virtual ground.
  // The buffer under Cc's bottom plate follows vg, so only (1 - gain) of Cc loads the node's
  // charge; the OTA's loop is taken to see the whole of Cc while it settles.
  task automatic c_hold();
    real q;
    q = c.ck * (c.vg - c.out) + c.cpar * c.vg + cc * (cc_top - cc_bottom) + cc * buffer_offset;
    c.settle(L_PHASE, c.ck + c.cpar + cc * (1.0 - buffer_gain), c.ck, c.ck + c.cpar + cc, q);
    cc_top = c.vg;
    cc_bottom = buffer_out(c.vg);
  endtask

  // phase 2, then: L transfers, reading the C output as it now is.
  // in_prev: the filter input at the end of phase 1; couple_now: the other resonator's output now.
  task automatic l_transfer(input real in_prev, input real couple_now);
    real rest, q, c_node;
    rest = buffer_out(l.vg);
    q = l.ck * (l.vg - l.out) + l.cpar * l.vg
        + (c_loop_l + c_term_l + c_couple_l) * rest + c_in_l * (rest - in_prev)
        + c_loop_l * c.out + c_couple_l * couple_now;
    c_node = l.ck + l.cpar + c_loop_l + c_term_l + c_couple_l + c_in_l;
    l.settle(L_PHASE, c_node, l.ck + c_term_l, c_node, q);
  endtask
endmodule
