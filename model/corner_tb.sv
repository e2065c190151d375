//------------------------------------------------------------------------------
// corner_tb.sv       corner frequency of the model at each code
//------------------------------------------------------------------------------
`timescale 1ns / 1fs

module corner_tb;

  localparam real PI        = 3.141592653589793;
  localparam real AMPLITUDE = 1e-3;
  localparam int  SAMPLES   = 100;
  localparam int  WAKE_SAMPLES = 2000;

  real wake_trace [WAKE_SAMPLES];
  real ready_ns = -1.0;
  real settled_ns;

  real  vin;
  real  vout;
  logic code0, code1, en;

  aaf_model dut (
    .vin   (vin),
    .vout  (vout),
    .code0 (code0),
    .code1 (code1),
    .en    (en)
  );

  // gain of a tone at f, by correlation over whole periods after settling
  task automatic tone_gain(input real f, input real settle_ns, output real gain);
    real period_ns, t, s, c, x;
    int  periods;

    period_ns = 1e9 / f;
    periods   = int'($ceil(settle_ns / period_ns)) + 4;
    s = 0.0;
    c = 0.0;
    for (int n = 0; n < periods * SAMPLES; n++) begin
      t   = n * period_ns / SAMPLES;
      vin = dut.vcm + AMPLITUDE * $sin(2.0 * PI * f * t * 1e-9);
      #(period_ns / SAMPLES);
      if (n >= (periods - 4) * SAMPLES) begin
        x  = vout;
        s += x * $sin(2.0 * PI * f * (t + period_ns / SAMPLES) * 1e-9);
        c += x * $cos(2.0 * PI * f * (t + period_ns / SAMPLES) * 1e-9);
      end
    end
    gain = 2.0 * $sqrt(s * s + c * c) / (4 * SAMPLES) / AMPLITUDE;
  endtask

  // The grid and the -3 dB crossing follow the transistor bench: 50 points a
  // decade from 10 kHz, gain relative to the lowest point, linear between
  // the two points around the first crossing.
  initial begin
    real nominal, settle_ns, high, low, reference, gain, relative, previous_f, previous_rel, f, fc;
    int  k;

    code0 = 1'b0;
    code1 = 1'b0;
    en    = 1'b0;
    vin   = 1.35;
    #100;
    vin = dut.vcm;
    en  = 1'b1;

    // wake-up at code 0: from en to the later of rdy and the output's last
    // entry into 2 mV of its level at the end of a 2 us window
    for (int n = 0; n < WAKE_SAMPLES; n++) begin
      #1;
      wake_trace[n] = vout;
      if (dut.rdy === 1'b1 && ready_ns < 0.0) ready_ns = n + 1.0;
    end
    settled_ns = 0.0;
    for (int n = 0; n < WAKE_SAMPLES; n++)
      if (wake_trace[n] > wake_trace[WAKE_SAMPLES-1] + 2e-3 ||
          wake_trace[n] < wake_trace[WAKE_SAMPLES-1] - 2e-3) settled_ns = n + 2.0;
    if (ready_ns < 0.0) $fatal(1, "corner_tb: rdy did not rise within the wake-up window");
    if (wake_trace[WAKE_SAMPLES-1] > dut.vcm + 30e-3 || wake_trace[WAKE_SAMPLES-1] < dut.vcm - 30e-3)
      $fatal(1, "corner_tb: the output ends at %g V, not at the input", wake_trace[WAKE_SAMPLES-1]);
    $display("model_wake_us = %.5g", ((settled_ns > ready_ns) ? settled_ns : ready_ns) / 1000.0);

    for (int code = 0; code < 4; code++) begin
      code0   = code[0];
      code1   = code[1];
      nominal = 2e6 * (1 << code);
      settle_ns = 2e9 / nominal + 600.0 * 2e6 / nominal;

      // low-frequency reference from two DC levels
      vin = dut.vcm + AMPLITUDE;
      #(4.0 * settle_ns);
      high = vout;
      vin = dut.vcm - AMPLITUDE;
      #(4.0 * settle_ns);
      low = vout;
      reference = (high - low) / (2.0 * AMPLITUDE);
      if (!(reference > 0.5 && reference < 2.0)) begin
        $display("corner_tb: code %0d has a DC gain of %g", code, reference);
        $fatal(1);
      end

      k = int'($floor(50.0 * $log10(0.6 * nominal / 1e4)));
      previous_f   = 0.0;
      previous_rel = 0.0;
      fc = 0.0;
      while (fc == 0.0 && k < 50 * 5) begin
        f = 1e4 * 10.0 ** (k / 50.0);
        tone_gain(f, settle_ns, gain);
        relative = 20.0 * $log10(gain / reference);
        if (relative <= -3.0 && previous_f == 0.0) begin
          // the sweep started above the corner: start a factor of 2.5 lower
          if (k < 20) $fatal(1, "corner_tb: code %0d below -3 dB at %g Hz", code, f);
          k -= 21;
        end else if (relative <= -3.0) begin
          fc = previous_f + (f - previous_f) * (-3.0 - previous_rel) / (relative - previous_rel);
        end
        if (relative <= -3.0 && fc == 0.0) begin
          k++;
          continue;
        end
        previous_f   = f;
        previous_rel = relative;
        k++;
      end
      if (fc == 0.0) $fatal(1, "corner_tb: code %0d has no -3 dB point", code);
      $display("model_dc_gain_code%0d = %.6g", code, reference);
      $display("model_fc_code%0d_hz = %.6g", code, fc);
      vin = dut.vcm;
    end
    $finish;
  end

endmodule
