`timescale 1ns / 1fs
// Testbench of the Truldi model: parameters from a file, then an impulse or a sine straight into the
// input branch, one clock at a time, or tones at the pins through the prefilter.
//   +params=FILE   lines "name value" (truldi/model.py writes them); every name once
//   +curve=FILE    optional: lines "out vd", the OTA's DC curve; then every OTA uses it
//   +out=FILE      one line a clock; impulse and sine: v2 at the end of phase 1, less agnd;
//                  tone: ins and out after each falling edge of clk
//   +mode=impulse  vin = amplitude at clock 0, else 0;  +mode=sine  vin = amplitude sin(2 pi ratio n)
//   +mode=tone     in = sum of a sin(2 pi f t) at the pins over the lines "f a" of +tones=FILE
//                  (Hz, V), clk at +fclk=HZ, range at +range=0|1
//   +clocks=N +amplitude=A +ratio=F
module truldi_tb;
  localparam real PI = 3.141592653589793;
  localparam int MAX_TONES = 512;

  real in = 0.0;
  real out;
  logic clk = 1'b0;
  logic range = 1'b0;

  truldi dut(.in(in), .out(out), .clk(clk), .range(range));

  reg [8*1024-1:0] path;
  reg [8*64-1:0] mode;
  int clocks, fd, n, slow, tones, found;
  real amplitude, ratio, fclk, period, dt, vin;
  real tone_f [0:MAX_TONES-1];
  real tone_a [0:MAX_TONES-1];

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "truldi_tb: no +params");
    dut.load(path);
    if ($value$plusargs("curve=%s", path)) dut.load_curve(path);

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "truldi_tb: no +mode");
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) $fatal(1, "truldi_tb: no +clocks");
    if (mode != "tone" && (!$value$plusargs("amplitude=%f", amplitude) || amplitude == 0.0))
      $fatal(1, "truldi_tb: no +amplitude");
    if (mode == "sine" && (!$value$plusargs("ratio=%f", ratio) || ratio <= 0.0))
      $fatal(1, "truldi_tb: no +ratio");
    if (mode == "tone") begin
      if (!$value$plusargs("tones=%s", path)) $fatal(1, "truldi_tb: no +tones");
      read_tones(path);
      if (!$value$plusargs("fclk=%f", fclk) || fclk <= 0.0) $fatal(1, "truldi_tb: no +fclk");
      if (!$value$plusargs("range=%d", slow) || (slow != 0 && slow != 1))
        $fatal(1, "truldi_tb: +range must be 0 or 1");
    end
    if (mode != "sine" && mode != "impulse" && mode != "tone")
      $fatal(1, "truldi_tb: unknown mode %0s", mode);
    if (!$value$plusargs("out=%s", path)) $fatal(1, "truldi_tb: no +out");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "truldi_tb: cannot write %0s", path);

    if (mode == "tone") tone();
    else
      for (n = 0; n < clocks; n++) begin
        if (mode == "sine") vin = amplitude * $sin(2.0 * PI * ratio * n);
        else vin = (n == 0) ? amplitude : 0.0;
        dut.filter.clock(vin);
        $fdisplay(fd, "%.17g", dut.filter.v2);
      end
    $fclose(fd);
    $finish;
  end

  // The tone changes halfway between the prefilter's input samples, so that every sample reads
  // the tone of half a sample interval before: a fixed delay, which leaves the gain exact. Each line is written at
  // the rising edge after the falling edge that made it. Times are kept absolute, so that no
  // rounding of a delay accumulates.
  task automatic read_tones(input reg [8*1024-1:0] path);
    real f, a;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "truldi_tb: cannot open %0s", path);
    tones = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f %f\n", f, a);
      if (found == 2) begin
        if (tones >= MAX_TONES) $fatal(1, "truldi_tb: more than %0d tones", MAX_TONES);
        if (!(f > 0.0)) $fatal(1, "truldi_tb: a tone at %g Hz", f);
        tone_f[tones] = f;
        tone_a[tones] = a;
        tones = tones + 1;
      end
      else if (found != -1) $fatal(1, "truldi_tb: garbled line in %0s", path);
    end
    $fclose(fd);
    if (tones == 0) $fatal(1, "truldi_tb: no tone in %0s", path);
  endtask

  task automatic tone();
    int i, edges;
    real t, u;
    range = slow[0];
    period = 1.0e9 / fclk;
    dt = period / (2 * dut.prefilter.steps);
    i = 0;
    edges = 0;
    fork
      forever begin
        t = (i + 0.5) * dt;
        #(t - $realtime);
        u = 0.0;
        for (int m = 0; m < tones; m++) u = u + tone_a[m] * $sin(2.0 * PI * tone_f[m] * t * 1.0e-9);
        in = u;
        i = i + 1;
      end
      for (edges = 1; edges <= 2 * clocks + 1; edges++) begin
        #(edges * 0.5 * period - $realtime);
        clk = ~clk;
        if (clk && edges > 1) $fdisplay(fd, "%.17g %.17g", dut.ins, out);
      end
    join_any
  endtask
endmodule
