`timescale 1ns / 1fs
// Testbench of one integrator's phase: settle once from a start, print out and vg.
//   +ck +cpar +t_usable +gain +bw1 +bw2 +phase +c_node +c_feedback +c_loop +q +start
//   +curve=FILE (optional, lines "out vd")
module integrator_tb;
  integrator dut();

  reg [8*1024-1:0] path;
  int phase, fd, found;
  real value, c_node, c_feedback, c_loop, q, out, vd;

  function automatic real need(input reg [8*32-1:0] name);
    real v;
    case (name)
      "ck":         if (!$value$plusargs("ck=%f", v)) $fatal(1, "integrator_tb: no +ck");
      "cpar":       if (!$value$plusargs("cpar=%f", v)) $fatal(1, "integrator_tb: no +cpar");
      "t_usable":   if (!$value$plusargs("t_usable=%f", v)) $fatal(1, "integrator_tb: no +t_usable");
      "gain":       if (!$value$plusargs("gain=%f", v)) $fatal(1, "integrator_tb: no +gain");
      "bw1":        if (!$value$plusargs("bw1=%f", v)) $fatal(1, "integrator_tb: no +bw1");
      "bw2":        if (!$value$plusargs("bw2=%f", v)) $fatal(1, "integrator_tb: no +bw2");
      "c_node":     if (!$value$plusargs("c_node=%f", v)) $fatal(1, "integrator_tb: no +c_node");
      "c_feedback": if (!$value$plusargs("c_feedback=%f", v)) $fatal(1, "integrator_tb: no +c_feedback");
      "c_loop":     if (!$value$plusargs("c_loop=%f", v)) $fatal(1, "integrator_tb: no +c_loop");
      "q":          if (!$value$plusargs("q=%f", v)) $fatal(1, "integrator_tb: no +q");
      "start":      if (!$value$plusargs("start=%f", v)) $fatal(1, "integrator_tb: no +start");
      default:      $fatal(1, "integrator_tb: unknown %0s", name);
    endcase
    return v;
  endfunction

  initial begin
    dut.ck = need("ck");
    dut.cpar = need("cpar");
    dut.t_usable = need("t_usable");
    dut.amp.gain = need("gain");
    dut.amp.bandwidth[1] = need("bw1");
    dut.amp.bandwidth[2] = need("bw2");
    c_node = need("c_node");
    c_feedback = need("c_feedback");
    c_loop = need("c_loop");
    q = need("q");
    dut.out = need("start");
    if (!$value$plusargs("phase=%d", phase) || (phase != 1 && phase != 2))
      $fatal(1, "integrator_tb: +phase must be 1 or 2");

    if ($value$plusargs("curve=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "integrator_tb: cannot open %0s", path);
      while (!$feof(fd)) begin
        found = $fscanf(fd, "%f %f\n", out, vd);
        if (found == 2) dut.amp.add_point(out, vd);
        else if (found != -1) $fatal(1, "integrator_tb: garbled line in %0s", path);
      end
      $fclose(fd);
      dut.amp.use_curve = 1;
    end

    dut.settle(phase, c_node, c_feedback, c_loop, q);
    $display("out %.17g vg %.17g", dut.out, dut.vg);
    $finish;
  end
endmodule
