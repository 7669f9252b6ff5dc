// Testbench of the Truldi model: parameters from a file, an impulse or a sine in, v2 out per clock.
//   +params=FILE   lines "name value" (truldi/model.py writes them); every name once
//   +curve=FILE    optional: lines "out vd", the OTA's DC curve; then every OTA uses it
//   +out=FILE      one line a clock: v2 at the end of phase 1, less agnd
//   +mode=impulse  vin = amplitude at clock 0, else 0;  +mode=sine  vin = amplitude sin(2 pi ratio n)
//   +clocks=N +amplitude=A +ratio=F
module truldi_tb;
  localparam int NAMES = 34;
  localparam real PI = 3.141592653589793;

  truldi dut();

  reg [8*1024-1:0] path;
  reg [8*64-1:0] name, mode;
  bit seen [0:NAMES-1];
  int clocks, fd, found, n;
  real amplitude, ratio, value, vin, out, vd;

  task automatic set(input reg [8*64-1:0] name, input real value);
    int i;
    if (name == "t_usable") begin
      i = 0;
      dut.rin.l.t_usable = value; dut.rin.c.t_usable = value;
      dut.rout.c.t_usable = value; dut.rout.l.t_usable = value;
    end
    else if (name == "ck_1")     begin i = 1;  dut.rin.l.ck = value; end
    else if (name == "ck_2")     begin i = 2;  dut.rin.c.ck = value; end
    else if (name == "ck_3")     begin i = 3;  dut.rout.c.ck = value; end
    else if (name == "ck_4")     begin i = 4;  dut.rout.l.ck = value; end
    else if (name == "cpar_1")   begin i = 5;  dut.rin.l.cpar = value; end
    else if (name == "cpar_2")   begin i = 6;  dut.rin.c.cpar = value; end
    else if (name == "cpar_3")   begin i = 7;  dut.rout.c.cpar = value; end
    else if (name == "cpar_4")   begin i = 8;  dut.rout.l.cpar = value; end
    else if (name == "gain_1")   begin i = 9;  dut.rin.l.amp.gain = value; end
    else if (name == "gain_2")   begin i = 10; dut.rin.c.amp.gain = value; end
    else if (name == "gain_3")   begin i = 11; dut.rout.c.amp.gain = value; end
    else if (name == "gain_4")   begin i = 12; dut.rout.l.amp.gain = value; end
    else if (name == "bw_1_1")   begin i = 13; dut.rin.l.amp.bandwidth[1] = value; end
    else if (name == "bw_1_2")   begin i = 14; dut.rin.l.amp.bandwidth[2] = value; end
    else if (name == "bw_2_1")   begin i = 15; dut.rin.c.amp.bandwidth[1] = value; end
    else if (name == "bw_2_2")   begin i = 16; dut.rin.c.amp.bandwidth[2] = value; end
    else if (name == "bw_3_1")   begin i = 17; dut.rout.c.amp.bandwidth[1] = value; end
    else if (name == "bw_3_2")   begin i = 18; dut.rout.c.amp.bandwidth[2] = value; end
    else if (name == "bw_4_1")   begin i = 19; dut.rout.l.amp.bandwidth[1] = value; end
    else if (name == "bw_4_2")   begin i = 20; dut.rout.l.amp.bandwidth[2] = value; end
    else if (name == "c_1_in")   begin i = 21; dut.rin.c_in_l = value; end
    else if (name == "c_1_2")    begin i = 22; dut.rin.c_loop_l = value; end
    else if (name == "c_1_3")    begin i = 23; dut.rin.c_couple_l = value; end
    else if (name == "c_1_1")    begin i = 24; dut.rin.c_term_l = value; end
    else if (name == "c_2_1")    begin i = 25; dut.rin.c_loop_c = value; end
    else if (name == "c_3_1")    begin i = 26; dut.rout.c_couple_c = value; end
    else if (name == "c_3_4")    begin i = 27; dut.rout.c_loop_c = value; end
    else if (name == "c_3_3")    begin i = 28; dut.rout.c_term_c = value; end
    else if (name == "c_4_3")    begin i = 29; dut.rout.c_loop_l = value; end
    else if (name == "cc_in")    begin i = 30; dut.rin.cc = value; end
    else if (name == "cc_out")   begin i = 31; dut.rout.cc = value; end
    else if (name == "buffer_gain") begin
      i = 32;
      dut.rin.buffer_gain = value; dut.rout.buffer_gain = value;
    end
    else if (name == "buffer_offset") begin
      i = 33;
      dut.rin.buffer_offset = value; dut.rout.buffer_offset = value;
    end
    else $fatal(1, "truldi_tb: unknown parameter %0s", name);
    if (seen[i]) $fatal(1, "truldi_tb: parameter %0s given twice", name);
    seen[i] = 1;
  endtask

  task automatic use_curve_point(input real out, input real vd);
    dut.rin.l.amp.add_point(out, vd);
    dut.rin.c.amp.add_point(out, vd);
    dut.rout.c.amp.add_point(out, vd);
    dut.rout.l.amp.add_point(out, vd);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "truldi_tb: no +params");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "truldi_tb: cannot open %0s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %f\n", name, value);
      if (found == 2) set(name, value);
      else if (found != -1) $fatal(1, "truldi_tb: garbled line in %0s", path);
    end
    $fclose(fd);
    for (n = 0; n < NAMES; n++)
      if (!seen[n]) $fatal(1, "truldi_tb: parameter %0d missing from %0s", n, path);

    if ($value$plusargs("curve=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "truldi_tb: cannot open %0s", path);
      while (!$feof(fd)) begin
        found = $fscanf(fd, "%f %f\n", out, vd);
        if (found == 2) use_curve_point(out, vd);
        else if (found != -1) $fatal(1, "truldi_tb: garbled line in %0s", path);
      end
      $fclose(fd);
      if (dut.rin.l.amp.points < 2) $fatal(1, "truldi_tb: curve of fewer than 2 points");
      dut.rin.l.amp.use_curve = 1;
      dut.rin.c.amp.use_curve = 1;
      dut.rout.c.amp.use_curve = 1;
      dut.rout.l.amp.use_curve = 1;
    end

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "truldi_tb: no +mode");
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) $fatal(1, "truldi_tb: no +clocks");
    if (!$value$plusargs("amplitude=%f", amplitude) || amplitude == 0.0)
      $fatal(1, "truldi_tb: no +amplitude");
    if (mode == "sine" && (!$value$plusargs("ratio=%f", ratio) || ratio <= 0.0))
      $fatal(1, "truldi_tb: no +ratio");
    if (mode != "sine" && mode != "impulse") $fatal(1, "truldi_tb: unknown mode %0s", mode);
    if (!$value$plusargs("out=%s", path)) $fatal(1, "truldi_tb: no +out");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "truldi_tb: cannot write %0s", path);

    for (n = 0; n < clocks; n++) begin
      if (mode == "sine") vin = amplitude * $sin(2.0 * PI * ratio * n);
      else vin = (n == 0) ? amplitude : 0.0;
      dut.clock(vin);
      $fdisplay(fd, "%.17g", dut.v2);
    end
    $fclose(fd);
    $finish;
  end
endmodule
