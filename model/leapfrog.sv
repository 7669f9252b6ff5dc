`timescale 1ns / 1fs
// The switched-capacitor filter: the two resonators coupled through i1 and v2, one clock at a time.
// resonator_in holds L1 (out i1) and C1; resonator_out holds C2 (out v2, the filter output) and L2,
// whose state is negated so that both resonators have the same form. The input is sampled in
// phase 1; the output is read at the end of phase 1.
module leapfrog;
  resonator rin();
  resonator rout();

  real v2 = 0.0;

  task automatic clock(input real vin);
    real i1_prev;

    // phase 1: C1 and C2 transfer; c31 left i1 at the end of phase 2
    i1_prev = rin.l.out;
    rin.c_transfer(0.0);
    rout.c_transfer(i1_prev);
    v2 = rout.c.out;

    // phase 2: C1 and C2 hold while Cc injects, then L1 and L2 transfer
    rin.c_hold();
    rout.c_hold();
    rin.l_transfer(vin, rout.c.out);
    rout.l_transfer(0.0, 0.0);
  endtask
endmodule
