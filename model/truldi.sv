`timescale 1ns / 1fs
// Truldi behind the pins of the transistor filter: the prefilter, then the switched-capacitor
// filter. clk high is phase 1. At each falling edge of clk, the end of phase 1, the input branch
// takes the prefilter's output (ins) and out takes v2 as it stands at the end of that phase 1. range
// high doubles the prefilter's capacitors (the slow mode); the switched-capacitor part has the same
// ratios in both modes, and its figures are those of the mode its parameter file was written for.
//   PARAMS: file of "name value" lines (truldi/model.py writes them), read at time 0; every name once
//   CURVE:  optional file of "out vd" lines, the OTA's DC curve, then used by every OTA
module truldi #(parameter PARAMS = "", parameter CURVE = "") (
  input  real  in,          // source voltage behind the source's resistance, less agnd
  output real  out,         // v2 at the end of the last phase 1, less agnd
  input  logic clk,
  input  logic range
);
  localparam int NAMES = 75;

  aaf prefilter(.in(in));
  leapfrog filter();

  real ins = 0.0;           // the input branch's sample at the end of the last phase 1
  int  aaf_on = 1;          // 0: in goes straight to the input branch, as without a prefilter
  bit  seen [0:NAMES-1];

  initial begin
    out = 0.0;
    if (PARAMS != "") load(PARAMS);
    if (CURVE != "") load_curve(CURVE);
  end

  always @(negedge clk) begin
    #0;
    if (range !== 1'b0 && range !== 1'b1) $fatal(1, "truldi: range is %b at %t", range, $realtime);
    prefilter.advance(range);
    ins = aaf_on ? prefilter.out : in;
    filter.clock(ins);
    out = filter.v2;
  end

  // parameters
  task automatic set(input reg [8*64-1:0] name, input real value);
    int i;
    if (name == "t_usable") begin
      i = 0;
      filter.rin.l.t_usable = value; filter.rin.c.t_usable = value;
      filter.rout.c.t_usable = value; filter.rout.l.t_usable = value;
    end
    else if (name == "ck_1")     begin i = 1;  filter.rin.l.ck = value; end
    else if (name == "ck_2")     begin i = 2;  filter.rin.c.ck = value; end
    else if (name == "ck_3")     begin i = 3;  filter.rout.c.ck = value; end
    else if (name == "ck_4")     begin i = 4;  filter.rout.l.ck = value; end
    else if (name == "cpar_1")   begin i = 5;  filter.rin.l.cpar = value; end
    else if (name == "cpar_2")   begin i = 6;  filter.rin.c.cpar = value; end
    else if (name == "cpar_3")   begin i = 7;  filter.rout.c.cpar = value; end
    else if (name == "cpar_4")   begin i = 8;  filter.rout.l.cpar = value; end
    else if (name == "gain_1")   begin i = 9;  filter.rin.l.amp.gain = value; end
    else if (name == "gain_2")   begin i = 10; filter.rin.c.amp.gain = value; end
    else if (name == "gain_3")   begin i = 11; filter.rout.c.amp.gain = value; end
    else if (name == "gain_4")   begin i = 12; filter.rout.l.amp.gain = value; end
    else if (name == "bw_1_1")   begin i = 13; filter.rin.l.amp.bandwidth[1] = value; end
    else if (name == "bw_1_2")   begin i = 14; filter.rin.l.amp.bandwidth[2] = value; end
    else if (name == "bw_2_1")   begin i = 15; filter.rin.c.amp.bandwidth[1] = value; end
    else if (name == "bw_2_2")   begin i = 16; filter.rin.c.amp.bandwidth[2] = value; end
    else if (name == "bw_3_1")   begin i = 17; filter.rout.c.amp.bandwidth[1] = value; end
    else if (name == "bw_3_2")   begin i = 18; filter.rout.c.amp.bandwidth[2] = value; end
    else if (name == "bw_4_1")   begin i = 19; filter.rout.l.amp.bandwidth[1] = value; end
    else if (name == "bw_4_2")   begin i = 20; filter.rout.l.amp.bandwidth[2] = value; end
    else if (name == "c_1_in")   begin i = 21; filter.rin.c_in_l = value; end
    else if (name == "c_1_2")    begin i = 22; filter.rin.c_loop_l = value; end
    else if (name == "c_1_3")    begin i = 23; filter.rin.c_couple_l = value; end
    else if (name == "c_1_1")    begin i = 24; filter.rin.c_term_l = value; end
    else if (name == "c_2_1")    begin i = 25; filter.rin.c_loop_c = value; end
    else if (name == "c_3_1")    begin i = 26; filter.rout.c_couple_c = value; end
    else if (name == "c_3_4")    begin i = 27; filter.rout.c_loop_c = value; end
    else if (name == "c_3_3")    begin i = 28; filter.rout.c_term_c = value; end
    else if (name == "c_4_3")    begin i = 29; filter.rout.c_loop_l = value; end
    else if (name == "cc_in")    begin i = 30; filter.rin.cc = value; end
    else if (name == "cc_out")   begin i = 31; filter.rout.cc = value; end
    else if (name == "buffer_gain") begin
      i = 32;
      filter.rin.buffer_gain = value; filter.rout.buffer_gain = value;
    end
    else if (name == "buffer_offset") begin
      i = 33;
      filter.rin.buffer_offset = value; filter.rout.buffer_offset = value;
    end
    else if (name == "aaf_on")       begin i = 34; aaf_on = whole(name, value); end
    else if (name == "aaf_steps")    begin i = 35; prefilter.steps = whole(name, value); end
    else if (name == "aaf_r_source") begin i = 36; prefilter.r_source = value; end
    else if (name == "aaf_r_scale")  begin i = 37; prefilter.r_scale = value; end
    else if (name == "aaf_c_scale")  begin i = 38; prefilter.c_scale = value; end
    else if (name == "aaf_ft_fast")  begin i = 39; prefilter.ft[0] = value; end
    else if (name == "aaf_ft_slow")  begin i = 40; prefilter.ft[1] = value; end
    else if (name == "aaf_r1_a")     begin i = 41; prefilter.r1[0] = value; end
    else if (name == "aaf_r2_a")     begin i = 42; prefilter.r2[0] = value; end
    else if (name == "aaf_c1_a")     begin i = 43; prefilter.c1[0] = value; end
    else if (name == "aaf_c2_a")     begin i = 44; prefilter.c2[0] = value; end
    else if (name == "aaf_r1_b")     begin i = 45; prefilter.r1[1] = value; end
    else if (name == "aaf_r2_b")     begin i = 46; prefilter.r2[1] = value; end
    else if (name == "aaf_c1_b")     begin i = 47; prefilter.c1[1] = value; end
    else if (name == "aaf_c2_b")     begin i = 48; prefilter.c2[1] = value; end
    else if (name == "aaf_fz_fast")   begin i = 49; prefilter.fz[0] = value; end
    else if (name == "aaf_fz_slow")   begin i = 50; prefilter.fz[1] = value; end
    else if (name == "aaf_rout_fast") begin i = 51; prefilter.rout[0] = value; end
    else if (name == "aaf_rout_slow") begin i = 52; prefilter.rout[1] = value; end
    else if (name == "aaf_cout_fast") begin i = 53; prefilter.cout[0] = value; end
    else if (name == "aaf_cout_slow") begin i = 54; prefilter.cout[1] = value; end
    else if (name == "aaf_cin_a")     begin i = 55; prefilter.cin[0] = value; end
    else if (name == "aaf_cin_b")     begin i = 56; prefilter.cin[1] = value; end
    else if (name == "aaf_cload_a")   begin i = 57; prefilter.cload[0] = value; end
    else if (name == "aaf_cload_b")   begin i = 58; prefilter.cload[1] = value; end
    else if (name == "aaf_cs1_a")     begin i = 59; prefilter.cs1[0] = value; end
    else if (name == "aaf_cs1_b")     begin i = 60; prefilter.cs1[1] = value; end
    else if (name == "aaf_cs2_a")     begin i = 61; prefilter.cs2[0] = value; end
    else if (name == "aaf_cs2_b")     begin i = 62; prefilter.cs2[1] = value; end
    else if (name == "aaf_cin_amp_fast") begin i = 63; prefilter.camp[0] = value; end
    else if (name == "aaf_cin_amp_slow") begin i = 64; prefilter.camp[1] = value; end
    else if (name == "aaf_cmid_a")    begin i = 65; prefilter.cmid[0] = value; end
    else if (name == "aaf_cmid_b")    begin i = 66; prefilter.cmid[1] = value; end
    else if (name == "aaf_cbr_a")     begin i = 67; prefilter.cbr[0] = value; end
    else if (name == "aaf_cbr_b")     begin i = 68; prefilter.cbr[1] = value; end
    else if (name == "aaf_c1w_a")     begin i = 69; prefilter.c1w[0] = value; end
    else if (name == "aaf_c1w_b")     begin i = 70; prefilter.c1w[1] = value; end
    else if (name == "aaf_c1sw_a")    begin i = 71; prefilter.c1sw[0] = value; end
    else if (name == "aaf_c1sw_b")    begin i = 72; prefilter.c1sw[1] = value; end
    else if (name == "aaf_c2sw_a")    begin i = 73; prefilter.c2sw[0] = value; end
    else if (name == "aaf_c2sw_b")    begin i = 74; prefilter.c2sw[1] = value; end
    else $fatal(1, "truldi: unknown parameter %0s", name);
    if (seen[i]) $fatal(1, "truldi: parameter %0s given twice", name);
    seen[i] = 1;
  endtask

  function automatic int whole(input reg [8*64-1:0] name, input real value);
    if (value != $rtoi(value)) $fatal(1, "truldi: parameter %0s is not a whole number", name);
    return $rtoi(value);
  endfunction

  task automatic load(input reg [8*1024-1:0] path);
    int fd, found;
    reg [8*64-1:0] name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "truldi: cannot open %0s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %f\n", name, value);
      if (found == 2) set(name, value);
      else if (found != -1) $fatal(1, "truldi: garbled line in %0s", path);
    end
    $fclose(fd);
    for (int n = 0; n < NAMES; n++)
      if (!seen[n]) $fatal(1, "truldi: parameter %0d missing from %0s", n, path);
    check_prefilter();
  endtask

  // values the prefilter's equations cannot take
  task automatic check_prefilter();
    if (aaf_on != 0 && aaf_on != 1) $fatal(1, "truldi: aaf_on must be 0 or 1");
    if (prefilter.steps < 4 || prefilter.steps > 1000)
      $fatal(1, "truldi: aaf_steps must be 4 to 1000");
    if (!(prefilter.r_scale > 0.0 && prefilter.c_scale > 0.0 && prefilter.r_source >= 0.0))
      $fatal(1, "truldi: a prefilter scale is not positive");
    for (int m = 0; m < 2; m++)
      if (!(prefilter.ft[m] >= 0.0 && prefilter.fz[m] >= 0.0 && prefilter.rout[m] >= 0.0
            && prefilter.cout[m] >= 0.0 && prefilter.camp[m] >= 0.0))
        $fatal(1, "truldi: a prefilter amplifier's frequency or impedance is negative");
    for (int s = 0; s < 2; s++)
      if (!(prefilter.r1[s] > 0.0 && prefilter.r2[s] > 0.0 && prefilter.c1[s] > 0.0
            && prefilter.c2[s] > 0.0))
        $fatal(1, "truldi: a prefilter value of section %0d is not positive", s);
    for (int s = 0; s < 2; s++)
      if (!(prefilter.cin[s] >= 0.0 && prefilter.cload[s] >= 0.0 && prefilter.cs1[s] >= 0.0
            && prefilter.cs2[s] >= 0.0 && prefilter.cmid[s] >= 0.0 && prefilter.cbr[s] >= 0.0
            && prefilter.c1w[s] >= 0.0 && prefilter.c1sw[s] >= 0.0 && prefilter.c2sw[s] >= 0.0))
        $fatal(1, "truldi: a prefilter load of section %0d is negative", s);
  endtask

  task automatic load_curve(input reg [8*1024-1:0] path);
    int fd, found;
    real o, vd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "truldi: cannot open %0s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f %f\n", o, vd);
      if (found == 2) begin
        filter.rin.l.amp.add_point(o, vd);
        filter.rin.c.amp.add_point(o, vd);
        filter.rout.c.amp.add_point(o, vd);
        filter.rout.l.amp.add_point(o, vd);
      end
      else if (found != -1) $fatal(1, "truldi: garbled line in %0s", path);
    end
    $fclose(fd);
    if (filter.rin.l.amp.points < 2) $fatal(1, "truldi: curve of fewer than 2 points");
    filter.rin.l.amp.use_curve = 1;
    filter.rin.c.amp.use_curve = 1;
    filter.rout.c.amp.use_curve = 1;
    filter.rout.l.amp.use_curve = 1;
  endtask
endmodule
