`timescale 1ns / 1fs
// Truldi's model in a system testbench: a 10 mV tone at 465 kHz at the pins, fast mode.
//   python3 -m truldi.model params build/truldi_fast.par
//   iverilog -g2012 -o build/truldi_tone.vvp model/ota.sv model/integrator.sv model/resonator.sv \
//     model/leapfrog.sv model/aaf.sv model/truldi.sv examples/truldi_tone.sv
//   vvp -n build/truldi_tone.vvp
module truldi_tone #(parameter PARAMS = "build/truldi_fast.par",
                     parameter real FCLK = 4.65e6, parameter real FREQ = 465e3);
  localparam real PI = 3.141592653589793;
  localparam int SETTLE = 1200;      // clocks: 14 time constants of the envelope
  localparam int RECORD = 200;       // clocks: 20 periods of the tone

  real in = 0.0;
  real out;
  logic clk = 1'b0;
  logic range = 1'b0;

  truldi #(.PARAMS(PARAMS)) filter(.in(in), .out(out), .clk(clk), .range(range));

  always #(0.5e9 / FCLK) clk = ~clk;

  // the tone, updated every nanosecond
  always #1 in = 0.01 * $sin(2.0 * PI * FREQ * $realtime * 1.0e-9);

  // out's amplitude at the tone, from one DFT bin of the samples after each falling edge
  int n = 0;
  real re = 0.0, im = 0.0, amplitude;
  always @(posedge clk) begin
    if (n >= SETTLE) begin
      re = re + out * $cos(2.0 * PI * FREQ / FCLK * n);
      im = im + out * $sin(2.0 * PI * FREQ / FCLK * n);
    end
    n = n + 1;
    if (n == SETTLE + RECORD) begin
      amplitude = 2.0 * $sqrt(re * re + im * im) / RECORD;
      $display("out %.4f mV at %.1f kHz: gain %.3f dB", amplitude * 1e3, FREQ / 1e3,
               20.0 * $log10(amplitude / 0.01));
      $finish;
    end
  end
endmodule
